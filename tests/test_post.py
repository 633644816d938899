"""Bench post-processing on synthetic files with known answers."""

import math

import numpy as np
import pytest

from surly import measure, post

K_T0_4 = 4 * measure.BOLTZMANN * measure.T0


def write(path, names, columns):
    """A wrdata-style file: complex columns written as real and imaginary parts under one name twice."""
    header, data = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            data += [column.real, column.imag]
        else:
            header.append(name)
            data.append(column)
    rows = np.column_stack(data)
    text = " ".join(f"{name:<15}" for name in header) + "\n"
    text += "\n".join(" ".join(f"{value: .8e}" for value in row) for row in rows) + "\n"
    path.write_text(text)


def band_files(folder, zin=70 - 10j, gain_pin=10.0, nf_db=3.0, points=17, start=2.40e9, stop=2.48e9):
    frequency = np.linspace(start, stop, points)
    v_in = np.full(points, zin / (zin + 50), dtype=complex)
    current = 1 / (zin + 50) * np.ones(points, dtype=complex)
    v_out = gain_pin * v_in
    # circuit noise that gives nf_db with the source at 290 K
    source = K_T0_4 * 50 * np.abs(v_out) ** 2
    noise = np.sqrt(source * (10 ** (np.asarray(nf_db) / 10) - 1)) * np.ones(points)
    write(folder / "band_ac.txt", ["frequency", "v(rf_out)", "v(rf_in)", "i(vin_sense)"], [frequency, v_out, v_in, current])
    write(folder / "band_noise.txt", ["frequency", "onoise_spectrum"], [frequency, noise])
    wide_files(folder)
    return frequency


def wide_files(folder, peak_hz=2.6e9, q=5.0, gain_pin=10.0, start=2.0e9, stop=3.0e9):
    """Pin-to-output gain of a parallel tank: gain_pin at peak_hz, falling off with q."""
    frequency = np.linspace(start, stop, 201)
    detune = frequency / peak_hz - peak_hz / frequency
    v_in = np.full(frequency.size, 0.5 + 0j)
    v_out = gain_pin * v_in / (1 + 1j * q * detune)
    write(folder / "band_wide.txt", ["frequency", "v(rf_out)", "v(rf_in)"], [frequency, v_out, v_in])


def test_band_known_answers(tmp_path):
    frequency = band_files(tmp_path, zin=100 + 0j, gain_pin=10.0, nf_db=np.linspace(2.0, 3.0, 17))
    figures = post.band(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(3.0, abs=1e-6)
    assert figures["nf_max_ghz"] == pytest.approx(frequency[-1] / 1e9)
    assert figures["floor_2mhz_dbm"] == pytest.approx(-174 + 3.0 + 63.0103, abs=1e-3)


def test_band_worst_first(tmp_path):
    band_files(tmp_path, zin=60 + 5j, nf_db=np.linspace(3.5, 2.0, 17))
    figures = post.band(tmp_path)
    assert figures["nf_max_db"] == pytest.approx(3.5, abs=1e-6)
    assert figures["nf_max_ghz"] == pytest.approx(2.40)


def test_band_gain_peak(tmp_path):
    band_files(tmp_path)
    for peak_hz in (2.2e9, 2.7831e9):
        wide_files(tmp_path, peak_hz=peak_hz)
        figures = post.band(tmp_path)
        assert figures["gain_peak_ghz"] == pytest.approx(peak_hz / 1e9, abs=0.5e-3)
        assert figures["gain_peak_db"] == pytest.approx(20.0, abs=0.01)


def test_band_gain_peak_at_sweep_end(tmp_path):
    band_files(tmp_path)
    wide_files(tmp_path, peak_hz=3.5e9)
    assert post.band(tmp_path)["gain_peak_ghz"] == pytest.approx(3.0)


def test_band_narrow_wide_sweep_fails(tmp_path):
    band_files(tmp_path)
    wide_files(tmp_path, start=2.3e9)
    with pytest.raises(ValueError, match="wide sweep"):
        post.band(tmp_path)


def test_band_missing_wide_sweep_fails(tmp_path):
    band_files(tmp_path)
    (tmp_path / "band_wide.txt").unlink()
    with pytest.raises(ValueError):
        post.band(tmp_path)


def test_band_off_band_sweep_fails(tmp_path):
    band_files(tmp_path, start=2.30e9)
    with pytest.raises(ValueError, match="not over the band"):
        post.band(tmp_path)


def test_band_too_few_points_fails(tmp_path):
    band_files(tmp_path, points=9)
    with pytest.raises(ValueError, match="band points"):
        post.band(tmp_path)


def test_band_missing_noise_fails(tmp_path):
    band_files(tmp_path)
    (tmp_path / "band_noise.txt").unlink()
    with pytest.raises(ValueError):
        post.band(tmp_path)


def test_band_garbled_noise_fails(tmp_path):
    band_files(tmp_path)
    text = (tmp_path / "band_noise.txt").read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    (tmp_path / "band_noise.txt").write_text("\n".join(text))
    with pytest.raises(ValueError):
        post.band(tmp_path)


def stability_files(folder, series_z):
    """A series impedance between two 50 ohm ports, driven from each side in turn by 1 V behind 50 ohm."""
    frequency = np.logspace(0, 10, 201)
    z = series_z(frequency)
    current = 1 / (100 + z)
    v_driven = (50 + z) * current
    v_far = 50 * current
    write(folder / "stability_port1.txt", ["frequency", "v(p1)", "i(vsense1)", "v(p2)"], [frequency, v_driven, current, v_far])
    write(folder / "stability_port2.txt", ["frequency", "v(p2)", "i(vsense2)", "v(p1)"], [frequency, v_driven, current, v_far])


def test_stability_series_capacitor_is_one(tmp_path):
    # a series element has mu of exactly 1, with |S11| within 1e-9 of 1 at the low end
    stability_files(tmp_path, lambda f: 1.0 + 1 / (2j * np.pi * f * 5e-12))
    figures = post.stability(tmp_path)
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-6)


