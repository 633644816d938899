#!/usr/bin/env python3
"""Noise parameters of the LNA and of its core at 2.44 GHz from source-pull .noise runs."""

import argparse
import cmath
import concurrent.futures
import itertools
import json
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surly import kit, measure, ngspice  # noqa: E402
from surly.ngspice import SimulationError  # noqa: E402
from surly.spice_data import read_wrdata  # noqa: E402

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
EXTRACTED_HEADER = "* lna_core, extracted by Magic"
M1 = "m.xdut.xmacro.xcore.xcascode.xm1.msky130_fd_pr__nfet_01v8"

# long-channel figures of the MOS noise model, gamma 2/3 and delta 4/3
# (Noise in Integrated Circuits, noises in MOS transistor)
DELTA_OVER_GAMMA = 2.0
CORRELATION = 0.395

SOURCE = """
Vrf emf 0 dc 0 ac 1
Rs emf tune {rs} noisy=0
{tuning}
"""

# the benches' pfet reference on its own supply
REFERENCE = """
Vref_supply vdd_ref 0 {{vdd}}
Iref_set iref_set 0 {{iref_set}}
Xref iref iref_set en vdd_ref iref_source
"""

LNA_BENCH = REFERENCE + """
Vsupply vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xdut source rf_out en 0 0 iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9
"""

# core alone: the source drives g_in, where Lg and the gate resistance would end
CORE_BENCH = REFERENCE + """
Vsupply vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Rdc source 0 100k noisy=0
Xcore source src drain iref vb_mix en 0 vdd 0 lna_core
Xls src 0 coil l={ls} q=10
Xld vdd drain coil l={ld} q=10
Xload drain rf_out vb_mix en 0 vdd 0 lna_load
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9
"""

# three points centred on 2.44 GHz, because the reader takes no one-row file
CONTROL = """
.options sparse num_threads=1
.control
set wr_vecnames
set wr_singlescale
op
print v({prefix}g) v({prefix}x) v({prefix}vb) v({source}) i(vsupply)
ac lin 3 {f} {f2}
wrdata gain.txt v(rf_out)
noise v(rf_out) vrf lin 3 {f} {f2}
setplot noise1
wrdata noise.txt onoise_spectrum
quit 0
.endc
.end
"""


def coil_value(name):
    """Inductance of a coil instance in the top cell, in henry."""
    for line in (ROOT / "cells" / "lna.spice").read_text().splitlines():
        if line.startswith(name + " "):
            match = re.search(r"\bl=\{?([0-9.]+)n", line)
            if not match:
                raise ValueError(f"no inductance in nH on {name} in cells/lna.spice")
            return float(match.group(1)) * 1e-9
    raise ValueError(f"no coil {name} in cells/lna.spice")


def netlist_line(cell, name):
    for line in (ROOT / "cells" / cell).read_text().splitlines():
        if line.startswith(name + " "):
            return line
    raise ValueError(f"no {name} in cells/{cell}")


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(".include"))


def schematic_core():
    # the blocks that lna_core.spice includes, in its order
    core = (ROOT / "cells" / "lna_core.spice").read_text()
    blocks = [line.split()[1] for line in core.splitlines() if line.startswith(".include")]
    text = [(ROOT / "cells" / block).read_text() for block in blocks]
    text.append(without_includes((ROOT / "cells" / "lna_core.spice").read_text()))
    return "\n".join(text)


