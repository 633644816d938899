"""The front end's noise estimate on inputs with known answers."""

import math

import numpy as np
import pytest

from surly import measure, mixer_noise
from surly.spice_data import read_raw

PERIOD = 1 / 2.438e9
K_T0_4 = 4 * measure.BOLTZMANN * measure.T0


def lo_phases(duty=0.5, count=400):
    """Uniform phases of one period, +1 while the p switch carries the current."""
    phases = (np.arange(count) + 0.5) / count
    return np.full(count, 1 / count), np.where(phases < duty, 1.0, -1.0)


# sources

@pytest.mark.parametrize("name, path", [
    ("onoise.m.xdut.xmixer.xi.xmg.msky130_fd_pr__nfet_01v8.1overf", "xdut.xmixer.xi.xmg.msky130_fd_pr__nfet_01v8.1overf"),
    ("onoise_r.xdut.xmixer.xi.xrlp.rbody_thermal", "xdut.xmixer.xi.xrlp.rbody_thermal"),
    ("onoise_rsupply_thermal", "rsupply_thermal"),
])
def test_source_paths(name, path):
    assert mixer_noise.source_path(name) == path


@pytest.mark.parametrize("name", ["onoise_spectrum", "inoise_spectrum", "frequency", "onoise.", "v(if_ip)"])
def test_source_path_refuses_other_vectors(name):
    with pytest.raises(ValueError):
        mixer_noise.source_path(name)


def test_leaf_sources_drop_device_totals():
    names = ["frequency", "onoise_spectrum", "onoise.m.xa.m1", "onoise.m.xa.m1.id", "onoise.m.xa.m1.1overf",
             "onoise_rsupply", "onoise_rsupply_thermal", "onoise_rsupply_lo", "onoise_rsupply_lo_thermal", "onoise_rlone"]
    assert sorted(mixer_noise.leaf_sources(names)) == sorted(
        ["onoise.m.xa.m1.id", "onoise.m.xa.m1.1overf", "onoise_rsupply_thermal", "onoise_rsupply_lo_thermal", "onoise_rlone"])


@pytest.mark.parametrize("name, kind", [
    ("onoise.m.xdut.xmixer.xi.xmg.msky130_fd_pr__nfet_01v8.1overf", (mixer_noise.SLOW, None)),
    ("onoise.m.xdut.xmixer.xi.xmg.msky130_fd_pr__nfet_01v8.id", (mixer_noise.WHITE, None)),
    ("onoise.m.xdut.xmixer.xi.xsp.msky130_fd_pr__nfet_01v8.1overf", (mixer_noise.TIMING, "xdut.xmixer.xi.xsp.")),
    ("onoise.m.xdut.xmixer.xi.xsn.msky130_fd_pr__nfet_01v8.id", (mixer_noise.WHITE, None)),
    ("onoise.m.xdut.xmixer.xbuf_in.xpi.msky130_fd_pr__pfet_01v8.id", (mixer_noise.TIMING, "xdut.xmixer.xbuf_in.")),
    ("onoise_r.xdut.xmixer.xi.xrln.rbody_thermal", (mixer_noise.WHITE, None)),
    ("onoise.m.xdut.xmixer.xq.xmg.msky130_fd_pr__nfet_01v8.id", (mixer_noise.SLOW, None)),
    ("onoise.m.xdut.xlna.xmacro.x0.msky130_fd_pr__nfet_01v8.1overf", (mixer_noise.SLOW, None)),
])
def test_classes(name, kind):
    assert mixer_noise.classify(name) == kind


def plot(sources, total=None):
    frequency = np.array([1e6, 2e6, 3e6])
    vectors = {"frequency": frequency}
    for name, density in sources.items():
        vectors[name] = np.full(3, density)
    added = math.sqrt(sum(density ** 2 for density in sources.values()))
    vectors["onoise_spectrum"] = np.full(3, added if total is None else total)
    return vectors


def test_class_densities_add_each_class():
    sums = mixer_noise.class_densities(plot({
        "onoise.m.xdut.xmixer.xi.xmg.m.id": 3e-9,
        "onoise.m.xdut.xmixer.xi.xmg.m.1overf": 4e-9,
        "onoise_r.xdut.xmixer.xi.xrlp.rbody_thermal": 4e-9,
        "onoise.m.xdut.xmixer.xi.xsp.m.1overf": 2e-9,
    }))
    assert sums[mixer_noise.WHITE] == pytest.approx(np.full(3, 25e-18))
    assert sums[mixer_noise.SLOW] == pytest.approx(np.full(3, 16e-18))
    assert sums["xdut.xmixer.xi.xsp."] == pytest.approx(np.full(3, 4e-18))


