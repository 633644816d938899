import math
import pathlib

import numpy as np
import pytest

from surly import measure
from surly.spice_data import read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"
Z0 = 50.0
KELVIN = 273.15


# wrdata reader

def write(tmp_path, text):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    return path


def test_wrdata_recovers_rc_corner():
    vectors = read_wrdata(CASES / "wrdata_ac_rc.txt", ["frequency", "v(out)", "v(in)"])
    assert set(vectors) == {"frequency", "v(out)", "v(in)"}
    frequency = vectors["frequency"]
    response = vectors["v(out)"] / vectors["v(in)"]
    assert frequency.dtype == float and response.dtype == complex
    assert frequency.size == 21

    # 1/H = 1 + j f/fc at every point
    corner = frequency / np.imag(1 / response)
    assert np.allclose(corner, 1000.0, rtol=1e-5)

    at_corner = np.argmin(np.abs(frequency - 1000.0))
    assert abs(np.angle(response[at_corner], deg=True) + 45.0) < 1e-3
    assert abs(20 * np.log10(abs(response[at_corner])) + 3.0103) < 1e-3


def test_wrdata_reads_real_vectors(tmp_path):
    path = write(tmp_path, " time v(out)\n 0.0 1.0\n 1.0e-9 -2.5e-1\n 2.0e-9 3.0\n")
    vectors = read_wrdata(path, ["time", "v(out)"])
    assert vectors["v(out)"].dtype == float
    assert np.array_equal(vectors["time"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(vectors["v(out)"], [1.0, -0.25, 3.0])


def test_wrdata_pairs_complex_columns(tmp_path):
    text = " frequency a a b\n 1.0 1.0 -2.0 7.0\n 2.0 3.0 4.0 8.0\n"
    vectors = read_wrdata(write(tmp_path, text), ["a", "b"])
    assert np.array_equal(vectors["a"], [1 - 2j, 3 + 4j])
    assert np.array_equal(vectors["b"], [7.0, 8.0])


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 1.0 2.0\n 3.0 4.0\n", "no header"),
    (" time v(in)\n 0.0 1.0\n 1.0 2.0\n", "missing"),
    (" time v(out)\n 0.0 1.0\n 1.0 2.0 3.0\n", "columns"),
    (" time v(out)\n 0.0 1.0\n 1.0 2.0x\n", "not a number"),
    (" time v(out)\n 0.0 1.0\n 1.0 1_0\n", "not a number"),
    (" time v(out)\n 0.0 nan\n 1.0 2.0\n", "finite"),
    (" time v(out)\n 0.0 1.0\n 1.0 -inf\n", "finite"),
    (" time v(out)\n 0.0 1.0\n", "at least 2"),
    (" time v(out) v(in) v(out)\n 0.0 1.0 2.0 3.0\n 1.0 1.0 2.0 3.0\n", "more than once"),
])
def test_wrdata_rejects_garbled_files(tmp_path, text, reason):
    with pytest.raises(ValueError, match=reason):
        read_wrdata(write(tmp_path, text), ["time", "v(out)"])


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        read_wrdata(tmp_path / "absent.txt", ["time"])


# noise figure

def attenuator(voltage_loss):
    """Shunt and series resistors of a matched pi attenuator."""
    shunt = Z0 * (voltage_loss + 1) / (voltage_loss - 1)
    series = Z0 * (voltage_loss ** 2 - 1) / (2 * voltage_loss)
    return shunt, series


def attenuator_noise(voltage_loss, temperature):
    """Output noise (V^2/Hz) and gain from EMF, noiseless source and load."""
    shunt, series = attenuator(voltage_loss)
    admittance = np.array([
        [1 / Z0 + 1 / shunt + 1 / series, -1 / series],
        [-1 / series, 1 / series + 1 / shunt + 1 / Z0],
    ])
    impedance = np.linalg.inv(admittance)
    gain = impedance[1, 0] / Z0

    # each resistor's noise current to the output voltage
    transfers = [
        (shunt, impedance[1, 0]),
        (series, impedance[1, 0] - impedance[1, 1]),
        (shunt, impedance[1, 1]),
    ]
    noise = sum(4 * measure.BOLTZMANN * temperature / r * abs(z) ** 2 for r, z in transfers)
    return noise, gain