def extracted_core(path):
    """lna_core as Magic extracted it, from the cells.spice of a sign-off run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    lines = text.splitlines()
    heading = itertools.takewhile(lambda line: line.startswith("*") or not line.strip(), lines)
    if EXTRACTED_HEADER not in (line.strip() for line in heading):
        raise ValueError(f"{path}: no '{EXTRACTED_HEADER}' line at the top, so it is no extracted lna_core")
    statements = [line.split() for line in lines if line.startswith(".")]
    if [".subckt", "lna_core"] not in [words[:2] for words in statements]:
        raise ValueError(f"{path}: no .subckt lna_core")
    if [".ends", "lna_core"] not in [words[:2] for words in statements]:
        raise ValueError(f"{path}: lna_core has no .ends")
    return text


def gate_wiring(core_text):
    """Extracted capacitance from g to every net but g_in, whose coupling lies across Cb."""
    total = 0.0
    for line in core_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and "g" in words[1:3] and "g_in" not in words[1:3]:
            try:
                total += float(words[3])
            except ValueError:
                raise ValueError(f"'{line}': the capacitance is not a number in farad") from None
    return total


def cells_text(core, gate_resistance=True):
    # a sign-off run's cells.spice may bring the extracted lna_load with the core
    defines_load = any(line.split()[:2] == [".subckt", "lna_load"] for line in core.splitlines())
    text = [] if defines_load else [(ROOT / "cells" / "lna_load.spice").read_text()]
    text += [(ROOT / "cells" / "coils.spice").read_text(), (ROOT / "benches" / "reference.spice").read_text(), core,
             without_includes((ROOT / "cells" / "lna_macro.spice").read_text())]
    lines = without_includes((ROOT / "cells" / "lna.spice").read_text()).splitlines()
    if not gate_resistance:
        lines = [(line.rsplit(maxsplit=1)[0] + " 1e-6" if line.startswith("Rgate ") else line) for line in lines]
    text.append("\n".join(lines))
    return "\n".join(text)


def tuning(zs):
    """Ideal reactance in series with the source resistor, noiseless by nature."""
    if abs(zs.imag) < 1e-3:
        return "Vtune tune source 0"
    if zs.imag > 0:
        return f"Ltune tune source {zs.imag / OMEGA:.6e}"
    return f"Ctune tune source {-1 / (OMEGA * zs.imag):.6e}"


def run_point(folder, corner, bench, zs, core, gate_resistance=True):
    """Noise factor at source impedance zs, and the bias of the core's inner nets."""
    text, prefix, source = bench
    deck = ["* source pull point", kit.header(corner), cells_text(core, gate_resistance),
            SOURCE.format(rs=f"{zs.real:.6g}", tuning=tuning(zs)), text,
            CONTROL.format(prefix=prefix, source=source, f=FREQUENCY - 10e6, f2=FREQUENCY + 10e6)]
    folder = pathlib.Path(folder)
    for name in ("gain.txt", "noise.txt"):
        (folder / name).unlink(missing_ok=True)
    log = ngspice.run(folder, "run.sp", "\n".join(deck))

    printed = ngspice.printed_values(log)
    bias = {net: printed.get(f"v({prefix}{net})") for net in ("g", "x", "vb")}
    bias["src"] = printed.get(f"v({source})")
    bias["supply_ma"] = -1000 * printed.get("i(vsupply)", 0.0)
    if None in bias.values() or bias["supply_ma"] < 1:
        raise SimulationError(f"{folder}: no bias on the core's nets, or the supply draws under 1 mA ({bias})")

    gain = read_wrdata(folder / "gain.txt", ["frequency", "v(rf_out)"])["v(rf_out)"]
    noise = read_wrdata(folder / "noise.txt", ["frequency", "onoise_spectrum"])["onoise_spectrum"]
    nf_db = measure.noise_figure_db(np.abs(noise) ** 2, gain, rs=zs.real)
    return float(10 ** (nf_db[1] / 10)), bias


def source_pull(out, corner, name, bench, core, centre, spread):
    """Noise factor at a ring of source impedances around centre."""
    points = [centre]
    for radius in (spread, 2 * spread):
        for angle in range(0, 360, 60 if radius == spread else 90):
            points.append(centre + radius * abs(centre) * cmath.exp(1j * math.radians(angle + (30 if radius > spread else 0))))
    points = [z for z in points if z.real > 1.0]

    # two runs at a time, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_point, out / name / f"p{index}", corner, bench, z, core)
                   for index, z in enumerate(points)]
        results = [future.result() for future in futures]
    factors = [factor for factor, _ in results]
    gammas = np.array([measure.reflection(z, Z0) for z in points])
    fit = measure.fit_noise_parameters(gammas, np.array(factors), Z0)
    return points, factors, fit, results[0][1]


