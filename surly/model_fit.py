"""Parameters of models/lna.va from block Y-parameters in both gain modes, supply figures and the wake-up time."""

import math

import numpy as np

from surly.spice_data import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
NOISE_HZ = 2.44e9
# gain within 0.5 dB when the RC state reaches 10^(-0.5/20) of its final value
SETTLE_FRACTION = 10 ** (-0.5 / 20)
# the model's reference pin in power-down: the clamp on vcas, not fitted
CLAMP_SIEMENS = 1e-3
# the low-gain mode may change the load's output side by this share of it (coupling in an extraction), no more
OUTPUT_SHARE = 1e-2

LNA_PORTS = "rf_in rf_out en gain_lo lp iref vdd vss"
# the parameters that lp high changes, named with the suffix _lp in a card fitted with lp high
LOW_POWER_SET = ("r_in", "l_in", "c_in", "gm", "t_gm", "g_reverse", "c_reverse", "g_drain", "c_drain", "v_bias",
                 "noise_drain", "noise_low", "i_active", "i_sleep", "r_iref", "tau_wake")
LOW_POWER_SUFFIX = "_lp"
FRONT_VECTORS = ["frequency", "i(vin1)", "i(vdrain1)", "i(vin2)", "i(vdrain2)"]
LOAD_VECTORS = ["frequency", "i(vdrain1)", "i(vout1)", "i(vdrain2)", "i(vout2)",
                "i(vdrain_low1)", "i(vout_low1)", "i(vdrain_low2)", "i(vout_low2)", "i(vcoil)"]


class FitError(ValueError):
    pass


def _omega(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("the fit needs at least three increasing positive frequencies")
    return 2 * np.pi * frequency


def _complex(name, values, size):
    values = np.asarray(values, dtype=complex)
    if values.shape != (size,):
        raise FitError(f"{name} has {values.size} points, the sweep {size}")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds a NaN or infinite point")
    return values


def _positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"fitted {name} is {value:.4g}, not a positive value")
    return float(value)


def series_rlc(frequency, impedance):
    """R, L and C of a series RLC from its impedance: mean real part, least squares on the reactance."""
    omega = _omega(frequency)
    z = _complex("impedance", impedance, omega.size)
    # reactance in omega / omega_mid and its inverse, so both columns are near 1
    omega_mid = np.sqrt(omega[0] * omega[-1])
    basis = np.column_stack([omega / omega_mid, -omega_mid / omega])
    (x_inductor, x_capacitor), *_ = np.linalg.lstsq(basis, z.imag, rcond=None)
    return (_positive("series R", z.real.mean()), _positive("series L", x_inductor / omega_mid),
            1 / (omega_mid * _positive("series 1/(omega C)", x_capacitor)))


def series_rl(frequency, impedance):
    omega = _omega(frequency)
    z = _complex("impedance", impedance, omega.size)
    return _positive("series R", z.real.mean()), _positive("series L", np.dot(omega, z.imag) / np.dot(omega, omega))


def series_rc(frequency, impedance):
    omega = _omega(frequency)
    z = _complex("impedance", impedance, omega.size)
    elastance = -np.dot(z.imag, 1 / omega) / np.dot(1 / omega, 1 / omega)
    return _positive("series R", z.real.mean()), 1 / _positive("series 1/C", elastance)


def shunt_gc(frequency, admittance, negative_ok=False):
    """G and C of a shunt admittance; G may be negative only where negative_ok says so."""
    omega = _omega(frequency)
    y = _complex("admittance", admittance, omega.size)
    conductance = float(y.real.mean())
    if negative_ok:
        return conductance, _positive("shunt C", np.dot(omega, y.imag) / np.dot(omega, omega))
    if conductance < -1e-9 * np.abs(y).max():
        raise FitError(f"fitted shunt G is {conductance:.4g} S, negative")
    return max(conductance, 0.0), _positive("shunt C", np.dot(omega, y.imag) / np.dot(omega, omega))