@pytest.mark.parametrize("voltage_loss, expected", [
    (2.0, {290.0: 6.02, 85 + KELVIN: 6.73, -40 + KELVIN: 5.33}),
    (10 ** (6 / 20), {290.0: 6.00, 85 + KELVIN: 6.70, -40 + KELVIN: 5.31}),
])
def test_noise_figure_of_attenuator(voltage_loss, expected):
    shunt, series = attenuator(voltage_loss)
    load = shunt * Z0 / (shunt + Z0)
    assert abs(shunt * (series + load) / (shunt + series + load) - Z0) < 1e-9

    for temperature, nf_db in expected.items():
        noise, gain = attenuator_noise(voltage_loss, temperature)
        assert abs(gain - 1 / (2 * voltage_loss)) < 1e-12
        result = measure.noise_figure_db(np.full(3, noise), np.full(3, gain))
        assert result.shape == (3,)
        assert np.all(np.abs(result - nf_db) < 0.01)
        closed_form = 10 * math.log10(1 + (voltage_loss ** 2 - 1) * temperature / 290.0)
        assert np.all(np.abs(result - closed_form) < 1e-9)


def test_noise_figure_of_noiseless_load():
    gain = np.array([0.5, 0.5j, -0.5])
    assert np.all(np.abs(measure.noise_figure_db(np.zeros(3), gain)) < 0.005)


def test_noise_figure_uses_source_resistance():
    reference = 4 * measure.BOLTZMANN * 290.0 * 200.0
    assert abs(measure.noise_figure_db([reference], [1.0], rs=200.0)[0] - 10 * math.log10(2)) < 1e-9
    assert abs(measure.noise_figure_db([reference], [1.0], rs=50.0)[0] - 10 * math.log10(5)) < 1e-9


@pytest.mark.parametrize("noise, gain", [
    ([1e-18, -1e-18], [1.0, 1.0]),
    ([1e-18, 1e-18], [1.0, 0.0]),
    ([1e-18, np.nan], [1.0, 1.0]),
    ([1e-18, 1e-18], [1.0, np.inf]),
    ([], []),
    ([1e-18, 1e-18], [1.0]),
    (["1e-18", "1e-18"], [1.0, 1.0]),
])
def test_noise_figure_rejects_garbled_input(noise, gain):
    with pytest.raises(ValueError):
        measure.noise_figure_db(noise, gain)


def test_noise_floor():
    assert abs(measure.noise_floor_dbm(8, 2.1e3) + 132.8) < 0.05
    assert abs(measure.noise_floor_dbm(4.0, 2e6) + 107.0) < 0.05


@pytest.mark.parametrize("nf_db, bandwidth", [
    (4.0, 0.0), (4.0, -1e6), (np.nan, 1e6), ([], 1e6), ([4.0, 5.0], [1e6, 2e6, 3e6]), ("4", 1e6),
])
def test_noise_floor_rejects_garbled_input(nf_db, bandwidth):
    with pytest.raises(ValueError):
        measure.noise_floor_dbm(nf_db, bandwidth)


# worst case

def test_worst_max_and_min_in_both_orders():
    corners = ["tt", "ss_hot", "ff_cold"]
    assert measure.worst_max([3.5, 1.0, 2.0], corners) == (3.5, "tt")
    assert measure.worst_max([1.0, 2.0, 3.5], corners) == (3.5, "ff_cold")
    assert measure.worst_min([-1.0, 2.0, 1.5], corners) == (-1.0, "tt")
    assert measure.worst_min([2.0, 1.5, -1.0], corners) == (-1.0, "ff_cold")
    frequencies = np.array([2.40e9, 2.44e9, 2.48e9])
    assert measure.worst_max([3.1, 3.4, 3.2], frequencies) == (3.4, 2.44e9)


@pytest.mark.parametrize("values, where", [
    ([], []),
    ([1.0, np.nan], ["a", "b"]),
    ([1.0, 2.0], ["a"]),
    ([1.0, 2.0], None),
    ([1.0, 2.0], "ab"),
    ([1.0 + 1j, 2.0], ["a", "b"]),
])
def test_worst_rejects_garbled_input(values, where):
    with pytest.raises(ValueError):
        measure.worst_max(values, where)
    with pytest.raises(ValueError):
        measure.worst_min(values, where)


def test_peak_on_a_parabola_in_both_orders():
    where = np.linspace(2.0, 3.0, 11)
    for top in (2.23, 2.87):
        values = 20.0 - 40.0 * (where - top) ** 2
        assert measure.peak(values, where) == pytest.approx((20.0, top), abs=1e-9)
        assert measure.peak(values[::-1], where)[1] == pytest.approx(5.0 - top, abs=1e-9)