def test_stability_attenuator_reads_four(tmp_path):
    frequency = np.logspace(0, 10, 201)
    zero = np.zeros_like(frequency, dtype=complex)
    half = np.full_like(frequency, 0.5, dtype=complex)
    # matched 6 dB pad: the driven port sees 50 ohm, the far port gets half of the incident wave
    current = np.full_like(frequency, 1 / 100, dtype=complex)
    write(tmp_path / "stability_port1.txt", ["frequency", "v(p1)", "i(vsense1)", "v(p2)"], [frequency, zero + 0.5, current, half / 2])
    write(tmp_path / "stability_port2.txt", ["frequency", "v(p2)", "i(vsense2)", "v(p1)"], [frequency, zero + 0.5, current, half / 2])
    assert post.stability(tmp_path)["mu_min"] == pytest.approx(4.0, rel=1e-9)


def test_stability_radio_range(tmp_path):
    # a shunt resistor at port 2 behind a series one: mu is lowest where a notch is placed
    for notch_hz in (5e5, 3e9):
        frequency = np.logspace(0, 10, 201)
        shunt = 50.0 / (1 + 4 * np.exp(-np.log(frequency / notch_hz) ** 2))
        z = 10.0 + 0 * frequency
        # driven from port 1: series z, then the shunt in parallel with the 50 ohm port
        load = shunt * 50 / (shunt + 50)
        current = 1 / (50 + z + load)
        write(tmp_path / "stability_port1.txt", ["frequency", "v(p1)", "i(vsense1)", "v(p2)"],
              [frequency, (z + load) * current + 0j, current + 0j, load * current + 0j])
        # driven from port 2: the shunt across it, then z into port 1's 50 ohm
        branch = z + 50
        zin2 = shunt * branch / (shunt + branch)
        current2 = 1 / (50 + zin2)
        v2 = zin2 * current2
        write(tmp_path / "stability_port2.txt", ["frequency", "v(p2)", "i(vsense2)", "v(p1)"],
              [frequency, v2 + 0j, current2 + 0j, v2 * 50 / branch + 0j])
        figures = post.stability(tmp_path)
        assert figures["mu_rf_min"] >= figures["mu_min"]
        assert figures["mu_ghz_min"] >= figures["mu_rf_min"]
        if notch_hz < post.RADIO_HZ:
            assert figures["mu_rf_min"] > figures["mu_min"] + 0.1
        else:
            assert figures["mu_rf_min"] == pytest.approx(figures["mu_min"])
            assert figures["mu_ghz_min"] == pytest.approx(figures["mu_min"])
            assert figures["mu_rf_min_ghz"] == pytest.approx(3.0, rel=0.07)


def test_stability_short_sweep_fails(tmp_path):
    stability_files(tmp_path, lambda f: 10.0 + 0 * f)
    text = (tmp_path / "stability_port1.txt").read_text().splitlines()
    (tmp_path / "stability_port1.txt").write_text("\n".join(text[:150]))
    with pytest.raises(ValueError):
        post.stability(tmp_path)


WAKEUP_NAMES = ["time", "v(rf_out)", "v(rf_in)", "v(en)", "v(vdd_src)"]


