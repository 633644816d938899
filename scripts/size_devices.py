#!/usr/bin/env python3
"""Sizes and operating points of the SURLY transistors as drawn in cells/."""

import concurrent.futures
import json
import math
import pathlib
import re
import sys
import textwrap
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from surly import gmid, kit, ngspice  # noqa: E402
from surly.gmid import OP_VALUES, TableError  # noqa: E402
from surly.ngspice import SimulationError  # noqa: E402

GENERATOR = "scripts/size_devices.py"
OUT = ROOT / "build" / "sizing"
RUNS = OUT / "runs"

NFET = gmid.DEVICES["nfet_01v8"]["model"]
LENGTH = 0.15
FINGER = 2.0
END_STRIP = 0.29
INNER_STRIP = 0.33

IREF = 100e-6
HEADROOM = 0.35
M1_CURRENT = 5e-3
M3_FINGERS = 4
M4_FINGERS = 2
RLVL_SEGMENT = "sky130_fd_pr__res_high_po w=0.35 l=0.925"
SEARCH_FINGERS = range(100, 401, 2)
# a .spiceinit that keeps a home one out and sets no compatibility mode, for the binning check
NO_COMPATIBILITY = "* no compatibility mode\n"

# source coil loss, as cells/coils.spice draws it
F0 = 2.44e9
LS = 1.0e-9
LS_Q = 10.0
LS_LOSS = 2 * math.pi * F0 * LS / LS_Q

# the cell and instance that draw M1, whose finger count must match the DC run
CELL = "lna_cascode"
M1_DEVICE = "Xm1"

S1_WIDTH = 36.0
S1_FINGERS = 6
CLAMP_WIDTH = 0.5
RISO_SEGMENT = "sky130_fd_pr__res_high_po w=0.35 l=17.5"
RISO_SEGMENTS = 4
CLAMPS = {"N2": "g", "N3": "vb", "N4": "vb_mix", "N5": "vcas"}
PROBE = 0.01


# deck pieces

def diffusion(width, nf):
    """Drain and source totals of nf fingers: shared inner strips, end strips on the outside."""
    if nf < 1 or width <= 0:
        raise ValueError(f"no device with W = {width:g} um in {nf} fingers")
    finger = width / nf
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for strip in range(nf + 1):
        length = END_STRIP if strip in (0, nf) else INNER_STRIP
        side = "s" if strip % 2 == 0 else "d"
        totals[f"a{side}"] += finger * length
        totals[f"p{side}"] += 2 * (finger + length)
    return totals