def test_peak_at_an_end_stays_there():
    where = np.linspace(2.0, 3.0, 11)
    assert measure.peak(where, where) == (3.0, 3.0)
    assert measure.peak(-where, where) == (-2.0, 2.0)


@pytest.mark.parametrize("values, where", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, np.nan], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 1.0], [1.0, 3.0, 2.0]),
    ([1.0, 2.0, 1.0], [1.0, 2.0]),
])
def test_peak_rejects_garbled_input(values, where):
    with pytest.raises(ValueError):
        measure.peak(values, where)


# reflection and stability

def series_two_port(impedance):
    s11 = impedance / (impedance + 2 * Z0)
    s21 = 2 * Z0 / (impedance + 2 * Z0)
    return s11, s21, s21, s11


def test_reflection_and_s11():
    assert abs(measure.reflection(150.0) - 0.5) < 1e-15
    assert abs(measure.reflection(50j) - 1j) < 1e-15
    assert abs(measure.s11_db(150.0) + 6.0206) < 1e-4
    assert abs(measure.s11_db(100.0, z0=100.0 / 3) + 6.0206) < 1e-4
    assert np.allclose(measure.s11_db(np.array([150.0, 50.0 / 3])), -6.0206, atol=1e-4)


@pytest.mark.parametrize("z, z0", [(-50.0, 50.0), (np.nan, 50.0), ([], 50.0), (100.0, 0.0), ("100", 50.0)])
def test_reflection_rejects_garbled_input(z, z0):
    with pytest.raises(ValueError):
        measure.reflection(z, z0)
    with pytest.raises(ValueError):
        measure.s11_db(z, z0)


def test_mu_of_series_impedances_is_one():
    impedance = np.array([30 + 40j, 1e3, -200j, 5 + 2e3j, 0.1])
    assert np.allclose(measure.mu_factor(*series_two_port(impedance)), 1.0, atol=1e-12)


def test_mu_of_matched_attenuator():
    for loss in (0.5, 0.25):
        mu = measure.mu_factor(0.0, loss, loss, 0.0)
        assert abs(mu - 1 / loss ** 2) < 1e-12
    assert abs(measure.mu_factor(0.0, 0.5, 0.5, 0.0) - 4.0) < 1e-12


def test_mu_keeps_precision_near_unit_reflection():
    impedance = 1 / (2j * np.pi * 1.0 * 5e-12)
    parameters = series_two_port(np.array([impedance]))
    assert 1 - abs(parameters[0][0]) < 1e-9
    naive = measure.mu_factor(*parameters)
    assert abs(naive[0] - 1.0) > 0.5
    stable = measure.mu_factor(*parameters, zin1=np.array([impedance + Z0]))
    assert abs(stable[0] - 1.0) < 1e-6


def test_mu_of_unstable_two_port():
    assert abs(measure.mu_factor(0.5, 0.3, 4.0, 0.5) - 0.75 / 2.175) < 1e-12


@pytest.mark.parametrize("parameters, zin1", [
    ((np.nan, 0.5, 0.5, 0.0), None),
    (([], [], [], []), None),
    (([0.1, 0.2], [0.5], [0.5], [0.0]), None),
    ((0.0, 0.0, 0.0, 0.0), None),
    (([0.1, 0.2], [0.5, 0.5], [0.5, 0.5], [0.0, 0.0]), [60.0]),
    ((0.1, 0.5, 0.5, 0.0), -Z0),
])
def test_mu_rejects_garbled_input(parameters, zin1):
    with pytest.raises(ValueError):
        measure.mu_factor(*parameters, zin1=zin1)


# crossings

def test_crossing_of_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert abs(measure.crossing_time(t, 3 * t - 1, 3.5) - 1.5) < 1e-12
    assert abs(measure.crossing_time(t, 1 - 3 * t, -3.5, edge="fall") - 1.5) < 1e-12


def test_crossing_takes_the_requested_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    triangle = np.array([1.0, 0.0, 1.0, 0.0])
    assert abs(measure.crossing_time(t, triangle, 0.25, edge="fall") - 0.75) < 1e-12
    assert abs(measure.crossing_time(t, triangle, 0.25, edge="rise") - 1.25) < 1e-12
    assert abs(measure.crossing_time(t, triangle, 0.25, edge="fall", after=1.0) - 2.75) < 1e-12
    with pytest.raises(ValueError, match="no rise"):
        measure.crossing_time(t, triangle, 0.25, after=1.5)
    with pytest.raises(ValueError, match="no rise"):
        measure.crossing_time(t, 1 - t, 0.5)


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0], [0.0, np.nan], "rise"),
    ([0.0, 1.0], [0.0], "rise"),
    ([], [], "rise"),
    ([1.0, 0.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0], [0.0, 1.0], "up"),
])
def test_crossing_rejects_garbled_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossing_time(t, v, 0.5, edge=edge)