def input_impedance(params, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return params["r_in"] + 1j * omega * params["l_in"] + 1 / (1j * omega * params["c_in"])


def transconductance(frequency, y11, y21, r_in, l_in, c_in):
    """gm from the voltage across c_in, fitted to |Y21| through the fitted input network."""
    omega = _omega(frequency)
    y21 = _complex("Y21", y21, omega.size)
    _complex("Y11", y11, omega.size)
    model_zin = r_in + 1j * omega * l_in + 1 / (1j * omega * c_in)
    per_gm = 1 / np.abs(1j * omega * c_in * model_zin)
    return _positive("gm", np.dot(np.abs(y21), per_gm) / np.dot(per_gm, per_gm))


def allpass_delay(frequency, y11, y21, c_in):
    """Delay of the all-pass (1 - s T/2) / (1 + s T/2) that gives the phase of Y21 against the voltage across c_in."""
    omega = _omega(frequency)
    ratio = _complex("Y21", y21, omega.size) * 1j * omega * c_in / _complex("Y11", y11, omega.size)
    phase = np.angle(ratio)
    if np.any(phase > 1e-6) or np.any(phase < -np.pi * 0.95):
        raise FitError("the transconductance's phase is outside what one all-pass gives")
    return max(float(np.mean(2 * np.tan(-phase / 2) / omega)), 0.0)


def reverse(frequency, y12, r_in, l_in, c_in):
    """G and C of the drain-to-gate transfer, from Y12 through the fitted input network; either may be negative."""
    omega = _omega(frequency)
    y12 = _complex("Y12", y12, omega.size)
    # current into rf_in per amp injected at the gate node, with rf_in shorted
    share = 1 / (1 + 1j * omega * c_in * (r_in + 1j * omega * l_in))
    basis = np.column_stack([share, 1j * omega * share])
    scale = np.abs(basis).max(axis=0)
    stacked = np.vstack([(basis / scale).real, (basis / scale).imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([y12.real, y12.imag]), rcond=None)
    conductance, capacitance = solution / scale
    return float(conductance), float(capacitance)


def reverse_loop(frequency, params):
    """Drain admittance that the model's own loop adds (drain to gate through the reverse transfer, back through
    gm), which a measured Y22 already holds and the model's drain shunt must leave out."""
    omega = _omega(frequency)
    series = params["r_in"] + 1j * omega * params["l_in"]
    gate = 1 / (1j * omega * params["c_in"] + 1 / series)
    allpass = (1 - 0.5j * omega * params["t_gm"]) / (1 + 0.5j * omega * params["t_gm"])
    return -params["gm"] * allpass * (params["g_reverse"] + 1j * omega * params["c_reverse"]) * gate


def two_port(i_port1_drive1, i_port2_drive1, i_port1_drive2, i_port2_drive2):
    """Y11, Y21, Y12, Y22 from the currents of 1 V port sources; a source's current flows out of the port."""
    return -np.asarray(i_port1_drive1), -np.asarray(i_port2_drive1), -np.asarray(i_port1_drive2), -np.asarray(i_port2_drive2)


def load_two_port(load, suffix, size, mode):
    """Y11, Y21, Y12, Y22 from drain to rf_out in one gain mode, from its copies with sources vdrain{suffix}1, vout{suffix}1
    and vdrain{suffix}2, vout{suffix}2, checked reciprocal."""
    currents = [load[f"i(v{port}{suffix}{copy})"] for copy in (1, 2) for port in ("drain", "out")]
    names = [f"the load's {mode} Y{pair}" for pair in ("11", "21", "12", "22")]
    y11, y21, y12, y22 = (_complex(name, values, size) for name, values in zip(names, two_port(*currents)))
    if np.max(np.abs(y12 - y21)) > 1e-3 * np.max(np.abs(y12)):
        raise FitError(f"the load's {mode} Y12 and Y21 differ: it is not a passive reciprocal network")
    return y11, y21, y12, y22


def drain_noise(nf_db, params, frequency=NOISE_HZ, source_ohms=SOURCE_OHMS):
    """Drain noise current density that gives the model nf_db from a source of source_ohms at frequency."""
    if not math.isfinite(nf_db) or nf_db <= 0:
        raise FitError(f"the transistors' NF is {nf_db}, not a positive figure")
    omega = 2 * np.pi * frequency
    zin = complex(input_impedance(params, frequency))
    drain_per_emf = params["gm"] / abs(1j * omega * params["c_in"] * (source_ohms + zin))
    return (10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * T0 * source_ohms * drain_per_emf ** 2


def wake_tau(settle_s):
    if not math.isfinite(settle_s) or settle_s <= 0:
        raise FitError(f"the transistors' wake-up time is {settle_s}, not a positive figure")
    return settle_s / math.log(1 / (1 - SETTLE_FRACTION))


def fit(front, load, operating, supply, settle_s, nf_db, nf_low_db):
    """Every parameter of models/lna.va.

    front and load map the vector names of FRONT_VECTORS and LOAD_VECTORS to arrays. operating holds the
    front run's iref_pin_v and vb_mix_v, supply the supply bench's vdd, power_mw and sleep_ua. nf_db and
    nf_low_db are the transistors' NF at NOISE_HZ in the high-gain and the low-gain mode.
    """
    for name, data, vectors in (("front", front, FRONT_VECTORS), ("load", load, LOAD_VECTORS)):
        missing = [vector for vector in vectors if vector not in data]
        if missing:
            raise FitError(f"the {name} run has no {', '.join(missing)}")
    frequency = np.asarray(front["frequency"]).real
    load_frequency = np.asarray(load["frequency"]).real
    if load_frequency.shape != frequency.shape or np.any(np.abs(load_frequency - frequency) > 1.0):
        raise FitError("the front and load sweeps are on different frequencies")

    y11, y21, y12, y22 = two_port(front["i(vin1)"], front["i(vdrain1)"], front["i(vin2)"], front["i(vdrain2)"])
    r_in, l_in, c_in = series_rlc(frequency, 1 / _complex("Y11", y11, frequency.size))
    gm = transconductance(frequency, y11, y21, r_in, l_in, c_in)
    t_gm = allpass_delay(frequency, y11, y21, c_in)
    g_reverse, c_reverse = reverse(frequency, y12, r_in, l_in, c_in)
    front_params = {"r_in": r_in, "l_in": l_in, "c_in": c_in, "gm": gm, "t_gm": t_gm,
                    "g_reverse": g_reverse, "c_reverse": c_reverse}
    l11, l21, l12, l22 = load_two_port(load, "", frequency.size, "high-gain")
    # Both runs are on the whole macro, so the drain sees the core and the load in each: the front run's Y22 and
    # the load run's Y11 are one admittance, measured twice.
    y22 = _complex("Y22", y22, frequency.size)
    if np.max(np.abs(l11 - y22)) > OUTPUT_SHARE * np.max(np.abs(y22)):
        raise FitError("the load run's drain admittance differs from the front run's: one of them misses the core or the load")
    r_couple, c_couple = series_rc(frequency, -1 / l12)
    # the drain shunt is what is left of Y22 after the model's own loop and the coupling into the shorted rf_out
    g_drain, c_drain = shunt_gc(frequency, y22 - reverse_loop(frequency, front_params) + l12)
    g_out, c_out = shunt_gc(frequency, l22 + l12)

    # the low-gain mode adds a shunt at the drain and leaves the coupling and rf_out as they are
    low11, _, low12, low22 = load_two_port(load, "_low", frequency.size, "low-gain")
    for name, low, high in (("Y12", low12, l12), ("Y22", low22, l22)):
        if np.max(np.abs(low - high)) > OUTPUT_SHARE * np.max(np.abs(high)):
            raise FitError(f"the low-gain mode changes the load's {name}, which the model holds the same in both modes")
    g_low, c_low = shunt_gc(frequency, (low11 + low12) - (l11 + l12))
    r_drain, l_drain = series_rl(frequency, 1 / -_complex("coil current", load["i(vcoil)"], frequency.size))

    vdd = _positive("vdd", supply["vdd"])
    params = {
        **front_params,
        "g_drain": _positive("drain G", g_drain), "c_drain": c_drain,
        "l_drain": l_drain, "r_drain": r_drain,
        "g_low": _positive("low-gain shunt G", g_low), "c_low": c_low,
        "c_couple": c_couple, "r_couple": r_couple,
        "c_out": c_out, "r_bias": 1 / _positive("rf_out shunt G", g_out),
        "v_bias": _positive("vb_mix", operating["vb_mix_v"]),
        "i_active": _positive("active current", supply["power_mw"] * 1e-3 / vdd),
        "i_sleep": _positive("sleep current", supply["sleep_ua"] * 1e-6),
        "r_iref": _positive("iref pin", operating["iref_pin_v"]) / 100e-6,
        "g_clamp": CLAMP_SIEMENS,
        "tau_wake": wake_tau(settle_s),
    }
    params["noise_drain"] = drain_noise(nf_db, params)
    params["noise_low"] = drain_noise(nf_low_db, params)
    if params["noise_low"] <= params["noise_drain"]:
        raise FitError(f"the low-gain NF ({nf_low_db} dB) is not above the high-gain NF ({nf_db} dB)")
    return params


def card_names(params, lp):
    """The fitted parameters under the names that the card gives them for the lp state they were fitted in."""
    if lp not in (0, 1):
        raise FitError(f"lp is {lp!r}, not 0 or 1")
    if not lp:
        return dict(params)
    return {name + LOW_POWER_SUFFIX if name in LOW_POWER_SET else name: value for name, value in params.items()}


def read_front(path):
    return read_wrdata(path, FRONT_VECTORS)


def read_load(path):
    return read_wrdata(path, LOAD_VECTORS)


def wrapper_ports(card_text):
    """Ports of the lna subcircuit in a model card, or None when it has none."""
    for line in card_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lna"]:
            return " ".join(words[2:])
    return None


def card_parameters(card_text):
    """The name=value lines of a card's .model, in order; a value that is not one finite number fails."""
    params, inside = {}, False
    for line in card_text.splitlines():
        words = line.split()
        if words[:1] == [".model"]:
            inside = True
        elif inside and words[:1] == ["+"]:
            for word in words[1:]:
                name, equals, text = word.partition("=")
                try:
                    value = float(text)
                except ValueError:
                    value = math.nan
                if not equals or not name or not math.isfinite(value):
                    raise FitError(f"the card's parameter line '{line}' is not name=number")
                params[name] = value
        elif inside:
            inside = False
    if not params:
        raise FitError("the card has no .model with parameters")
    return params


def model_card(params, name="surly_lna_fit"):
    """The .model card and the lna subcircuit that wraps it, so benches run the model in the macro's place."""
    lines = [f".model {name} surly_lna"]
    lines += [f"+ {key}={value:.8g}" for key, value in params.items()]
    lines += [f".subckt lna {LNA_PORTS}", f"Nlna {LNA_PORTS} {name}", ".ends lna"]
    return "\n".join(lines) + "\n"
