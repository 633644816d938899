#!/usr/bin/env python3
"""Datasheet curves from the last signoff run: band figures in both modes and the wake-up envelope at every corner, with the model."""

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surly import measure, post  # noqa: E402
from surly.runs import netlist_label  # noqa: E402
from surly.spice_data import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]


def curves_in(folder):
    """NF, gain and S11 from 2.3 to 2.6 GHz in one band run's folder."""
    ac = read_wrdata(folder / "band_curve_ac.txt", ["frequency", "v(rf_out)", "v(rf_in)", "i(vin_sense)"])
    noise = read_wrdata(folder / "band_curve_noise.txt", ["frequency", "onoise_spectrum"])
    return (
        ac["frequency"].real / 1e9,
        measure.noise_figure_db(np.abs(noise["onoise_spectrum"]) ** 2, ac["v(rf_out)"]),
        20 * np.log10(np.abs(ac["v(rf_out)"] / ac["v(rf_in)"])),
        measure.s11_db(ac["v(rf_in)"] / ac["i(vin_sense)"]),
    )


def band_curves(runs, suffix=""):
    return {corner: curves_in(runs / "band" / f"{corner}{suffix}") for corner in CORNERS}


def envelope_in(path):
    run = read_wrdata(path, ["time", "v(rf_out)", "v(rf_in)", "v(en)", "v(vdd_src)"])
    time = run["time"].real
    t_enable = measure.crossing_time(time, run["v(en)"].real, 0.5 * run["v(en)"].real.max())
    times, amplitudes = measure.envelope(time, run["v(rf_out)"].real, post.TONE_HZ, time[0], time[-1])
    return (times - t_enable) * 1e9, 1e3 * amplitudes


def wakeup_curves(runs):
    return {corner: envelope_in(runs / "wakeup" / corner / "wakeup_run.txt") for corner in CORNERS}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "lna" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    runs, out = pathlib.Path(args.runs), pathlib.Path(args.out)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cells = {"extracted": "extracted macro", "schematic": "schematic", "": "no runs"}
    band_cells = cells.get(netlist_label(runs, "band"), netlist_label(runs, "band"))
    wakeup_cells = cells.get(netlist_label(runs, "wakeup"), netlist_label(runs, "wakeup"))
    band = band_curves(runs)
    low = band_curves(runs, "_gain_lo_1")
    model = curves_in(runs / "model" / "tt" / "model" / "band")
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.4), dpi=100)
    colours = dict(zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for corner, (frequency, nf, gain, s11) in band.items():
        axes[0].plot(frequency, nf, color=colours[corner], label=corner)
        axes[1].plot(frequency, gain, color=colours[corner], label=corner)
        axes[2].plot(frequency, s11, color=colours[corner], label=corner)
    for corner, (frequency, nf, gain, s11) in low.items():
        for axis, values in zip(axes, (nf, gain, s11)):
            axis.plot(frequency, values, color=colours[corner], linestyle="--", linewidth=0.9)
    for axis, values in zip(axes, model[1:]):
        axis.plot(model[0], values, color="black", linestyle=":", linewidth=1.2, label="model, tt")
        axis.axvspan(2.40, 2.48, color="grey", alpha=0.12)
    limits = [((4.0, 6.0), "NF (dB)"), ((15.0,), "gain, rf_in to rf_out (dB)"), ((-8.0,), "S11 (dB)")]
    for axis, (lines, title) in zip(axes, limits):
        for limit in lines:
            axis.axhline(limit, color="red", linewidth=0.8, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("GHz", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylim(0, 6.5)
    axes[1].set_ylim(4, 27)
    axes[2].set_ylim(-32, -5)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"SURLY band figures, {band_cells} at five corners (solid high gain, dashed low gain) "
                    "and the fitted model at tt, signoff run", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "band.png")

    wakeup = wakeup_curves(runs)
    figure, axis = plt.subplots(figsize=(6.0, 3.0), dpi=100)
    for corner, (time, amplitude) in wakeup.items():
        axis.plot(time, amplitude, label=corner, linewidth=0.9)
    time, amplitude = envelope_in(runs / "model" / "tt" / "model" / "wakeup" / "wakeup_run.txt")
    axis.plot(time, amplitude, color="black", linestyle=":", linewidth=1.2, label="model, tt")
    axis.axvline(1000, color="red", linewidth=0.8, linestyle="--")
    axis.set_xlim(-50, 1300)
    axis.set_xlabel("ns from en rising", fontsize=8)
    axis.set_ylabel("rf_out amplitude (mV)", fontsize=8)
    axis.set_title(f"Wake-up with a -40 dBm 2.44 GHz tone, {wakeup_cells} and the model at tt, signoff run", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