# tone, envelope and settling

RF = 2.44e9
TAU = 30e-9
WAKE = 20e-9
PEAK = 0.8


def nonuniform_time(stop, steps_per_period=100, seed=7):
    generator = np.random.default_rng(seed)
    mean = 1 / RF / steps_per_period
    steps = generator.uniform(0.5 * mean, 1.5 * mean, int(1.1 * stop / mean))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < stop], stop)


def wakeup_tone(t):
    rise = np.where(t > WAKE, 1 - np.exp(-(t - WAKE) / TAU), 0.0)
    return 0.9 + PEAK * rise * np.sin(2 * np.pi * RF * t + 0.4)


def test_tone_amplitude_rejects_dc_and_harmonics():
    t = nonuniform_time(10e-9)
    v = 0.7 + 0.3 * np.cos(2 * np.pi * RF * t) + 0.1 * np.sin(4 * np.pi * RF * t)
    stop = 1e-9 + 20.2 / RF
    assert abs(measure.tone_amplitude(t, v, RF, 1e-9, stop) - 0.3) < 3e-4
    assert abs(measure.tone_amplitude(t, v, 2 * RF, 1e-9, stop) - 0.1) < 3e-4


def test_wakeup_settling():
    t = nonuniform_time(400e-9)
    v = wakeup_tone(t)
    final = measure.tone_amplitude(t, v, RF, 300e-9, 400e-9)
    assert abs(final / PEAK - 1) < 1e-3

    times, amplitudes = measure.envelope(t, v, RF, 0.0, 300e-9)
    assert abs(times[1] - times[0] - 1 / RF) < 1e-18
    assert abs(times[0] - 0.5 / RF) < 1e-18
    expected = PEAK * np.where(times > WAKE, 1 - np.exp(-(times - WAKE) / TAU), 0.0)
    assert np.all(np.abs(amplitudes - expected) < 1e-3)

    settle = measure.settle_time(times, amplitudes, final, WAKE)
    exact = TAU * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert abs(settle - exact) < 1 / RF


def test_settle_time_takes_the_last_entry():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    amplitudes = np.array([0.0, 1.0, 1.2, 1.0, 1.0, 1.0])
    high = 10 ** (0.5 / 20)
    expected = 2.0 + (high - 1.2) / (1.0 - 1.2) - 0.5
    assert abs(measure.settle_time(times, amplitudes, 1.0, 0.5) - expected) < 1e-12
    assert abs(measure.settle_time(times, np.ones(6), 1.0, 0.5) - 0.5) < 1e-12


def test_settle_time_rejects_unsettled_envelope():
    times = np.arange(6.0)
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_time(times, np.linspace(0, 1, 6), 2.0, 0.0)
    with pytest.raises(ValueError, match="after t_start"):
        measure.settle_time(times, np.ones(6), 1.0, 6.5)


@pytest.mark.parametrize("times, amplitudes, final", [
    ([0.0, 1.0], [1.0, np.nan], 1.0),
    ([0.0, 1.0], [1.0], 1.0),
    ([], [], 1.0),
    ([0.0, 1.0], [1.0, 1.0], 0.0),
    ([0.0, 1.0], [-1.0, 1.0], 1.0),
    ([1.0, 0.0], [1.0, 1.0], 1.0),
])
def test_settle_time_rejects_garbled_input(times, amplitudes, final):
    with pytest.raises(ValueError):
        measure.settle_time(times, amplitudes, final, 0.0)


@pytest.mark.parametrize("start, stop", [(1e-9, 1e-9 + 3.5 / RF), (-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 1e-9)])
def test_tone_amplitude_rejects_short_or_uncovered_window(start, stop):
    t = nonuniform_time(10e-9)
    v = np.sin(2 * np.pi * RF * t)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, RF, start, stop)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([], []),
    (["0", "1", "2"], [0.0, 1.0, 2.0]),
])
def test_tone_and_envelope_reject_garbled_input(t, v):
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 1.0, 0.0, 2.0)
    with pytest.raises(ValueError):
        measure.envelope(t, v, 1.0, 0.0, 2.0)


def test_envelope_rejects_single_period():
    t = nonuniform_time(10e-9)
    with pytest.raises(ValueError, match="periods"):
        measure.envelope(t, np.sin(2 * np.pi * RF * t), RF, 1e-9, 1e-9 + 1.5 / RF)