def test_class_densities_fail_when_sources_miss_the_total():
    with pytest.raises(ValueError, match="add up"):
        mixer_noise.class_densities(plot({"onoise.m.xdut.xmixer.xi.xmg.m.id": 3e-9}, total=6e-9))


def test_class_densities_fail_without_total_or_on_nan():
    vectors = plot({"onoise.m.xdut.xmixer.xi.xmg.m.id": 3e-9})
    del vectors["onoise_spectrum"]
    with pytest.raises(ValueError):
        mixer_noise.class_densities(vectors)
    vectors = plot({"onoise.m.xdut.xmixer.xi.xmg.m.id": 3e-9})
    vectors["onoise.m.xdut.xmixer.xi.xmg.m.id"] = np.array([3e-9, np.nan, 3e-9])
    with pytest.raises(ValueError):
        mixer_noise.class_densities(vectors)


# the averages

def test_resistor_load_gives_its_own_noise():
    """RL's noise is at the output whatever the phase, so the white mean returns it."""
    weights, _ = lo_phases()
    density = K_T0_4 * 2300.0
    result = mixer_noise.white_noise(weights, np.full((weights.size, 3), density))
    assert result == pytest.approx(np.full(3, density), rel=1e-12)


def test_white_mean_is_time_weighted():
    # a source that reaches the output during 30% of the period
    weights, signs = lo_phases(duty=0.3)
    densities = np.where(signs > 0, 5e-16, 0.0)[:, None] * np.ones(2)
    assert mixer_noise.white_noise(weights, densities) == pytest.approx(np.full(2, 1.5e-16))


def test_pair_that_does_not_switch_passes_slow_noise_whole():
    weights, _ = lo_phases()
    signs = np.ones(weights.size)
    assert mixer_noise.slow_noise(weights, signs, np.full((weights.size, 1), 7e-14)) == pytest.approx([7e-14])


def test_baseband_source_at_the_gate_is_rejected_by_a_balanced_lo():
    weights, signs = lo_phases(duty=0.5)
    assert mixer_noise.slow_noise(weights, signs, np.full((weights.size, 1), 7e-14))[0] < 1e-12 * 7e-14


def test_slow_noise_follows_the_duty_error():
    # 52% duty: mean transfer 0.04, so the slow source passes at 0.0016 of its power
    weights, signs = lo_phases(duty=0.52, count=1000)
    assert mixer_noise.slow_noise(weights, signs, np.full((weights.size, 1), 1.0))[0] == pytest.approx(0.04 ** 2, rel=1e-6)


def test_slow_noise_sign_matters():
    weights, signs = lo_phases(duty=0.52, count=1000)
    assert mixer_noise.slow_noise(weights, -signs, np.full((weights.size, 1), 1.0))[0] == pytest.approx(0.0016, rel=1e-6)
    with pytest.raises(ValueError):
        mixer_noise.slow_noise(weights, 0.5 * signs, np.ones((weights.size, 1)))


def test_weights_must_cover_one_period():
    weights, signs = lo_phases()
    with pytest.raises(ValueError, match="sum"):
        mixer_noise.white_noise(0.5 * weights, np.ones((weights.size, 1)))
    with pytest.raises(ValueError):
        mixer_noise.white_noise(weights, np.ones((weights.size + 1, 1)))


def steered_offset_current(current, slope, period, offset, swing=0.05, samples=400000):
    """Mean differential current of a pair that steers I as tanh of its gates' difference, whose gates take a
    differential LO of the given slope, clipped at 1 V, with a slow offset at one gate."""
    t = (np.arange(samples) + 0.5) / samples * period
    vd = np.clip(slope * (period / 4 - np.abs(t - period / 2)), -1.0, 1.0)
    return current * np.tanh((vd + offset) / swing).mean()


def test_switch_flicker_matches_the_pair_model():
    """4 I Vn / (S T) against the mean current of a simulated steering pair with a slow gate offset."""
    current, slope, offset = 0.4e-3, 40e9, 1e-3
    numeric = steered_offset_current(current, slope, PERIOD, offset) - steered_offset_current(current, slope, PERIOD, 0.0)
    model = mixer_noise.switching_pair_gain(current, slope, PERIOD) * offset
    assert numeric == pytest.approx(model, rel=0.03)
    # a factor of 2 in the slope is not within reach
    assert numeric != pytest.approx(mixer_noise.switching_pair_gain(current, 2 * slope, PERIOD) * offset, rel=0.3)


