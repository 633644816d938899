"""Figures of the benches from the files that their decks write, printed as name = value."""

import math
import os
import pathlib
import sys

import numpy as np

from surly import measure, twoport
from surly.spice_data import read_wrdata

BAND_EDGES_HZ = (2.40e9, 2.48e9)
BAND_POINTS = 17
WIDE_EDGES_HZ = (2.0e9, 3.0e9)
RADIO_HZ = 100e6
MICROWAVE_HZ = 1e9
CHANNEL_HZ = 2e6
TONE_HZ = 2.44e9
TWO_TONE_HZ = (2.435e9, 2.445e9)
TWO_TONE_DBM = -25.0
Z0 = 50.0


def _band_grid(frequency):
    if frequency.size < BAND_POINTS:
        raise ValueError(f"{frequency.size} band points, at least {BAND_POINTS} are needed")
    if abs(frequency[0] - BAND_EDGES_HZ[0]) > 1e3 or abs(frequency[-1] - BAND_EDGES_HZ[1]) > 1e3:
        raise ValueError(f"the sweep runs {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not over the band")


def band(folder):
    ac = read_wrdata(folder / "band_ac.txt", ["frequency", "v(rf_out)", "v(rf_in)", "i(vin_sense)"])
    noise = read_wrdata(folder / "band_noise.txt", ["frequency", "onoise_spectrum"])
    frequency = ac["frequency"].real
    _band_grid(frequency)
    if noise["frequency"].shape != frequency.shape or np.any(np.abs(noise["frequency"] - frequency) > 1.0):
        raise ValueError("the .noise and .ac sweeps are on different frequencies")

    # the source EMF is 1 V, so V(rf_out) is the gain from the source
    nf = measure.noise_figure_db(np.abs(noise["onoise_spectrum"]) ** 2, ac["v(rf_out)"])
    gain = 20 * np.log10(np.abs(ac["v(rf_out)"] / ac["v(rf_in)"]))
    s11 = measure.s11_db(ac["v(rf_in)"] / ac["i(vin_sense)"], Z0)

    wide = read_wrdata(folder / "band_wide.txt", ["frequency", "v(rf_out)", "v(rf_in)"])
    wide_frequency = wide["frequency"].real
    if abs(wide_frequency[0] - WIDE_EDGES_HZ[0]) > 1e3 or abs(wide_frequency[-1] - WIDE_EDGES_HZ[1]) > 1e3:
        raise ValueError(f"the wide sweep runs {wide_frequency[0]:.6g} to {wide_frequency[-1]:.6g} Hz, not 2 to 3 GHz")
    peak_db, peak_hz = measure.peak(20 * np.log10(np.abs(wide["v(rf_out)"] / wide["v(rf_in)"])), wide_frequency)

    nf_max, nf_where = measure.worst_max(nf, frequency)
    gain_min, gain_where = measure.worst_min(gain, frequency)
    s11_max, s11_where = measure.worst_max(s11, frequency)
    return {
        "nf_max_db": nf_max,
        "nf_max_ghz": nf_where / 1e9,
        "gain_min_db": gain_min,
        "gain_min_ghz": gain_where / 1e9,
        "s11_max_db": s11_max,
        "s11_max_ghz": s11_where / 1e9,
        "floor_2mhz_dbm": float(measure.noise_floor_dbm(nf_max, CHANNEL_HZ)),
        "gain_peak_db": peak_db,
        "gain_peak_ghz": peak_hz / 1e9,
    }


