#!/usr/bin/env python3
"""Noise parameters of the LNA and of its core at 2.44 GHz from source-pull .noise runs."""

import argparse
import cmath
import concurrent.futures
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surly import kit, measure  # noqa: E402
from surly.spice_data import read_wrdata  # noqa: E402

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
LEAF_CELLS = ["lna_cascode", "lna_bias", "lna_oneshot", "lna_clamp", "lna_load"]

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
Xdut source rf_out en iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9
"""

# core alone: the source drives g_in, where Lg and the gate resistance would end
CORE_BENCH = REFERENCE + """
Vsupply vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Rdc source 0 100k noisy=0
Xcore source src drain iref vb_mix en vdd 0 lna_core
Xls src 0 coil l={ls} q=10
Xld vdd drain coil l={ld} q=10
Xload drain rf_out vb_mix vdd 0 lna_load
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


def cells_text(gate_resistance=True):
    text = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAF_CELLS]
    text.append((ROOT / "cells" / "coils.spice").read_text())
    text.append((ROOT / "benches" / "reference.spice").read_text())
    core = (ROOT / "cells" / "lna_core.spice").read_text()
    text.append("\n".join(line for line in core.splitlines() if not line.startswith(".include")))
    top = (ROOT / "cells" / "lna.spice").read_text()
    lines = [line for line in top.splitlines() if not line.startswith(".include")]
    if not gate_resistance:
        lines = [("Rgate lg_out g_in 1e-6" if line.startswith("Rgate ") else line) for line in lines]
    text.append("\n".join(lines))
    return "\n".join(text)


def tuning(zs):
    """Ideal reactance in series with the source resistor, noiseless by nature."""
    if abs(zs.imag) < 1e-3:
        return "Vtune tune source 0"
    if zs.imag > 0:
        return f"Ltune tune source {zs.imag / OMEGA:.6e}"
    return f"Ctune tune source {-1 / (OMEGA * zs.imag):.6e}"


def run_point(folder, corner, bench, zs, gate_resistance=True):
    kit.prepare(folder)
    deck = ["* source pull point", kit.header(corner), cells_text(gate_resistance),
            SOURCE.format(rs=f"{zs.real:.6g}", tuning=tuning(zs)), bench, CONTROL.format(f=FREQUENCY - 10e6, f2=FREQUENCY + 10e6)]
    (folder / "run.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    gain = read_wrdata(folder / "gain.txt", ["frequency", "v(rf_out)"])["v(rf_out)"]
    noise = read_wrdata(folder / "noise.txt", ["frequency", "onoise_spectrum"])["onoise_spectrum"]
    nf_db = measure.noise_figure_db(np.abs(noise) ** 2, gain, rs=zs.real)
    return float(10 ** (nf_db[1] / 10))


def source_pull(out, corner, name, bench, centre, spread):
    """Noise factor at a ring of source impedances around centre."""
    points = [centre]
    for radius in (spread, 2 * spread):
        for angle in range(0, 360, 60 if radius == spread else 90):
            points.append(centre + radius * abs(centre) * cmath.exp(1j * math.radians(angle + (30 if radius > spread else 0))))
    points = [z for z in points if z.real > 1.0]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(run_point, out / name / f"p{index}", corner, bench, z) for index, z in enumerate(points)]
        factors = [future.result() for future in futures]
    gammas = np.array([measure.reflection(z, Z0) for z in points])
    fit = measure.fit_noise_parameters(gammas, np.array(factors), Z0)
    return points, factors, fit


