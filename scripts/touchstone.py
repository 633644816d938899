#!/usr/bin/env python3
"""Touchstone files of the macro on the extracted macro at every corner, high-gain mode, and the Smith chart of S11 at tt."""

import argparse
import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surly import kit, twoport  # noqa: E402
from surly.runs import netlist_label  # noqa: E402

CONFIG = "signoff/lna.toml"
BENCH = "sparams"
OUTPUT = ROOT / "build" / "touchstone"
SMITH = ROOT / "doc" / "s11_smith.png"
Z0 = 50.0
TONE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)


def network(frequency, s, name, comments=""):
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("the frequency grid needs at least two points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequency grid is not positive and increasing")
    if s.shape != (frequency.size, 2, 2):
        raise ValueError(f"S has shape {s.shape}, expected ({frequency.size}, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise ValueError("S holds NaN or infinity")
    grid = skrf.Frequency.from_f(frequency / 1e9, unit="GHz")
    return skrf.Network(frequency=grid, s=s.astype(complex), z0=Z0, name=name, comments=comments)


def write(folder, name, frequency, s, comments):
    """folder/name.s2p, real and imaginary parts, frequency in GHz."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    network(frequency, s, name, comments).write_touchstone(filename=name, dir=folder, form="ri", skrf_comment=False)
    return folder / f"{name}.s2p"


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such Touchstone file")
    try:
        result = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from None
    if result.nports != 2:
        raise ValueError(f"{path}: {result.nports} ports, expected 2")
    return result


def header(corner):
    return "\n".join([
        f"SURLY lna at {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C), the whole macro extracted by Magic (core and load in one cell, fingers merged)",
        f"bench {BENCH} ({CONFIG}), port 1 rf_in, port 2 rf_out, both {Z0:g} ohm",
        "en high, 100 uA from the bench's pfet reference, port 2 in place of the mixer gate",
        "written by scripts/touchstone.py",
    ])


def smith(path, png, title):
    """S11 of a Touchstone file on a Smith chart, with the band drawn heavy and 2.44 GHz marked."""
    measured = read(path)
    frequency = measured.f
    s11 = measured.s[:, 0, 0]
    band = (frequency >= BAND_HZ[0] - 1e3) & (frequency <= BAND_HZ[1] + 1e3)
    if not np.any(band):
        raise ValueError(f"{path}: the sweep does not reach the band")

    figure, axes = plt.subplots(figsize=(6.0, 6.6))
    skrf.plotting.smith(ax=axes, draw_labels=True)
    axes.plot(s11.real, s11.imag, color="tab:blue", linewidth=1.0,
              label=f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    axes.plot(s11[band].real, s11[band].imag, color="tab:red", linewidth=3.0, label="2.40 to 2.48 GHz")
    tone = twoport.value_at(frequency, s11, TONE_HZ)
    axes.plot(tone.real, tone.imag, "o", color="black", markersize=3,
              label=f"2.44 GHz, {float(twoport.db(tone)):.1f} dB")
    for index in (0, -1):
        axes.annotate(f"{frequency[index] / 1e9:g} GHz", (s11[index].real, s11[index].imag),
                      xytext=(4, 4), textcoords="offset points", fontsize=8, color="tab:blue")
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.02), ncol=3, fontsize=8, frameon=False)
    figure.text(0.5, 0.02, f"scripts/touchstone.py from build/touchstone/{pathlib.Path(path).name}",
                ha="center", fontsize=7, color="gray")
    figure.subplots_adjust(left=0.05, right=0.95, top=0.92, bottom=0.1)
    figure.savefig(png, dpi=120)
    plt.close(figure)


def simulate(corner_name, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner_name, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}")
    folder = out / "spec" / BENCH / corner_name
    netlist = netlist_label(out / "spec", BENCH)
    if netlist != "extracted":
        raise RuntimeError(f"the {corner_name} run simulated {netlist or 'no'} cells, not both extracted ones")
    return folder


def main(argv):
    corners = kit.corners()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(corners), choices=list(corners))
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args(argv)

    written = {}
    for name in args.corners:
        folder = simulate(name, args.output / "runs" / name)
        frequency, s = twoport.read_run(folder)
        written[name] = write(args.output, f"lna_{name}", frequency, s, header(corners[name]))
        at_tone = twoport.value_at(frequency, s, TONE_HZ)
        print(f"{name}: S11 {float(twoport.db(at_tone[0, 0])):.2f} dB, S21 {float(twoport.db(at_tone[1, 0])):.2f} dB,"
              f" S12 {float(twoport.db(at_tone[0, 1])):.2f} dB, S22 {float(twoport.db(at_tone[1, 1])):.2f} dB"
              f" at 2.44 GHz, {os.path.relpath(written[name])}")

    if "tt" in written:
        smith(written["tt"], SMITH, "S11 at tt, extracted macro, high gain, 50 ohm at both ports (sparams bench)")
        print(f"tt: {os.path.relpath(SMITH)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RuntimeError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)