def wakeup_files(folder, tau, gain=10.0, t_en=100e-9, gap_at=None, ramp=0.0):
    """Tone gain rising as 1 - exp(-t/tau) from the wake start: the last en edge, or the ramp's end."""
    step = 1 / (2.44e9 * 40)
    time = np.arange(0, ramp + 1.4e-6, step)
    supply = 1.8 * np.clip(time / ramp, 0, 1) if ramp else np.full_like(time, 1.8)
    en = np.clip((time - t_en) / 2e-9, 0, 1)
    start = t_en
    if gap_at is not None:
        en = en - np.clip((time - gap_at) / 2e-9, 0, 1) + np.clip((time - gap_at - 50e-9) / 2e-9, 0, 1)
        start = gap_at + 50e-9
    start = max(start, ramp)
    en = en * supply
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    v_in = 3e-3 * np.sin(2 * np.pi * 2.44e9 * time)
    v_out = gain * rise * v_in
    write(folder / "wakeup_run.txt", WAKEUP_NAMES, [time, v_out, v_in, en, supply])
    final_time = np.arange(0, 60e-9, step)
    v_in = 3e-3 * np.sin(2 * np.pi * 2.44e9 * final_time)
    write(folder / "wakeup_final.txt", WAKEUP_NAMES,
          [final_time, gain * v_in, v_in, np.full_like(final_time, 1.8), np.full_like(final_time, 1.8)])


def test_wakeup_known_settling(tmp_path):
    tau = 50e-9
    wakeup_files(tmp_path, tau)
    figures = post.wakeup(tmp_path)
    # the envelope starts with the edge, and settling counts from its midpoint 1 ns later
    expected = tau * math.log(1 / (1 - 10 ** (-0.5 / 20))) - 1e-9
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, abs=0.41)
    assert figures["tone_gain_db"] == pytest.approx(20.0, abs=0.01)


def test_wakeup_factor_of_two_is_seen(tmp_path):
    wakeup_files(tmp_path, 100e-9)
    expected = 50e-9 * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert post.wakeup(tmp_path)["settle_ns"] > 1.8 * expected * 1e9


def test_wakeup_counts_from_the_last_enable(tmp_path):
    tau = 50e-9
    expected = tau * math.log(1 / (1 - 10 ** (-0.5 / 20))) - 1e-9
    wakeup_files(tmp_path, tau, gap_at=300e-9)
    assert post.wakeup(tmp_path)["settle_ns"] == pytest.approx(expected * 1e9, abs=0.41)


def test_wakeup_counts_from_the_end_of_a_ramp(tmp_path):
    tau = 50e-9
    # the wake start is where the supply passes 99.9% of its final value, 2 ns before the ramp ends
    expected = tau * math.log(1 / (1 - 10 ** (-0.5 / 20))) + 2e-9
    wakeup_files(tmp_path, tau, t_en=0.0, ramp=2e-6)
    assert post.wakeup(tmp_path)["settle_ns"] == pytest.approx(expected * 1e9, abs=0.41)


def test_wake_start_in_both_orders():
    time = np.linspace(0, 1e-6, 1001)
    en = 1.8 * (time > 0.2e-6)
    flat = np.full_like(time, 1.8)
    assert post.wake_start(time, en, flat) == pytest.approx(0.2e-6, abs=1e-9)
    early_ramp = 1.8 * np.clip(time / 0.1e-6, 0, 1)
    late_ramp = 1.8 * np.clip(time / 0.6e-6, 0, 1)
    assert post.wake_start(time, en, early_ramp) == pytest.approx(0.2e-6, abs=1e-9)
    assert post.wake_start(time, en, late_ramp) == pytest.approx(0.5994e-6, abs=1e-9)
    with pytest.raises(ValueError, match="never rises"):
        post.wake_start(time, flat, flat)


def test_wakeup_never_settles_fails(tmp_path):
    wakeup_files(tmp_path, 2e-6)
    with pytest.raises(ValueError, match="never settles"):
        post.wakeup(tmp_path)


def test_wakeup_missing_final_run_fails(tmp_path):
    wakeup_files(tmp_path, 50e-9)
    (tmp_path / "wakeup_final.txt").unlink()
    with pytest.raises(ValueError):
        post.wakeup(tmp_path)


REFIRE_NAMES = ["time", *post.REFIRE_PROBES]


