"""The front end's bench post-processing on synthetic waveforms with known answers."""

import math

import numpy as np
import pytest

from surly import measure, post
from test_post import write

IF = post.IF_HZ
RF = post.FRONTEND_RF_HZ
LO = post.FRONTEND_LO_HZ


def grid(stop, step=10e-12):
    # a little irregular, as the simulator's own steps are
    t = np.arange(0, stop, step)
    t[1:-1] += 0.3 * step * np.sin(np.arange(1, t.size - 1))
    return t


# the phasor

def test_tone_phasor_amplitude_and_phase():
    t = grid(540e-9)
    v = 0.7 + 0.025 * np.cos(2 * np.pi * IF * t + 0.4) + 0.01 * np.cos(2 * np.pi * LO * t)
    phasor = measure.tone_phasor(t, v, IF, 40e-9, 540e-9)
    assert abs(phasor) == pytest.approx(0.025, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-4)


def test_tone_phasor_sign_of_the_phase():
    t = grid(540e-9)
    lead = measure.tone_phasor(t, np.cos(2 * np.pi * IF * t + 0.5), IF, 40e-9, 540e-9)
    lag = measure.tone_phasor(t, np.cos(2 * np.pi * IF * t - 0.5), IF, 40e-9, 540e-9)
    assert np.angle(lead) == pytest.approx(0.5, abs=1e-4)
    assert np.angle(lag) == pytest.approx(-0.5, abs=1e-4)


def test_tone_phasor_refuses_short_or_sparse_windows():
    t = grid(540e-9)
    with pytest.raises(ValueError, match="at least 1"):
        measure.tone_phasor(t, np.cos(2 * np.pi * IF * t), IF, 300e-9, 540e-9)
    coarse = np.linspace(0, 540e-9, 6)
    with pytest.raises(ValueError, match="too few"):
        measure.tone_phasor(coarse, np.cos(2 * np.pi * IF * coarse), IF, 0, 540e-9)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, np.full(t.size, np.nan), IF, 40e-9, 540e-9)


# conversion

@pytest.mark.parametrize("q_lead_deg, gain_db, phase_deg", [(90, 0.0, 0.0), (92, 0.3, 2.0), (88, -0.3, -2.0), (-90, 0.0, 180.0)])
def test_iq_errors(q_lead_deg, gain_db, phase_deg):
    i = 0.02 * np.exp(1j * 0.3)
    q = 0.02 * 10 ** (gain_db / 20) * np.exp(1j * (0.3 + math.radians(q_lead_deg)))
    gain, phase = post.iq_errors(i, q)
    assert gain == pytest.approx(gain_db, abs=1e-9)
    assert phase == pytest.approx(phase_deg, abs=1e-9)


def conversion_file(folder, gain_i_db=37.0, gain_q_db=36.8, q_lead_deg=91.0, level_dbm=-60.0, port_lag_deg=0.0, rf=RF):
    IF = rf - LO
    (folder / "conversion_rf.txt").write_text(f"{rf:.6e}\n")
    t = grid(40e-9 + 1 / IF, 5e-12)
    period = 1 / LO
    start_q = period * (0.25 + port_lag_deg / 360)
    ports = [square(t, 0.0, 0.5), square(t, 0.5 * period, 0.5), square(t, start_q, 0.5), square(t, start_q + 0.5 * period, 0.5)]
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    pin = 0.5 * emf
    i = pin * 10 ** (gain_i_db / 20)
    q = pin * 10 ** (gain_q_db / 20)
    phase = 2 * np.pi * IF * t
    columns = [t, emf * np.sin(2 * np.pi * rf * t), pin * np.sin(2 * np.pi * rf * t),
               1.4 + 0.5 * i * np.cos(phase), 1.4 - 0.5 * i * np.cos(phase),
               1.4 + 0.5 * q * np.cos(phase + math.radians(q_lead_deg)), 1.4 - 0.5 * q * np.cos(phase + math.radians(q_lead_deg)),
               np.full(t.size, -5.8e-3), np.full(t.size, -1.05e-3), *ports]
    write(folder / "conversion.txt", ["time", "v(emf)", "v(rf_in)", *post.IF_NAMES, "i(vsupply)", "i(vsupply_lo)", *post.LO_NAMES],
          columns)