def device_figures(out, corner):
    """gm, gd0, Cgs, Cgd and drain noise of M1 at its bias, for the classical relation."""
    folder = kit.prepare(out / "device")
    device = "m.xdut.xcore.xcascode.xm1.msky130_fd_pr__nfet_01v8"
    deck = ["* M1 operating point", kit.header(corner), cells_text(),
            "Vsupply vdd 0 {vdd}\nVen en 0 {vdd}\nIref 0 iref 100u\nRs rf_in 0 50",
            "Xdut rf_in rf_out en iref vdd 0 lna",
            "Xmixer md rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62\nVmd md 0 0.9",
            ".options num_threads=1", ".control", "op",
            f"print @{device}[gm] @{device}[gds] @{device}[cgg] @{device}[cgd] @{device}[id]",
            f"print @{device}[cgso] @{device}[cgdo] @{device}[cgbo]",
            "print v(xdut.xcore.g) v(xdut.src) v(xdut.xcore.x)", "quit 0", ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and line.count("=") == 1:
            name, value = line.split(" = ")
            values[name.strip().split("[")[-1].rstrip("]") if "@" in name else name.strip()] = float(value)
    needed = ["gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "id", "v(xdut.xcore.g)", "v(xdut.src)"]
    if result.returncode != 0 or any(key not in values for key in needed):
        raise RuntimeError(f"M1 operating point failed in {folder}")

    # gd0: the channel conductance at VDS = 0 and the same VGS
    vgs = values["v(xdut.xcore.g)"] - values["v(xdut.src)"]
    deck = ["* M1 at VDS = 0", kit.header(corner),
            f"Vg g 0 {vgs:.6f}\nVd d 0 0",
            "X1 d g 0 0 " + " ".join(netlist_line("lna_cascode.spice", "Xm1").split()[5:]),
            ".options num_threads=1", ".control", "op", "print @m.x1.msky130_fd_pr__nfet_01v8[gds]", "quit 0", ".endc", ".end"]
    (folder / "gd0.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "gd0.sp"], cwd=folder, capture_output=True, text=True)
    gd0 = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if "[gds] = " in line]
    if result.returncode != 0 or not gd0:
        raise RuntimeError(f"gd0 run failed in {folder}")
    values["gd0"] = gd0[0]
    return values


def classical_zopt(device, gate_resistance):
    """Optimum source impedance of the intrinsic device, then with the gate resistance in series."""
    alpha = device["gm"] / device["gd0"]
    gamma = 2.0 / 3.0
    ratio = math.sqrt(DELTA_OVER_GAMMA / 5.0)
    # ngspice gives the intrinsic derivatives and the overlaps apart; Cgd counts once more for the
    # cascode node's gain near -1
    cgg = device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"]
    cgd = device["cgdo"] - device["cgd"]
    cgs = cgg + cgd
    c2 = CORRELATION ** 2
    denominator = OMEGA * cgs * (alpha ** 2 * ratio ** 2 * (1 - c2) + (1 + alpha * CORRELATION * ratio) ** 2)
    r_opt = alpha * ratio * math.sqrt(1 - c2) / denominator
    x_opt = (1 + alpha * CORRELATION * ratio) / denominator
    z_opt = complex(r_opt, x_opt)

    # a noisy series r in front: minimise the combined noise over the source impedance
    def excess(zs):
        return abs(zs + gate_resistance - z_opt) ** 2 / (zs.real + gate_resistance)

    best = min((complex(r, x_opt - 0.0) for r in np.linspace(0.5, 3 * r_opt, 4000)), key=excess)
    return {"alpha": alpha, "gamma": gamma, "delta": gamma * DELTA_OVER_GAMMA, "cgg_eff": cgs,
            "zopt_intrinsic": z_opt, "zopt_with_rg": best}


def plot(out_png, lna_fit, lna_points, lna_factors):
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
        target = 10 ** ((lna_fit["fmin_db"] + step_db) / 10)
        centre, radius = measure.noise_circle(lna_fit["fmin"], lna_fit["rn_ohm"], lna_fit["gamma_opt"], target, Z0)
        circle = centre + radius * np.exp(1j * theta)
        inside = np.abs(circle) <= 1
        axis.plot(np.where(inside, circle.real, np.nan), np.where(inside, circle.imag, np.nan), linewidth=1)
        axis.annotate(f"+{step_db:g} dB", (centre.real, centre.imag + radius), fontsize=7, ha="center", va="bottom")
    gammas = [measure.reflection(z, Z0) for z in lna_points]
    axis.plot([g.real for g in gammas], [g.imag for g in gammas], "k.", markersize=4, label="simulated sources")
    g_opt = lna_fit["gamma_opt"]
    axis.plot(g_opt.real, g_opt.imag, "r*", markersize=9, label=f"optimum, Fmin {lna_fit['fmin_db']:.2f} dB")
    axis.plot(0, 0, "bo", markersize=4, label="50 ohm")
    axis.set_aspect("equal")
    axis.set_xlim(-1.05, 1.05)
    axis.set_ylim(-1.05, 1.05)
    axis.set_title("SURLY noise circles at 2.44 GHz, tt (schematic)", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_xticks([])
    axis.set_yticks([])
    figure.tight_layout()
    figure.savefig(out_png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_params"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "noise_circles.png"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)

    lna_points, lna_factors, lna_fit = source_pull(out, args.corner, "lna", LNA_BENCH, complex(Z0, 0), 0.4)

    ls, ld, lg = coil_value("Xls"), coil_value("Xld"), coil_value("Xlg")
    lg_loss = OMEGA * lg / 15
    gate_resistance = float(netlist_line("lna.spice", "Rgate").split()[3])
    # the core sees the source through Lg, its loss and the gate resistance
    core_centre = complex(Z0 + lg_loss + gate_resistance, OMEGA * lg)
    core_bench = CORE_BENCH.format(ls=f"{ls:.4e}", ld=f"{ld:.4e}")
    core_points, core_factors, core_fit = source_pull(out, args.corner, "core", core_bench, core_centre, 0.3)

    without_rg = run_point(out / "lna_without_rg", args.corner, LNA_BENCH, complex(Z0, 0), gate_resistance=False)

    device = device_figures(out, args.corner)
    relation = classical_zopt(device, gate_resistance)

    report = {
        "corner": args.corner,
        "frequency_hz": FREQUENCY,
        "lna": {"fmin_db": lna_fit["fmin_db"], "rn_ohm": lna_fit["rn_ohm"], "gamma_opt": str(lna_fit["gamma_opt"]),
                "zopt_ohm": str(lna_fit["zopt"]), "nf_at_50_db": 10 * math.log10(lna_factors[0]),
                "nf_at_50_without_rg_db": 10 * math.log10(without_rg)},
        "core": {"fmin_db": core_fit["fmin_db"], "rn_ohm": core_fit["rn_ohm"], "zopt_ohm": str(core_fit["zopt"])},
        "relation": {key: (str(value) if isinstance(value, complex) else value) for key, value in relation.items()},
        "device": device,
    }
    (out / "noise_params.json").write_text(json.dumps(report, indent=2))
    plot(args.plot, lna_fit, lna_points, lna_factors)

    print(f"lna   Fmin {lna_fit['fmin_db']:.3f} dB  NF at 50 ohm {10 * math.log10(lna_factors[0]):.3f} dB  "
          f"Rn {lna_fit['rn_ohm']:.1f} ohm  gamma_opt {lna_fit['gamma_opt']:.3f}  Zopt {lna_fit['zopt']:.1f} ohm")
    print(f"lna   NF at 50 ohm without the gate resistance {10 * math.log10(without_rg):.3f} dB")
    print(f"core  Fmin {core_fit['fmin_db']:.3f} dB  Rn {core_fit['rn_ohm']:.1f} ohm  Zopt {core_fit['zopt']:.1f} ohm "
          f"(the source through Lg gives {core_centre:.1f} ohm)")
    print(f"relation  alpha {relation['alpha']:.3f}  Cgg+Cgd {relation['cgg_eff'] * 1e15:.0f} fF  "
          f"Zopt intrinsic {relation['zopt_intrinsic']:.1f} ohm  with rg {relation['zopt_with_rg']:.1f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
