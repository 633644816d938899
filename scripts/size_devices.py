#!/usr/bin/env python3
"""First-cut sizes and operating points of the SURLY transistors from the gm/ID tables."""

import concurrent.futures
import json
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
for path in (ROOT, HERE):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from surly import kit  # noqa: E402
import gmid_sweep as gmid  # noqa: E402

GENERATOR = "scripts/size_devices.py"
OUT = ROOT / "build" / "sizing"
RUNS = OUT / "runs"

NFET = gmid.DEVICES["nfet_01v8"]["model"]
LENGTH = 0.15
FINGER_MAX = 2.0
GRID = 0.005

M1_WIDTH = 300.0
M1_CURRENT = 5e-3
GM_ID_RANGE = (10.0, 12.0)
IREF = 100e-6
N_START = 50.0
N_TOLERANCE = 1e-4
N_ITERATIONS = 8

RON_LIMIT = 2e3
RON_PROBE = 0.01
WIDTH_MIN = 0.42
SCAN_MAX = 6.0
ISOLATION = 50e3

OP_VALUES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


# small helpers

def fingers(width, finger_max=FINGER_MAX):
    return max(1, math.ceil(width / finger_max - 1e-9))


def snap(width, nf):
    """Width whose fingers sit on the layout grid."""
    return round(width / nf / GRID) * GRID * nf


def least_width(widths, resistances, limit):
    """Least width whose on-resistance is below the limit, in any order of the samples."""
    passing = [width for width, resistance in zip(widths, resistances) if resistance < limit]
    if not passing:
        raise ValueError(f"no width reaches {limit:g} ohm")
    return min(passing)