def refire_file(folder, low_ns, pulse_ns=250.0, error_mv=0.2, vb=0.85, name=None):
    """en high, low for low_ns from 20 ns with 100 ps edges, a pulse of pulse_ns from its return, and g
    error_mv under vb 480 ns after the return."""
    time = np.arange(0, 540e-9, 0.1e-9)
    t_fall, t_return = 20e-9, 20e-9 + low_ns * 1e-9
    en = 1.8 * (1 - np.clip((time - t_fall + 50e-12) / 100e-12, 0, 1) + np.clip((time - t_return + 50e-12) / 100e-12, 0, 1))
    pulse = np.zeros_like(time)
    if pulse_ns > 0:
        pulse = 1.8 * ((time > t_return + 1e-9) & (time < t_return + pulse_ns * 1e-9)).astype(float)
    gate = np.full_like(time, vb) - error_mv * 1e-3 * (time > t_return + 400e-9)
    write(folder / (name or f"refire_{low_ns:g}.txt"), REFIRE_NAMES, [time, en, gate, np.full_like(time, vb), pulse])


def refire_files(folder, errors=None, pulses=None):
    for index, low in enumerate(post.REFIRE_LOWS_NS):
        refire_file(folder, low, pulse_ns=250.0 if pulses is None else pulses[index],
                    error_mv=0.2 if errors is None else errors[index])


def test_refire_run_known_answers(tmp_path):
    refire_file(tmp_path, 6.5, pulse_ns=180.0, error_mv=0.7)
    low, pulse, error = post.refire_run(tmp_path / "refire_6.5.txt")
    assert low == pytest.approx(6.5, abs=0.01)
    assert pulse == pytest.approx(180.0, abs=0.2)
    assert error == pytest.approx(0.7, abs=1e-6)


def test_refire_run_no_pulse_and_g_above_vb(tmp_path):
    refire_file(tmp_path, 3, pulse_ns=0, error_mv=-4.0)
    low, pulse, error = post.refire_run(tmp_path / "refire_3.txt")
    assert (pulse, error) == (0.0, pytest.approx(4.0, abs=1e-6))


def test_refire_worst_in_both_orders(tmp_path):
    count = len(post.REFIRE_LOWS_NS)
    rising = list(np.linspace(0.1, 0.9, count))
    for errors in (rising, rising[::-1]):
        refire_files(tmp_path, errors=errors, pulses=np.linspace(120, 300, count))
        figures = post.refire(tmp_path)
        worst = int(np.argmax(errors))
        assert figures["g_error_mv"] == pytest.approx(0.9, abs=1e-6)
        assert figures["worst_low_ns"] == post.REFIRE_LOWS_NS[worst]
        assert figures["pulse_min_ns"] == pytest.approx(120, abs=0.2)
        assert figures["pulse_max_ns"] == pytest.approx(300, abs=0.2)


def test_refire_missing_low_fails(tmp_path):
    refire_files(tmp_path)
    (tmp_path / "refire_6.txt").unlink()
    with pytest.raises(ValueError, match="refire_6.txt"):
        post.refire(tmp_path)


def test_refire_wrong_low_fails(tmp_path):
    refire_files(tmp_path)
    refire_file(tmp_path, 4, name="refire_5.txt")
    with pytest.raises(ValueError, match="not 5 ns"):
        post.refire(tmp_path)


def test_refire_garbled_file_fails(tmp_path):
    refire_files(tmp_path)
    path = tmp_path / "refire_2.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError, match="not a number"):
        post.refire(tmp_path)


def test_refire_pulse_that_does_not_end_fails(tmp_path):
    refire_file(tmp_path, 2, pulse_ns=600.0)
    with pytest.raises(ValueError, match="does not end"):
        post.refire_run(tmp_path / "refire_2.txt")


def test_refire_en_that_never_returns_fails(tmp_path):
    refire_file(tmp_path, 600)
    with pytest.raises(ValueError, match="fall once and rise once"):
        post.refire_run(tmp_path / "refire_600.txt")


def test_two_tone_known_intercept(tmp_path):
    a1, a3 = 10.0, 40.0
    amplitude = math.sqrt(8 * 50 * 10 ** ((post.TWO_TONE_DBM - 30) / 10)) / 2
    time = np.arange(0, 300e-9, 1 / (2.44e9 * 40))
    x = amplitude * (np.sin(2 * np.pi * 2.435e9 * time) + np.sin(2 * np.pi * 2.445e9 * time))
    write(tmp_path / "two_tone.txt", ["time", "v(rf_out)"], [time, a1 * x - a3 * x ** 3])
    # input amplitude at the intercept, A^2 = 4 a1 / (3 a3), as power into the matched 50 ohm input
    expected = 10 * math.log10((4 * a1 / (3 * a3)) / (2 * 50)) + 30
    assert post.two_tone(tmp_path)["iip3_dbm"] == pytest.approx(expected, abs=0.2)


