#!/usr/bin/env python3
"""gm/ID tables of the 1.8 V sky130 transistors at the corners of the specification."""

import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from surly import kit  # noqa: E402

GENERATOR = "scripts/gmid_sweep.py"
TABLES = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "sign": 1.0},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "sign": -1.0},
}
LENGTHS = (0.15, 0.3, 0.5)
WIDTH = 2.0
DIFFUSION = 0.29
VDS = 0.6
VGS_STOP = 1.8
VGS_STEP = 0.01
POINTS = 181
MAX_JOBS = 3
NGSPICE_TIMEOUT = 600

OP_VALUES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo")
COLUMNS = (
    "vgs_v",
    "id_a",
    "gm_s",
    "gds_s",
    "gm_id_per_v",
    "id_w_a_per_um",
    "cgg_f",
    "cgs_f",
    "cgd_f",
    "ft_hz",
    "gm_gds",
)


class TableError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# deck pieces

def diffusion(width, nf=1, length=DIFFUSION):
    """Total drain and source areas and perimeters of nf fingers sharing their inner strips."""
    finger = width / nf
    drains = (nf + 1) // 2
    sources = nf // 2 + 1
    area = finger * length
    perimeter = 2.0 * (finger + length)
    return {
        "ad": drains * area,
        "as": sources * area,
        "pd": drains * perimeter,
        "ps": sources * perimeter,
    }


def instance(name, drain, gate, source, body, model, width, length, nf=1):
    geometry = diffusion(width, nf)
    return (
        f"X{name} {drain} {gate} {source} {body} {model} L={length:g} W={width:.6g} nf={nf} "
        f"ad={geometry['ad']:.6g} as={geometry['as']:.6g} pd={geometry['pd']:.6g} ps={geometry['ps']:.6g}"
    )


def inner(name, model):
    return f"@m.x{name.lower()}.m{model}"


def run_ngspice(folder, deck_name, text, hsa=True):
    """Run one batch deck in its own folder and return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # A local .spiceinit keeps a home one out. With ngbehavior=hsa a multi-finger
    # device is binned by W/nf, as the kit's own spinit asks for.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n" if hsa else "* no compatibility mode\n")
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=NGSPICE_TIMEOUT,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {NGSPICE_TIMEOUT} s") from error
    log.write_text(result.stdout)

    tail = "\n".join(result.stdout.splitlines()[-15:])
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}\n{tail}")
    for marker in ("Error", "error:", "could not find a valid modelname", "Timestep too small"):
        if marker in result.stdout:
            raise SimulationError(f"{deck}: log reports '{marker}'\n{tail}")
    if hsa and "Compatibility modes selected: hs a" not in result.stdout:
        raise SimulationError(f"{deck}: ngspice did not take ngbehavior=hsa")
    return result.stdout


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no data written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SimulationError(f"{path}: vectors {header[1:]} differ from the ones saved {list(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: ragged data")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or infinite values")
    return {name: data[:, index] for index, name in enumerate(header)}


# table arithmetic

def gate_capacitances(cgg, cgs, cgd, cgso, cgdo, cgbo):
    """Total Cgg, Cgs and Cgd from the BSIM4 operating-point values.

    ngspice gives cgg, cgs and cgd as the derivatives dQg/dVx of the intrinsic
    gate charge (so cgs and cgd come out negative) and the overlap capacitances
    apart, so the overlaps are added and the signs of cgs and cgd turned.
    """
    cgg, cgs, cgd, cgso, cgdo, cgbo = (np.asarray(value, dtype=float) for value in (cgg, cgs, cgd, cgso, cgdo, cgbo))
    return cgg + cgso + cgdo + cgbo, cgso - cgs, cgdo - cgd


def derive(vgs, drain_current, gm, gds, cgg, cgs, cgd, width):
    """Table columns from the sweep vectors, with the capacitances already totalled."""
    vectors = [np.asarray(value, dtype=float) for value in (vgs, drain_current, gm, gds, cgg, cgs, cgd)]
    sizes = {vector.shape for vector in vectors}
    if len(sizes) != 1 or vectors[0].ndim != 1 or vectors[0].size == 0:
        raise TableError(f"sweep vectors are empty or differ in length: {sorted(sizes)}")
    if not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise TableError("sweep vectors hold NaN or infinite values")
    if not width > 0:
        raise TableError(f"width {width} is not positive")
    vgs, drain_current, gm, gds, cgg, cgs, cgd = vectors
    if np.any(drain_current <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
        raise TableError("drain current, gds and Cgg must be positive at every point")
    return {
        "vgs_v": vgs,
        "id_a": drain_current,
        "gm_s": gm,
        "gds_s": gds,
        "gm_id_per_v": gm / drain_current,
        "id_w_a_per_um": drain_current / width,
        "cgg_f": cgg,
        "cgs_f": cgs,
        "cgd_f": cgd,
        "ft_hz": gm / (2.0 * math.pi * cgg),
        "gm_gds": gm / gds,
    }


def write_table(path, meta, columns):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {GENERATOR}"]
    lines += [f"# {key}: {value}" for key, value in meta.items()]
    lines.append(",".join(COLUMNS))
    for row in zip(*(columns[name] for name in COLUMNS)):
        lines.append(",".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """Columns (numpy arrays) and header facts of one table, raising on anything amiss."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    meta = {}
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon:
                meta[key.strip()] = value.strip()
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            missing = [name for name in COLUMNS if name not in header]
            if missing:
                raise TableError(f"{path}: columns missing: {', '.join(missing)}")
            continue
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
    if header is None or not rows:
        raise TableError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: NaN or infinite values")
    columns = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(columns["vgs_v"]) <= 0):
        raise TableError(f"{path}: VGS is not strictly rising")
    columns["meta"] = meta
    return columns