# settling after an edge

EDGE = 60e-9


def stepped_tone(t, before, after, tau, edge=EDGE):
    """Tone whose amplitude moves from before to after as 1 - exp(-(t - edge)/tau) from edge on."""
    share = np.where(t > edge, 1 - np.exp(-(t - edge) / tau), 0.0)
    return 0.9 + (before + (after - before) * share) * np.sin(2 * np.pi * RF * t + 0.3)


def settled_in(before, after, tau, tolerance_db=0.5):
    """Exact time for an exponential from before to stay within tolerance_db of after."""
    ratio = 10 ** ((tolerance_db if before > after else -tolerance_db) / 20)
    return tau * math.log((before - after) / (after * ratio - after))


@pytest.mark.parametrize("before, after", [(0.8, 0.13), (0.13, 0.8)])
def test_settle_after_edge_both_ways(before, after):
    t = nonuniform_time(260e-9)
    for tau in (4e-9, 8e-9):
        settle = measure.settle_after_edge(t, stepped_tone(t, before, after, tau), RF, EDGE, 250e-9, after)
        assert abs(settle - settled_in(before, after, tau)) < 1 / RF


def test_settle_after_edge_counts_from_the_edge():
    t = nonuniform_time(260e-9)
    v = stepped_tone(t, 0.8, 0.13, 5e-9)
    early = measure.settle_after_edge(t, v, RF, EDGE - 20e-9, 250e-9, 0.13)
    late = measure.settle_after_edge(t, v, RF, EDGE, 250e-9, 0.13)
    assert abs(early - late - 20e-9) < 1 / RF


def test_settle_after_edge_rejects_a_wrong_final_or_a_short_window():
    t = nonuniform_time(260e-9)
    v = stepped_tone(t, 0.8, 0.13, 5e-9)
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_after_edge(t, v, RF, EDGE, 250e-9, 0.26)
    with pytest.raises(ValueError, match="never settles"):
        measure.settle_after_edge(t, stepped_tone(t, 0.8, 0.13, 200e-9), RF, EDGE, 250e-9, 0.13)
    with pytest.raises(ValueError):
        measure.settle_after_edge(t, v, RF, EDGE, 300e-9, 0.13)


@pytest.mark.parametrize("damage, final", [("nan", 0.13), ("short", 0.13), (None, 0.0), (None, np.nan)])
def test_settle_after_edge_rejects_garbled_input(damage, final):
    t = nonuniform_time(260e-9)
    v = stepped_tone(t, 0.8, 0.13, 5e-9)
    if damage == "nan":
        v[len(v) // 2] = np.nan
    elif damage == "short":
        v = v[:-1]
    with pytest.raises(ValueError):
        measure.settle_after_edge(t, v, RF, EDGE, 250e-9, final)


# peaks and averages over a window

def test_peak_difference_of_two_tones():
    t = nonuniform_time(10e-9)
    high = 1.8 + 0.7 * np.sin(2 * np.pi * RF * t)
    low = 0.4 - 0.2 * np.sin(2 * np.pi * RF * t)
    assert abs(measure.peak_difference(t, high, low, 2e-9, 9e-9) - 2.3) < 1e-3
    assert abs(measure.peak_difference(t, low, high, 2e-9, 9e-9) - 2.3) < 1e-3


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_peak_difference_takes_the_larger_side_in_both_orders(sign):
    t = nonuniform_time(10e-9)
    # half-wave unequal: +1.2 one way and -0.5 the other
    wave = np.sin(2 * np.pi * RF * t)
    v = sign * np.where(wave > 0, 1.2 * wave, 0.5 * wave)
    assert abs(measure.peak_difference(t, v, np.zeros_like(t), 1e-9, 9e-9) - 1.2) < 1e-3


def test_peak_difference_keeps_to_the_window():
    t = np.linspace(0.0, 10.0, 101)
    ramp = 0.3 * t
    assert abs(measure.peak_difference(t, ramp, np.zeros_like(t), 2.0, 5.05) - 1.515) < 1e-12
    assert abs(measure.peak_difference(t, -ramp, np.zeros_like(t), 0.0, 3.0) - 0.9) < 1e-12


@pytest.mark.parametrize("t, high, low, start, stop", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], [0.0, 0.0, 0.0], 0.0, 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [0.0, 0.0], 0.0, 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [0.0, 0.0, 0.0], 0.5, 3.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [0.0, 0.0, 0.0], 1.5, 1.0),
    ([], [], [], 0.0, 1.0),
])
def test_peak_difference_rejects_garbled_input(t, high, low, start, stop):
    with pytest.raises(ValueError):
        measure.peak_difference(t, high, low, start, stop)