def gain_step_files(folder, step_db, high_db=24.0, frequency=None):
    frequency = np.linspace(2.40e9, 2.48e9, 17) if frequency is None else frequency
    v_in = np.full(frequency.size, 0.45 - 0.04j)
    for mode, gain_db in (("high", high_db), ("low", high_db - np.asarray(step_db))):
        v_out = v_in * 10 ** (gain_db / 20) * np.exp(-1j * np.linspace(0, 2, frequency.size))
        write(folder / f"gain_step_{mode}.txt", ["frequency", "v(rf_out)", "v(rf_in)"], [frequency, v_out, v_in])


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_step_least_and_largest_in_both_orders(tmp_path, reverse):
    step = np.linspace(13.0, 16.5, 17)
    frequency = np.linspace(2.40e9, 2.48e9, 17)
    gain_step_files(tmp_path, step[::-1] if reverse else step)
    figures = post.gain_step(tmp_path)
    assert figures["gain_step_min_db"] == pytest.approx(13.0, abs=1e-6)
    assert figures["gain_step_max_db"] == pytest.approx(16.5, abs=1e-6)
    low_end, high_end = frequency[0] / 1e9, frequency[-1] / 1e9
    assert figures["gain_step_min_ghz"] == pytest.approx(high_end if reverse else low_end)
    assert figures["gain_step_max_ghz"] == pytest.approx(low_end if reverse else high_end)
    assert figures["gain_high_min_db"] == pytest.approx(24.0, abs=1e-6)
    assert figures["gain_low_max_db"] == pytest.approx(11.0, abs=1e-6)


def test_gain_step_fails_on_missing_or_mismatched_runs(tmp_path):
    gain_step_files(tmp_path, 15.0)
    (tmp_path / "gain_step_low.txt").unlink()
    with pytest.raises(ValueError):
        post.gain_step(tmp_path)

    gain_step_files(tmp_path, 15.0)
    high = (tmp_path / "gain_step_high.txt").read_text()
    gain_step_files(tmp_path, 15.0, frequency=np.linspace(2.40e9, 2.48e9, 33))
    (tmp_path / "gain_step_high.txt").write_text(high)
    with pytest.raises(ValueError, match="different frequencies"):
        post.gain_step(tmp_path)

    gain_step_files(tmp_path, 15.0, frequency=np.linspace(2.30e9, 2.48e9, 17))
    with pytest.raises(ValueError, match="not over the band"):
        post.gain_step(tmp_path)

    gain_step_files(tmp_path, 15.0)
    text = (tmp_path / "gain_step_low.txt").read_text().splitlines()
    text[3] = text[3].replace("e", "q", 1)
    (tmp_path / "gain_step_low.txt").write_text("\n".join(text))
    with pytest.raises(ValueError):
        post.gain_step(tmp_path)


# compression: a cubic amplifier behind each mode, with stress nodes that grow with the source

CUBIC = {"high": (10.0, 40.0), "low": (2.0, 4.0)}
HOLD_V = 0.84


