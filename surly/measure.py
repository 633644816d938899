"""Measurements on simulated small-signal data and transient waveforms."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
THERMAL_FLOOR_DBM_HZ = -174.0
SAMPLES_PER_CYCLE = 64


# input checks

def _array(name, values, complex_ok=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not an array of numbers ({error})") from None
    kinds = "iufc" if complex_ok else "iuf"
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} is not {'numeric' if complex_ok else 'real'} (dtype {array.dtype})")
    if array.ndim > 1:
        raise ValueError(f"{name} has {array.ndim} dimensions, expected one")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _series(name, values, complex_ok=False, minimum=1):
    array = _array(name, values, complex_ok)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points")
    return array


def _scalar(name, value, positive=False, complex_ok=False):
    array = _array(name, value, complex_ok)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single number")
    number = complex(array) if array.dtype.kind == "c" else float(array)
    if positive and not number > 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _same_shape(**arrays):
    shapes = {name: np.shape(array) for name, array in arrays.items()}
    if len(set(shapes.values())) > 1:
        raise ValueError(f"shapes differ: {shapes}")


def _waveform(t, v):
    t = _series("t", t, minimum=2)
    v = _series("v", v, minimum=2)
    _same_shape(t=t, v=v)
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ValueError("t is not increasing")
    return t, v


def _window(t, t_start, t_stop):
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if not t_stop > t_start:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"data ({t[0]} to {t[-1]}) do not cover the window {t_start} to {t_stop}")
    return t_start, t_stop


def _whole(count):
    # Keep a window that is exactly N cycles long from rounding down to N - 1.
    return int(math.floor(count + 1e-9))


def _resample(t, v, start, duration, count):
    grid = start + duration * np.arange(count) / count
    return grid, np.interp(grid, t, v)


def _bin(grid, samples, frequency):
    return 2.0 / samples.size * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


# noise

def noise_figure_db(output_noise_psd, gain, rs=50.0, t0=T0):
    """Noise figure per point from the circuit's own output noise (V^2/Hz) with a noiseless source.

    ngspice reports onoise_spectrum in V/sqrt(Hz), so it must be squared first.
    gain is V(out) over the source EMF.
    """
    noise = _array("output noise", output_noise_psd)
    gain = _array("gain", gain, complex_ok=True)
    _same_shape(output_noise=noise, gain=gain)
    rs = _scalar("rs", rs, positive=True)
    t0 = _scalar("t0", t0, positive=True)
    if np.any(noise < 0):
        raise ValueError("output noise is negative")
    power_gain = np.abs(gain) ** 2
    if np.any(power_gain == 0):
        raise ValueError("gain is zero")
    source = 4 * BOLTZMANN * t0 * rs * power_gain
    return 10 * np.log10((noise + source) / source)


def noise_floor_dbm(nf_db, bandwidth_hz):
    nf_db = _array("nf_db", nf_db)
    bandwidth = _array("bandwidth_hz", bandwidth_hz)
    if bandwidth.ndim:
        _same_shape(nf_db=nf_db, bandwidth_hz=bandwidth)
    if np.any(bandwidth <= 0):
        raise ValueError("bandwidth must be positive")
    return THERMAL_FLOOR_DBM_HZ + nf_db + 10 * np.log10(bandwidth)


# worst case over frequency or corners

def _worst(values, where, pick):
    values = _series("values", values)
    try:
        count = len(where)
    except TypeError:
        raise ValueError("where is not a sequence") from None
    if isinstance(where, str) or count != values.size:
        raise ValueError(f"where has {count} items for {values.size} values")
    index = int(pick(values))
    return float(values[index]), where[index]


def worst_max(values, where):
    return _worst(values, where, np.argmax)


def worst_min(values, where):
    return _worst(values, where, np.argmin)


def peak(values, where):
    """Largest value and its place, refined by a parabola through the top three points.

    A peak on the first or last point is returned as it stands, at the end of the sweep.
    """
    values = _series("values", values, minimum=3)
    where = _series("where", where, minimum=3)
    _same_shape(values=values, where=where)
    if np.any(np.diff(where) <= 0):
        raise ValueError("where is not increasing")
    index = int(np.argmax(values))
    if index in (0, values.size - 1):
        return float(values[index]), float(where[index])
    left, centre, right = values[index - 1:index + 2]
    spacing = where[index + 1] - where[index]
    if abs(where[index] - where[index - 1] - spacing) > 1e-6 * spacing:
        return float(centre), float(where[index])
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return float(centre - 0.25 * (left - right) * offset), float(where[index] + offset * spacing)


# ports and stability

def reflection(z, z0=50.0):
    z = _array("z", z, complex_ok=True)
    z0 = _scalar("z0", z0, positive=True)
    if np.any(z + z0 == 0):
        raise ValueError("z equals -z0")
    return (z - z0) / (z + z0)


def s11_db(zin, z0=50.0):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(reflection(zin, z0)))


def mu_factor(s11, s12, s21, s22, zin1=None, z0=50.0):
    """Edwards-Sinsky stability factor mu.

    1 - |S11|^2 loses every digit where |S11| is close to 1 (a series capacitor
    near DC), so pass zin1 (port 1 input impedance, port 2 in z0) to take it from there.
    """
    s11 = _array("s11", s11, complex_ok=True)
    s12 = _array("s12", s12, complex_ok=True)
    s21 = _array("s21", s21, complex_ok=True)
    s22 = _array("s22", s22, complex_ok=True)
    _same_shape(s11=s11, s12=s12, s21=s21, s22=s22)
    z0 = _scalar("z0", z0, positive=True)

    if zin1 is None:
        margin = 1 - np.abs(s11) ** 2
    else:
        zin1 = _array("zin1", zin1, complex_ok=True)
        _same_shape(s11=s11, zin1=zin1)
        if np.any(zin1 + z0 == 0):
            raise ValueError("zin1 equals -z0")
        margin = 4 * z0 * np.real(zin1) / np.abs(zin1 + z0) ** 2

    product = s12 * s21
    denominator = np.abs(s22 * margin + np.conj(s11) * product) + np.abs(product)
    if np.any(denominator == 0):
        raise ValueError("mu is undefined where S12*S21 and S22*(1 - |S11|^2) both vanish")
    return margin / denominator


# transient

def crossing_times(t, v, level, edge="rise"):
    """Every crossing of level on the given edge, interpolated, in order."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, got {edge!r}")

    below, above = v[:-1], v[1:]
    if edge == "fall":
        below, above = above, below
    segments = np.flatnonzero((below < level) & (above >= level))
    step = v[segments + 1] - v[segments]
    return t[segments] + (level - v[segments]) / step * (t[segments + 1] - t[segments])


