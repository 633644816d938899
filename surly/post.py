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


def band(folder, out="v(rf_out)"):
    ac = read_wrdata(folder / "band_ac.txt", ["frequency", out, "v(rf_in)", "i(vin_sense)"])
    noise = read_wrdata(folder / "band_noise.txt", ["frequency", "onoise_spectrum"])
    frequency = ac["frequency"].real
    _band_grid(frequency)
    if noise["frequency"].shape != frequency.shape or np.any(np.abs(noise["frequency"] - frequency) > 1.0):
        raise ValueError("the .noise and .ac sweeps are on different frequencies")

    # the source EMF is 1 V, so V(rf_out) is the gain from the source
    nf = measure.noise_figure_db(np.abs(noise["onoise_spectrum"]) ** 2, ac[out])
    gain = 20 * np.log10(np.abs(ac[out] / ac["v(rf_in)"]))
    s11 = measure.s11_db(ac["v(rf_in)"] / ac["i(vin_sense)"], Z0)

    wide = read_wrdata(folder / "band_wide.txt", ["frequency", out, "v(rf_in)"])
    wide_frequency = wide["frequency"].real
    if abs(wide_frequency[0] - WIDE_EDGES_HZ[0]) > 1e3 or abs(wide_frequency[-1] - WIDE_EDGES_HZ[1]) > 1e3:
        raise ValueError(f"the wide sweep runs {wide_frequency[0]:.6g} to {wide_frequency[-1]:.6g} Hz, not 2 to 3 GHz")
    peak_db, peak_hz = measure.peak(20 * np.log10(np.abs(wide[out] / wide["v(rf_in)"])), wide_frequency)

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


def frontend_band(folder):
    """The band figures with the real mixer on rf_out, an inner net of the front end."""
    return band(folder, out="v(xdut.rf_out)")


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


# en low for each of these times from the enabled state, one run each (benches/refire.sp)
REFIRE_LOWS_NS = (0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 2, 3, 4, 5, 6, 7, 8, 10, 12, 15, 20)
REFIRE_PROBES = ["v(en)", "v(xdut.xmacro.xcore_g)", "v(xdut.xmacro.xcore_vb)", "v(xdut.xmacro.xcore_pulse)"]
# past the longest pulse that the one-shot rows allow, so g is on its own behind Riso
REFIRE_CHECK_S = 480e-9


def refire_run(path):
    """Low time, pulse length from en's return and |g - vb| REFIRE_CHECK_S after it, from one run."""
    run = read_wrdata(path, ["time", *REFIRE_PROBES])
    time = run["time"].real
    en, g, vb, pulse = (run[name].real for name in REFIRE_PROBES)
    half = 0.5 * en.max()
    falls = measure.crossing_times(time, en, half, edge="fall")
    rises = measure.crossing_times(time, en, half, edge="rise")
    if falls.size != 1 or rises.size != 1 or rises[0] <= falls[0]:
        raise ValueError(f"{path}: en must start high, fall once and rise once")
    t_return = float(rises[0])
    if pulse[time <= falls[0]].max() >= half:
        raise ValueError(f"{path}: the pulse is high before en falls, so the run did not start settled")
    t_check = t_return + REFIRE_CHECK_S
    if t_check > time[-1]:
        raise ValueError(f"{path}: the run ends {(time[-1] - t_return) * 1e9:.1f} ns after en returns")

    after = time >= t_return
    if pulse[after].max() < half:
        pulse_ns = 0.0
    else:
        ends = measure.crossing_times(time[after], pulse[after], half, edge="fall")
        if ends.size == 0:
            raise ValueError(f"{path}: the pulse does not end within the run")
        pulse_ns = (ends[0] - t_return) * 1e9
    error_mv = abs(np.interp(t_check, time, g) - np.interp(t_check, time, vb)) * 1e3
    return (t_return - falls[0]) * 1e9, pulse_ns, error_mv