def instance(name, drain, gate, source, body, width, nf=1):
    geometry = diffusion(width, nf)
    return (
        f"X{name} {drain} {gate} {source} {body} {NFET} L={LENGTH:g} W={width:.6g} nf={nf} "
        + " ".join(f"{key}={geometry[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
    )


def parse_prints(log, names):
    """Values of 'print' lines in an ngspice log, raising when one is missing or not a finite number."""
    printed = {name.lower(): value for name, value in ngspice.printed_values(log).items()}
    result = {}
    for name in names:
        if name.lower() not in printed:
            shown = [line.strip() for line in log.splitlines() if line.split("=")[0].strip().lower() == name.lower()]
            if shown:
                raise SimulationError(f"value {name} is not a finite number: {shown[-1]}")
            raise SimulationError(f"value {name} missing from the ngspice log")
        result[name] = printed[name.lower()]
    return result


def run_op(folder, title, corner, body, names, hsa=True, commands=()):
    """One operating point, printing the named values."""
    deck = "\n".join(
        [title, kit.header(corner).rstrip(), ".options num_threads=1 sparse", *body, ".control", "op"]
        + [f"print {name}" for name in names]
        + list(commands)
        + [".endc", ".end", ""]
    )
    log = ngspice.run(folder, "op.cir", deck, init=ngspice.HSA if hsa else NO_COMPATIBILITY)

    # A failed operating point falls back to a transient one without stopping the run.
    if "transient op" in log.lower():
        raise SimulationError(f"{folder}: operating point needed the transient fallback")
    return parse_prints(log, names), log


def op_names(*devices):
    return [f"{ngspice.inner(device, NFET)}[{value}]" for device in devices for value in OP_VALUES]


def device_values(name, log_values):
    prefix = ngspice.inner(name, NFET)
    values = {value: log_values[f"{prefix}[{value}]"] for value in OP_VALUES}
    cgg, cgs, cgd = gmid.gate_capacitances(*(values[key] for key in ("cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")))
    values.update(cgg_total=float(cgg), cgs_total=float(cgs), cgd_total=float(cgd))
    return values


def on_resistance(voltage, current):
    if not current > 0:
        raise SimulationError(f"{current:g} A with {voltage:g} V across: the device conducts the wrong way")
    return voltage / current


def current_ratio(m1_current, m1_width, m3_width, reference=IREF):
    """I(M1) over the width ratio times the reference: 1 for an ideal mirror."""
    if not (m1_current > 0 and m1_width > 0 and m3_width > 0 and reference > 0):
        raise ValueError("current ratio needs positive currents and widths")
    return m1_current / (m1_width / m3_width * reference)


# bias stack

def stack_body(counts):
    """Iref through Rlvl and M4 into M3, and one M1-M2 stack for each M1 finger count, on the same vb and vcas.

    The stacks load vb and vcas with gates only, so one run gives each count as if it stood alone.
    """
    body = [
        "vdd vdd 0 {vdd}",
        f"iref vdd vcas {IREF:g}",
        f"Xrlvl1 vcas rlvl 0 {RLVL_SEGMENT}",
        f"Xrlvl2 rlvl vb 0 {RLVL_SEGMENT}",
        instance("M4", "vb", "vcas", "y", "0", FINGER * M4_FINGERS, M4_FINGERS),
        instance("M3", "y", "vb", "0", "0", FINGER * M3_FINGERS, M3_FINGERS),
    ]
    for count in counts:
        if count % 2:
            raise ValueError(f"M1 needs an even finger count, not {count}")
        body += [
            instance(f"M1_{count}", f"x{count}", "vb", f"src{count}", "0", FINGER * count, count),
            f"rls{count} src{count} 0 {LS_LOSS:.6g}",
            instance(f"M2_{count}", f"drain{count}", "vcas", f"x{count}", "0", FINGER * count / 2, count // 2),
            f"vsense{count} vdd drain{count} 0",
        ]
    return body


def nearest_count(counts, currents, target):
    """Finger count whose current lies nearest the target; the current must rise with the count."""
    counts = list(counts)
    currents = [float(current) for current in currents]
    if len(counts) < 2 or len(counts) != len(currents):
        raise ValueError(f"{len(counts)} counts against {len(currents)} currents")
    if not all(math.isfinite(current) for current in currents):
        raise ValueError("current curve holds NaN or infinite values")
    pairs = sorted(zip(counts, currents))
    if any(later[1] <= earlier[1] for earlier, later in zip(pairs, pairs[1:])):
        raise ValueError("current does not rise with the finger count")
    if not pairs[0][1] <= target <= pairs[-1][1]:
        raise ValueError(f"{target:g} A lies outside {pairs[0][1]:g} .. {pairs[-1][1]:g} A")
    return min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))[0]


def search_m1():
    counts = list(SEARCH_FINGERS)
    names = [f"i(vsense{count})" for count in counts]
    values, _ = run_op(RUNS / "search_tt", "M1 finger search tt", "tt", stack_body(counts), names)
    currents = [values[name] for name in names]
    return {"counts": counts, "currents_a": currents, "m1_fingers": nearest_count(counts, currents, M1_CURRENT)}