def crossing_time(t, v, level, edge="rise", after=None):
    times = crossing_times(t, v, level, edge)
    if after is not None:
        times = times[times >= _scalar("after", after)]
    if times.size == 0:
        raise ValueError(f"no {edge} crossing of {level}" + ("" if after is None else f" after {after}"))
    return float(times[0])


def _cycles(t, v, frequency, t_start, t_stop, minimum):
    """The checked waveform, frequency and window start, and the whole cycles that the window holds."""
    t, v = _waveform(t, v)
    frequency = _scalar("frequency", frequency, positive=True)
    t_start, t_stop = _window(t, t_start, t_stop)
    cycles = _whole((t_stop - t_start) * frequency)
    if cycles < minimum:
        raise ValueError(f"window holds {cycles} cycles of {frequency:.6g} Hz, at least {minimum} are needed")
    return t, v, frequency, t_start, cycles


def tone_amplitude(t, v, frequency, t_start, t_stop):
    """Amplitude at frequency over the largest whole number of cycles from t_start."""
    t, v, frequency, t_start, cycles = _cycles(t, v, frequency, t_start, t_stop, 4)
    grid, samples = _resample(t, v, t_start, cycles / frequency, cycles * SAMPLES_PER_CYCLE)
    return float(np.abs(_bin(grid, samples, frequency)))


