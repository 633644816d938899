#!/usr/bin/env python3
"""Datasheet compression curves from the last signoff run: rf_out's tone and the gain against input level, both modes."""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surly import post  # noqa: E402
from surly.runs import netlist_label  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
MODES = {"high": "high gain", "low": "low gain"}


def sweep(folder, mode):
    """Input levels, rf_out amplitudes and gains from the EMF of one mode's sweep in one run folder."""
    levels = post.COMPRESSION_LEVELS_DBM[mode]
    runs = [post.compression_level(folder / f"compression_{mode}_{level}.txt", level, mode == "low") for level in levels]
    return list(levels), [run["rf_out"] for run in runs], [20 * math.log10(run["rf_out"] / run["emf"]) for run in runs]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "lna" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "compression.png"))
    args = parser.parse_args()
    runs = pathlib.Path(args.runs)

    try:
        curves = {(corner, mode): sweep(runs / "compression" / corner, mode) for corner in CORNERS for mode in MODES}
        netlist = netlist_label(runs, "compression") or "no runs"
    except (OSError, ValueError) as error:
        print(f"plot_compression: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9.0, 3.4), dpi=100)
    colours = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for (corner, mode), (levels, amplitudes, gains) in curves.items():
        style = "-" if mode == "high" else "--"
        label = corner if mode == "high" else None
        axes[0].plot(levels, amplitudes, style, color=colours[corner], marker=".", linewidth=0.9, label=label)
        axes[1].plot(levels, [gain - gains[0] for gain in gains], style, color=colours[corner], marker=".",
                     linewidth=0.9, label=label)

    axes[0].axhline(0.35, color="red", linewidth=0.8, linestyle="--")
    axes[0].set_title("rf_out tone amplitude (V); solid high gain, dashed low gain", fontsize=9)
    axes[1].axhline(-1.0, color="red", linewidth=0.8, linestyle="--")
    axes[1].set_title("gain change from -30 dBm (dB)", fontsize=9)
    for axis in axes:
        axis.axvline(-10.0, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel("2.44 GHz tone, dBm available from 50 ohm", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[1].set_ylim(-3.0, 0.5)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"SURLY compression in both modes, {netlist} cells at five corners, signoff run", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