def test_conversion_known_answers(tmp_path):
    conversion_file(tmp_path)
    figures = post.conversion(tmp_path)
    assert figures["conv_gain_i_db"] == pytest.approx(37.0, abs=0.01)
    assert figures["conv_gain_q_db"] == pytest.approx(36.8, abs=0.01)
    assert figures["iq_gain_error_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["iq_phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["supply_lo_ma"] == pytest.approx(1.05)
    assert figures["if_ip_dc_v"] == pytest.approx(1.4, abs=1e-4)


@pytest.mark.parametrize("port_lag_deg, q_lead_deg, own_deg", [(0.8, 90.8, 0.0), (0.8, 91.0, 0.2), (-0.5, 89.0, 0.5),
                                                                (0.5, 89.0, 1.5)])
def test_conversion_takes_out_the_ports_quadrature_error(tmp_path, port_lag_deg, q_lead_deg, own_deg):
    conversion_file(tmp_path, q_lead_deg=q_lead_deg, port_lag_deg=port_lag_deg)
    figures = post.conversion(tmp_path)
    assert figures["port_quadrature_error_deg"] == pytest.approx(port_lag_deg, abs=0.02)
    assert figures["iq_phase_error_deg"] == pytest.approx(own_deg, abs=0.03)


def test_conversion_image_selected(tmp_path):
    # a Q core with its LO inputs exchanged lags I by 90 degrees
    conversion_file(tmp_path, q_lead_deg=-90.0)
    assert post.conversion(tmp_path)["iq_phase_error_deg"] == pytest.approx(180.0, abs=0.02)


def test_conversion_at_a_20_mhz_if(tmp_path):
    conversion_file(tmp_path, q_lead_deg=92.0, rf=post.WAKEUP_RF_HZ)
    figures = post.conversion(tmp_path)
    assert figures["if_mhz"] == pytest.approx(20.0)
    assert figures["conv_gain_i_db"] == pytest.approx(37.0, abs=0.02)
    assert figures["iq_phase_error_deg"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("text", ["", "2.45e9", "2.44e9 2.458e9", "fast", "nan"])
def test_conversion_refuses_an_unknown_tone(tmp_path, text):
    conversion_file(tmp_path)
    (tmp_path / "conversion_rf.txt").write_text(text)
    with pytest.raises(ValueError, match="conversion_rf"):
        post.conversion(tmp_path)


def test_conversion_refuses_a_wrong_source(tmp_path):
    conversion_file(tmp_path, level_dbm=-50.0)
    with pytest.raises(ValueError, match="source"):
        post.conversion(tmp_path)


def test_conversion_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        post.conversion(tmp_path)
    (tmp_path / "conversion.txt").write_text("time v(emf)\n0 x\n1 2\n")
    with pytest.raises(ValueError):
        post.conversion(tmp_path)


# LO leakage

def test_dbm_50():
    # 1 mW into 50 ohm is a sine of 0.3162 V amplitude
    assert post.dbm_50(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert post.dbm_50(math.sqrt(0.1) / 1000) == pytest.approx(-60.0, abs=1e-9)
    with pytest.raises(ValueError):
        post.dbm_50(0.0)


def square(t, start, duty, period=1 / LO, edge=20e-12, high=1.8):
    phase = np.mod(t - start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


def leakage_file(folder, amplitudes=(1e-4, 3e-5, 2e-4), duty=0.52, quadrature_deg=2.0):
    t = grid(40e-9, 2e-12)
    period = 1 / LO
    rf_in = sum(a * np.cos(2 * np.pi * h * LO * t + 0.2 * h) for a, h in zip(amplitudes, (1, 2, 4)))
    lo_ip = square(t, 0.0, duty)
    lo_in = square(t, duty * period, 1 - duty)
    start_q = period * (0.25 + quadrature_deg / 360)
    columns = [t, rf_in, 10 * rf_in, lo_ip, lo_in, square(t, start_q, duty), square(t, start_q + duty * period, 1 - duty)]
    write(folder / "lo_leakage.txt", ["time", "v(rf_in)", "v(xdut.rf_out)", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"], columns)


@pytest.mark.parametrize("amplitudes, worst", [((1e-4, 3e-5, 2e-4), 4), ((2e-4, 3e-5, 1e-4), 1), ((1e-5, 3e-4, 1e-4), 2)])
def test_lo_leakage_picks_the_worst_harmonic(tmp_path, amplitudes, worst):
    leakage_file(tmp_path, amplitudes)
    figures = post.lo_leakage(tmp_path)
    for amplitude, harmonic in zip(amplitudes, (1, 2, 4)):
        assert figures[f"lo_leak_{harmonic}_dbm"] == pytest.approx(post.dbm_50(amplitude), abs=0.02)
    assert figures["lo_leakage_dbm"] == pytest.approx(figures[f"lo_leak_{worst}_dbm"])
    assert figures["rf_out_lo_1_mv"] == pytest.approx(10e3 * amplitudes[0], rel=1e-3)


def test_lo_leakage_reads_back_the_ports_errors(tmp_path):
    leakage_file(tmp_path, duty=0.48, quadrature_deg=-2.0)
    figures = post.lo_leakage(tmp_path)
    assert figures["lo_duty_i_pct"] == pytest.approx(48.0, abs=0.1)
    assert figures["lo_quadrature_error_deg"] == pytest.approx(-2.0, abs=0.2)
    assert figures["lo_period_ps"] == pytest.approx(1e12 / LO, rel=1e-4)


def test_lo_leakage_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        post.lo_leakage(tmp_path)


# supply

def supply_files(folder, active_ma=(5.8, 1.05), after_ua=(14.0, 0.02), sleep_ua=(0.001, 0.04), gate_high_in_sleep=False):
    t = grid(200e-9)
    en = np.where(t < 65e-9, 1.8, 0.0)
    vdd = -np.where(en > 0, active_ma[0] * 1e-3, after_ua[0] * 1e-6)
    vdd_lo = -np.where(en > 0, active_ma[1] * 1e-3 * (1 + 0.3 * np.sin(2 * np.pi * LO * t)), after_ua[1] * 1e-6)
    gate = np.where(en > 0, square(t, 0.0, 0.5, edge=80e-12 / 0.8), 0.0)
    names = post.SUPPLY_NAMES
    write(folder / "frontend_supply.txt", names, [t, vdd, vdd_lo, np.full(t.size, 1.8), np.full(t.size, 1.8), en, gate])
    t = grid(70e-9)
    gate = np.full(t.size, 1.8 if gate_high_in_sleep else 0.0)
    write(folder / "frontend_sleep.txt", names, [t, np.full(t.size, -sleep_ua[0] * 1e-6), np.full(t.size, -sleep_ua[1] * 1e-6),
                                                  np.full(t.size, 1.8), np.full(t.size, 1.8), np.zeros(t.size), gate])


def test_frontend_supply_known_answers(tmp_path):
    supply_files(tmp_path)
    figures = post.frontend_supply(tmp_path)
    assert figures["power_mw"] == pytest.approx(1.8 * (5.8 + 1.05), rel=2e-3)
    assert figures["sleep_ua"] == pytest.approx(0.041, rel=1e-6)
    assert figures["vdd_after_off_ua"] == pytest.approx(14.0, rel=1e-6)
    assert figures["gate_rise_ps"] == pytest.approx(80.0, abs=1.0)
    assert figures["gate_fall_ps"] == pytest.approx(80.0, abs=1.0)


def test_edge_times_tell_rise_from_fall():
    t = grid(20e-9, 1e-12)
    phase = np.mod(t, 1 / LO)
    # a rise of 50 ps and a fall of 120 ps (10-90%)
    rise = np.clip(phase / 62.5e-12, 0, 1)
    fall = np.clip((phase - 200e-12) / 150e-12, 0, 1)
    rising, falling = post.edge_times(t, 1.8 * (rise - fall), 0.0, 1.8, 2e-9, 18e-9)
    assert rising == pytest.approx(50e-12, rel=0.02)
    assert falling == pytest.approx(120e-12, rel=0.02)


def test_frontend_supply_refuses_a_gate_high_in_power_down(tmp_path):
    supply_files(tmp_path, gate_high_in_sleep=True)
    with pytest.raises(ValueError, match="gate"):
        post.frontend_supply(tmp_path)


# wake-up

def wakeup_files(folder, settle_ns=400.0, final=0.025):
    t = grid(1.15e-6)
    rf = 3.16e-4 * np.sin(2 * np.pi * post.WAKEUP_RF_HZ * t)
    t_en = 100e-9
    envelope = np.where(t < t_en, 0.0, final * (1 - np.exp(-(t - t_en) / (settle_ns * 1e-9 / 3))))
    phase = 2 * np.pi * post.WAKEUP_IF_HZ * t
    en = np.where(t < t_en, 0.0, 1.8)
    ip, in_ = 1.4 + 0.5 * envelope * np.cos(phase), 1.4 - 0.5 * envelope * np.cos(phase)
    names = ["time", "v(rf_in)", *post.IF_NAMES, "v(en)"]
    write(folder / "frontend_wakeup_run.txt", names, [t, rf, ip, in_, ip, in_, en])
    t = grid(100e-9)
    phase = 2 * np.pi * post.WAKEUP_IF_HZ * t
    ip, in_ = 1.4 + 0.5 * final * np.cos(phase), 1.4 - 0.5 * final * np.cos(phase)
    write(folder / "frontend_wakeup_final.txt", names,
          [t, 3.16e-4 * np.sin(2 * np.pi * post.WAKEUP_RF_HZ * t), ip, in_, ip, in_, np.full(t.size, 1.8)])


def windowed_settle_ns(settle_ns, window_ns=50.0):
    """When a window's mean of F (1 - exp(-t / tau)), tau = settle / 3, comes within 0.5 dB of F, at its end."""
    tau = settle_ns / 3
    spread = tau / window_ns * (math.exp(window_ns / tau) - 1)
    return tau * math.log(spread / (1 - 10 ** (-0.5 / 20)))


@pytest.mark.parametrize("settle_ns", [200.0, 300.0, 600.0])
def test_frontend_wakeup_settles_as_built(tmp_path, settle_ns):
    wakeup_files(tmp_path, settle_ns=settle_ns)
    figures = post.frontend_wakeup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(windowed_settle_ns(settle_ns), abs=3.0)
    assert figures["conv_gain_final_db"] == pytest.approx(20 * math.log10(0.025 / 3.16e-4), abs=0.05)


def test_frontend_wakeup_refuses_a_tone_that_never_settles(tmp_path):
    wakeup_files(tmp_path, settle_ns=3000.0)
    with pytest.raises(ValueError, match="never settles"):
        post.frontend_wakeup(tmp_path)


def test_if_envelope_stamps_each_window_at_its_end():
    t = grid(300e-9)
    v = np.where(t < 150e-9, 0.0, np.cos(2 * np.pi * post.WAKEUP_IF_HZ * t))
    ends, amplitudes = post.if_envelope(t, v, post.WAKEUP_IF_HZ, 0.0, 10e-9)
    assert ends[0] == pytest.approx(50e-9)
    assert amplitudes[ends <= 150e-9 + 1e-15].max() < 1e-3
    assert amplitudes[ends >= 200e-9 - 1e-15] == pytest.approx(1.0, abs=1e-3)


# compression and peaks

def test_device_peaks_take_every_terminal_pair_and_pick_the_worst():
    t = np.linspace(0, 10e-9, 1001)
    nets = {"d": 1.2 + 0.3 * np.sin(2e9 * t), "g": 0.8 - 0.3 * np.sin(2e9 * t), "s": np.zeros(t.size)}
    devices = {"one": ("d", "g", "s", "0"), "two": ("g", "0")}
    peak, device = post.device_peaks(t, nets, devices, 0, 10e-9)
    assert peak == pytest.approx(1.5, abs=1e-3) and device == "one"
    devices = {"two": ("g", "0"), "one": ("d", "s")}
    peak, device = post.device_peaks(t, nets, devices, 0, 10e-9)
    assert peak == pytest.approx(1.5, abs=1e-3) and device == "one"


def test_mixer_devices_cover_both_cores_and_four_buffers():
    devices = post.mixer_devices()
    assert len(devices) == 2 * 5 + 4 * 6
    assert devices["xq.sn"] == ("v(if_qn)", "v(xdut.xmixer.gate_qn)", "v(xdut.xmixer.xq.tail)", "0")


def frontend_level_file(path, level_dbm, gain_db, peak=1.5):
    t = grid(80e-9)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    nets = {name: np.full(t.size, 0.9) for name in post._frontend_probes()[1:]}
    nets["v(emf)"] = emf * np.sin(2 * np.pi * post.WAKEUP_RF_HZ * t)
    nets["v(rf_in)"] = 0.5 * nets["v(emf)"]
    out = emf * 10 ** (gain_db / 20)
    nets["v(if_ip)"] = 1.2 + 0.5 * out * np.cos(2 * np.pi * post.WAKEUP_IF_HZ * t)
    nets["v(if_in)"] = 1.2 - 0.5 * out * np.cos(2 * np.pi * post.WAKEUP_IF_HZ * t)
    nets["v(vdd)"] = np.full(t.size, 1.8)
    nets["v(lo_ip)"] = peak * (np.sin(2 * np.pi * LO * t) > 0)
    write(path, post._frontend_probes(), [t, *nets.values()])


def compression_files(folder, p1db=None, peak=1.5):
    for mode, levels in post.FRONTEND_LEVELS_DBM.items():
        for level in levels:
            point = p1db[mode]
            # a gain that has lost 1 dB exactly at point: loss share grows with input power
            loss = (1 - 10 ** (-1 / 20)) * 10 ** ((level - point) / 10)
            gain = 20 * math.log10(max(1 - loss, 1e-3))
            frontend_level_file(folder / f"frontend_compression_{mode}_{level}.txt", level, gain, peak)


def test_frontend_compression_known_points(tmp_path):
    compression_files(tmp_path, {"high": -34.0, "low": -19.0}, peak=1.7)
    figures = post.frontend_compression(tmp_path)
    assert figures["p1db_hi_dbm"] == pytest.approx(-34.0, abs=0.05)
    assert figures["p1db_lo_dbm"] == pytest.approx(-19.0, abs=0.05)
    assert figures["mixer_peak_v"] == pytest.approx(1.7, abs=1e-6)


def test_frontend_compression_peak_run_alone(tmp_path):
    frontend_level_file(tmp_path / "frontend_compression_low_-10.txt", -10, 10.0, peak=2.1)
    figures = post.frontend_compression(tmp_path)
    assert "p1db_hi_dbm" not in figures
    assert figures["mixer_peak_v"] == pytest.approx(2.1, abs=1e-6)


def test_frontend_compression_refuses_a_missing_level(tmp_path):
    compression_files(tmp_path, {"high": -34.0, "low": -19.0})
    (tmp_path / "frontend_compression_low_-21.txt").unlink()
    with pytest.raises(ValueError):
        post.frontend_compression(tmp_path)


# two tones

def two_tone_signal(t, im3_lower, im3_upper, fundamental=0.05):
    f1, f2 = (tone - LO for tone in post.FRONTEND_TONES_HZ)
    return (fundamental * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
            + im3_lower * np.cos(2 * np.pi * (2 * f1 - f2) * t) + im3_upper * np.cos(2 * np.pi * (2 * f2 - f1) * t))


@pytest.mark.parametrize("lower, upper", [(5e-5, 5e-6), (5e-6, 5e-5)])
def test_if_iip3_picks_the_worse_side(lower, upper):
    t = grid(540e-9)
    worst, side_lower, side_upper = post.if_iip3_dbm(t, two_tone_signal(t, lower, upper), post.FRONTEND_TONES_HZ, LO,
                                                     -40.0, 40e-9, 540e-9)
    assert side_lower == pytest.approx(-40 + 10 * math.log10(0.05 / lower), abs=0.01)
    assert side_upper == pytest.approx(-40 + 10 * math.log10(0.05 / upper), abs=0.01)
    assert worst == pytest.approx(-40 + 10 * math.log10(0.05 / 5e-5), abs=0.01)


def test_if_iip3_refuses_tones_in_the_wrong_order():
    t = grid(540e-9)
    with pytest.raises(ValueError):
        post.if_iip3_dbm(t, np.cos(t), post.FRONTEND_TONES_HZ[::-1], LO, -40.0, 40e-9, 540e-9)


def test_frontend_two_tone_file(tmp_path):
    t = grid(540e-9)
    v = two_tone_signal(t, 4e-5, 2e-5)
    write(tmp_path / "frontend_two_tone.txt", ["time", "v(if_ip)", "v(if_in)"], [t, 1.2 + 0.5 * v, 1.2 - 0.5 * v])
    figures = post.frontend_two_tone(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(-40 + 10 * math.log10(0.05 / 4e-5), abs=0.01)


# the band with the mixer

def test_frontend_band_reads_the_inner_rf_out(tmp_path):
    from test_post import band_files
    band_files(tmp_path, zin=100 + 0j, gain_pin=10.0, nf_db=2.5)
    for name in ("band_ac.txt", "band_wide.txt"):
        path = tmp_path / name
        path.write_text(path.read_text().replace("v(rf_out)", "v(xdut.rf_out)", 2))
    figures = post.frontend_band(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(20.0, abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(2.5, abs=1e-6)
    with pytest.raises(ValueError):
        post.band(tmp_path)