def parse_prints(log, names):
    """Values of 'print' lines in an ngspice log, raising when one is missing."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    result = {}
    for name in names:
        text = values.get(name.lower())
        if text is None:
            raise gmid.SimulationError(f"value {name} missing from the ngspice log")
        number = float(text)
        if not math.isfinite(number):
            raise gmid.SimulationError(f"value {name} is {text}")
        result[name] = number
    return result


def run_op(folder, title, corner, body, names, hsa=True, commands=()):
    """One operating point, printing the named values."""
    deck = "\n".join(
        [title, kit.header(corner).rstrip(), ".options num_threads=1 sparse", *body, ".control", "op"]
        + [f"print {name}" for name in names]
        + list(commands)
        + [".endc", ".end", ""]
    )
    log = gmid.run_ngspice(folder, "op.cir", deck, hsa=hsa)

    # A failed operating point falls back to a transient one without stopping the run.
    if "transient op" in log.lower():
        raise gmid.SimulationError(f"{folder}: operating point needed the transient fallback")
    return parse_prints(log, names), log


def device_values(name, log_values):
    prefix = gmid.inner(name, NFET)
    values = {value: log_values[f"{prefix}[{value}]"] for value in OP_VALUES}
    values["cgg_total"] = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    return values


def op_names(*devices):
    return [f"{gmid.inner(device, NFET)}[{value}]" for device in devices for value in OP_VALUES]


# input pair of the cascode: M1 from the tables

def size_m1(tables):
    tt = tables["tt"]
    density = M1_CURRENT / M1_WIDTH
    row = gmid.at_density(tt, density)
    if not GM_ID_RANGE[0] <= row["gm_id_per_v"] <= GM_ID_RANGE[1]:
        raise ValueError(f"M1 at {M1_WIDTH:g} um has gm/ID {row['gm_id_per_v']:.2f} at 5 mA")
    widths = {f"{target:g}": M1_CURRENT / gmid.at_gm_id(tt, target)["id_w_a_per_um"] for target in GM_ID_RANGE}

    scale = M1_WIDTH / float(tt["meta"]["w_um"])
    corners = {}
    for corner, table in tables.items():
        point = gmid.at_density(table, density)
        corners[corner] = {
            "vgs_v": point["vgs_v"],
            "gm_id_per_v": point["gm_id_per_v"],
            "gm_s": point["gm_s"] * scale,
            "cgs_f": point["cgs_f"] * scale,
            "cgd_f": point["cgd_f"] * scale,
            "cgg_f": point["cgg_f"] * scale,
            "ft_hz": point["ft_hz"],
            "gm_gds": point["gm_gds"],
        }
    return {
        "w_um": M1_WIDTH,
        "nf": fingers(M1_WIDTH),
        "id_w_a_per_um": density,
        "vds_v": float(tt["meta"]["vds_v"]),
        "width_for_gm_id": widths,
        "corners": corners,
    }


# bias stack

def stack_body(widths, nfs):
    return [
        "vdd vdd 0 {vdd}",
        f"iref vdd vcas {IREF:g}",
        gmid.instance("M4", "vcas", "vcas", "vb", "0", NFET, widths["M4"], LENGTH, nfs["M4"]),
        gmid.instance("M3", "vb", "vb", "0", "0", NFET, widths["M3"], LENGTH, nfs["M3"]),
        gmid.instance("M1", "x", "vb", "0", "0", NFET, widths["M1"], LENGTH, nfs["M1"]),
        gmid.instance("M2", "drain", "vcas", "x", "0", NFET, widths["M2"], LENGTH, nfs["M2"]),
        "vsense vdd drain 0",
    ]


def run_stack(corner, widths, nfs, tag):
    names = ["v(vdd)", "v(vb)", "v(vcas)", "v(x)", "i(vsense)"] + op_names("M1", "M2", "M3", "M4")
    folder = RUNS / f"stack_{tag}_{corner}"
    values, _ = run_op(folder, f"bias stack {corner}", corner, stack_body(widths, nfs), names)

    current = values["i(vsense)"]
    m1 = device_values("M1", values)
    if abs(m1["id"] - current) > 1e-3 * current:
        raise gmid.SimulationError(f"{folder}: M1 carries {m1['id']:.4g} A but the supply gives {current:.4g} A")
    vdd, vb, vcas, x = (values[name] for name in ("v(vdd)", "v(vb)", "v(vcas)", "v(x)"))
    terminals = {"M1": (vb, x), "M2": (vcas - x, vdd - x), "M3": (vb, vb), "M4": (vcas - vb, vcas - vb)}

    devices = {}
    for name, (vgs, vds) in terminals.items():
        device = device_values(name, values)
        devices[name] = {
            "w_um": widths[name],
            "l_um": LENGTH,
            "nf": nfs[name],
            "id_a": device["id"],
            "vgs_v": vgs,
            "vds_v": vds,
            "gm_id_per_v": device["gm"] / device["id"],
            "id_w_a_per_um": device["id"] / widths[name],
            "gm_s": device["gm"],
            "gds_s": device["gds"],
            "cgg_f": device["cgg_total"],
            "ft_hz": device["gm"] / (2 * math.pi * device["cgg_total"]),
        }
    return {"vdd_v": vdd, "vb_v": vb, "vcas_v": vcas, "x_v": x, "m1_current_a": current, "devices": devices}


def solve_mirror(m1, m2_width):
    """N of the mirror that gives M1 its 5 mA at tt, then the stack at every corner."""
    nfs = {
        "M1": m1["nf"],
        "M2": fingers(m2_width),
        "M3": fingers(m1["w_um"] / N_START),
        "M4": fingers(m2_width / N_START),
    }

    ratio = N_START
    history = []
    for _ in range(N_ITERATIONS):
        widths = {"M1": m1["w_um"], "M2": m2_width, "M3": m1["w_um"] / ratio, "M4": m2_width / ratio}
        current = run_stack("tt", widths, nfs, "solve")["m1_current_a"]
        history.append({"n": ratio, "m1_current_a": current})
        if abs(current / M1_CURRENT - 1) < N_TOLERANCE:
            break
        ratio *= M1_CURRENT / current
    else:
        raise RuntimeError(f"mirror ratio did not settle in {N_ITERATIONS} runs: {history}")

    widths = {
        "M1": m1["w_um"],
        "M2": m2_width,
        "M3": snap(m1["w_um"] / ratio, nfs["M3"]),
        "M4": snap(m2_width / ratio, nfs["M4"]),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=gmid.MAX_JOBS) as pool:
        futures = {corner: pool.submit(run_stack, corner, widths, nfs, "final") for corner in kit.corners()}
        corners = {corner: future.result() for corner, future in futures.items()}
    return {
        "n_solved": ratio,
        "n_drawn": widths["M1"] / widths["M3"],
        "iref_a": IREF,
        "widths_um": widths,
        "nf": nfs,
        "history": history,
        "corners": corners,
    }


# clamp and one-shot switch

def switch_nodes(kind, vb, on):
    """Low and high side of the device: the clamp pulls vb to ground, S1 has vb on both sides."""
    if kind == "clamp":
        return 0.0, (RON_PROBE if on else vb)
    return (vb, vb + RON_PROBE) if on else (0.0, vb)


def scan_widths():
    count = round((SCAN_MAX - WIDTH_MIN) / GRID) + 1
    return [round(WIDTH_MIN + index * GRID, 3) for index in range(count)]


def scan(kind, corner, vb):
    """On-resistance of every single-finger width on the grid, all in one operating point."""
    settings = kit.corners()[corner]
    widths = scan_widths()
    low, high = switch_nodes(kind, vb, True)
    body = [f"vdd vdd 0 {settings['vdd']:g}", f"vhigh high 0 {high:.6g}", f"vlow low 0 {low:.6g}"]
    names = []
    for index, width in enumerate(widths):
        body.append(gmid.instance(f"S{index}", "high", "vdd", "low", "0", NFET, width, LENGTH, 1))
        names.append(f"{gmid.inner(f'S{index}', NFET)}[id]")
    values, _ = run_op(RUNS / f"{kind}_scan_{corner}", f"{kind} width scan {corner}", corner, body, names)

    currents = [values[name] for name in names]
    if min(currents) <= 0:
        raise gmid.SimulationError(f"{kind} scan: a device conducts the wrong way")
    return widths, [RON_PROBE / current for current in currents]


def switch_corner(kind, width, corner, vb):
    """On-resistance and off-state currents of the chosen device at one corner."""
    settings = kit.corners()[corner]
    on_low, on_high = switch_nodes(kind, vb, True)
    off_low, off_high = switch_nodes(kind, vb, False)
    body = [
        f"vdd vdd 0 {settings['vdd']:g}",
        f"vonhigh onhigh 0 {on_high:.6g}",
        f"vonlow onlow 0 {on_low:.6g}",
        f"voffhigh offhigh 0 {off_high:.6g}",
        f"vofflow offlow 0 {off_low:.6g}",
        gmid.instance("ON", "onhigh", "vdd", "onlow", "0", NFET, width, LENGTH, 1),
        gmid.instance("OFF", "offhigh", "0", "offlow", "0", NFET, width, LENGTH, 1),
    ]
    names = ["i(vonhigh)", "i(voffhigh)", "i(vofflow)"]
    values, _ = run_op(RUNS / f"{kind}_{corner}", f"{kind} on and off {corner}", corner, body, names)

    on_current = -values["i(vonhigh)"]
    if on_current <= 0:
        raise gmid.SimulationError(f"{kind} at {corner} conducts {on_current:g} A the wrong way")
    return {
        "ron_ohm": RON_PROBE / on_current,
        "vb_v": vb,
        "leak_high_a": -values["i(voffhigh)"],
        "leak_low_a": values["i(vofflow)"],
    }


def size_switch(kind, stack):
    """Least single-finger width whose on-resistance at tt is below the limit."""
    vb_tt = stack["corners"]["tt"]["vb_v"]
    widths, resistances = scan(kind, "tt", vb_tt)
    width = least_width(widths, resistances, RON_LIMIT)

    with concurrent.futures.ThreadPoolExecutor(max_workers=gmid.MAX_JOBS) as pool:
        futures = {
            corner: pool.submit(switch_corner, kind, width, corner, stack["corners"][corner]["vb_v"])
            for corner in kit.corners()
        }
        corners = {corner: future.result() for corner, future in futures.items()}

    vdd = kit.corners()["tt"]["vdd"]
    if kind == "clamp":
        on_state = {"vgs_v": vdd, "vds_v": RON_PROBE}
        off_state = "gate and source at 0 V, drain at vb"
    else:
        on_state = {"vgs_v": vdd - vb_tt, "vds_v": RON_PROBE, "vsb_v": vb_tt}
        off_state = "gate at 0 V, one side at vb, the other at 0 V (bound)"
    on_state["id_a"] = RON_PROBE / corners["tt"]["ron_ohm"]
    return {
        "w_um": width,
        "l_um": LENGTH,
        "nf": 1,
        "ron_limit_ohm": RON_LIMIT,
        "on_tt": on_state,
        "off_condition": off_state,
        "corners": corners,
    }


# binning of multi-finger devices

def binning_check(vgs):
    """One W=300 nf=150 device against 150 parallel W=2 devices, with and without ngbehavior=hsa."""
    names = []
    body = [f"vg g 0 {vgs:.4f}"]
    cases = {
        "A": (300.0, 150, 150 * 0.58, 150 * 4.58),
        "B": (300.0, 150, 0.58, 4.58),
    }
    for name, (width, nf, area, perimeter) in cases.items():
        body += [
            f"vd{name} d{name} 0 {gmid.VDS:g}",
            f"X{name} d{name} g 0 0 {NFET} L={LENGTH:g} W={width:g} nf={nf} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ]
    body.append(f"vdP dP 0 {gmid.VDS:g}")
    for index in range(150):
        body.append(gmid.instance(f"P{index}", "dP", "g", "0", "0", NFET, 2.0, LENGTH, 1))

    for name in ("A", "B", "P0"):
        prefix = gmid.inner(name, NFET)
        names += [f"{prefix}[{value}]" for value in ("gm", "cgg", "cgso", "cgdo", "cgbo", "capbd", "capbs")]
    names += ["i(vdA)", "i(vdB)", "i(vdP)"]

    results = {}
    for hsa in (False, True):
        mode = "hsa" if hsa else "none"
        show = [f"show {gmid.inner(name, NFET)[1:]} : model" for name in ("A", "B", "P0")]
        values, log = run_op(RUNS / f"binning_{mode}", "multi-finger binning", "tt", body, names, hsa=hsa, commands=show)
        bins = dict(re.findall(r"\b(x\w+):(nshort_model\.\d+)", log))
        if sorted(bins) != ["xa", "xb", "xp0"]:
            raise gmid.SimulationError(f"model bins missing from the binning log: {bins}")

        devices = {}
        for name, count, current in (("A", 1, "i(vdA)"), ("B", 1, "i(vdB)"), ("P0", 150, "i(vdP)")):
            prefix = gmid.inner(name, NFET)
            device = {value: values[f"{prefix}[{value}]"] * count for value in ("gm", "cgg", "cgso", "cgdo", "cgbo", "capbd", "capbs")}
            devices[name] = {
                "id_a": -values[current],
                "gm_s": device["gm"],
                "cgg_f": device["cgg"] + device["cgso"] + device["cgdo"] + device["cgbo"],
                "capbd_f": device["capbd"],
                "capbs_f": device["capbs"],
            }
        results[mode] = {"devices": devices, "bins": bins}
    return {"vgs_v": vgs, "vds_v": gmid.VDS, "modes": results}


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


def report(sizes):
    m1 = sizes["m1"]
    mirror = sizes["mirror"]
    tt = mirror["corners"]["tt"]
    lines = [
        f"Generated by {GENERATOR} from the gm/ID tables of scripts/gmid_sweep.py.",
        "",
        "# SURLY first-cut device sizes",
        "",
        "These are first-cut figures from the sky130 models in ngspice. All transistors are",
        f"sky130_fd_pr__nfet_01v8 at L = {LENGTH:g} um. Decks run with ngbehavior=hsa, so a",
        "multi-finger device is binned by its finger width (see the binning section).",
        "",
        "## Devices at tt",
        "",
        "M1 to M4 come from the DC run of the bias stack. The clamp and S1 show their on state.",
        "",
    ]
    rows = []
    roles = {"M1": "common-source input", "M2": "cascode", "M3": "mirror diode", "M4": "cascode-bias diode"}
    for name, device in tt["devices"].items():
        rows.append([
            name, roles[name], f"{device['w_um']:.3f}", f"{device['l_um']:g}", device["nf"],
            engineering(device["id_a"], "A"), f"{device['vgs_v']:.3f}", f"{device['vds_v']:.3f}",
            f"{device['gm_id_per_v']:.2f}", engineering(device["id_w_a_per_um"], "A/um"),
            engineering(device["gm_s"], "S"), engineering(device["ft_hz"], "Hz"),
        ])
    for key, role in (("clamp", "power-down clamp"), ("switch", "one-shot switch")):
        device = sizes[key]
        rows.append([
            key if key == "clamp" else "S1", role, f"{device['w_um']:.3f}", f"{device['l_um']:g}", device["nf"],
            engineering(device["on_tt"]["id_a"], "A"), f"{device['on_tt']['vgs_v']:.3f}",
            f"{device['on_tt']['vds_v']:.3f}", "", "", "", "",
        ])
    lines += table(["device", "role", "W (um)", "L (um)", "nf", "ID", "VGS (V)", "VDS (V)", "gm/ID (1/V)", "ID/W", "gm", "fT"], rows)

    lines += [
        "",
        "## M1 at its current density",
        "",
        f"M1 is {m1['w_um']:g} um in {m1['nf']} fingers of {m1['w_um'] / m1['nf']:g} um. At 5 mA its density is",
        f"{m1['id_w_a_per_um'] * 1e6:.2f} uA/um. The figures below are read from the tables at that density",
        f"and VDS = {m1['vds_v']:g} V and scaled to the full width. At tt, gm/ID = 10 and 12 would need",
        f"{m1['width_for_gm_id']['10']:.0f} um and {m1['width_for_gm_id']['12']:.0f} um.",
        "",
    ]
    rows = []
    for corner, point in m1["corners"].items():
        rows.append([
            corner, f"{point['vgs_v']:.3f}", f"{point['gm_id_per_v']:.2f}", f"{point['gm_s'] * 1e3:.1f}",
            f"{point['cgs_f'] * 1e15:.0f}", f"{point['cgd_f'] * 1e15:.1f}", f"{point['ft_hz'] / 1e9:.1f}",
            f"{point['gm_gds']:.1f}",
        ])
    lines += table(["corner", "VGS (V)", "gm/ID (1/V)", "gm (mS)", "Cgs (fF)", "Cgd (fF)", "fT (GHz)", "gm/gds"], rows)

    lines += [
        "",
        "## Mirror ratio and bias stack",
        "",
        f"Iref = {mirror['iref_a'] * 1e6:g} uA. The ratio that gives M1 5.0 mA at tt is N = {mirror['n_solved']:.2f}.",
        f"With the finger widths on the {GRID:g} um grid, M3 is {mirror['widths_um']['M3']:.3f} um",
        f"({mirror['nf']['M3']} fingers) and M4 is {mirror['widths_um']['M4']:.3f} um ({mirror['nf']['M4']} fingers),",
        f"so the drawn ratio is {mirror['n_drawn']:.2f}. The stack below uses the drawn widths.",
        "",
    ]
    rows = []
    for corner, point in mirror["corners"].items():
        rows.append([
            corner, f"{point['vdd_v']:.2f}", f"{point['m1_current_a'] * 1e3:.3f}", f"{point['vb_v']:.3f}",
            f"{point['vcas_v']:.3f}", f"{point['x_v']:.3f}",
        ])
    lines += table(["corner", "vdd (V)", "I(M1) (mA)", "V(vb) (V)", "V(vcas) (V)", "V(x) (V)"], rows)
    above = [corner for corner, point in mirror["corners"].items() if point["vcas_v"] > point["vdd_v"]]
    margin = tt["vdd_v"] - tt["vcas_v"]
    lines += [
        "",
        f"The two stacked diodes put V(vcas) {margin * 1e3:.0f} mV below vdd at tt.",
    ]
    if above:
        lines[-1] += (
            f" It is above vdd at {words(above)}, which the ideal 100 uA source of this run allows"
            " but a reference with its compliance at vdd would not."
        )

    lines += [
        "",
        "## Clamp and one-shot switch",
        "",
        f"Each is the least single-finger width on the {GRID:g} um grid with an on-resistance below {RON_LIMIT / 1e3:g} kohm",
        f"at tt, measured with {RON_PROBE * 1e3:g} mV across it and the gate at vdd. We keep them to one finger because",
        "the model's series resistance grows with every finger. The clamp pulls vb to ground, so its",
        "source is at ground. S1 sits across the 50 kohm isolation resistor, so both its sides are near vb and",
        "its body is at ground. Off, the clamp has its drain at vb. For S1 the off figure is a bound with one",
        "side at vb and the other at ground. The current into the vb side less the current out of the other",
        "side is what the junctions take. Currents under about 1 pA sit on the model's junction floor",
        "(gbmin = 1e-12 S), so only the ff_hot figures say much about real leakage.",
        "",
    ]
    rows = []
    for key in ("clamp", "switch"):
        device = sizes[key]
        for corner, point in device["corners"].items():
            rows.append([
                "clamp" if key == "clamp" else "S1", f"{device['w_um']:.3f}", device["nf"], corner,
                f"{point['ron_ohm']:.0f}", engineering(point["leak_high_a"], "A"), engineering(point["leak_low_a"], "A"),
            ])
    lines += table(["device", "W (um)", "nf", "corner", "Ron (ohm)", "off, into vb side", "off, out of other side"], rows)
    ff_hot = sizes["switch"]["corners"]["ff_hot"]
    weakest = max(sizes["switch"]["corners"].items(), key=lambda item: item[1]["ron_ohm"])
    lines += [
        "",
        f"S1 is weakest at {weakest[0]}, with {weakest[1]['ron_ohm'] / 1e3:.1f} kohm, since its gate drive is vdd less",
        f"V(vb) = {weakest[1]['vb_v']:.3f} V and its threshold carries the body effect of that same voltage.",
        f"At ff_hot the S1 leakage bound is {engineering(ff_hot['leak_high_a'], 'A')}, which would drop",
        f"{ff_hot['leak_high_a'] * ISOLATION * 1e3:.3g} mV across the 50 kohm resistor.",
    ]

    binning = sizes["binning"]
    lines += [
        "",
        "## Binning of multi-finger devices",
        "",
        f"One W = 300 um, nf = 150 device (A, ad and as given as totals; B, given per finger) was run against",
        f"150 parallel W = 2 um devices (P) at VGS = {binning['vgs_v']:.3f} V and VDS = {binning['vds_v']:g} V at tt,",
        "once without a compatibility mode and once with ngbehavior=hsa.",
        "",
    ]
    rows = []
    for mode, result in binning["modes"].items():
        for name, device in result["devices"].items():
            bin_name = result["bins"].get(f"x{name.lower()}", "?")
            rows.append([
                mode, name, bin_name, f"{device['id_a'] * 1e3:.3f}", f"{device['gm_s'] * 1e3:.2f}",
                f"{device['cgg_f'] * 1e15:.1f}", f"{device['capbd_f'] * 1e15:.1f}", f"{device['capbs_f'] * 1e15:.1f}",
            ])
    lines += table(["mode", "device", "model bin", "ID (mA)", "gm (mS)", "Cgg (fF)", "Cbd (fF)", "Cbs (fF)"], rows)
    lines += ["", *binning["findings"], ""]
    return "\n".join(lines)


def binning_findings(binning):
    findings = []
    for mode, label in (("none", "Without a compatibility mode"), ("hsa", "With ngbehavior=hsa")):
        devices = binning["modes"][mode]["devices"]
        error = devices["A"]["id_a"] / devices["P0"]["id_a"] - 1
        basis = "the W per finger" if abs(error) < 1e-3 else "the total W"
        findings.append(
            f"{label}, the current of the nf = 150 device differs from that of the parallel devices by"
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


def main():
    tables = {corner: gmid.load_table("nfet_01v8", LENGTH, corner) for corner in kit.corners()}

    m1 = size_m1(tables)
    m2_width = m1["w_um"] / 2
    mirror = solve_mirror(m1, m2_width)
    sizes = {
        "generator": GENERATOR,
        "length_um": LENGTH,
        "m1": m1,
        "m2": {"w_um": m2_width, "nf": mirror["nf"]["M2"]},
        "mirror": mirror,
    }
    sizes["clamp"] = size_switch("clamp", mirror)
    sizes["switch"] = size_switch("switch", mirror)
    sizes["binning"] = binning_check(mirror["corners"]["tt"]["vb_v"])
    sizes["binning"]["findings"] = binning_findings(sizes["binning"])

    text = report(sizes)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sizes.md").write_text(text)
    (OUT / "sizes.json").write_text(json.dumps(sizes, indent=2) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