def test_average_of_offset_tone_and_ramp():
    t = nonuniform_time(10e-9)
    v = 0.84 + 0.9 * np.sin(2 * np.pi * RF * t + 0.2)
    assert abs(measure.average(t, v, 1e-9, 1e-9 + 20 / RF) - 0.84) < 1e-4
    ramp = np.linspace(0.0, 10.0, 11)
    assert abs(measure.average(ramp, 2 * ramp, 2.5, 7.5) - 10.0) < 1e-12
    assert abs(measure.average(ramp, 2 * ramp, 0.0, 2.0) - 2.0) < 1e-12


@pytest.mark.parametrize("t, v, start, stop", [
    ([0.0, 1.0, 2.0], [0.0, np.inf, 1.0], 0.0, 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], -1.0, 2.0),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 1.0),
    ([2.0, 1.0, 0.0], [0.0, 1.0, 2.0], 0.0, 2.0),
])
def test_average_rejects_garbled_input(t, v, start, stop):
    with pytest.raises(ValueError):
        measure.average(t, v, start, stop)


# level sweeps and compression

def test_first_reach_interpolates():
    levels = [-30.0, -20.0, -10.0, 0.0]
    assert abs(measure.first_reach(levels, [0.5, 1.0, 2.0, 4.0], 1.5) - (-15.0)) < 1e-12
    assert abs(measure.first_reach(levels, [0.5, 1.0, 2.0, 4.0], 1.0) - (-20.0)) < 1e-12
    # the first crossing counts, not a later one after a dip
    assert abs(measure.first_reach(levels, [0.5, 2.5, 1.0, 3.0], 2.0) - (-30.0 + 10 * 0.75)) < 1e-12


def test_first_reach_refuses_to_extrapolate():
    levels = [-30.0, -20.0, -10.0]
    with pytest.raises(ValueError, match="not reached"):
        measure.first_reach(levels, [0.1, 0.4, 0.9], 1.0)
    with pytest.raises(ValueError, match="already reaches"):
        measure.first_reach(levels, [1.2, 1.4, 1.9], 1.0)


@pytest.mark.parametrize("levels, values, limit", [
    ([-30.0, -20.0, -10.0], [0.1, np.nan, 2.0], 1.0),
    ([-30.0, -20.0, -10.0], [0.1, 2.0], 1.0),
    ([-10.0, -20.0, -30.0], [0.1, 0.5, 2.0], 1.0),
    ([-30.0, -30.0, -10.0], [0.1, 0.5, 2.0], 1.0),
    ([-30.0], [2.0], 1.0),
    ([-30.0, -20.0], [0.1, 2.0], np.nan),
])
def test_first_reach_rejects_garbled_input(levels, values, limit):
    with pytest.raises(ValueError):
        measure.first_reach(levels, values, limit)


def cubic_gains_db(levels_dbm, a1, a3):
    """Fundamental gain of y = a1 x - a3 x^3 for a tone of each available power behind 50 ohm."""
    amplitude = np.sqrt(8 * Z0 * 1e-3 * 10 ** (np.asarray(levels_dbm) / 10))
    return 20 * np.log10(a1 - 0.75 * a3 * amplitude ** 2)


def cubic_p1db_dbm(a1, a3, lowest_dbm):
    """Level at which the cubic's gain is 1 dB under its gain at lowest_dbm."""
    slope = 0.75 * a3 * 8 * Z0 * 1e-3
    lowest_gain = a1 - slope * 10 ** (lowest_dbm / 10)
    return 10 * math.log10((a1 - 10 ** (-1 / 20) * lowest_gain) / slope)


@pytest.mark.parametrize("a3", [40.0, 10.0])
def test_compression_point_of_cubic(a3):
    a1 = 10.0
    expected = cubic_p1db_dbm(a1, a3, -30.0)
    levels = np.arange(-30.0, expected + 6, 1.0)
    assert abs(measure.compression_point(levels, cubic_gains_db(levels, a1, a3)) - expected) < 0.01
    # a 2 dB point is 2.2 dB further up for a cubic, so a swapped limit is seen
    assert measure.compression_point(levels, cubic_gains_db(levels, a1, a3), 2.0) > expected + 1.5
    coarse = np.array([-30.0, -20.0, expected - 3.3, expected - 1.1, expected + 1.3, expected + 3.0])
    assert abs(measure.compression_point(coarse, cubic_gains_db(coarse, a1, a3)) - expected) < 0.01


