"""gm/ID tables of the 1.8 V sky130 transistors (written by scripts/gmid_sweep.py): reading and look-up."""

import math
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "sign": 1.0},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "sign": -1.0},
}

# BSIM4 operating-point values that the sweep and the sizing runs save for each device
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


def gate_capacitances(cgg, cgs, cgd, cgso, cgdo, cgbo):
    """Total Cgg, Cgs and Cgd from the BSIM4 operating-point values.

    ngspice gives cgg, cgs and cgd as the derivatives dQg/dVx of the intrinsic
    gate charge (so cgs and cgd come out negative) and the overlap capacitances
    apart, so the overlaps are added and the signs of cgs and cgd turned.
    """
    cgg, cgs, cgd, cgso, cgdo, cgbo = (np.asarray(value, dtype=float) for value in (cgg, cgs, cgd, cgso, cgdo, cgbo))
    return cgg + cgso + cgdo + cgbo, cgso - cgs, cgdo - cgd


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


def table_path(device, length, corner):
    return TABLES / f"{device}_l{length:g}_{corner}.csv"


def load_table(device, length, corner):
    return read_table(table_path(device, length, corner))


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
