import math

import pytest

from surly import wiring


def test_grover_known_answer():
    # 1 mm of 10 um by 1 um: 0.2 nH/mm times (ln(2000 / 11) + 0.5 + 0.2235 * 0.011)
    assert wiring.strip_inductance(1000, 10, 1) == pytest.approx(1.1411e-9, rel=1e-4)


def test_longer_and_narrower_strips_have_more_inductance():
    base = wiring.strip_inductance(100, 5, 0.845)
    assert wiring.strip_inductance(200, 5, 0.845) > 2 * base
    assert wiring.strip_inductance(100, 2, 0.845) > base
    assert wiring.strip_inductance(100, 10, 0.845) < base


def test_route_adds_segments_with_each_metal_thickness():
    segments = [("m4", 40, 6), ("m2", 10, 2)]
    expected = wiring.strip_inductance(40, 6, 0.845) + wiring.strip_inductance(10, 2, 0.36)
    assert wiring.route_inductance(segments) == pytest.approx(expected, rel=1e-12)
    assert wiring.route_inductance(list(reversed(segments))) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("args", [(0, 5, 1), (-10, 5, 1), (100, 0, 1), (100, 5, math.nan), (3, 5, 1), ("10", 5, 1)])
def test_bad_strips_fail(args):
    with pytest.raises(ValueError):
        wiring.strip_inductance(*args)


def test_bad_routes_fail():
    with pytest.raises(ValueError):
        wiring.route_inductance([])
    with pytest.raises(ValueError):
        wiring.route_inductance([("m9", 10, 1)])


def test_route_elements_in_the_netlist_match_their_estimates():
    import importlib.util
    import pathlib

    path = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "wiring_inductance.py"
    spec = importlib.util.spec_from_file_location("wiring_inductance", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    text = (path.parents[1] / "cells" / "lna.spice").read_text()
    elements = script.drawn_elements(text)
    estimates = script.estimates()
    assert set(elements) == set(estimates)
    for name, value in estimates.items():
        assert elements[name] == pytest.approx(value * 1e12, abs=0.05)


def test_netlist_reader_takes_only_route_inductors():
    import importlib.util
    import pathlib

    path = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "wiring_inductance.py"
    spec = importlib.util.spec_from_file_location("wiring_inductance", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    text = "Lwire_a x y 12.5p\nLcoil x y 3000p\nRwire x y 2\nLwire_b y z 0.8p $ note\n"
    assert script.drawn_elements(text) == {"Lwire_a": 12.5, "Lwire_b": 0.8}
