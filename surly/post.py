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


def gain_step(folder):
    names = ["frequency", "v(rf_out)", "v(rf_in)"]
    high = read_wrdata(folder / "gain_step_high.txt", names)
    low = read_wrdata(folder / "gain_step_low.txt", names)
    frequency = high["frequency"].real
    _band_grid(frequency)
    if low["frequency"].shape != frequency.shape or np.any(np.abs(low["frequency"] - frequency) > 1.0):
        raise ValueError("the two modes are swept on different frequencies")

    gain_high = 20 * np.log10(np.abs(high["v(rf_out)"] / high["v(rf_in)"]))
    gain_low = 20 * np.log10(np.abs(low["v(rf_out)"] / low["v(rf_in)"]))
    step = gain_high - gain_low
    step_min, min_where = measure.worst_min(step, frequency)
    step_max, max_where = measure.worst_max(step, frequency)
    return {
        "gain_step_min_db": step_min,
        "gain_step_min_ghz": min_where / 1e9,
        "gain_step_max_db": step_max,
        "gain_step_max_ghz": max_where / 1e9,
        "gain_high_min_db": float(gain_high.min()),
        "gain_low_min_db": float(gain_low.min()),
        "gain_low_max_db": float(gain_low.max()),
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


# Levels of the compression deck's two sweeps, in dBm available from 50 ohm; the deck must run each.
COMPRESSION_LEVELS_DBM = {"high": (-30, -20, -16, -14, -12, -10, -8, -6), "low": (-30, -16, -12, -10, -8, -6, -3)}
COMPRESSION_RUN_S = 20e-9
# the figures come from the last 24 periods, about 10 ns; each half must agree within SETTLED_DB
COMPRESSION_PERIODS = 24
SETTLED_DB = 0.05
COMPRESSION_NAMES = ["time", "v(emf)", "v(rf_in)", "v(rf_out)", "v(xdut.xmacro.xcore_g)", "v(xdut.xmacro.xcore_x)", "v(xdut.src)",
                     "v(xdut.drain)", "v(iref)", "v(xdut.xmacro.xload_sw_node)", "v(xdut.xmacro.xload_sw_gate)", "i(vsupply)"]
# drain and the node it is held against; the switch's source is vss, the bench's ground
STRESSES = {
    "m1_vds": ("v(xdut.xmacro.xcore_x)", "v(xdut.src)"),
    "m1_vdg": ("v(xdut.xmacro.xcore_x)", "v(xdut.xmacro.xcore_g)"),
    "m2_vds": ("v(xdut.drain)", "v(xdut.xmacro.xcore_x)"),
    "m2_vdg": ("v(xdut.drain)", "v(iref)"),
    "switch_vds": ("v(xdut.xmacro.xload_sw_node)", None),
    "switch_vdg": ("v(xdut.xmacro.xload_sw_node)", "v(xdut.xmacro.xload_sw_gate)"),
}
STRESS_LIMIT_V = 1.98
LOGIC_THRESHOLD_V = 0.9
MODE_SHORT = {"high": "hi", "low": "lo"}


def _emf_amplitude(level_dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (level_dbm / 10))


def _switch_on(time, gate, start, stop):
    return measure.average(time, gate, start, stop) > LOGIC_THRESHOLD_V


def compression_level(path, level_dbm, switch_on):
    """Tone amplitudes, stress peaks and the switch's node and gate means over the last window of one level's run.

    The switch's mean current is not printed: a sense source would have to sit inside lna_load, and an
    extraction renumbers the device whose current ngspice could report. sw_node's mean shows rectification
    instead, as a trend only, because the divider with Cblk (about 26 kohm and 5 pF) is far slower than a run.
    """
    run = read_wrdata(path, COMPRESSION_NAMES)
    time = run["time"].real
    if abs(time[-1] - COMPRESSION_RUN_S) > 1e-12:
        raise ValueError(f"{path.name}: the run ends at {time[-1]:.4g} s, not {COMPRESSION_RUN_S:.4g} s")
    if -run["i(vsupply)"][0] < 1e-3:
        raise ValueError(f"{path.name}: the operating point draws {-run['i(vsupply)'][0]:.3g} A, the core is off")
    window = (time[-1] - COMPRESSION_PERIODS / TONE_HZ, time[-1])
    if _switch_on(time, run["v(xdut.xmacro.xload_sw_gate)"], *window) != switch_on:
        raise ValueError(f"{path.name}: the switch is {'off' if switch_on else 'on'} in the {'low' if switch_on else 'high'}-gain mode")

    emf = measure.tone_amplitude(time, run["v(emf)"], TONE_HZ, *window)
    expected = _emf_amplitude(level_dbm)
    if abs(20 * math.log10(emf / expected)) > 0.05:
        raise ValueError(f"{path.name}: the source is {emf:.4g} V, not the {expected:.4g} V of {level_dbm} dBm")
    middle = time[-1] - 0.5 * COMPRESSION_PERIODS / TONE_HZ
    halves = [measure.tone_amplitude(time, run["v(rf_out)"], TONE_HZ, *part) for part in ((window[0], middle), (middle, window[1]))]
    if abs(20 * math.log10(halves[1] / halves[0])) > SETTLED_DB:
        raise ValueError(f"{path.name}: rf_out's tone moves from {halves[0]:.4g} to {halves[1]:.4g} V within the last window")
    level = {
        "emf": emf,
        "rf_in": measure.tone_amplitude(time, run["v(rf_in)"], TONE_HZ, *window),
        "rf_out": measure.tone_amplitude(time, run["v(rf_out)"], TONE_HZ, *window),
        "sw_node_mean": measure.average(time, run["v(xdut.xmacro.xload_sw_node)"], *window),
        "sw_gate_mean": measure.average(time, run["v(xdut.xmacro.xload_sw_gate)"], *window),
    }
    for name, (drain, other) in STRESSES.items():
        reference = np.zeros_like(time) if other is None else run[other]
        level[name] = measure.peak_difference(time, run[drain], reference, *window)
    return level


def max_input(levels_dbm, peaks, limit=STRESS_LIMIT_V):
    """Lowest input level at which any stress peak reaches limit, and that stress's name."""
    crossings = {}
    for name, values in peaks.items():
        values = np.asarray(values, dtype=float)
        if values[0] >= limit:
            raise ValueError(f"{name} is {values[0]:.3f} V already at {levels_dbm[0]} dBm, over {limit} V")
        if values.max() >= limit:
            crossings[name] = measure.first_reach(levels_dbm, values, limit)
    if not crossings:
        raise ValueError(f"no peak reaches {limit} V up to {levels_dbm[-1]} dBm")
    name = min(crossings, key=crossings.get)
    return crossings[name], name


def compression(folder):
    figures = {}
    for mode, levels_dbm in COMPRESSION_LEVELS_DBM.items():
        if -10 not in levels_dbm:
            raise ValueError(f"the {mode}-gain sweep has no -10 dBm level")
        short = MODE_SHORT[mode]
        runs = [compression_level(folder / f"compression_{mode}_{level}.txt", level, mode == "low") for level in levels_dbm]
        at_10 = runs[levels_dbm.index(-10)]
        gains = np.array([20 * math.log10(run["rf_out"] / run["emf"]) for run in runs])

        figures[f"p1db_{short}_dbm"] = measure.compression_point(levels_dbm, gains, 1.0)
        figures[f"tone_gain_{short}_db"] = 20 * math.log10(runs[0]["rf_out"] / runs[0]["rf_in"])
        figures[f"compression_{short}_10dbm_db"] = float(gains[0] - gains[levels_dbm.index(-10)])
        figures[f"rf_out_{short}_10dbm_v"] = at_10["rf_out"]
        figures[f"sw_node_mean_{short}_{-levels_dbm[0]}dbm_v"] = runs[0]["sw_node_mean"]
        figures[f"sw_node_mean_{short}_10dbm_v"] = at_10["sw_node_mean"]
        figures[f"sw_gate_mean_{short}_10dbm_v"] = at_10["sw_gate_mean"]
        for name in STRESSES:
            figures[f"{name}_{short}_10dbm_v"] = at_10[name]

        if mode == "high":
            peaks = {name: [run[name] for run in runs] for name in STRESSES}
            level, _ = max_input(levels_dbm, peaks)
            figures["max_input_hi_dbm"] = level
            for name, values in peaks.items():
                figures[f"{name}_hi_max_input_v"] = float(np.interp(level, levels_dbm, values))
    return figures


def _pin_change(folder, bench, pin, state):
    """rf_out's settling after a mode pin rises once and falls once under a tone, against the amplitudes of two
    final runs that hold the pin high (final_1) and low (final_0). state is the probed net that the pin sets."""
    names = ["time", "v(rf_out)", f"v({pin})", f"v({state})"]
    run = read_wrdata(folder / f"{bench}_run.txt", names)
    time = run["time"].real
    drive = run[f"v({pin})"].real
    level = 0.5 * drive.max()
    rises = measure.crossing_times(time, drive, level, edge="rise")
    falls = measure.crossing_times(time, drive, level, edge="fall")
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise ValueError(f"{pin} should rise once and then fall once, it rises {rises.size} and falls {falls.size} times")
    t_rise, t_fall = float(rises[0]), float(falls[0])

    final = {}
    for mode, on in ((0, False), (1, True)):
        data = read_wrdata(folder / f"{bench}_final_{mode}.txt", names)
        final_time = data["time"].real
        window = (final_time[-1] - 30e-9, final_time[-1])
        if _switch_on(final_time, data[f"v({state})"].real, *window) != on:
            raise ValueError(f"the final run with {pin} = {mode} has {state} {'low' if on else 'high'}")
        final[mode] = measure.tone_amplitude(final_time, data["v(rf_out)"].real, TONE_HZ, *window)

    rf_out = run["v(rf_out)"].real
    return {
        "rise_ns": measure.settle_after_edge(time, rf_out, TONE_HZ, t_rise, t_fall, final[1]) * 1e9,
        "fall_ns": measure.settle_after_edge(time, rf_out, TONE_HZ, t_fall, time[-1], final[0]) * 1e9,
        "step_db": 20 * math.log10(final[0] / final[1]),
    }


def mode_change(folder):
    figures = _pin_change(folder, "mode_change", "gain_lo", "xdut.xmacro.xload_sw_gate")
    return {"mode_down_ns": figures["rise_ns"], "mode_up_ns": figures["fall_ns"], "tone_step_db": figures["step_db"]}


def lp_change(folder):
    figures = _pin_change(folder, "lp_change", "lp", "xdut.xmacro.xcore_lp_on")
    return {"lp_down_ns": figures["rise_ns"], "lp_up_ns": figures["fall_ns"], "lp_step_db": figures["step_db"]}


def sparams(folder):
    frequency, s = twoport.read_run(folder)
    at_tone = twoport.value_at(frequency, s, TONE_HZ)
    return {
        "s11_db": float(twoport.db(at_tone[0, 0])),
        "s21_db": float(twoport.db(at_tone[1, 0])),
        "s12_db": float(twoport.db(at_tone[0, 1])),
        "s22_db": float(twoport.db(at_tone[1, 1])),
    }


BENCHES = {"band": band, "stability": stability, "wakeup": wakeup, "two_tone": two_tone, "sparams": sparams,
           "gain_step": gain_step, "compression": compression, "mode_change": mode_change, "lp_change": lp_change}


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