def crossing(x, y, target):
    """First x at which y reaches target, linear between samples, for rising or falling y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - target
    for index in range(len(y)):
        if y[index] == 0:
            return float(x[index])
        if index + 1 < len(y) and y[index] * y[index + 1] < 0:
            fraction = y[index] / (y[index] - y[index + 1])
            return float(x[index] + fraction * (x[index + 1] - x[index]))
    raise TableError(f"no crossing of {target:g} in the range {np.min(y) + target:g} .. {np.max(y) + target:g}")


def row_at(table, vgs):
    """Every column at one VGS, linear between the 10 mV points (log-linear for the current)."""
    grid = table["vgs_v"]
    if not grid[0] <= vgs <= grid[-1]:
        raise TableError(f"VGS {vgs:g} lies outside the table")
    row = {name: float(np.interp(vgs, grid, table[name])) for name in COLUMNS}
    for name in ("id_a", "id_w_a_per_um"):
        row[name] = float(np.exp(np.interp(vgs, grid, np.log(table[name]))))
    row["vgs_v"] = float(vgs)
    return row


def at_density(table, id_w):
    """Row at a current density in A/um."""
    vgs = crossing(table["vgs_v"], np.log(table["id_w_a_per_um"]), math.log(id_w))
    return row_at(table, vgs)


def at_gm_id(table, gm_id):
    """Row at a gm/ID on the strong-inversion side of the gm/ID peak."""
    peak = int(np.argmax(table["gm_id_per_v"]))
    vgs = crossing(table["vgs_v"][peak:], table["gm_id_per_v"][peak:], gm_id)
    return row_at(table, vgs)


def table_path(device, length, corner):
    return TABLES / f"{device}_l{length:g}_{corner}.csv"


def load_table(device, length, corner):
    return read_table(table_path(device, length, corner))


# sweep

def sweep_deck(device, length, corner):
    model = DEVICES[device]["model"]
    sign = DEVICES[device]["sign"]
    names = [f"{inner('1', model)}[{value}]" for value in OP_VALUES]
    return "\n".join(
        [
            f"gm/ID sweep {device} L={length:g} {corner}",
            kit.header(corner).rstrip(),
            ".options num_threads=1 sparse",
            instance("1", "d", "g", "0", "0", model, WIDTH, length),
            f"vd d 0 {sign * VDS:g}",
            "vg g 0 0",
            ".control",
            "save " + " ".join(names),
            f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=9",
            "wrdata sweep.dat " + " ".join(names),
            f"show {inner('1', model)[1:]} : model",
            ".endc",
            ".end",
            "",
        ]
    ), names


def check_gm(columns, where):
    """gm against the slope of the current, to catch a vector read under the wrong name."""
    vgs = columns["vgs_v"]
    drain_current = columns["id_a"]
    slope = np.gradient(drain_current, vgs)
    busy = drain_current > 1e-6 * WIDTH
    if not np.any(busy):
        raise SimulationError(f"{where}: the device never reaches 1 uA/um")
    ratio = columns["gm_s"][busy] / slope[busy]
    if np.any(ratio < 0.9) or np.any(ratio > 1.15):
        raise SimulationError(f"{where}: gm departs from dID/dVGS (ratio {ratio.min():.3f} .. {ratio.max():.3f})")


def sweep(device, length, corner):
    folder = TABLES / "runs" / f"{device}_l{length:g}_{corner}"
    deck, names = sweep_deck(device, length, corner)
    data_file = folder / "sweep.dat"
    if data_file.exists():
        data_file.unlink()
    log = run_ngspice(folder, "sweep.cir", deck)
    vectors = read_wrdata(data_file, names)

    where = f"{device} L={length:g} {corner}"
    bins = re.findall(r"^\s*model\s+x1:(\w+_model\.\d+)\s*$", log, re.MULTILINE)
    if len(bins) != 1:
        raise SimulationError(f"{where}: model bin not found in the log")
    sign = DEVICES[device]["sign"]
    vgs = sign * vectors["v-sweep"]
    expected = np.round(np.arange(POINTS) * VGS_STEP, 6)
    if vgs.size != POINTS or np.max(np.abs(vgs - expected)) > 1e-6:
        raise SimulationError(f"{where}: {vgs.size} sweep points, expected {POINTS} from 0 to {VGS_STOP} V")

    op = {value: vectors[name] for value, name in zip(OP_VALUES, names)}
    cgg, cgs, cgd = gate_capacitances(op["cgg"], op["cgs"], op["cgd"], op["cgso"], op["cgdo"], op["cgbo"])
    try:
        columns = derive(vgs, np.abs(op["id"]), op["gm"], op["gds"], cgg, cgs, cgd, WIDTH)
    except TableError as error:
        raise SimulationError(f"{where}: {error}") from error
    check_gm(columns, where)

    settings = kit.corners()[corner]
    meta = {
        "device": DEVICES[device]["model"],
        "corner": f"{corner} ({settings['process']}, {settings['vdd']} V, {settings['temp']} C)",
        "l_um": f"{length:g}",
        "w_um": f"{WIDTH:g}",
        "nf": "1",
        "vds_v": f"{VDS:g}",
        "bin": bins[0],
        "units": "V, A, S, S, 1/V, A/um, F, F, F, Hz, 1",
        "capacitances": "totals with overlap, Cgg = cgg + cgso + cgdo + cgbo, Cgs = cgso - cgs, Cgd = cgdo - cgd",
    }
    path = table_path(device, length, corner)
    write_table(path, meta, columns)
    return path


def main():
    jobs = [(device, length, corner) for device in DEVICES for length in LENGTHS for corner in kit.corners()]
    start = time.monotonic()
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {pool.submit(sweep, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, length, corner = futures[future]
            try:
                path = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(f"{device} L={length:g} {corner}: {error}")
                continue
            print(f"wrote {path.relative_to(ROOT)}")

    elapsed = time.monotonic() - start
    print(f"{len(jobs) - len(failures)} of {len(jobs)} sweeps done in {elapsed:.1f} s")
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