def emf_amplitude(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def cubic_p1db_dbm(a1, a3, lowest_dbm):
    """Level at which y = a1 x - a3 x^3 has lost 1 dB of the gain it has at lowest_dbm."""
    slope = 0.75 * a3 * 8 * 50 * 1e-3
    lowest_gain = a1 - slope * 10 ** (lowest_dbm / 10)
    return 10 * math.log10((a1 - 10 ** (-1 / 20) * lowest_gain) / slope)


def compression_files(folder, cubic=CUBIC, drain_slope=6.9, switch_slope=9.0, skip=None, end=20e-9,
                      switch_gate=None, level_offset_db=0.0, settle_tau=0.0):
    for mode, levels in post.COMPRESSION_LEVELS_DBM.items():
        a1, a3 = cubic[mode]
        low_mode = mode == "low"
        for level in levels:
            if (mode, level) == skip:
                continue
            time = np.linspace(0, end, int(end * 2.44e9 * 64) + 1)
            emf = emf_amplitude(level + level_offset_db)
            phase = 2 * np.pi * 2.44e9 * time
            x = emf * np.sin(phase)
            rise = 1 - np.exp(-time / settle_tau) if settle_tau else 1.0
            rf_out = 0.9 + rise * (a1 * x - a3 * x ** 3)
            swing = np.sin(phase + np.pi)
            drain = 1.8 + (0.2 if low_mode else drain_slope) * emf * swing
            sw_node = 0.01 * swing if low_mode else HOLD_V + switch_slope * emf * swing
            gate = np.full_like(time, 1.8 if low_mode else 0.0) if switch_gate is None else np.full_like(time, switch_gate)
            columns = [time, x, x / 2, rf_out, 0.8 + 2 * x, 0.37 + 0.05 * swing, np.zeros_like(time), drain,
                       np.full_like(time, 1.1), sw_node, gate, np.full_like(time, -5e-3)]
            write(folder / f"compression_{mode}_{level}.txt", post.COMPRESSION_NAMES, columns)


def expected_max_input(peaks_of):
    levels = post.COMPRESSION_LEVELS_DBM["high"]
    values = [peaks_of(emf_amplitude(level)) for level in levels]
    return measure.first_reach(levels, values, post.STRESS_LIMIT_V)


def test_compression_known_answers(tmp_path):
    compression_files(tmp_path)
    figures = post.compression(tmp_path)
    assert figures["p1db_hi_dbm"] == pytest.approx(cubic_p1db_dbm(*CUBIC["high"], -30.0), abs=0.02)
    assert figures["p1db_lo_dbm"] == pytest.approx(cubic_p1db_dbm(*CUBIC["low"], -30.0), abs=0.02)
    assert figures["tone_gain_hi_db"] == pytest.approx(20 * math.log10(20.0), abs=0.02)

    a1, a3 = CUBIC["low"]
    emf = emf_amplitude(-10)
    out_10 = a1 * emf - 0.75 * a3 * emf ** 3
    out_30 = a1 * emf_amplitude(-30) - 0.75 * a3 * emf_amplitude(-30) ** 3
    assert figures["rf_out_lo_10dbm_v"] == pytest.approx(out_10, rel=2e-3)
    assert figures["compression_lo_10dbm_db"] == pytest.approx(
        20 * math.log10(out_30 / emf_amplitude(-30)) - 20 * math.log10(out_10 / emf), abs=0.005)

    # x swings 50 mV with the drain, and g with the source, against x
    assert figures["m2_vds_hi_10dbm_v"] == pytest.approx(1.43 + 6.9 * emf - 0.05, abs=2e-3)
    assert figures["m2_vdg_hi_10dbm_v"] == pytest.approx(0.7 + 6.9 * emf, abs=2e-3)
    assert figures["switch_vds_hi_10dbm_v"] == pytest.approx(HOLD_V + 9.0 * emf, abs=2e-3)
    assert figures["switch_vdg_lo_10dbm_v"] == pytest.approx(1.81, abs=2e-3)
    assert figures["m1_vdg_hi_10dbm_v"] == pytest.approx(0.48 + 2 * emf, abs=2e-3)
    assert figures["sw_node_mean_hi_10dbm_v"] == pytest.approx(HOLD_V, abs=1e-4)
    assert figures["sw_node_mean_lo_10dbm_v"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("drain_slope, switch_slope, limiter", [(6.9, 9.0, "m2_vds"), (6.9, 14.0, "switch_vds")])
def test_compression_max_input_takes_the_first_stress_in_both_orders(tmp_path, drain_slope, switch_slope, limiter):
    compression_files(tmp_path, drain_slope=drain_slope, switch_slope=switch_slope)
    figures = post.compression(tmp_path)
    drain = expected_max_input(lambda emf: 1.43 + drain_slope * emf - 0.05)
    switch = expected_max_input(lambda emf: HOLD_V + switch_slope * emf)
    assert figures["max_input_hi_dbm"] == pytest.approx(min(drain, switch), abs=0.02)
    assert figures[f"{limiter}_hi_max_input_v"] == pytest.approx(post.STRESS_LIMIT_V, abs=1e-6)
    other = "switch_vds" if limiter == "m2_vds" else "m2_vds"
    assert figures[f"{other}_hi_max_input_v"] < post.STRESS_LIMIT_V


def test_max_input_refuses_to_extrapolate():
    levels = (-30, -20, -10)
    with pytest.raises(ValueError, match="no peak reaches"):
        post.max_input(levels, {"m2_vds": [1.5, 1.7, 1.9], "switch_vds": [0.9, 1.2, 1.6]})
    with pytest.raises(ValueError, match="already"):
        post.max_input(levels, {"m2_vds": [1.5, 1.7, 1.9], "switch_vds": [2.0, 2.2, 2.6]})
    level, name = post.max_input(levels, {"m2_vds": [1.5, 1.7, 2.1], "switch_vds": [0.9, 1.2, 1.6]})
    assert name == "m2_vds" and level == pytest.approx(-20 + 10 * 0.28 / 0.4)


def test_compression_not_bracketed_fails(tmp_path):
    compression_files(tmp_path, cubic={"high": (10.0, 1.0), "low": CUBIC["low"]})
    with pytest.raises(ValueError, match="not reached"):
        post.compression(tmp_path)


@pytest.mark.parametrize("change, match", [
    ({"skip": ("high", -12)}, "compression_high_-12"),
    ({"skip": ("low", -3)}, "compression_low_-3"),
    ({"end": 15e-9}, "the run ends"),
    ({"switch_gate": 1.8}, "the switch is on"),
    ({"switch_gate": 0.0}, "the switch is off"),
    ({"level_offset_db": 1.0}, "the source is"),
    ({"settle_tau": 5e-9}, "moves"),
])
def test_compression_bad_runs_fail(tmp_path, change, match):
    compression_files(tmp_path, **change)
    with pytest.raises(ValueError, match=match):
        post.compression(tmp_path)


def test_compression_garbled_level_fails(tmp_path):
    compression_files(tmp_path)
    path = tmp_path / "compression_high_-10.txt"
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "nan", 1)
    path.write_text("\n".join(text))
    with pytest.raises(ValueError):
        post.compression(tmp_path)


def test_compression_core_off_fails(tmp_path):
    compression_files(tmp_path)
    path = tmp_path / "compression_low_-30.txt"
    names = post.COMPRESSION_NAMES
    data = np.loadtxt(path, skiprows=1)
    data[:, names.index("i(vsupply)")] = -1e-6
    write(path, names, list(data.T))
    with pytest.raises(ValueError, match="core is off"):
        post.compression(tmp_path)


# mode change: a tone that steps down after gain_lo rises and back up after it falls

MODE_NAMES = ["time", "v(rf_out)", "v(gain_lo)", "v(xdut.xmacro.xload_sw_gate)"]
LP_NAMES = ["time", "v(rf_out)", "v(lp)", "v(xdut.xmacro.xcore_lp_on)"]
HIGH_V, LOW_V = 0.137, 0.0232


def settled_in(before, after, tau, tolerance_db=0.5):
    ratio = 10 ** ((tolerance_db if before > after else -tolerance_db) / 20)
    return tau * math.log((before - after) / (after * ratio - after))


def pin_change_files(folder, tau_down, tau_up, t_down=40e-9, t_up=170e-9, extra_rise=None, skip=None,
                     final_gates=(0.0, 1.8), bench="mode_change", names=MODE_NAMES, run_end=300e-9, low_v=LOW_V):
    time = np.arange(0, run_end, 1 / (2.44e9 * 32))
    logic = np.clip((time - t_down) / 2e-9, 0, 1) - np.clip((time - t_up) / 2e-9, 0, 1)
    if extra_rise is not None:
        logic = logic + np.clip((time - extra_rise) / 2e-9, 0, 1) - np.clip((time - extra_rise - 10e-9) / 2e-9, 0, 1)
    pin = 1.8 * logic
    # the pin crosses half-supply 1 ns into each edge
    down, up = t_down + 1e-9, t_up + 1e-9
    amplitude = np.where(time > down, low_v + (HIGH_V - low_v) * np.exp(-(time - down) / tau_down), HIGH_V)
    amplitude = np.where(time > up, HIGH_V + (amplitude[np.searchsorted(time, up)] - HIGH_V) * np.exp(-(time - up) / tau_up), amplitude)
    rf_out = 0.9 + amplitude * np.sin(2 * np.pi * 2.44e9 * time)
    write(folder / f"{bench}_run.txt", names, [time, rf_out, pin, pin])
    final_time = np.arange(0, 40e-9, 1 / (2.44e9 * 32))
    for mode, amplitude in ((0, HIGH_V), (1, low_v)):
        if mode == skip:
            continue
        tone = 0.9 + amplitude * np.sin(2 * np.pi * 2.44e9 * final_time)
        gate = np.full_like(final_time, final_gates[mode])
        write(folder / f"{bench}_final_{mode}.txt", names, [final_time, tone, gate, gate])


def mode_change_files(folder, tau_down, tau_up, **change):
    pin_change_files(folder, tau_down, tau_up, **change)


# lp's edges as the lp_change deck places them; the low-power tone is 2.5 dB under the full one
LP_EDGES = {"t_down": 20e-9, "t_up": 1.32e-6, "run_end": 2.62e-6}
LP_LOW_V = HIGH_V / 10 ** (2.5 / 20)


def lp_change_files(folder, tau_down, tau_up, **change):
    pin_change_files(folder, tau_down, tau_up, bench="lp_change", names=LP_NAMES, low_v=LP_LOW_V,
                     **{**LP_EDGES, **change})


@pytest.mark.parametrize("tau_down, tau_up", [(3e-9, 8e-9), (8e-9, 3e-9)])
def test_mode_change_known_settling_both_ways(tmp_path, tau_down, tau_up):
    mode_change_files(tmp_path, tau_down, tau_up)
    figures = post.mode_change(tmp_path)
    assert figures["mode_down_ns"] == pytest.approx(settled_in(HIGH_V, LOW_V, tau_down) * 1e9, abs=0.41)
    assert figures["mode_up_ns"] == pytest.approx(settled_in(LOW_V, HIGH_V, tau_up) * 1e9, abs=0.41)
    assert figures["tone_step_db"] == pytest.approx(20 * math.log10(HIGH_V / LOW_V), abs=0.01)


def test_mode_change_counts_from_each_edge(tmp_path):
    mode_change_files(tmp_path, 5e-9, 5e-9, t_down=60e-9, t_up=150e-9)
    figures = post.mode_change(tmp_path)
    assert figures["mode_down_ns"] == pytest.approx(settled_in(HIGH_V, LOW_V, 5e-9) * 1e9, abs=0.41)
    assert figures["mode_up_ns"] == pytest.approx(settled_in(LOW_V, HIGH_V, 5e-9) * 1e9, abs=0.41)


def test_mode_change_never_settling_fails(tmp_path):
    mode_change_files(tmp_path, 3e-9, 200e-9)
    with pytest.raises(ValueError, match="never settles"):
        post.mode_change(tmp_path)


@pytest.mark.parametrize("change, match", [
    ({"skip": 0}, "mode_change_final_0"),
    ({"skip": 1}, "mode_change_final_1"),
    ({"extra_rise": 250e-9}, "rise once"),
    ({"final_gates": (1.8, 1.8)}, "sw_gate high"),
    ({"final_gates": (0.0, 0.0)}, "sw_gate low"),
])
def test_mode_change_bad_runs_fail(tmp_path, change, match):
    mode_change_files(tmp_path, 3e-9, 3e-9, **change)
    with pytest.raises(ValueError, match=match):
        post.mode_change(tmp_path)


def test_mode_change_garbled_run_fails(tmp_path):
    mode_change_files(tmp_path, 3e-9, 3e-9)
    path = tmp_path / "mode_change_run.txt"
    text = path.read_text().splitlines()
    text[100] = " ".join(text[100].split()[:-1])
    path.write_text("\n".join(text))
    with pytest.raises(ValueError, match="columns"):
        post.mode_change(tmp_path)


@pytest.mark.parametrize("tau_down, tau_up", [(100e-9, 250e-9), (250e-9, 100e-9)])
def test_lp_change_known_settling_both_ways(tmp_path, tau_down, tau_up):
    lp_change_files(tmp_path, tau_down, tau_up)
    figures = post.lp_change(tmp_path)
    # Linear resampling at 32 points a period reads the tone about 0.3% low, which moves a slow entry into
    # the 0.5 dB band by a few percent of its time.
    assert figures["lp_down_ns"] == pytest.approx(settled_in(HIGH_V, LP_LOW_V, tau_down) * 1e9, rel=0.03)
    assert figures["lp_up_ns"] == pytest.approx(settled_in(LP_LOW_V, HIGH_V, tau_up) * 1e9, rel=0.03)
    assert figures["lp_step_db"] == pytest.approx(2.5, abs=0.01)


def test_lp_change_never_settling_fails(tmp_path):
    lp_change_files(tmp_path, 100e-9, 3e-6)
    with pytest.raises(ValueError, match="never settles"):
        post.lp_change(tmp_path)


@pytest.mark.parametrize("change, match", [
    ({"skip": 0}, "lp_change_final_0"),
    ({"skip": 1}, "lp_change_final_1"),
    ({"extra_rise": 2.5e-6}, "rise once"),
    ({"final_gates": (1.8, 1.8)}, "lp_on high"),
    ({"final_gates": (0.0, 0.0)}, "lp_on low"),
])
def test_lp_change_bad_runs_fail(tmp_path, change, match):
    lp_change_files(tmp_path, 50e-9, 50e-9, **change)
    with pytest.raises(ValueError, match=match):
        post.lp_change(tmp_path)


def test_lp_change_reads_no_gain_lo_files(tmp_path):
    mode_change_files(tmp_path, 3e-9, 3e-9)
    with pytest.raises(ValueError, match="lp_change_run"):
        post.lp_change(tmp_path)


def test_main_needs_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "band"]) == 2
    assert post.main(["post", "nokit"]) == 2


def test_main_reports_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "band"]) == 1