def stability(folder):
    names = ["frequency", "v(p1)", "i(vsense1)", "v(p2)"]
    forward = read_wrdata(folder / "stability_port1.txt", names)
    reverse = read_wrdata(folder / "stability_port2.txt", ["frequency", "v(p2)", "i(vsense2)", "v(p1)"])
    frequency = forward["frequency"].real
    if reverse["frequency"].shape != frequency.shape or np.any(np.abs(reverse["frequency"] - frequency) > 1e-6 * frequency):
        raise ValueError("the two port runs are on different frequencies")
    if frequency[0] > 1.0 + 1e-9 or frequency[-1] < 10e9 * (1 - 1e-9):
        raise ValueError(f"the sweep runs {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not 1 Hz to 10 GHz")

    # 1 V EMF behind 50 ohm on the driven port: b = 2 V at the other port
    zin1 = forward["v(p1)"] / forward["i(vsense1)"]
    zin2 = reverse["v(p2)"] / reverse["i(vsense2)"]
    s11 = measure.reflection(zin1, Z0)
    s22 = measure.reflection(zin2, Z0)
    s21 = 2 * forward["v(p2)"]
    s12 = 2 * reverse["v(p1)"]
    mu = measure.mu_factor(s11, s12, s21, s22, zin1=zin1, z0=Z0)
    mu_min, where = measure.worst_min(mu, frequency)
    # below 1 MHz the ports see almost lossless reactances and mu sits a few ppm above 1
    radio = frequency >= RADIO_HZ * (1 - 1e-9)
    mu_radio, where_radio = measure.worst_min(mu[radio], frequency[radio])
    # up to a few hundred MHz mu is about 1/|S22|: the port sees the mixer gate through Cc
    microwave = frequency >= MICROWAVE_HZ * (1 - 1e-9)
    mu_microwave, where_microwave = measure.worst_min(mu[microwave], frequency[microwave])
    return {
        "mu_min": mu_min,
        "mu_min_hz": where,
        "mu_rf_min": mu_radio,
        "mu_rf_min_ghz": where_radio / 1e9,
        "mu_ghz_min": mu_microwave,
        "mu_ghz_min_ghz": where_microwave / 1e9,
    }


def wake_start(time, en, supply):
    """Last rising edge of en, or the end of a supply ramp if that comes later."""
    edges = measure.crossing_times(time, en, 0.5 * en.max(), edge="rise")
    if edges.size == 0:
        raise ValueError("en never rises")
    settled = 0.999 * supply.max()
    ramp_end = time[0] if supply[0] >= settled else measure.crossing_time(time, supply, settled, edge="rise")
    return max(float(edges[-1]), ramp_end)


def wakeup(folder):
    names = ["time", "v(rf_out)", "v(rf_in)", "v(en)", "v(vdd_src)"]
    run = read_wrdata(folder / "wakeup_run.txt", names)
    final = read_wrdata(folder / "wakeup_final.txt", names)
    time = run["time"].real

    t_enable = wake_start(time, run["v(en)"].real, run["v(vdd_src)"].real)
    final_time = final["time"].real
    final_amplitude = measure.tone_amplitude(final_time, final["v(rf_out)"].real, TONE_HZ, final_time[-1] - 30e-9, final_time[-1])
    times, amplitudes = measure.envelope(time, run["v(rf_out)"].real, TONE_HZ, t_enable, time[-1])
    settle = measure.settle_time(times, amplitudes, final_amplitude, t_enable, tolerance_db=0.5)

    # gain after wake-up, from the last 100 ns of the run
    window = (time[-1] - 100e-9, time[-1])
    out = measure.tone_amplitude(time, run["v(rf_out)"].real, TONE_HZ, *window)
    pin = measure.tone_amplitude(time, run["v(rf_in)"].real, TONE_HZ, *window)
    return {
        "settle_ns": settle * 1e9,
        "tone_gain_db": 20 * math.log10(out / pin),
        "final_gain_db": 20 * math.log10(final_amplitude / measure.tone_amplitude(
            final_time, final["v(rf_in)"].real, TONE_HZ, final_time[-1] - 30e-9, final_time[-1])),
    }


def two_tone(folder):
    run = read_wrdata(folder / "two_tone.txt", ["time", "v(rf_out)"])
    time = run["time"].real
    worst, lower, upper = measure.iip3_dbm(time, run["v(rf_out)"].real, *TWO_TONE_HZ, TWO_TONE_DBM, time[-1] - 200e-9, time[-1])
    return {"iip3_dbm": worst, "iip3_lower_dbm": lower, "iip3_upper_dbm": upper}


def sparams(folder):
    frequency, s = twoport.read_run(folder)
    at_tone = twoport.value_at(frequency, s, TONE_HZ)
    return {
        "s11_db": float(twoport.db(at_tone[0, 0])),
        "s21_db": float(twoport.db(at_tone[1, 0])),
        "s12_db": float(twoport.db(at_tone[0, 1])),
        "s22_db": float(twoport.db(at_tone[1, 1])),
    }


BENCHES = {"band": band, "stability": stability, "wakeup": wakeup, "two_tone": two_tone, "sparams": sparams}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m surly.post {{{','.join(BENCHES)}}} [SIGNOFF_DIR set]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](pathlib.Path(folder))
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        # ten digits, because mu sits a few ppm above 1 at 1 Hz
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