def test_compression_point_of_a_measured_cubic():
    # fundamental taken from the waveform, as the compression bench does
    a1, a3 = 8.0, 25.0
    t = nonuniform_time(6e-9)
    levels = np.arange(-24.0, -2.0, 2.0)
    gains = []
    for level in levels:
        emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (level / 10))
        x = emf * np.sin(2 * np.pi * RF * t)
        gains.append(20 * math.log10(measure.tone_amplitude(t, 0.6 + a1 * x - a3 * x ** 3, RF, 1e-9, 6e-9) / emf))
    assert abs(measure.compression_point(levels, gains) - cubic_p1db_dbm(a1, a3, -24.0)) < 0.02


def test_compression_point_counts_from_the_lowest_level():
    levels = [-30.0, -20.0, -10.0, 0.0]
    # an expanding gain first: the 1 dB point is still against the lowest level's gain
    loss = 1 - 10 ** (-np.array([0.5, 1.0, 3.0]) / 20)
    power_mw = 0.1 + 0.9 * (loss[1] - loss[0]) / (loss[2] - loss[0])
    assert abs(measure.compression_point(levels, [20.0, 20.5, 19.5, 17.0]) - 10 * math.log10(power_mw)) < 1e-9
    with pytest.raises(ValueError, match="not reached"):
        measure.compression_point(levels, [20.0, 19.9, 19.5, 19.2])
    assert abs(measure.compression_point(levels, [20.0, 19.9, 19.5, 19.2], 0.5) - (-10.0)) < 1e-12
    with pytest.raises(ValueError):
        measure.compression_point(levels, [20.0, 19.9, 19.5, 19.2], 0.0)


# two-tone intercept

F1 = 2.44e9
F2 = 2.45e9


def two_tone_time():
    return nonuniform_time(115e-9, seed=11)


def available_dbm(emf_amplitude):
    return 10 * math.log10(emf_amplitude ** 2 / (8 * Z0) / 1e-3)


def test_iip3_of_cubic():
    a1 = 10.0
    intercept_dbm = -5.0
    intercept_emf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (intercept_dbm / 10))
    a3 = 4 * a1 / (3 * intercept_emf ** 2)
    assert abs(available_dbm(intercept_emf) - intercept_dbm) < 1e-12

    emf = 0.03 * intercept_emf
    t = two_tone_time()
    x = emf * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 1.0))
    y = 0.6 + a1 * x - a3 * x ** 3
    worst, lower, upper = measure.iip3_dbm(t, y, F1, F2, available_dbm(emf), 10e-9, 115e-9)
    assert abs(worst - intercept_dbm) < 0.2
    assert abs(lower - upper) < 0.05
    assert worst == min(lower, upper)


def spectrum(t, fundamentals, products):
    lower_im3, upper_im3 = 2 * F1 - F2, 2 * F2 - F1
    tones = zip((F1, F2, lower_im3, upper_im3), fundamentals + products, (0.0, 1.0, 0.3, -1.1))
    return sum(amplitude * np.cos(2 * np.pi * f * t + phase) for f, amplitude, phase in tones)


def test_iip3_returns_the_lower_side_in_both_orders():
    t = two_tone_time()
    worst, lower, upper = measure.iip3_dbm(t, spectrum(t, (1.0, 1.0), (1e-3, 1e-2)), F1, F2, -30.0, 0.0, 110e-9)
    assert abs(lower - 0.0) < 0.05 and abs(upper + 10.0) < 0.05 and worst == upper

    worst, lower, upper = measure.iip3_dbm(t, spectrum(t, (1.0, 1.0), (1e-2, 1e-3)), F1, F2, -30.0, 0.0, 110e-9)
    assert abs(lower + 10.0) < 0.05 and abs(upper - 0.0) < 0.05 and worst == lower

    worst, lower, upper = measure.iip3_dbm(t, spectrum(t, (1.0, 1.0), (1e-2, 1e-3)), F2, F1, -30.0, 0.0, 110e-9)
    assert abs(lower - 0.0) < 0.05 and abs(upper + 10.0) < 0.05 and worst == upper


def test_iip3_pairs_each_product_with_the_nearer_tone():
    t = two_tone_time()
    worst, lower, upper = measure.iip3_dbm(t, spectrum(t, (1.0, 0.5), (1e-3, 1e-3)), F1, F2, -30.0, 0.0, 110e-9)
    assert abs(lower - 0.0) < 0.05
    assert abs(upper + 10 * math.log10(2)) < 0.05


