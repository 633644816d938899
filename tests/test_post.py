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


def test_two_tone_known_intercept(tmp_path):
    a1, a3 = 10.0, 40.0
    amplitude = math.sqrt(8 * 50 * 10 ** ((post.TWO_TONE_DBM - 30) / 10)) / 2
    time = np.arange(0, 300e-9, 1 / (2.44e9 * 40))
    x = amplitude * (np.sin(2 * np.pi * 2.435e9 * time) + np.sin(2 * np.pi * 2.445e9 * time))
    write(tmp_path / "two_tone.txt", ["time", "v(rf_out)"], [time, a1 * x - a3 * x ** 3])
    # input amplitude at the intercept, A^2 = 4 a1 / (3 a3), as power into the matched 50 ohm input
    expected = 10 * math.log10((4 * a1 / (3 * a3)) / (2 * 50)) + 30
    assert post.two_tone(tmp_path)["iip3_dbm"] == pytest.approx(expected, abs=0.2)


def test_main_needs_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "band"]) == 2
    assert post.main(["post", "nokit"]) == 2


def test_main_reports_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "band"]) == 1
