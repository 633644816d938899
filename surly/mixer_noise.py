"""Noise figure of the front end from .noise at LO phases held still.

ngspice has no periodic noise analysis, so the mixer's output noise is estimated from .noise runs at phases
of one LO period, each source by the way the switching pair passes it:
- white sources (MG's channel noise, the switches' and buffers' thermal noise, RL) take the time-weighted
  mean of the phases' output densities;
- slow sources in MG's current (MG's flicker noise, and rf_out's own noise at the IF) take the square of the
  mean transfer, whose sign is the side that carries the current;
- the switches' flicker noise, and every source of the I pair's two buffers, move the crossings, and take the
  switching-pair model, an output current of 4 I Vn / (S T) (Darabi and Abidi, Noise in RF-CMOS mixers: a
  simple physical model, section on flicker noise). A buffer held at a crossing sits at its DC transfer's
  steepest point, far above the gain that it has on a 2.4 GHz edge, so its noise is referred to its own input
  through that DC gain and moves its edge by Vin over the LO port's slope. Its noise away from the crossings,
  where its output sits at a rail, is left out.
The figure is an estimate and is printed as one.
"""

import math

import numpy as np

from surly import measure

WHITE = "white"
SLOW = "slow"
TIMING = "timing"
CLASSES = (WHITE, SLOW, TIMING)

# device paths in the noise deck: the I core, whose IF output the estimate reads, and its two buffers
TRANSCONDUCTOR = "xdut.xmixer.xi.xmg."
SWITCHES = ("xdut.xmixer.xi.xsp.", "xdut.xmixer.xi.xsn.")
CORE = "xdut.xmixer.xi."
LOADS = "xdut.xmixer.xi.xrl"
BUFFERS = ("xdut.xmixer.xbuf_ip.", "xdut.xmixer.xbuf_in.")
FLICKER_SUFFIXES = (".1overf", "_1overf")


# sources

def source_path(name):
    """Device path and source of one ngspice noise vector: onoise.m.PATH.SOURCE, onoise_r.PATH_SOURCE for a
    device in a subcircuit, or onoise_NAME_SOURCE for one at the top."""
    for prefix in ("onoise.", "onoise_"):
        if name.startswith(prefix) and name != "onoise_spectrum":
            rest = name[len(prefix):]
            kind, dot, path = rest.partition(".")
            if dot and len(kind) == 1 and path:
                return path
            if not dot and rest:
                return rest
    raise ValueError(f"{name!r} is not a device's noise vector")