def test_timing_noise_is_the_pair_model_for_a_switch():
    current, slope, gm = 0.4e-3, 40e9, 2e-3
    z = 2300.0
    gate = 1e-7 ** 2
    held = (gm * z) ** 2 * gate
    result = mixer_noise.timing_noise(current, PERIOD, gm, [np.array([held]), np.array([held])], [slope, -slope])
    expected = (mixer_noise.switching_pair_gain(current, slope, PERIOD) * z) ** 2 * gate
    assert result == pytest.approx([expected], rel=1e-9)


def test_timing_noise_takes_each_crossing_with_its_slope():
    # unequal slopes in both orders give the same answer: 1/S1 + 1/S2
    current, gm = 0.4e-3, 2e-3
    first = mixer_noise.timing_noise(current, PERIOD, gm, [[1.0], [1.0]], [20e9, 60e9])
    second = mixer_noise.timing_noise(current, PERIOD, gm, [[1.0], [1.0]], [60e9, 20e9])
    assert first == pytest.approx(second)
    assert first[0] == pytest.approx((2 * current / (PERIOD * gm)) ** 2 * (1 / 20e9 + 1 / 60e9) ** 2)
    with pytest.raises(ValueError):
        mixer_noise.timing_noise(current, PERIOD, gm, [[1.0]], [20e9, 60e9])
    with pytest.raises(ValueError):
        mixer_noise.timing_noise(current, PERIOD, gm, [[1.0], [1.0]], [0.0, 60e9])


# phases

def test_phase_grid_is_dense_at_crossings_and_covers_the_period():
    crossings = np.array([100e-12, 300e-12])
    phases, weights = mixer_noise.phase_grid(0.0, PERIOD, crossings)
    assert weights.sum() == pytest.approx(1.0)
    for crossing in crossings:
        near = phases[np.abs(phases - crossing) <= 20e-12]
        assert near.size >= 41
        assert np.min(np.abs(phases - crossing)) < 1e-15
    steps = np.diff(np.sort(phases))
    assert steps.max() > 10 * steps.min()


def test_phase_grid_wraps_a_crossing_at_the_period_edge():
    phases, weights = mixer_noise.phase_grid(0.0, PERIOD, [5e-12, PERIOD / 2 + 5e-12])
    assert weights.sum() == pytest.approx(1.0)
    assert np.all((phases >= 0) & (phases < PERIOD))
    assert np.any(phases > PERIOD - 16e-12)


def test_crossings_give_times_and_signed_slopes():
    t = np.linspace(0, PERIOD, 4001)
    vd = 1.8 * np.sin(2 * np.pi * t / PERIOD - 0.3)
    times, slopes = mixer_noise.crossings(t, vd)
    assert times[0] == pytest.approx(0.3 / (2 * np.pi) * PERIOD, abs=1e-14)
    assert slopes[0] == pytest.approx(1.8 * 2 * np.pi / PERIOD, rel=1e-3)
    assert slopes[1] == pytest.approx(-1.8 * 2 * np.pi / PERIOD, rel=1e-3)


def test_inverse_transfer_of_a_buffer():
    port = np.linspace(0, 1.8, 901)
    gate = 1.8 / (1 + np.exp(-(port - 0.9) / 0.03))
    found = mixer_noise.inverse_transfer(port, gate, np.array([0.9, 1.8 / (1 + np.exp(-1))]))
    assert found == pytest.approx([0.9, 0.93], abs=1e-3)
    with pytest.raises(ValueError, match="rise"):
        mixer_noise.inverse_transfer(port, gate[::-1], [0.9])


# the figure

def test_frontend_factor_known_answer():
    # a mixer whose noise at rf_out equals the source's there adds exactly 1 to F
    source_gain, conversion_gain = 6.43, 5.35
    at_rf_out = K_T0_4 * 50 * source_gain ** 2
    if_noise = 2 * conversion_gain ** 2 * at_rf_out
    factors = mixer_noise.frontend_factor(1.6, np.array([if_noise, 0.5 * if_noise]), conversion_gain, source_gain)
    assert factors == pytest.approx([2.6, 2.1])


