"""Series inductance of the macro's drawn routes, which Magic's extraction leaves out."""

import math

MU0_OVER_2PI = 2e-7  # H/m

# drawn thickness of sky130's metals, um
THICKNESS_UM = {"m1": 0.36, "m2": 0.36, "m3": 0.845, "m4": 0.845, "m5": 1.26}


def strip_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance of a straight strip of rectangular section, in H.

    Grover's formula for a bar whose length is large against its width and thickness:
    L = mu0 l / (2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l].
    """
    for name, value in (("length", length_um), ("width", width_um), ("thickness", thickness_um)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    if length_um < width_um + thickness_um:
        raise ValueError(f"a strip {length_um} um long and {width_um} um wide is no strip: the formula needs l > w + t")
    length = length_um * 1e-6
    section = (width_um + thickness_um) * 1e-6
    return MU0_OVER_2PI * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


def route_inductance(segments):
    """Sum of the partial inductances of a route's straight segments, each (layer, length_um, width_um), in H.

    Mutual inductance between segments at right angles is zero, and the routes here have no parallel
    runs of their own, so the segments add."""
    if not segments:
        raise ValueError("a route needs at least one segment")
    total = 0.0
    for layer, length_um, width_um in segments:
        if layer not in THICKNESS_UM:
            raise ValueError(f"unknown metal {layer!r}")
        total += strip_inductance(length_um, width_um, THICKNESS_UM[layer])
    return total