def device_figures(out, corner):
    """gm, gd0 and the gate capacitances of M1 at its bias in the schematic, for the classical relation."""
    folder = out / "device"
    deck = ["* M1 operating point", kit.header(corner), cells_text(schematic_core()),
            REFERENCE.format(), "Vsupply vdd 0 {vdd}\nVen en 0 {vdd}\nRs rf_in 0 50",
            "Xdut rf_in rf_out en 0 0 iref vdd 0 lna",
            "Xmixer md rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62\nVmd md 0 0.9",
            ".options num_threads=1", ".control", "op",
            f"print @{M1}[gm] @{M1}[gds] @{M1}[cgg] @{M1}[cgd] @{M1}[id]",
            f"print @{M1}[cgso] @{M1}[cgdo] @{M1}[cgbo]",
            "print v(xdut.xmacro.xcore.g) v(xdut.src) v(xdut.xmacro.xcore.x)", "quit 0", ".endc", ".end"]
    printed = ngspice.printed_values(ngspice.run(folder, "op.sp", "\n".join(deck)))
    values = {(name.split("[")[-1].rstrip("]") if name.startswith("@") else name): value
              for name, value in printed.items()}
    needed = ["gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "id", "v(xdut.xmacro.xcore.g)", "v(xdut.src)"]
    missing = [key for key in needed if key not in values]
    if missing:
        raise SimulationError(f"{folder}: the M1 operating point printed no {', '.join(missing)}")

    # gd0: the channel conductance at VDS = 0 and the same VGS
    vgs = values["v(xdut.xmacro.xcore.g)"] - values["v(xdut.src)"]
    deck = ["* M1 at VDS = 0", kit.header(corner),
            f"Vg g 0 {vgs:.6f}\nVd d 0 0",
            "X1 d g 0 0 " + " ".join(netlist_line("lna_cascode.spice", "Xm1").split()[5:]),
            ".options num_threads=1", ".control", "op", "print @m.x1.msky130_fd_pr__nfet_01v8[gds]", "quit 0", ".endc", ".end"]
    printed = ngspice.printed_values(ngspice.run(folder, "gd0.sp", "\n".join(deck)))
    if "@m.x1.msky130_fd_pr__nfet_01v8[gds]" not in printed:
        raise SimulationError(f"{folder}: the VDS = 0 run printed no gds")
    values["gd0"] = printed["@m.x1.msky130_fd_pr__nfet_01v8[gds]"]
    return values


def classical_zopt(device, gate_resistance, extra_gate_capacitance=0.0):
    """Optimum source impedance of the intrinsic device, then with the gate resistance in series."""
    alpha = device["gm"] / device["gd0"]
    gamma = 2.0 / 3.0
    ratio = math.sqrt(DELTA_OVER_GAMMA / 5.0)
    # ngspice gives the intrinsic derivatives and the overlaps apart; Cgd counts once more for the
    # cascode node's gain near -1
    cgg = device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"]
    cgd = device["cgdo"] - device["cgd"]
    cgs = cgg + cgd + extra_gate_capacitance
    c2 = CORRELATION ** 2
    denominator = OMEGA * cgs * (alpha ** 2 * ratio ** 2 * (1 - c2) + (1 + alpha * CORRELATION * ratio) ** 2)
    r_opt = alpha * ratio * math.sqrt(1 - c2) / denominator
    x_opt = (1 + alpha * CORRELATION * ratio) / denominator
    z_opt = complex(r_opt, x_opt)
    rn = gamma / (alpha * device["gm"])
    fmin = 1 + 2 * rn * z_opt.real / abs(z_opt) ** 2

    # With rg in front, F = (1 + rg/Rs) F_device(Zs + rg) is least at Rs^2 = (Ropt - rg)^2 + rg Fmin / Gn.
    # rg's own noise pulls the optimum up, where subtracting rg from Ropt would pull it down.
    gn = rn / abs(z_opt) ** 2
    r_with_rg = math.sqrt((r_opt - gate_resistance) ** 2 + gate_resistance * fmin / gn)
    return {"alpha": alpha, "gamma": gamma, "delta": gamma * DELTA_OVER_GAMMA, "cgg_eff": cgs,
            "rn_ohm": rn, "fmin_db": 10 * math.log10(fmin),
            "zopt_intrinsic": z_opt, "zopt_with_rg": complex(r_with_rg, x_opt),
            "x_without_gate_noise_ohm": 1 / (OMEGA * cgs)}


def plot(out_png, fit, points, nf_at_50_db, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(4.6, 4.6), dpi=110)
    theta = np.linspace(0, 2 * np.pi, 361)
    axis.plot(np.cos(theta), np.sin(theta), color="black", linewidth=0.8)
    for r in (0.2, 0.5, 1.0, 2.0):
        axis.plot(r / (1 + r) + np.cos(theta) / (1 + r), np.sin(theta) / (1 + r), color="0.85", linewidth=0.5)
    axis.axhline(0, color="0.85", linewidth=0.5)
    for step_db in (0.1, 0.25, 0.5, 1.0):
        target = 10 ** ((fit["fmin_db"] + step_db) / 10)
        centre, radius = measure.noise_circle(fit["fmin"], fit["rn_ohm"], fit["gamma_opt"], target, Z0)
        circle = centre + radius * np.exp(1j * theta)
        inside = np.abs(circle) <= 1
        axis.plot(np.where(inside, circle.real, np.nan), np.where(inside, circle.imag, np.nan), linewidth=1)
        axis.annotate(f"+{step_db:g} dB", (centre.real, centre.imag + radius), fontsize=7, ha="center", va="bottom")
    gammas = [measure.reflection(z, Z0) for z in points]
    axis.plot([g.real for g in gammas], [g.imag for g in gammas], "k.", markersize=4, label="simulated sources")
    g_opt = fit["gamma_opt"]
    axis.plot(g_opt.real, g_opt.imag, "r*", markersize=9, label=f"optimum, Fmin {fit['fmin_db']:.2f} dB")
    axis.plot(0, 0, "bo", markersize=4, label=f"50 ohm, NF {nf_at_50_db:.2f} dB")
    axis.set_aspect("equal")
    axis.set_xlim(-1.05, 1.05)
    axis.set_ylim(-1.05, 1.05)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_xticks([])
    axis.set_yticks([])
    figure.tight_layout()
    figure.savefig(out_png, metadata={"Software": "scripts/noise_params.py", "Title": title})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--core-netlist", help="cells.spice of a sign-off run, whose extracted lna_core replaces "
                        "cells/lna_core.spice and its blocks")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_params"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "noise_circles.png"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    if args.corner not in kit.corners():
        parser.error(f"no corner {args.corner} in {kit.LIMITS.relative_to(ROOT)}")

    if args.core_netlist:
        try:
            core = extracted_core(args.core_netlist)
        except ValueError as error:
            parser.error(str(error))
        netlist = "extracted core"
    else:
        core = schematic_core()
        netlist = "schematic"

    lna_bench = (LNA_BENCH.format(), "xdut.xmacro.xcore.", "xdut.src")
    lna_points, lna_factors, lna_fit, lna_bias = source_pull(out, args.corner, "lna", lna_bench, core,
                                                             complex(Z0, 0), 0.4)
    nf_at_50_db = 10 * math.log10(lna_factors[0])

    ls, ld, lg = coil_value("Xls"), coil_value("Xld"), coil_value("Xlg")
    lg_loss = OMEGA * lg / 15
    gate_resistance = float(netlist_line("lna.spice", "Rgate").split()[3])
    # the core sees the source through Lg, its loss and the gate resistance
    core_centre = complex(Z0 + lg_loss + gate_resistance, OMEGA * lg)
    core_bench = (CORE_BENCH.format(ls=f"{ls:.4e}", ld=f"{ld:.4e}"), "xcore.", "src")
    _, _, core_fit, _ = source_pull(out, args.corner, "core", core_bench, core, core_centre, 0.3)

    without_rg, _ = run_point(out / "lna_without_rg", args.corner, lna_bench, complex(Z0, 0), core,
                              gate_resistance=False)

    # @m device parameters need the schematic's device names, which the extraction does not keep
    device = device_figures(out, args.corner)
    relation = classical_zopt(device, gate_resistance)
    relation["netlist"] = "schematic"
    wiring = gate_wiring(core) if args.core_netlist else 0.0
    if wiring:
        relation["gate_wiring_f"] = wiring
        relation["zopt_with_gate_wiring"] = classical_zopt(device, gate_resistance, wiring)["zopt_with_rg"]

    report = {
        "corner": args.corner,
        "frequency_hz": FREQUENCY,
        "netlist": netlist,
        "core_netlist": args.core_netlist,
        "lna": {"fmin_db": lna_fit["fmin_db"], "rn_ohm": lna_fit["rn_ohm"], "gamma_opt": str(lna_fit["gamma_opt"]),
                "gamma_opt_magnitude": abs(lna_fit["gamma_opt"]),
                "gamma_opt_angle_deg": math.degrees(cmath.phase(lna_fit["gamma_opt"])),
                "zopt_ohm": str(lna_fit["zopt"]), "nf_at_50_db": nf_at_50_db,
                "nf_at_50_without_rg_db": 10 * math.log10(without_rg), "bias": lna_bias},
        "core": {"fmin_db": core_fit["fmin_db"], "rn_ohm": core_fit["rn_ohm"], "zopt_ohm": str(core_fit["zopt"]),
                 "source_through_lg_ohm": str(core_centre)},
        "relation": {key: (str(value) if isinstance(value, complex) else value) for key, value in relation.items()},
        "device": device,
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "noise_params.json").write_text(json.dumps(report, indent=2) + "\n")
    plot(args.plot, lna_fit, lna_points, nf_at_50_db, f"SURLY noise circles at 2.44 GHz, {args.corner} ({netlist})")

    gamma_opt = lna_fit["gamma_opt"]
    print(f"netlist  {netlist}" + (f" from {args.core_netlist}" if args.core_netlist else "") + f", {args.corner}")
    print(f"lna   Fmin {lna_fit['fmin_db']:.3f} dB  NF at 50 ohm {nf_at_50_db:.3f} dB  Rn {lna_fit['rn_ohm']:.1f} ohm  "
          f"gamma_opt {abs(gamma_opt):.3f} at {math.degrees(cmath.phase(gamma_opt)):.1f} deg  "
          f"Zopt {lna_fit['zopt']:.1f} ohm")
    print(f"lna   NF at 50 ohm without the gate resistance {10 * math.log10(without_rg):.3f} dB")
    print(f"lna   bias g {lna_bias['g']:.3f} V  src {lna_bias['src']:.3f} V  x {lna_bias['x']:.3f} V  "
          f"vb {lna_bias['vb']:.3f} V  supply {lna_bias['supply_ma']:.2f} mA")
    print(f"core  Fmin {core_fit['fmin_db']:.3f} dB  Rn {core_fit['rn_ohm']:.1f} ohm  Zopt {core_fit['zopt']:.1f} ohm "
          f"(the source through Lg gives {core_centre:.1f} ohm)")
    print(f"relation on the schematic's M1 (VGS {device['v(xdut.xmacro.xcore.g)'] - device['v(xdut.src)']:.3f} V)  "
          f"alpha {relation['alpha']:.3f}  Cgg+Cgd {relation['cgg_eff'] * 1e15:.0f} fF  Fmin {relation['fmin_db']:.2f} dB  "
          f"Zopt intrinsic {relation['zopt_intrinsic']:.1f} ohm  with rg {relation['zopt_with_rg']:.1f} ohm  "
          f"X without induced gate noise {relation['x_without_gate_noise_ohm']:.1f} ohm")
    if wiring:
        print(f"relation with the extraction's {wiring * 1e15:.0f} fF from g to nets other than g_in added to Cgs  "
              f"Zopt with rg {relation['zopt_with_gate_wiring']:.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