def test_worst_nf_picks_the_largest_in_both_orders():
    frequency = np.array([1e6, 2e6, 3e6])
    assert mixer_noise.worst_nf_db([2.0, 1.5, 1.2], frequency) == pytest.approx((10 * math.log10(2.0), 1e6))
    assert mixer_noise.worst_nf_db([1.2, 1.5, 2.0], frequency) == pytest.approx((10 * math.log10(2.0), 3e6))
    with pytest.raises(ValueError):
        mixer_noise.worst_nf_db([0.9, 1.5, 2.0], frequency)


def test_frontend_factor_refuses_bad_inputs():
    with pytest.raises(ValueError):
        mixer_noise.frontend_factor(0.8, [1e-15], 5.0, 6.0)
    with pytest.raises(ValueError):
        mixer_noise.frontend_factor(1.6, [np.nan], 5.0, 6.0)
    with pytest.raises(ValueError):
        mixer_noise.frontend_factor(1.6, [1e-15], 0.0, 6.0)


# the noise output

RAW = """Title: mixer_noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xdut.xmixer.xi.xmg.m.id\tvoltage-density
\t2\tonoise_r.xdut.xmixer.xi.xrlp.rbody_thermal\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+06
\t3.0e-09
\t4.0e-09
\t5.0e-09

 1\t2.0e+06
\t3.0e-09
\t4.0e-09
\t5.0e-09
"""


def test_raw_noise_output_reads_and_classifies(tmp_path):
    path = tmp_path / "phase_0.raw"
    path.write_text(RAW)
    vectors = read_raw(path, ["frequency", "onoise_spectrum"])
    assert vectors["frequency"] == pytest.approx([1e6, 2e6])
    assert mixer_noise.class_densities(vectors)[mixer_noise.WHITE] == pytest.approx([25e-18, 25e-18])


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (RAW.replace("No. Points: 2", "No. Points: 3"), "values"),
    (RAW.replace("\t4.0e-09\n\t5.0e-09\n\n 1", "\t4.0e-09\n\tgarbage\n\n 1"), "not a number"),
    (RAW.replace("\t3\tonoise_spectrum\tvoltage-density\n", ""), "Values"),
])
def test_garbled_noise_output_fails(tmp_path, text, message):
    path = tmp_path / "phase_0.raw"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_raw(path, ["frequency", "onoise_spectrum"])


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        read_raw(tmp_path / "phase_9.raw")
    path = tmp_path / "phase_0.raw"
    path.write_text(RAW.replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(ValueError, match="missing"):
        read_raw(path, ["frequency", "onoise_spectrum"])


def test_load_shape_follows_the_if_pole():
    frequency = np.array([1e6, 2e6, 3e6, 5e6])
    pole = 25e6
    density = np.sqrt(4e-18 / (1 + (frequency / pole) ** 2))
    plot = {"frequency": frequency, "onoise_spectrum": density,
            "onoise_r.xdut.xmixer.xi.xrlp.rbody_thermal": density / math.sqrt(2),
            "onoise_r.xdut.xmixer.xi.xrln.rbody_thermal": density / math.sqrt(2),
            "onoise.m.xdut.xmixer.xi.xmg.m.id": np.full(4, 1e-9)}
    shape = mixer_noise.load_shape(plot, frequency, 5e6)
    expected = np.sqrt((1 + (5e6 / pole) ** 2) / (1 + (frequency / pole) ** 2))
    assert shape == pytest.approx(expected, rel=1e-12)
    assert shape[0] > shape[2] > shape[3] == pytest.approx(1.0)
    with pytest.raises(ValueError, match="no point"):
        mixer_noise.load_shape(plot, frequency, 4e6)
    del plot["onoise_r.xdut.xmixer.xi.xrlp.rbody_thermal"], plot["onoise_r.xdut.xmixer.xi.xrln.rbody_thermal"]
    with pytest.raises(ValueError, match="load"):
        mixer_noise.load_shape(plot, frequency, 5e6)


def test_frontend_factor_takes_a_gain_a_frequency():
    source_gain = 6.43
    at_rf_out = K_T0_4 * 50 * source_gain ** 2
    gains = np.array([5.0, 4.0])
    factors = mixer_noise.frontend_factor(1.6, 2 * gains ** 2 * at_rf_out, gains, source_gain)
    assert factors == pytest.approx([2.6, 2.6])
    with pytest.raises(ValueError):
        mixer_noise.frontend_factor(1.6, [1e-15, 1e-15], np.array([5.0, -1.0]), source_gain)