def tone_phasor(t, v, frequency, t_start, t_stop):
    """Complex amplitude at frequency over the largest whole number of cycles from t_start.

    The Fourier integral is taken by the trapezoidal rule on the simulator's own points, so a slow tone
    that carries ripple at the LO's harmonics is not aliased by a coarse resampling. A tone
    A cos(2 pi f t + phi) gives A exp(j phi).
    """
    t, v, frequency, t_start, cycles = _cycles(t, v, frequency, t_start, t_stop, 1)
    t_stop = t_start + cycles / frequency
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    if grid.size < 8 * cycles:
        raise ValueError(f"{grid.size} points over {cycles} cycles are too few for the integral")
    values = np.interp(grid, t, v) * np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 / (t_stop - t_start) * np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def envelope(t, v, frequency, t_start, t_stop):
    """Amplitude per RF period, stamped at the centre of each period."""
    t, v = _waveform(t, v)
    frequency = _scalar("frequency", frequency, positive=True)
    t_start, t_stop = _window(t, t_start, t_stop)
    periods = _whole((t_stop - t_start) * frequency)
    if periods < 2:
        raise ValueError(f"window holds {periods} periods, at least 2 are needed")

    _, samples = _resample(t, v, t_start, periods / frequency, periods * SAMPLES_PER_CYCLE)
    phasor = np.exp(-2j * np.pi * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE)
    amplitudes = 2.0 / SAMPLES_PER_CYCLE * np.abs(samples.reshape(periods, SAMPLES_PER_CYCLE) @ phasor)
    times = t_start + (np.arange(periods) + 0.5) / frequency
    return times, amplitudes