def leaf_sources(names):
    """The noise vectors that are single sources: a device's total is a prefix of its sources' names."""
    names = [name for name in names if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    if not names:
        raise ValueError("the noise output names no device's sources")
    ordered = sorted(names)
    leaves = []
    for index, name in enumerate(ordered):
        following = ordered[index + 1] if index + 1 < len(ordered) else ""
        if following.startswith(name + ".") or following.startswith(name + "_"):
            continue
        leaves.append(name)
    return leaves


def classify(name):
    """Class of one source of the noise deck, and for the timing class the device that it belongs to, whose
    sources move the same crossings together."""
    path = source_path(name)
    flicker = name.endswith(FLICKER_SUFFIXES)
    if path.startswith(TRANSCONDUCTOR):
        return (SLOW if flicker else WHITE), None
    for device in SWITCHES:
        if path.startswith(device):
            return (TIMING, device) if flicker else (WHITE, None)
    for device in BUFFERS:
        if path.startswith(device):
            return TIMING, device
    if path.startswith(CORE):
        return WHITE, None
    return SLOW, None


def class_densities(plot, frequency=None):
    """Output noise PSD (V^2/Hz) of the white and slow classes and of each timing device, from one phase's
    noise plot (name to V/rtHz arrays).

    The sources must add up to the plot's total within 1%, so that a source missed or counted twice fails.
    """
    if "onoise_spectrum" not in plot or "frequency" not in plot:
        raise ValueError("the noise plot has no onoise_spectrum or frequency")
    if frequency is not None and (plot["frequency"].shape != frequency.shape or np.any(np.abs(plot["frequency"] - frequency) > 1.0)):
        raise ValueError("the noise plot is on other frequencies")
    total = np.abs(plot["onoise_spectrum"]) ** 2
    sums = {key: np.zeros_like(total) for key in (WHITE, SLOW, *SWITCHES, *BUFFERS)}
    for name in leaf_sources(plot):
        density = np.asarray(plot[name], dtype=float)
        if density.shape != total.shape or not np.all(np.isfinite(density)):
            raise ValueError(f"{name} is not a finite density on the plot's frequencies")
        kind, device = classify(name)
        sums[device or kind] += density ** 2
    added = sum(sums.values())
    if np.any(np.abs(added - total) > 0.01 * total):
        raise ValueError("the sources do not add up to the total output noise")
    return sums


def load_shape(plot, frequency, reference_hz):
    """|Z(f)| / |Z(reference)| of the I core's IF load, from its resistors' thermal noise at one phase: their
    noise current is white, so the output density follows |Z|^2 and the signal current's gain follows |Z|."""
    total = np.zeros(frequency.shape)
    for name in leaf_sources(plot):
        if source_path(name).startswith(LOADS) and name.endswith("_thermal"):
            total = total + np.asarray(plot[name], dtype=float) ** 2
    if not np.all(total > 0):
        raise ValueError("the noise plot has no thermal noise of the IF load")
    index = np.flatnonzero(np.abs(frequency - reference_hz) < 1.0)
    if index.size != 1:
        raise ValueError(f"the noise sweep has no point at {reference_hz:g} Hz")
    return np.sqrt(total / total[index[0]])


# phases

def crossings(t, vd):
    """Times and slopes (V/s) of vd's zero crossings, both edges, interpolated."""
    t, vd = measure._waveform(t, vd)
    times, slopes = [], []
    for edge in ("rise", "fall"):
        for crossing in measure.crossing_times(t, vd, 0.0, edge):
            index = int(np.searchsorted(t, crossing))
            low, high = max(index - 1, 0), min(index, t.size - 1)
            if high == low:
                continue
            times.append(float(crossing))
            slopes.append(float((vd[high] - vd[low]) / (t[high] - t[low])))
    order = np.argsort(times)
    return np.array(times)[order], np.array(slopes)[order]


def phase_grid(t_start, period, crossing_times, dense_span=20e-12, dense_step=1e-12, sparse=8):
    """Phases of one period from t_start, dense around each crossing and sparse between, with the share of the
    period that each stands for (half the way to each neighbour, around the period's circle)."""
    period = measure._scalar("period", period, positive=True)
    crossing_times = np.asarray(crossing_times, dtype=float)
    if crossing_times.size == 0:
        raise ValueError("the LO has no crossing in the period")
    offsets = np.mod(crossing_times - t_start, period)
    points = [np.mod(offset + np.arange(-dense_span, dense_span + 0.5 * dense_step, dense_step), period) for offset in offsets]
    points.append(np.arange(sparse * offsets.size) * period / (sparse * offsets.size))
    phases = np.unique(np.round(np.concatenate(points), 15))
    # a sparse point that falls inside a dense span is kept; it only narrows its neighbours' shares
    following = np.roll(phases, -1) + np.where(np.arange(phases.size) == phases.size - 1, period, 0)
    preceding = np.roll(phases, 1) - np.where(np.arange(phases.size) == 0, period, 0)
    weights = 0.5 * (following - preceding) / period
    return t_start + phases, weights


def inverse_transfer(inputs, outputs, targets):
    """Input voltages that give the target outputs of a rising transfer curve (a buffer's DC sweep)."""
    inputs = measure._series("inputs", inputs, minimum=2)
    outputs = measure._series("outputs", outputs, minimum=2)
    measure._same_shape(inputs=inputs, outputs=outputs)
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the sweep's inputs are not increasing")
    if outputs[-1] - outputs[0] < 0.5 * (np.max(outputs) - np.min(outputs)) or outputs[-1] <= outputs[0]:
        raise ValueError("the transfer curve does not rise")
    rising = np.maximum.accumulate(outputs)
    keep = np.concatenate([[True], np.diff(rising) > 0])
    return np.interp(targets, rising[keep], inputs[keep])


# the estimate

def white_noise(weights, densities):
    """Time-weighted mean of the phases' output PSDs; densities is phases by frequencies."""
    weights, densities = _phases(weights, densities)
    return weights @ densities


def slow_noise(weights, signs, densities):
    """Square of the mean transfer: (sum of w s sqrt(N))^2, s the side that carries MG's current."""
    weights, densities = _phases(weights, densities)
    signs = np.asarray(signs, dtype=float)
    if signs.shape != weights.shape or not np.all(np.isin(signs, (-1.0, 1.0))):
        raise ValueError("signs must be +1 or -1, one a phase")
    return ((weights * signs) @ np.sqrt(densities)) ** 2


def switching_pair_gain(current, slope, period):
    """Output current per volt of slow offset at the pair's gate: 4 I / (S T)."""
    current = measure._scalar("current", current, positive=True)
    slope = measure._scalar("slope", slope, positive=True)
    period = measure._scalar("period", period, positive=True)
    return 4 * current / (slope * period)


def timing_noise(current, period, gm, crossing_densities, slopes):
    """Output PSD of one device whose slow noise moves the pair's crossings.

    crossing_densities[c] is the device's output PSD held at crossing c, where each switch carries half the
    current with transconductance gm, so that a volt at a gate gives gm |Z| at the output; slopes[c] is the
    slope, in volts a second, that turns the device's gate-referred noise into a shift of crossing c. The
    shifts of a period add to an output current of 2 I / T times their sum, which for a switch's own gate
    and equal crossings is the model's 4 I Vn / (S T); the PSD is (2 I / (T gm))^2 (sum of sqrt(N_c) / S_c)^2.
    """
    current = measure._scalar("current", current, positive=True)
    period = measure._scalar("period", period, positive=True)
    gm = measure._scalar("gm", gm, positive=True)
    densities = np.atleast_2d(np.asarray(crossing_densities, dtype=float))
    slopes = np.abs(measure._series("slopes", slopes))
    if densities.shape[0] != slopes.size:
        raise ValueError(f"{densities.shape[0]} crossing densities for {slopes.size} slopes")
    if np.any(densities < 0) or not np.all(np.isfinite(densities)):
        raise ValueError("crossing densities must be finite and not negative")
    if np.any(slopes == 0):
        raise ValueError("a crossing has no slope")
    return (2 * current / (period * gm)) ** 2 * np.sum(np.sqrt(densities) / slopes[:, None], axis=0) ** 2


def slope_at(t, v, when):
    """dv/dt at the given times, from the waveform's points on either side."""
    t, v = measure._waveform(t, v)
    index = np.clip(np.searchsorted(t, np.atleast_1d(when)), 1, t.size - 1)
    return (v[index] - v[index - 1]) / (t[index] - t[index - 1])


def frontend_factor(f_lna, if_noise, conversion_gain, source_gain, rs=50.0, t0=measure.T0):
    """Noise factor F = F_LNA + N_mix / (4 k T0 Rs |A|^2), N_mix = if_noise / (2 G^2): the IF output PSD referred
    to rf_out through the conversion gain G (one value, or one a frequency) and halved for the two sidebands
    (DSB), A the gain from the source's EMF to rf_out."""
    f_lna = measure._scalar("f_lna", f_lna)
    if f_lna < 1:
        raise ValueError(f"the LNA's noise factor {f_lna} is under 1")
    conversion_gain = np.asarray(conversion_gain, dtype=float)
    if not np.all(np.isfinite(conversion_gain)) or np.any(conversion_gain <= 0):
        raise ValueError("the conversion gain must be positive")
    source_gain = measure._scalar("source_gain", source_gain, positive=True)
    if_noise = np.asarray(if_noise, dtype=float)
    if np.any(if_noise < 0) or not np.all(np.isfinite(if_noise)):
        raise ValueError("if_noise must be finite and not negative")
    mixer = if_noise / (2 * conversion_gain ** 2)
    return f_lna + mixer / (4 * measure.BOLTZMANN * t0 * rs * source_gain ** 2)


def worst_nf_db(factors, frequency):
    """Largest noise figure over the IF points, and its frequency."""
    factors = measure._series("factors", factors)
    if np.any(factors < 1):
        raise ValueError("a noise factor is under 1")
    return measure.worst_max(10 * np.log10(factors), frequency)


def _phases(weights, densities):
    weights = measure._series("weights", weights)
    densities = np.asarray(densities, dtype=float)
    if densities.ndim != 2 or densities.shape[0] != weights.size:
        raise ValueError(f"densities must be phases by frequencies, {weights.size} phases")
    if np.any(densities < 0) or not np.all(np.isfinite(densities)):
        raise ValueError("densities must be finite and not negative")
    if np.any(weights < 0) or abs(weights.sum() - 1) > 1e-6:
        raise ValueError(f"the phases' weights sum to {weights.sum():.6g}, not 1")
    return weights, densities


def db(value):
    return 10 * math.log10(value)