@pytest.mark.parametrize("f1, f2, start, stop", [
    (F1, F1, 0.0, 110e-9),
    (F1, F2, 0.0, 90e-9),
    (2.4405e9, F2, 0.0, 110e-9),
    (F1, F2, -1e-9, 110e-9),
])
def test_iip3_rejects_meaningless_setup(f1, f2, start, stop):
    t = two_tone_time()
    with pytest.raises(ValueError):
        measure.iip3_dbm(t, spectrum(t, (1.0, 1.0), (1e-3, 1e-3)), f1, f2, -30.0, start, stop)


def test_iip3_rejects_garbled_waveform():
    t = two_tone_time()
    v = spectrum(t, (1.0, 1.0), (1e-3, 1e-3))
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.iip3_dbm(t, v, F1, F2, -30.0, 0.0, 110e-9)
    with pytest.raises(ValueError):
        measure.iip3_dbm(t[:-1], v, F1, F2, -30.0, 0.0, 110e-9)
    with pytest.raises(ValueError):
        measure.iip3_dbm(t, np.zeros_like(t), F1, F2, -30.0, 0.0, 110e-9)


# noise parameters

FMIN = 1.35
RN = 18.0
YOPT = 0.012 - 0.008j
SOURCES = np.array([0.0, 0.3, 0.3j, -0.3, -0.3j, 0.5 * np.exp(0.25j * np.pi), 0.2 * np.exp(-2.1j)])


def noise_factor(gamma_s):
    ys = (1 - gamma_s) / (1 + gamma_s) / Z0
    return FMIN + RN / ys.real * np.abs(ys - YOPT) ** 2


def test_noise_parameter_fit():
    fit = measure.fit_noise_parameters(SOURCES, noise_factor(SOURCES))
    assert abs(fit["fmin"] - FMIN) < 1e-6
    assert abs(fit["fmin_db"] - 10 * math.log10(FMIN)) < 1e-6
    assert abs(fit["rn_ohm"] - RN) < 1e-6 * RN
    assert abs(fit["yopt"] - YOPT) < 1e-6 * abs(YOPT)
    zopt = 1 / YOPT
    assert abs(fit["zopt"] - zopt) < 1e-6 * abs(zopt)
    assert abs(fit["gamma_opt"] - (zopt - Z0) / (zopt + Z0)) < 1e-6


def test_noise_circle():
    gamma_opt = measure.fit_noise_parameters(SOURCES[:6], noise_factor(SOURCES[:6]))["gamma_opt"]
    centre, radius = measure.noise_circle(FMIN, RN, gamma_opt, FMIN)
    assert radius == 0.0 and abs(centre - gamma_opt) < 1e-12

    centre, radius = measure.noise_circle(FMIN, RN, gamma_opt, FMIN + 0.2)
    assert 0.05 < radius < 1
    on_circle = centre + radius * np.exp(1j * np.linspace(0, 2 * np.pi, 9))
    assert np.allclose(noise_factor(on_circle), FMIN + 0.2, atol=1e-9)


@pytest.mark.parametrize("gamma_s, f_linear", [
    (SOURCES[:3], noise_factor(SOURCES[:3])),
    (np.array([0.0, 0.2, 0.4, -0.3, -0.5, 0.6]), np.array([1.4, 1.5, 1.7, 1.6, 1.9, 2.2])),
    (SOURCES, np.append(noise_factor(SOURCES[:-1]), np.nan)),
    (SOURCES, noise_factor(SOURCES)[:-1]),
    (np.append(SOURCES[:-1], 1.2), noise_factor(SOURCES)),
    ([], []),
])
def test_noise_parameter_fit_rejects_meaningless_input(gamma_s, f_linear):
    with pytest.raises(ValueError):
        measure.fit_noise_parameters(gamma_s, f_linear)


@pytest.mark.parametrize("fmin, rn, gamma_opt, target", [
    (FMIN, RN, 0.3, FMIN - 0.01),
    (0.9, RN, 0.3, 1.2),
    (FMIN, 0.0, 0.3, 1.5),
    (FMIN, RN, 1.1, 1.5),
    (FMIN, RN, np.nan, 1.5),
    (FMIN, RN, [0.3, 0.2], 1.5),
])
def test_noise_circle_rejects_meaningless_input(fmin, rn, gamma_opt, target):
    with pytest.raises(ValueError):
        measure.noise_circle(fmin, rn, gamma_opt, target)