def settle_time(times, amplitudes, final_amplitude, t_start, tolerance_db=0.5):
    """Time from t_start until the envelope enters, and then stays in, +-tolerance_db of final."""
    times = _series("times", times)
    amplitudes = _series("amplitudes", amplitudes)
    _same_shape(times=times, amplitudes=amplitudes)
    final = _scalar("final_amplitude", final_amplitude, positive=True)
    t_start = _scalar("t_start", t_start)
    tolerance = _scalar("tolerance_db", tolerance_db, positive=True)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not increasing")
    if np.any(amplitudes < 0):
        raise ValueError("amplitudes are negative")

    keep = times >= t_start
    if not np.any(keep):
        raise ValueError(f"no envelope points after t_start {t_start}")
    times, amplitudes = times[keep], amplitudes[keep]
    low = final * 10 ** (-tolerance / 20)
    high = final * 10 ** (tolerance / 20)
    outside = np.flatnonzero((amplitudes < low) | (amplitudes > high))
    if outside.size == 0:
        return float(times[0] - t_start)
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError(f"envelope never settles: last point {amplitudes[-1]:.4g} against {final:.4g}")

    # Interpolate the entry between the last point outside and the first inside.
    edge = low if amplitudes[last] < low else high
    fraction = (edge - amplitudes[last]) / (amplitudes[last + 1] - amplitudes[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


def settle_after_edge(t, v, frequency, t_edge, t_stop, final_amplitude, tolerance_db=0.5):
    """Time from t_edge until the tone at frequency stays within +-tolerance_db of final_amplitude."""
    times, amplitudes = envelope(t, v, frequency, t_edge, t_stop)
    return settle_time(times, amplitudes, final_amplitude, t_edge, tolerance_db)


def peak_difference(t, v_high, v_low, t_start, t_stop):
    """Largest |v_high - v_low| over the window, the window's ends interpolated."""
    t, v_high = _waveform(t, v_high)
    _, v_low = _waveform(t, v_low)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    ends = np.interp([t_start, t_stop], t, v_high) - np.interp([t_start, t_stop], t, v_low)
    return float(np.max(np.abs(np.concatenate([ends, v_high[inside] - v_low[inside]]))))


def average(t, v, t_start, t_stop):
    """Time average of v over the window, by the trapezoidal rule on the simulator's own points."""
    t, v = _waveform(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_stop - t_start))


# level sweeps

def first_reach(levels, values, limit):
    """Lowest level at which values rise to limit, interpolated linearly between the two levels around it.

    levels must increase. A limit already reached at the first level, or never reached, is not
    bracketed by the sweep and raises, because the answer would be an extrapolation.
    """
    levels = _series("levels", levels, minimum=2)
    values = _series("values", values, minimum=2)
    _same_shape(levels=levels, values=values)
    limit = _scalar("limit", limit)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels are not increasing")
    if values[0] >= limit:
        raise ValueError(f"{values[0]:.4g} at the first level {levels[0]:.4g} already reaches {limit:.4g}")
    above = np.flatnonzero(values >= limit)
    if above.size == 0:
        raise ValueError(f"{limit:.4g} is not reached up to the last level {levels[-1]:.4g} (largest {values.max():.4g})")
    index = int(above[0])
    fraction = (limit - values[index - 1]) / (values[index] - values[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def compression_point(levels_dbm, gains_db, compression_db=1.0):
    """Input level at which the gain has fallen compression_db under its value at the lowest level.

    The share of voltage gain lost is interpolated against input power, in which a cubic
    nonlinearity is linear, so that levels a few dB apart still give the point within 0.05 dB.
    """
    levels = _series("levels_dbm", levels_dbm, minimum=2)
    gains = _series("gains_db", gains_db, minimum=2)
    _same_shape(levels_dbm=levels, gains_db=gains)
    compression_db = _scalar("compression_db", compression_db, positive=True)
    loss = 1 - 10 ** ((gains - gains[0]) / 20)
    power_mw = first_reach(10 ** (levels / 10), loss, 1 - 10 ** (-compression_db / 20))
    return 10 * math.log10(power_mw)


def iip3_dbm(t, vout, f1, f2, p_in_dbm, t_start, t_stop):
    """Input IP3 from two tones of p_in_dbm available power each.

    Returns (worst, side at 2*f1 - f2, side at 2*f2 - f1). Each side pairs its
    IM3 product with the nearer fundamental.
    """
    t, vout = _waveform(t, vout)
    f1 = _scalar("f1", f1, positive=True)
    f2 = _scalar("f2", f2, positive=True)
    p_in_dbm = _scalar("p_in_dbm", p_in_dbm)
    t_start, t_stop = _window(t, t_start, t_stop)
    spacing = abs(f2 - f1)
    if spacing == 0:
        raise ValueError("the two tones are at the same frequency")
    lower_im3, upper_im3 = 2 * f1 - f2, 2 * f2 - f1
    if min(lower_im3, upper_im3) <= 0:
        raise ValueError("an IM3 product falls at or below DC")
    # The window must hold whole cycles of both tones: find the spacing's
    # smallest fraction that divides f1 (2.435 GHz over 5 MHz, not 10 MHz).
    for divisor in range(1, 101):
        base = spacing / divisor
        harmonic = f1 / base
        if abs(harmonic - round(harmonic)) < 1e-6:
            break
    else:
        raise ValueError("the tones share no common period of at most 100 spacing periods")
    periods = _whole((t_stop - t_start) * base)
    if periods < 1:
        raise ValueError("window holds no whole common period of the two tones")

    duration = periods / base
    count = periods * math.ceil(SAMPLES_PER_CYCLE * max(lower_im3, upper_im3) / base)
    grid, samples = _resample(t, vout, t_start, duration, count)
    amplitude = {f: np.abs(_bin(grid, samples, f)) for f in (f1, f2, lower_im3, upper_im3)}
    sides = []
    for fundamental, product in ((f1, lower_im3), (f2, upper_im3)):
        if amplitude[product] == 0:
            raise ValueError(f"no IM3 product at {product} Hz")
        sides.append(p_in_dbm + 10 * math.log10(amplitude[fundamental] / amplitude[product]))
    return min(sides), sides[0], sides[1]


# noise parameters

def fit_noise_parameters(gamma_s, f_linear, z0=50.0):
    """Least-squares Fmin, Rn and Yopt from noise factors at known source reflections."""
    gamma_s = _series("gamma_s", gamma_s, complex_ok=True)
    f_linear = _series("f_linear", f_linear)
    _same_shape(gamma_s=gamma_s, f_linear=f_linear)
    z0 = _scalar("z0", z0, positive=True)
    if gamma_s.size < 4:
        raise ValueError(f"{gamma_s.size} source reflections, at least 4 are needed")
    if np.any(np.abs(gamma_s) >= 1):
        raise ValueError("a source reflection lies on or outside the unit circle")
    if np.any(f_linear < 1):
        raise ValueError("a noise factor is below 1")

    # Normalized to z0: F = Fmin + (rn/gs)|ys - yopt|^2 expands to
    # F = (Fmin - 2 rn gopt) + rn |ys|^2/gs - 2 rn bopt bs/gs + rn |yopt|^2/gs.
    ys = (1 - gamma_s) / (1 + gamma_s)
    gs, bs = ys.real, ys.imag
    basis = np.column_stack([np.ones_like(gs), np.abs(ys) ** 2 / gs, bs / gs, 1 / gs])
    solution, _, rank, _ = np.linalg.lstsq(basis, f_linear, rcond=None)
    if rank < 4:
        raise ValueError("source reflections do not determine the four noise parameters")
    offset, rn, minus_two_rn_bopt, rn_yopt_squared = solution
    if rn <= 0:
        raise ValueError(f"fitted Rn is not positive ({rn * z0} ohm)")
    bopt = -minus_two_rn_bopt / (2 * rn)
    gopt_squared = rn_yopt_squared / rn - bopt ** 2
    if gopt_squared <= 0:
        raise ValueError("fitted Gopt is not positive")
    gopt = math.sqrt(gopt_squared)
    fmin = offset + 2 * rn * gopt
    if fmin < 1:
        raise ValueError(f"fitted Fmin {fmin} is below 1")

    yopt = complex(gopt, bopt)
    return {
        "fmin": fmin,
        "fmin_db": 10 * math.log10(fmin),
        "rn_ohm": rn * z0,
        "yopt": yopt / z0,
        "gamma_opt": (1 - yopt) / (1 + yopt),
        "zopt": z0 / yopt,
    }


def noise_circle(fmin, rn_ohm, gamma_opt, f_linear, z0=50.0):
    """Centre and radius of the constant noise factor circle in the source-reflection plane."""
    fmin = _scalar("fmin", fmin)
    rn = _scalar("rn_ohm", rn_ohm, positive=True)
    gamma_opt = complex(_scalar("gamma_opt", gamma_opt, complex_ok=True))
    target = _scalar("f_linear", f_linear)
    z0 = _scalar("z0", z0, positive=True)
    if fmin < 1:
        raise ValueError(f"fmin {fmin} is below 1")
    if abs(gamma_opt) >= 1:
        raise ValueError("gamma_opt lies on or outside the unit circle")
    if target < fmin:
        raise ValueError(f"noise factor {target} is below fmin {fmin}")

    n = (target - fmin) / (4 * rn / z0) * abs(1 + gamma_opt) ** 2
    centre = gamma_opt / (n + 1)
    radius = math.sqrt(n * (n + 1 - abs(gamma_opt) ** 2)) / (n + 1)
    return centre, radius