def refire(folder):
    lows, pulses, errors = [], [], []
    for low in REFIRE_LOWS_NS:
        measured, pulse_ns, error_mv = refire_run(folder / f"refire_{low:g}.txt")
        if abs(measured - low) > 0.05:
            raise ValueError(f"refire_{low:g}.txt: en is low for {measured:.3f} ns, not {low:g} ns")
        lows.append(low)
        pulses.append(pulse_ns)
        errors.append(error_mv)
    error, worst_low = measure.worst_max(errors, lows)
    return {
        "g_error_mv": error,
        "worst_low_ns": worst_low,
        "pulse_min_ns": min(pulses),
        "pulse_max_ns": max(pulses),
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


# the front end: RF at 2.440 GHz, LO at 2.438 GHz, so the IF is 2 MHz and one IF period is 500 ns
FRONTEND_RF_HZ = 2.440e9
FRONTEND_LO_HZ = 2.438e9
IF_HZ = FRONTEND_RF_HZ - FRONTEND_LO_HZ
CONVERSION_DBM = -60.0
IF_NAMES = ("v(if_ip)", "v(if_in)", "v(if_qp)", "v(if_qn)")
LO_NAMES = ("v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)")


def iq_errors(i_phasor, q_phasor):
    """Gain error in dB (Q over I) and phase error in degrees from quadrature, Q leading I by 90 degrees
    when the RF lies above the LO. A Q channel that selects the image lags I by 90 degrees: 180 degrees off."""
    if i_phasor == 0 or q_phasor == 0:
        raise ValueError("an IF output carries no tone")
    gain = 20 * math.log10(abs(q_phasor) / abs(i_phasor))
    lead = math.degrees(np.angle(q_phasor / i_phasor))
    error = (lead - 90.0 + 180.0) % 360.0 - 180.0
    return gain, 180.0 if error == -180.0 else error


def port_quadrature_error(time, lo, t_start, t_stop):
    """Mean lag of the Q pair's differential LO behind 90 degrees after the I pair's, in degrees, from the rising
    zero crossings of lo_ip - lo_in and lo_qp - lo_qn over the window."""
    rises = {}
    for pair, (p, n) in (("i", ("v(lo_ip)", "v(lo_in)")), ("q", ("v(lo_qp)", "v(lo_qn)"))):
        times = measure.crossing_times(time, lo[p] - lo[n], 0.0, "rise")
        rises[pair] = times[(times >= t_start) & (times <= t_stop)]
    if rises["i"].size < 2 or rises["q"].size < 2:
        raise ValueError("the LO ports make fewer than two whole periods in the window")
    period = float(np.mean(np.diff(rises["i"])))
    lags = []
    for rise in rises["i"]:
        following = rises["q"][rises["q"] > rise]
        if following.size:
            lags.append((following[0] - rise) / period * 360.0)
    return float(np.mean(lags)) - 90.0


# the conversion deck runs at an IF of 2 MHz, and at 20 MHz for the mismatch rows
CONVERSION_RF_HZ = (FRONTEND_RF_HZ, FRONTEND_LO_HZ + 20e6)


def conversion_rf_hz(path):
    """The RF tone that the conversion deck ran, from the one number that it writes: 2.440 or 2.458 GHz."""
    try:
        words = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        value = float(words[0]) if len(words) == 1 else math.nan
    except ValueError:
        value = math.nan
    for frequency in CONVERSION_RF_HZ:
        if abs(value - frequency) < 1.0:
            return frequency
    raise ValueError(f"{path}: {' '.join(words)!r} is not one of the conversion bench's tones")


def conversion(folder):
    names = ["time", "v(emf)", "v(rf_in)", *IF_NAMES, "i(vsupply)", "i(vsupply_lo)", *LO_NAMES]
    run = read_wrdata(folder / "conversion.txt", names)
    time = run["time"].real
    rf_hz = conversion_rf_hz(folder / "conversion_rf.txt")
    if_hz = rf_hz - FRONTEND_LO_HZ
    window = (time[-1] - 1 / if_hz, time[-1])
    if window[0] < 20e-9:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, which leaves the IF pole no time to settle")

    emf = measure.tone_amplitude(time, run["v(emf)"].real, rf_hz, *window)
    expected = _emf_amplitude(CONVERSION_DBM)
    if abs(20 * math.log10(emf / expected)) > 0.05:
        raise ValueError(f"the source is {emf:.4g} V, not the {expected:.4g} V of {CONVERSION_DBM} dBm")
    pin = measure.tone_amplitude(time, run["v(rf_in)"].real, rf_hz, *window)
    i_if = measure.tone_phasor(time, (run["v(if_ip)"] - run["v(if_in)"]).real, if_hz, *window)
    q_if = measure.tone_phasor(time, (run["v(if_qp)"] - run["v(if_qn)"]).real, if_hz, *window)
    gain_error, phase_error = iq_errors(i_if, q_if)
    # The bench's own LO drivers take mismatch too, so the ports' quadrature error, which reaches the IF one
    # for one, is taken out: what is left is the mixer's own.
    port_error = port_quadrature_error(time, {name: run[name].real for name in LO_NAMES}, *window)
    own = (phase_error - port_error + 180.0) % 360.0 - 180.0
    figures = {
        "conv_gain_i_db": 20 * math.log10(abs(i_if) / pin),
        "conv_gain_q_db": 20 * math.log10(abs(q_if) / pin),
        "iq_gain_error_db": abs(gain_error),
        "iq_phase_error_deg": 180.0 if own == -180.0 else abs(own),
        "iq_gain_q_over_i_db": gain_error,
        "iq_phase_q_lead_error_deg": phase_error,
        "port_quadrature_error_deg": port_error,
        "if_mhz": if_hz / 1e6,
        "supply_ma": -1e3 * measure.average(time, run["i(vsupply)"].real, *window),
        "supply_lo_ma": -1e3 * measure.average(time, run["i(vsupply_lo)"].real, *window),
    }
    for name in IF_NAMES:
        figures[f"{name[2:-1]}_dc_v"] = measure.average(time, run[name].real, *window)
    return figures


LEAKAGE_PERIODS = 40
LEAKAGE_HARMONICS = (1, 2, 4)


def dbm_50(amplitude):
    """Power of a sine of the given amplitude into 50 ohm, in dBm."""
    if not amplitude > 0:
        raise ValueError(f"amplitude {amplitude} is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def lo_timing(time, lo_p, lo_n, level):
    """Duty of lo_p and the delay of lo_n's rise after lo_p's rise, as shares of the LO period, from the last
    whole period of both."""
    rises = measure.crossing_times(time, lo_p, level, "rise")
    falls = measure.crossing_times(time, lo_p, level, "fall")
    if rises.size < 3:
        raise ValueError("the LO rises fewer than three times")
    period = float(np.mean(np.diff(rises[-3:])))
    start = rises[-2]
    fall = falls[falls > start]
    if fall.size == 0:
        raise ValueError("the LO does not fall after its last whole period began")
    other = measure.crossing_times(time, lo_n, level, "rise")
    other = other[other > start]
    if other.size == 0:
        raise ValueError("the second LO port does not rise within the last period")
    return (fall[0] - start) / period, (other[0] - start) / period, period


def lo_leakage(folder):
    names = ["time", "v(rf_in)", "v(xdut.rf_out)", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
    run = read_wrdata(folder / "lo_leakage.txt", names)
    time = run["time"].real
    window = (time[-1] - LEAKAGE_PERIODS / FRONTEND_LO_HZ, time[-1])
    if window[0] < 10e-9:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, too soon for {LEAKAGE_PERIODS} LO periods after 10 ns")

    figures = {}
    for harmonic in LEAKAGE_HARMONICS:
        frequency = harmonic * FRONTEND_LO_HZ
        rf_in = measure.tone_amplitude(time, run["v(rf_in)"].real, frequency, *window)
        figures[f"lo_leak_{harmonic}_dbm"] = dbm_50(rf_in)
        figures[f"rf_out_lo_{harmonic}_mv"] = 1e3 * measure.tone_amplitude(time, run["v(xdut.rf_out)"].real, frequency, *window)
    figures["lo_leakage_dbm"] = max(figures[f"lo_leak_{harmonic}_dbm"] for harmonic in LEAKAGE_HARMONICS)

    # the errors that the bench LO gave the ports, read back at half its swing
    level = 0.5 * float(np.max(run["v(lo_ip)"].real))
    duty_i, _, period = lo_timing(time, run["v(lo_ip)"].real, run["v(lo_in)"].real, level)
    duty_q, _, _ = lo_timing(time, run["v(lo_qp)"].real, run["v(lo_qn)"].real, level)
    _, q_delay, _ = lo_timing(time, run["v(lo_ip)"].real, run["v(lo_qp)"].real, level)
    figures["lo_duty_i_pct"] = 100 * duty_i
    figures["lo_duty_q_pct"] = 100 * duty_q
    figures["lo_quadrature_error_deg"] = 360 * q_delay - 90
    figures["lo_period_ps"] = 1e12 * period
    rise, fall = edge_times(time, run["v(lo_ip)"].real, 0.0, 2 * level, *window)
    figures["lo_rise_ps"] = 1e12 * rise
    figures["lo_fall_ps"] = 1e12 * fall
    figures["lo_peak_v"] = float(np.max(np.concatenate([run[name].real[time >= window[0]] for name in names[3:]])))
    return figures


SUPPLY_PERIODS = 100
SUPPLY_SETTLE_S = 20e-9
SUPPLY_NAMES = ["time", "i(vsupply)", "i(vsupply_lo)", "v(vdd_src)", "v(vdd_lo_src)", "v(en)", "v(xdut.xmixer.gate_ip)"]


def _supplies(run):
    currents = {"vdd": -run["i(vsupply)"].real, "vdd_lo": -run["i(vsupply_lo)"].real}
    volts = {"vdd": run["v(vdd_src)"].real, "vdd_lo": run["v(vdd_lo_src)"].real}
    return currents, volts


def _gates_low(time, gate, start):
    if float(np.max(gate[time >= start])) > LOGIC_THRESHOLD_V:
        raise ValueError("a switch gate is high in power-down")


def edge_times(time, v, low, high, t_start, t_stop):
    """Mean 10-90% rise and fall times of a square wave between low and high over the window."""
    inside = (time >= t_start) & (time <= t_stop)
    t, v = time[inside], v[inside]
    span = high - low
    times = {}
    for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        starts = measure.crossing_times(t, v, low + first * span, edge)
        ends = measure.crossing_times(t, v, low + last * span, edge)
        pairs = [end - start for start in starts for end in ends[ends > start][:1]]
        if not pairs:
            raise ValueError(f"the gate makes no whole {edge} in the window")
        times[edge] = float(np.mean(pairs))
    return times["rise"], times["fall"]


def frontend_supply(folder):
    """Power of vdd and vdd_lo over whole LO periods while enabled, the current at the end of the first run after
    en falls, and the settled power-down current from a second run that starts in power-down."""
    run = read_wrdata(folder / "frontend_supply.txt", SUPPLY_NAMES)
    time = run["time"].real
    en = run["v(en)"].real
    t_off = measure.crossing_time(time, en, 0.5 * en.max(), edge="fall")
    span = SUPPLY_PERIODS / FRONTEND_LO_HZ
    active = (t_off - span, t_off)
    if active[0] < SUPPLY_SETTLE_S:
        raise ValueError(f"en falls at {t_off:.4g} s, too soon for {SUPPLY_PERIODS} LO periods after {SUPPLY_SETTLE_S:.3g} s")
    after = (time[-1] - span, time[-1])
    if after[0] < t_off + SUPPLY_SETTLE_S:
        raise ValueError("the run ends too soon after en falls")
    _gates_low(time, run["v(xdut.xmixer.gate_ip)"].real, t_off + SUPPLY_SETTLE_S)

    sleep_run = read_wrdata(folder / "frontend_sleep.txt", SUPPLY_NAMES)
    sleep_time = sleep_run["time"].real
    if float(np.max(sleep_run["v(en)"].real)) > LOGIC_THRESHOLD_V:
        raise ValueError("en is high in the power-down run")
    sleep = (sleep_time[-1] - span, sleep_time[-1])
    if sleep[0] < SUPPLY_SETTLE_S:
        raise ValueError("the power-down run is too short")
    _gates_low(sleep_time, sleep_run["v(xdut.xmixer.gate_ip)"].real, 0.0)

    currents, volts = _supplies(run)
    sleep_currents, _ = _supplies(sleep_run)
    figures = {}
    for name in currents:
        figures[f"{name}_ma"] = 1e3 * measure.average(time, currents[name], *active)
        figures[f"{name}_mw"] = 1e3 * measure.average(time, currents[name] * volts[name], *active)
        figures[f"{name}_after_off_ua"] = 1e6 * measure.average(time, currents[name], *after)
        figures[f"sleep_{name}_ua"] = 1e6 * measure.average(sleep_time, sleep_currents[name], *sleep)
    figures["power_mw"] = figures["vdd_mw"] + figures["vdd_lo_mw"]
    figures["sleep_ua"] = figures["sleep_vdd_ua"] + figures["sleep_vdd_lo_ua"]
    rise, fall = edge_times(time, run["v(xdut.xmixer.gate_ip)"].real, 0.0, float(np.mean(volts["vdd_lo"])), *active)
    figures["gate_rise_ps"] = 1e12 * rise
    figures["gate_fall_ps"] = 1e12 * fall
    return figures


WAKEUP_RF_HZ = 2.458e9
WAKEUP_IF_HZ = WAKEUP_RF_HZ - FRONTEND_LO_HZ
WAKEUP_STEP_S = 10e-9


def if_envelope(time, v, frequency, t_start, step):
    """The tone's amplitude over one of its periods, in windows sliding by step from t_start, each stamped at
    its end: the amplitude of a window is known only once the window is over."""
    span = 1 / frequency
    ends = np.arange(t_start + span, time[-1] + 1e-15, step)
    if ends.size < 2:
        raise ValueError("the run holds fewer than two windows after the start")
    amplitudes = np.array([abs(measure.tone_phasor(time, v, frequency, end - span, end)) for end in ends])
    return ends, amplitudes


def frontend_wakeup(folder):
    names = ["time", "v(rf_in)", *IF_NAMES, "v(en)"]
    run = read_wrdata(folder / "frontend_wakeup_run.txt", names)
    final = read_wrdata(folder / "frontend_wakeup_final.txt", names)
    time = run["time"].real
    en = run["v(en)"].real
    t_enable = measure.crossing_time(time, en, 0.5 * en.max(), edge="rise")

    final_time = final["time"].real
    window = (final_time[-1] - 1 / WAKEUP_IF_HZ, final_time[-1])
    final_i = abs(measure.tone_phasor(final_time, (final["v(if_ip)"] - final["v(if_in)"]).real, WAKEUP_IF_HZ, *window))
    final_pin = measure.tone_amplitude(final_time, final["v(rf_in)"].real, WAKEUP_RF_HZ, *window)
    if_i = (run["v(if_ip)"] - run["v(if_in)"]).real
    ends, amplitudes = if_envelope(time, if_i, WAKEUP_IF_HZ, t_enable, WAKEUP_STEP_S)
    settle = measure.settle_time(ends, amplitudes, final_i, t_enable, tolerance_db=0.5)

    # the gain over the run's last IF period, against the final run's
    last = (time[-1] - 1 / WAKEUP_IF_HZ, time[-1])
    out = abs(measure.tone_phasor(time, if_i, WAKEUP_IF_HZ, *last))
    pin = measure.tone_amplitude(time, run["v(rf_in)"].real, WAKEUP_RF_HZ, *last)
    return {
        "settle_ns": settle * 1e9,
        "conv_gain_end_db": 20 * math.log10(out / pin),
        "conv_gain_final_db": 20 * math.log10(final_i / final_pin),
    }


FRONTEND_LEVELS_DBM = {"high": (-60, -45, -40, -37, -35, -33, -31, -28),
                       "low": (-60, -35, -28, -24, -21, -18, -15, -12, -10)}
FRONTEND_RUN_S = 80e-9
CORES = ("i", "q")
BUFFERS = ("ip", "in", "qp", "qn")
MIXER = "v(xdut.xmixer."


def mixer_devices():
    """Every device of the mixer with the nets on its terminals (drain, gate, source, body; a resistor's or
    capacitor's two ends), as the probes of frontend_compression name them. 0 is vss."""
    devices = {}
    for core in CORES:
        tail = f"{MIXER}x{core}.tail)"
        devices[f"x{core}.mg"] = (tail, "v(xdut.rf_out)", "0", "0")
        for side in ("p", "n"):
            output, gate = f"v(if_{core}{side})", f"{MIXER}gate_{core}{side})"
            devices[f"x{core}.s{side}"] = (output, gate, tail, "0")
            devices[f"x{core}.rl{side}"] = ("v(vdd)", output)
    for buffer in BUFFERS:
        nand, middle, gate, lo = f"{MIXER}xbuf_{buffer}.nand_out)", f"{MIXER}xbuf_{buffer}.nand_mid)", f"{MIXER}gate_{buffer})", f"v(lo_{buffer})"
        devices[f"xbuf_{buffer}.pa"] = (nand, lo, "v(vdd_lo)", "v(vdd_lo)")
        devices[f"xbuf_{buffer}.pb"] = (nand, "v(en)", "v(vdd_lo)", "v(vdd_lo)")
        devices[f"xbuf_{buffer}.na"] = (nand, lo, middle, "0")
        devices[f"xbuf_{buffer}.nb"] = (middle, "v(en)", "0", "0")
        devices[f"xbuf_{buffer}.pd"] = (gate, nand, "v(vdd_lo)", "v(vdd_lo)")
        devices[f"xbuf_{buffer}.nd"] = (gate, nand, "0", "0")
    return devices


def device_peaks(time, nets, devices, t_start, t_stop):
    """Largest voltage across any two terminals of each device over the window, and the worst device."""
    peaks = {}
    for name, terminals in devices.items():
        worst = 0.0
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                a, b = terminals[first], terminals[second]
                if a == b:
                    continue
                va = np.zeros_like(time) if a == "0" else nets[a]
                vb = np.zeros_like(time) if b == "0" else nets[b]
                worst = max(worst, measure.peak_difference(time, va, vb, t_start, t_stop))
        peaks[name] = worst
    device = max(peaks, key=peaks.get)
    return peaks[device], device


def _frontend_probes():
    nets = ["v(emf)", "v(rf_in)", *IF_NAMES, "v(vdd)", "v(vdd_lo)", "v(en)", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)",
            "v(xdut.rf_out)", f"{MIXER}xi.tail)", f"{MIXER}xq.tail)"]
    nets += [f"{MIXER}gate_{buffer})" for buffer in BUFFERS]
    nets += [f"{MIXER}xbuf_{buffer}.nand_out)" for buffer in BUFFERS]
    nets += [f"{MIXER}xbuf_{buffer}.nand_mid)" for buffer in BUFFERS]
    return ["time", *nets]


def frontend_level(path, level_dbm):
    """IF tone of I, the source and pin tones, the IF outputs' extremes and the mixer's device peaks over
    the last IF period of one level's run."""
    run = read_wrdata(path, _frontend_probes())
    time = run["time"].real
    if abs(time[-1] - FRONTEND_RUN_S) > 1e-12:
        raise ValueError(f"{path.name}: the run ends at {time[-1]:.4g} s, not {FRONTEND_RUN_S:.4g} s")
    window = (time[-1] - 1 / WAKEUP_IF_HZ, time[-1])
    emf = measure.tone_amplitude(time, run["v(emf)"].real, WAKEUP_RF_HZ, *window)
    expected = _emf_amplitude(level_dbm)
    if abs(20 * math.log10(emf / expected)) > 0.05:
        raise ValueError(f"{path.name}: the source is {emf:.4g} V, not the {expected:.4g} V of {level_dbm} dBm")
    nets = {name: run[name].real for name in run if name != "time"}
    inside = time >= window[0]
    peak, device = device_peaks(time, nets, mixer_devices(), *window)
    return {
        "emf": emf,
        "if_i": abs(measure.tone_phasor(time, nets["v(if_ip)"] - nets["v(if_in)"], WAKEUP_IF_HZ, *window)),
        "if_min": float(min(nets[name][inside].min() for name in IF_NAMES)),
        "if_max": float(max(nets[name][inside].max() for name in IF_NAMES)),
        "vdd": float(nets["v(vdd)"][inside].min()),
        "peak": peak,
        "device": device,
    }


def frontend_compression(folder):
    figures = {}
    swept = (folder / "frontend_compression_high_-60.txt").exists()
    if swept:
        for mode, levels_dbm in FRONTEND_LEVELS_DBM.items():
            short = MODE_SHORT[mode]
            runs = [frontend_level(folder / f"frontend_compression_{mode}_{level}.txt", level) for level in levels_dbm]
            gains = np.array([20 * math.log10(run["if_i"] / run["emf"]) for run in runs])
            figures[f"p1db_{short}_dbm"] = measure.compression_point(levels_dbm, gains, 1.0)
            figures[f"gain_emf_{short}_db"] = float(gains[0])
    at_10 = frontend_level(folder / "frontend_compression_low_-10.txt", -10)
    figures["mixer_peak_v"] = at_10["peak"]
    figures["if_min_lo_10dbm_v"] = at_10["if_min"]
    figures["if_max_lo_10dbm_v"] = at_10["if_max"]
    figures["if_rail_margin_lo_10dbm_mv"] = 1e3 * min(at_10["if_min"], at_10["vdd"] - at_10["if_max"])
    print(f"# mixer_peak_v on {at_10['device']}", file=sys.stderr)
    return figures


FRONTEND_TONES_HZ = (2.450e9, 2.452e9)
FRONTEND_TONE_DBM = -40.0


def if_iip3_dbm(time, v, tones_hz, lo_hz, p_in_dbm, t_start, t_stop):
    """Input IP3 from the IF tones of two RF tones of p_in_dbm available power each, every product taken
    over the same whole periods. Returns (worst, side at 2 f1 - f2, side at 2 f2 - f1), each side pairing its
    IM3 product with the nearer fundamental."""
    f1, f2 = (tone - lo_hz for tone in tones_hz)
    if not 0 < f1 < f2:
        raise ValueError("the IF tones must lie above DC in rising order")
    products = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
    if products["lower"] <= 0:
        raise ValueError("the lower IM3 product falls at or below DC")
    amplitude = {name: abs(measure.tone_phasor(time, v, frequency, t_start, t_stop)) for name, frequency in products.items()}
    sides = []
    for fundamental, product in (("f1", "lower"), ("f2", "upper")):
        if amplitude[product] == 0:
            raise ValueError(f"no IM3 product at {products[product]} Hz")
        sides.append(p_in_dbm + 10 * math.log10(amplitude[fundamental] / amplitude[product]))
    return min(sides), sides[0], sides[1]


def frontend_two_tone(folder):
    run = read_wrdata(folder / "frontend_two_tone.txt", ["time", "v(if_ip)", "v(if_in)"])
    time = run["time"].real
    # the tones' spacing, 2 MHz, sets the common period of every product
    window = (time[-1] - 1 / (FRONTEND_TONES_HZ[1] - FRONTEND_TONES_HZ[0]), time[-1])
    if window[0] < 20e-9:
        raise ValueError("the run is shorter than one common period after the IF pole")
    worst, lower, upper = if_iip3_dbm(time, (run["v(if_ip)"] - run["v(if_in)"]).real, FRONTEND_TONES_HZ, FRONTEND_LO_HZ,
                                      FRONTEND_TONE_DBM, *window)
    return {"iip3_dbm": worst, "iip3_lower_dbm": lower, "iip3_upper_dbm": upper}


BENCHES = {"band": band, "stability": stability, "wakeup": wakeup, "refire": refire, "two_tone": two_tone, "sparams": sparams,
           "gain_step": gain_step, "compression": compression, "mode_change": mode_change, "lp_change": lp_change,
           "conversion": conversion, "frontend_band": frontend_band,
           "lo_leakage": lo_leakage, "frontend_supply": frontend_supply,
           "frontend_wakeup": frontend_wakeup,
           "frontend_compression": frontend_compression,
           "frontend_two_tone": frontend_two_tone}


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
    return print_figures(argv[1], figures)


def print_figures(bench, figures, digits=10):
    """name = value lines for signoff, or 1 when a figure is not finite. Ten digits by default, because mu sits
    a few ppm above 1 at 1 Hz."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