def run_stack(corner, count):
    devices = {"M1": f"M1_{count}", "M2": f"M2_{count}", "M3": "M3", "M4": "M4"}
    nodes = ["v(vdd)", "v(vb)", "v(vcas)", "v(y)", f"v(x{count})", f"v(src{count})", f"i(vsense{count})"]
    values, _ = run_op(RUNS / f"stack_{corner}", f"bias stack {corner}", corner, stack_body([count]), nodes + op_names(*devices.values()))
    vdd, vb, vcas, y, x, src, current = (values[name] for name in nodes)

    m1 = device_values(devices["M1"], values)
    if abs(m1["id"] - current) > 1e-3 * current:
        raise SimulationError(f"stack {corner}: M1 carries {m1['id']:.4g} A but the supply gives {current:.4g} A")

    terminals = {"M1": (vb - src, x - src), "M2": (vcas - x, vdd - x), "M3": (vb, y), "M4": (vcas - y, vb - y)}
    fingers = {"M1": count, "M2": count // 2, "M3": M3_FINGERS, "M4": M4_FINGERS}
    figures = {}
    for name, (vgs, vds) in terminals.items():
        device = device_values(devices[name], values)
        width = FINGER * fingers[name]
        figures[name] = {
            "w_um": width,
            "l_um": LENGTH,
            "nf": fingers[name],
            "id_a": device["id"],
            "vgs_v": vgs,
            "vds_v": vds,
            "gm_id_per_v": device["gm"] / device["id"],
            "id_w_a_per_um": device["id"] / width,
            "gm_s": device["gm"],
            "gds_s": device["gds"],
            "gm_gds": device["gm"] / device["gds"],
            "cgg_f": device["cgg_total"],
            "cgd_f": device["cgd_total"],
            "ft_hz": device["gm"] / (2 * math.pi * device["cgg_total"]),
        }
    return {
        "vdd_v": vdd,
        "vb_v": vb,
        "vcas_v": vcas,
        "y_v": y,
        "x_v": x,
        "src_v": src,
        "m1_current_a": current,
        "current_ratio": current_ratio(current, figures["M1"]["w_um"], figures["M3"]["w_um"]),
        "devices": figures,
    }


def run_stacks(count):
    with concurrent.futures.ThreadPoolExecutor(max_workers=ngspice.MAX_JOBS) as pool:
        futures = {corner: pool.submit(run_stack, corner, count) for corner in kit.corners()}
        return {corner: future.result() for corner, future in futures.items()}


# M1 from the gm/ID tables

def load_tables():
    tables = {}
    for corner in kit.corners():
        table = gmid.load_table("nfet_01v8", LENGTH, corner)
        meta = table["meta"]
        missing = [key for key in ("w_um", "l_um", "vds_v") if key not in meta]
        if missing:
            raise TableError(f"nfet_01v8 {corner} table lacks {', '.join(missing)}")
        if float(meta["l_um"]) != LENGTH:
            raise TableError(f"nfet_01v8 {corner} table is for L = {meta['l_um']} um")
        tables[corner] = table
    return tables


def table_points(tables, width):
    """M1 read from the tables at the density of 5 mA in its width, scaled to that width."""
    density = M1_CURRENT / width
    corners = {}
    for corner, table in tables.items():
        point = gmid.at_density(table, density)
        scale = width / float(table["meta"]["w_um"])
        corners[corner] = {
            "vgs_v": point["vgs_v"],
            "gm_id_per_v": point["gm_id_per_v"],
            "gm_s": point["gm_s"] * scale,
            "cgs_f": point["cgs_f"] * scale,
            "cgd_f": point["cgd_f"] * scale,
            "ft_hz": point["ft_hz"],
            "gm_gds": point["gm_gds"],
        }
    return {"w_um": width, "id_w_a_per_um": density, "vds_v": float(tables["tt"]["meta"]["vds_v"]), "corners": corners}


# one-shot switch and clamps

def switch_corner(corner, stack):
    """S1 and Riso between vb and vb + probe, the clamps on at the probe and off at their nodes' voltages."""
    vb = stack["vb_v"]
    off_voltages = {"g": vb, "vb": vb, "vb_mix": vb, "vcas": stack["vcas_v"]}
    body = [
        "vdd vdd 0 {vdd}",
        f"vvb vb 0 {vb:.6g}",
        f"vs1 s1 0 {vb + PROBE:.6g}",
        f"vriso riso 0 {vb + PROBE:.6g}",
        f"vprobe probe 0 {PROBE:g}",
        instance("S1", "s1", "vdd", "vb", "0", S1_WIDTH, S1_FINGERS),
        *[f"Xriso{k} {'riso' if k == 0 else f'riso{k}'} {'vb' if k == RISO_SEGMENTS - 1 else f'riso{k + 1}'} 0 {RISO_SEGMENT}"
          for k in range(RISO_SEGMENTS)],
        instance("ON", "probe", "vdd", "0", "0", CLAMP_WIDTH),
    ]
    for name, node in CLAMPS.items():
        body += [f"v{name} off{name} 0 {off_voltages[node]:.6g}", instance(name, f"off{name}", "0", "0", "0", CLAMP_WIDTH)]
    names = ["i(vs1)", "i(vriso)", f"{ngspice.inner('ON', NFET)}[id]"] + [f"i(v{name})" for name in CLAMPS]
    values, _ = run_op(RUNS / f"switch_{corner}", f"one-shot switch and clamps {corner}", corner, body, names)

    riso = on_resistance(PROBE, -values["i(vriso)"])
    s1 = on_resistance(PROBE, -values["i(vs1)"])
    clamp = on_resistance(PROBE, values[f"{ngspice.inner('ON', NFET)}[id]"])
    leakage = {
        name: {"node": node, "v_node_v": off_voltages[node], "leak_a": -values[f"i(v{name})"]}
        for name, node in CLAMPS.items()
    }
    return {"vb_v": vb, "vdd_v": stack["vdd_v"], "s1_ron_ohm": s1, "riso_ohm": riso, "clamp_ron_ohm": clamp, "clamps_off": leakage}


def run_switches(stacks):
    with concurrent.futures.ThreadPoolExecutor(max_workers=ngspice.MAX_JOBS) as pool:
        futures = {corner: pool.submit(switch_corner, corner, stack) for corner, stack in stacks.items()}
        return {corner: future.result() for corner, future in futures.items()}


# binning of multi-finger devices

def binning_check(vgs, count, vds):
    """M1 as one multi-finger device against its fingers as separate devices, with and without ngbehavior=hsa."""
    single = diffusion(FINGER, 1)
    names = []
    body = [f"vg g 0 {vgs:.4f}"]
    # A gets the summed diffusion of the separate devices, so a match in Cbd means totals.
    cases = {
        "A": (count * single["ad"], count * single["pd"]),
        "B": (single["ad"], single["pd"]),
    }
    for name, (area, perimeter) in cases.items():
        body += [
            f"vd{name} d{name} 0 {vds:g}",
            f"X{name} d{name} g 0 0 {NFET} L={LENGTH:g} W={FINGER * count:g} nf={count} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ]
    body.append(f"vdP dP 0 {vds:g}")
    for index in range(count):
        body.append(instance(f"P{index}", "dP", "g", "0", "0", FINGER))

    for name in ("A", "B", "P0"):
        prefix = ngspice.inner(name, NFET)
        names += [f"{prefix}[{value}]" for value in ("gm", "cgg", "cgso", "cgdo", "cgbo", "capbd", "capbs")]
    names += ["i(vdA)", "i(vdB)", "i(vdP)"]

    results = {}
    for hsa in (False, True):
        mode = "hsa" if hsa else "none"
        show = [f"show {ngspice.inner(name, NFET)[1:]} : model" for name in ("A", "B", "P0")]
        values, log = run_op(RUNS / f"binning_{mode}", "multi-finger binning", "tt", body, names, hsa=hsa, commands=show)
        rows = [line for line in log.splitlines() if line.strip().startswith("model ")]
        bins = dict(pair for row in rows for pair in re.findall(r"\b(x\w+):(nshort_model\.\d+)", row))
        if sorted(bins) != ["xa", "xb", "xp0"]:
            raise SimulationError(f"model bins missing from the binning log: {bins}")

        devices = {}
        for name, copies, current in (("A", 1, "i(vdA)"), ("B", 1, "i(vdB)"), ("P0", count, "i(vdP)")):
            prefix = ngspice.inner(name, NFET)
            device = {value: values[f"{prefix}[{value}]"] * copies for value in ("gm", "cgg", "cgso", "cgdo", "cgbo", "capbd", "capbs")}
            devices[name] = {
                "id_a": -values[current],
                "gm_s": device["gm"],
                "cgg_f": device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"],
                "capbd_f": device["capbd"],
                "capbs_f": device["capbs"],
            }
        results[mode] = {"devices": devices, "bins": bins}
    return {"vgs_v": vgs, "vds_v": vds, "fingers": count, "modes": results}


def binning_findings(binning):
    findings = []
    for mode, label in (("none", "Without a compatibility mode"), ("hsa", "With ngbehavior=hsa")):
        devices = binning["modes"][mode]["devices"]
        error = devices["A"]["id_a"] / devices["P0"]["id_a"] - 1
        basis = "the W per finger" if abs(error) < 1e-3 else "the total W"
        findings.append(
            f"{label}, the current of the nf = {binning['fingers']} device differs from that of the parallel devices by"
            f" {error * 100:+.1f} %, so the bin goes by {basis}."
        )
    devices = binning["modes"]["hsa"]["devices"]
    total = devices["A"]["capbd_f"] / devices["P0"]["capbd_f"] - 1
    each = devices["B"]["capbd_f"] / devices["P0"]["capbd_f"] - 1
    kind = "totals over the fingers" if abs(total) < abs(each) else "per finger"
    findings.append(
        f"The drain junction capacitance is {total * 100:+.1f} % off the parallel devices with ad and as as totals"
        f" and {each * 100:+.1f} % off with per-finger values, so ad, as, pd and ps are {kind}."
    )
    return findings


# report

def engineering(value, unit, digits=3):
    prefixes = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
    magnitude = abs(value)
    for scale, prefix in prefixes:
        if magnitude >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "|".join(" --- " for _ in headings) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def prose(*sentences):
    """One paragraph of the report, wrapped."""
    return textwrap.wrap(" ".join(sentences), width=110, break_on_hyphens=False, break_long_words=False)


def report(sizes):
    """sizes.md: a short head, then parts that each say what was run and what it gives and read on their own."""
    parts = [
        part_devices_tt(sizes),
        part_gmid_tables(sizes),
        part_finger_count(sizes),
        part_mirror_ratio(sizes),
        part_m1_bias(sizes),
        part_bias_network(sizes),
        part_switch(sizes),
        part_binning(sizes),
        part_cells(sizes),
    ]
    lines = [
        f"Generated by {GENERATOR}.",
        "",
        "# SURLY device sizes and operating points",
        "",
        *prose(
            "Sizes and DC operating points of the SURLY transistors, from direct ngspice runs of the sky130 models at",
            f"{words(sizes['stacks'])}, the corners of signoff/lna.limits.toml.",
            f"All transistors here are {NFET} at L = {LENGTH:g} um with the drawn drain and source strips",
            f"({INNER_STRIP:g} um shared, {END_STRIP:g} um at the ends).",
            "Every run uses ngbehavior=hsa, which bins a multi-finger device by its finger width, unless its part says otherwise.",
            "Each part says what was run and what it gives, and reads on its own:",
        ),
        "",
    ]
    lines += [f"- {part[0].removeprefix('## ')}" for part in parts]
    for part in parts:
        lines += ["", *part]
    lines.append("")
    return "\n".join(lines)


def stack_words(m1, m2):
    """The bias stack of the DC runs in words, with M1's and M2's finger counts as given."""
    return (
        f"Iref = {IREF * 1e6:g} uA from an ideal source into vcas, through Rlvl to vb and through M4 ({M4_FINGERS} fingers,"
        f" gate at vcas) into M3 ({M3_FINGERS} fingers, gate at vb); M1 ({m1} fingers) with its gate at vb and its source"
        f" through the {LS_LOSS:.3g} ohm loss of the {LS * 1e9:g} nH, Q {LS_Q:g} source coil, under the cascode M2 ({m2}"
        " fingers, gate at vcas)"
    )


def part_devices_tt(sizes):
    count = sizes["search"]["m1_fingers"]
    tt = sizes["stacks"]["tt"]
    switches = sizes["switches"]
    lines = [
        "## Devices at tt",
        "",
        *prose(
            f"M1 to M4 are from the DC operating point at tt of the bias stack, with M1 at {count} fingers and an ideal",
            f"Iref = {IREF * 1e6:g} uA. S1 and the power-down clamps are from their on-state runs at tt, gate at vdd and",
            f"{PROBE * 1e3:g} mV across, S1's source at the stack's V(vb) and the clamps' at 0 V.",
            "The table gives each device's size, current and bias point at tt;",
            f"for S1 and the clamps, ID is the {PROBE * 1e3:g} mV over their on-resistance.",
        ),
        "",
    ]
    rows = []
    roles = {"M1": "common-source input", "M2": "cascode", "M3": "mirror", "M4": "cascode replica"}
    for name, device in tt["devices"].items():
        rows.append([
            name, roles[name], f"{device['w_um']:g}", device["nf"], engineering(device["id_a"], "A"),
            f"{device['vgs_v']:.3f}", f"{device['vds_v']:.3f}", f"{device['gm_id_per_v']:.2f}",
            engineering(device["id_w_a_per_um"], "A/um"), engineering(device["gm_s"], "S"), engineering(device["ft_hz"], "Hz"),
        ])
    vb = switches["tt"]["vb_v"]
    for name, role, width, resistance, vgs, nf in (
        ("S1", "one-shot switch", S1_WIDTH, switches["tt"]["s1_ron_ohm"], tt["vdd_v"] - vb, S1_FINGERS),
        ("N2 to N5", "power-down clamps", CLAMP_WIDTH, switches["tt"]["clamp_ron_ohm"], tt["vdd_v"], 1),
    ):
        rows.append([name, role, f"{width:g}", nf, engineering(PROBE / resistance, "A"), f"{vgs:.3f}", f"{PROBE:.3f}", "", "", "", ""])
    lines += table(["device", "role", "W (um)", "nf", "ID", "VGS (V)", "VDS (V)", "gm/ID (1/V)", "ID/W", "gm", "fT"], rows)
    return lines


def part_gmid_tables(sizes):
    tables = sizes["tables"]
    count = sizes["search"]["m1_fingers"]
    m1_vds = sizes["stacks"]["tt"]["devices"]["M1"]["vds_v"]
    lines = [
        "## M1 from the gm/ID tables",
        "",
        *prose(
            f"scripts/gmid_sweep.py swept VGS of one {NFET} at L = {LENGTH:g} um and VDS = {tables['vds_v']:g} V",
            "at each corner and wrote the gm/ID tables in build/gmid/. Read at M1's current density,",
            f"{M1_CURRENT * 1e3:g} mA in {tables['w_um']:g} um ({tables['id_w_a_per_um'] * 1e6:.2f} uA/um, {count} fingers from the DC run of",
            "the stack), and scaled to the full width, they give M1's first-cut bias point.",
            "They leave out the source coil's loss and the cascode, which sets M1's VDS",
            f"({m1_vds:.3f} V at tt in the DC run of the stack).",
        ),
        "",
    ]
    rows = []
    for corner, point in tables["corners"].items():
        rows.append([
            corner, f"{point['vgs_v']:.3f}", f"{point['gm_id_per_v']:.2f}", f"{point['gm_s'] * 1e3:.1f}",
            f"{point['cgs_f'] * 1e15:.0f}", f"{point['cgd_f'] * 1e15:.1f}", f"{point['ft_hz'] / 1e9:.1f}",
            f"{point['gm_gds']:.1f}",
        ])
    lines += table(["corner", "VGS (V)", "gm/ID (1/V)", "gm (mS)", "Cgs (fF)", "Cgd (fF)", "fT (GHz)", "gm/gds"], rows)
    return lines


def part_finger_count(sizes):
    search = sizes["search"]
    count = search["m1_fingers"]
    near = [index for index, value in enumerate(search["counts"]) if abs(value - count) <= 4]
    lines = [
        "## M1 finger count",
        "",
        *prose(
            f"One DC operating point at tt of the bias stack: {stack_words('N', 'N/2')},",
            f"with one M1-M2 pair for every even N from {search['counts'][0]} to {search['counts'][-1]}.",
            "The pairs share vb and vcas and load them with gates only, so each count runs as if it stood alone.",
            f"It gives the count whose M1 current lands nearest {M1_CURRENT * 1e3:g} mA at tt: {count} fingers ({FINGER * count:g} um).",
        ),
        "",
    ]
    rows = [[search["counts"][index], f"{search['currents_a'][index] * 1e3:.3f}"] for index in near]
    lines += table(["M1 fingers", "I(M1) at tt (mA)"], rows)
    return lines


def part_mirror_ratio(sizes):
    count = sizes["search"]["m1_fingers"]
    stacks = sizes["stacks"]
    lines = [
        "## Mirror ratio",
        "",
        *prose(
            f"The DC operating point of the real bias stack at each corner: {stack_words(count, count // 2)}.",
            "It gives M1's current and the mirror ratio I(M1)/(N_w Iref),",
            f"with N_w = W(M1)/W(M3) = {FINGER * count:g}/{FINGER * M3_FINGERS:g}; an ideal mirror would give 1.",
        ),
        "",
    ]
    rows = [
        [corner, f"{point['vdd_v']:.2f}", f"{point['m1_current_a'] * 1e3:.3f}", f"{point['current_ratio']:.3f}"]
        for corner, point in stacks.items()
    ]
    lines += table(["corner", "vdd (V)", "I(M1) (mA)", "I(M1)/(N_w Iref)"], rows)
    return lines


def part_m1_bias(sizes):
    count = sizes["search"]["m1_fingers"]
    lines = [
        "## M1 at its bias",
        "",
        *prose(
            f"M1's operating point in the DC run of the real bias stack at each corner: {stack_words(count, count // 2)}.",
            "It gives M1's gm, gm/ID, gate capacitances (with overlap), fT and gm/gds as it sits in the circuit,",
            "to set against the first cut from the gm/ID tables.",
        ),
        "",
    ]
    rows = []
    for corner, point in sizes["stacks"].items():
        device = point["devices"]["M1"]
        rows.append([
            corner, f"{device['gm_s'] * 1e3:.1f}", f"{device['gm_id_per_v']:.2f}", f"{device['cgg_f'] * 1e15:.0f}",
            f"{device['cgd_f'] * 1e15:.1f}", f"{device['ft_hz'] / 1e9:.1f}", f"{device['gm_gds']:.1f}",
        ])
    lines += table(["corner", "gm (mS)", "gm/ID (1/V)", "Cgg (fF)", "Cgd (fF)", "fT (GHz)", "gm/gds"], rows)
    return lines


def part_bias_network(sizes):
    count = sizes["search"]["m1_fingers"]
    stacks = sizes["stacks"]
    lines = [
        "## Bias network",
        "",
        *prose(
            f"The DC run of the real bias stack at each corner: an ideal Iref = {IREF * 1e6:g} uA into vcas, which is the iref pin;",
            f"Rlvl, two segments of {RLVL_SEGMENT}, from vcas to vb;",
            f"M4 ({M4_FINGERS} fingers, {FINGER * M4_FINGERS:g} um, gate at vcas) from vb to y",
            f"and M3 ({M3_FINGERS} fingers, {FINGER * M3_FINGERS:g} um, gate at vb) from y to ground;",
            f"M1 ({count} fingers) and M2 ({count // 2}) on vb and vcas.",
            "It gives the bias voltages: V(vb) on the gates of M3 and M1, V(vcas) on those of M4 and M2,",
            "vdd - V(vcas) left for the reference that drives the pin,",
            "and M3's drain y against M1's drain x, which the wide-swing mirror keeps close.",
        ),
        "",
    ]
    rows = []
    for corner, point in stacks.items():
        rows.append([
            corner, f"{point['vdd_v']:.2f}", f"{point['vb_v']:.3f}", f"{point['vcas_v']:.3f}",
            f"{(point['vdd_v'] - point['vcas_v']) * 1e3:.0f}", f"{point['y_v']:.3f}", f"{point['x_v']:.3f}",
        ])
    lines += table(["corner", "vdd (V)", "V(vb) (V)", "V(vcas) (V)", "vdd - V(vcas) (mV)", "V(y) (V)", "V(x) (V)"], rows)
    short = [corner for corner, point in stacks.items() if point["vdd_v"] - point["vcas_v"] < HEADROOM]
    if short:
        lines += [
            "",
            *prose(
                f"V(vcas) is less than {HEADROOM * 1e3:g} mV under vdd at {words(short)}.",
                f"The ideal {IREF * 1e6:g} uA source of this run allows that; a pfet reference on vdd would not.",
            ),
        ]
    return lines


def part_switch(sizes):
    switches = sizes["switches"]
    lines = [
        "## One-shot switch and clamps",
        "",
        *prose(
            "One DC operating point at each corner, with V(vb) from the DC run of the bias stack at that corner:",
            f"S1 ({S1_WIDTH:g} um in {S1_FINGERS} fingers) with its gate at vdd, one side at V(vb) and {PROBE * 1e3:g} mV across it;",
            f"Riso ({RISO_SEGMENTS} segments of {RISO_SEGMENT}) at the same voltages;",
            f"a clamp ({CLAMP_WIDTH:g} um) with its gate at vdd and {PROBE * 1e3:g} mV on the drain.",
            "It gives the on-resistances, and S1's against Riso, which S1 shorts while the one-shot pulse is on.",
            "S2 carries no DC and is left out.",
        ),
        "",
    ]
    rows = []
    for corner, point in switches.items():
        rows.append([
            corner, f"{point['vb_v']:.3f}", f"{point['s1_ron_ohm'] / 1e3:.2f}", f"{point['riso_ohm'] / 1e3:.1f}",
            f"{point['s1_ron_ohm'] / point['riso_ohm']:.3f}", f"{point['clamp_ron_ohm'] / 1e3:.2f}",
        ])
    lines += table(["corner", "V(vb) (V)", "S1 Ron (kohm)", "Riso (kohm)", "Ron/Riso", "clamp Ron (kohm)"], rows)

    hot = switches["ff_hot"]
    most = max(switches, key=lambda corner: max(clamp["leak_a"] for clamp in switches[corner]["clamps_off"].values()))
    where = ", the corner with the most leakage," if most == "ff_hot" else ""
    lines += [
        "",
        "### Clamps off at ff_hot",
        "",
        *prose(
            f"The same run at ff_hot{where} also holds one off clamp ({CLAMP_WIDTH:g} um) for each clamped node:",
            "gate, source and body at 0 V, drain at the node's voltage in the bias stack",
            "(g and vb_mix carry no DC, so they sit at V(vb)).",
            "It gives the leakage each clamp draws from its node while the LNA is on,",
            "and the drop that the g clamp's leakage makes across Riso.",
        ),
        "",
    ]
    rows = [
        [name, clamp["node"], f"{clamp['v_node_v']:.3f}", engineering(clamp["leak_a"], "A")]
        for name, clamp in hot["clamps_off"].items()
    ]
    lines += table(["clamp", "node", "V (V)", "leakage"], rows)
    drop = hot["clamps_off"]["N2"]["leak_a"] * hot["riso_ohm"]
    lines += ["", f"The g clamp's leakage drops {engineering(drop, 'V')} across Riso at ff_hot."]
    return lines


def part_binning(sizes):
    binning = sizes["binning"]
    count = binning["fingers"]
    lines = [
        "## Binning of multi-finger devices",
        "",
        *prose(
            f"One DC operating point at tt of M1's size drawn three ways: one W = {FINGER * count:g} um, nf = {count} device",
            f"with ad and as given as totals (A), the same given per finger (B), and {count} parallel W = {FINGER:g} um",
            f"devices (P), all at VGS = {binning['vgs_v']:.3f} V (V(vb) at tt) and VDS = {binning['vds_v']:g} V,",
            "once without a compatibility mode and once with ngbehavior=hsa.",
            "It gives the model bin each device lands in and whether ad, as, pd and ps are read as totals over the fingers;",
            "the findings follow the table.",
        ),
        "",
    ]
    rows = []
    for mode, result in binning["modes"].items():
        for name, device in result["devices"].items():
            bin_name = result["bins"].get(f"x{name.lower()}", "?")
            rows.append([
                mode, "P" if name == "P0" else name, bin_name, f"{device['id_a'] * 1e3:.3f}", f"{device['gm_s'] * 1e3:.2f}",
                f"{device['cgg_f'] * 1e15:.1f}", f"{device['capbd_f'] * 1e15:.1f}", f"{device['capbs_f'] * 1e15:.1f}",
            ])
    lines += table(["mode", "device", "model bin", "ID (mA)", "gm (mS)", "Cgg (fF)", "Cbd (fF)", "Cbs (fF)"], rows)
    lines += ["", *binning["findings"]]
    return lines


def part_cells(sizes):
    cells = sizes["cells"]
    count = sizes["search"]["m1_fingers"]
    return [
        "## Check against cells/",
        "",
        *prose(
            f"{cells['file']} draws M1 ({cells['device']}) with nf = {cells['nf']},",
            f"and the DC run of the bias stack at tt gives {count} fingers (see M1 finger count).",
            "The script compares the two before it runs the corners, and when they differ it stops with an error",
            "and writes no report. Only M1's finger count is checked;",
            "the other sizes here are the script's own and are not read from cells/.",
        ),
    ]


def drawn_fingers(cell, device):
    """Finger count of a device as cells/ draws it."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.split()[:1] == [device]:
            match = re.search(r"\bnf=(\d+)", line)
            if match:
                return int(match.group(1))
    raise ValueError(f"no {device} with nf= in cells/{cell}.spice")


def size_all():
    tables = load_tables()
    search = search_m1()
    count = search["m1_fingers"]
    drawn = drawn_fingers(CELL, M1_DEVICE)
    if drawn != count:
        raise ValueError(f"cells/{CELL}.spice draws M1 with {drawn} fingers, the stack asks for {count}")
    stacks = run_stacks(count)
    points = table_points(tables, FINGER * count)
    sizes = {
        "generator": GENERATOR,
        "length_um": LENGTH,
        "search": search,
        "stacks": stacks,
        "tables": points,
        "switches": run_switches(stacks),
        "binning": binning_check(stacks["tt"]["vb_v"], count, points["vds_v"]),
        "cells": {"file": f"cells/{CELL}.spice", "device": M1_DEVICE, "nf": drawn},
    }
    sizes["binning"]["findings"] = binning_findings(sizes["binning"])
    return sizes


def main():
    start = time.monotonic()
    # a run that stops leaves no report of an earlier one behind
    for name in ("sizes.md", "sizes.json"):
        (OUT / name).unlink(missing_ok=True)
    try:
        sizes = size_all()
    except (SimulationError, TableError, ValueError, RuntimeError) as error:
        print(f"size_devices: {error}", file=sys.stderr)
        return 1

    text = report(sizes)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sizes.md").write_text(text)
    (OUT / "sizes.json").write_text(json.dumps(sizes, indent=2) + "\n")
    print(text)
    print(f"size_devices: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
