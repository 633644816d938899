import math
import pathlib
import re
import sys

import numpy as np
import pytest

from surly import model_bench, model_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_cards  # noqa: E402

FREQUENCY = np.linspace(2.3e9, 2.6e9, 31)
OMEGA = 2 * np.pi * FREQUENCY

# element values of a synthetic macro, in the units of models/lna.va
ELEMENTS = {
    "r_in": 35.0, "l_in": 4.9e-9, "c_in": 0.81e-12, "gm": 0.041, "t_gm": 52e-12,
    "g_reverse": 9e-5, "c_reverse": -11e-15,
    "g_core": 0.8e-3, "c_core": 0.25e-12,
    "g_tank": 1.9e-3, "c_tank": 1.08e-12,
    "g_low": 24e-3, "c_low": 0.55e-12,
    "r_couple": 29.0, "c_couple": 1.27e-12,
    "g_out": 1 / 4100.0, "c_out": 15e-15,
    "r_drain": 4.6, "l_drain": 3.0e-9,
}
OPERATING = {"iref_pin_v": 1.2, "vb_mix_v": 0.82}
SUPPLY = {"vdd": 1.8, "power_mw": 9.0, "sleep_ua": 0.004}

# the same macro with lp high: the input stage and the core's output move, the load does not
LOW_POWER_ELEMENTS = dict(ELEMENTS, r_in=45.0, l_in=5.3e-9, c_in=0.58e-12, gm=0.028, t_gm=36e-12,
                          g_reverse=3.1e-5, c_reverse=-5.8e-15, g_core=0.9e-3, c_core=0.22e-12)
LOW_POWER_OPERATING = {"iref_pin_v": 1.14, "vb_mix_v": 0.76}
LOW_POWER_SUPPLY = {"vdd": 1.8, "power_mw": 4.2, "sleep_ua": 0.0041}
FRONT_ELEMENTS = ("r_in", "l_in", "c_in", "gm", "t_gm", "g_reverse", "c_reverse", "g_core", "c_core")


def synthetic(elements):
    """Port currents that the model's blocks give with 1 V sources, as the decks write them."""
    e = elements
    series = e["r_in"] + 1j * OMEGA * e["l_in"]
    y11 = 1 / (series + 1 / (1j * OMEGA * e["c_in"]))
    allpass = (1 - 0.5j * OMEGA * e["t_gm"]) / (1 + 0.5j * OMEGA * e["t_gm"])
    y21 = e["gm"] * allpass * y11 / (1j * OMEGA * e["c_in"])
    reverse = e["g_reverse"] + 1j * OMEGA * e["c_reverse"]
    y12 = reverse / (1 + 1j * OMEGA * e["c_in"] * series)
    # the loop through the reverse transfer and gm, written out here apart from model_fit.reverse_loop
    gate = -reverse / (1j * OMEGA * e["c_in"] + 1 / series)
    y22 = e["g_core"] + 1j * OMEGA * e["c_core"] + e["gm"] * allpass * gate
    couple = -1 / (e["r_couple"] + 1 / (1j * OMEGA * e["c_couple"]))
    load11 = e["g_tank"] + 1j * OMEGA * e["c_tank"] - couple
    load22 = e["g_out"] + 1j * OMEGA * e["c_out"] - couple
    coil = 1 / (e["r_drain"] + 1j * OMEGA * e["l_drain"])
    # both runs drive the whole macro, so the drain sees the core and the load (rf_out shorted) in each
    drain = y22 + load11
    front = {"frequency": FREQUENCY, "i(vin1)": -y11, "i(vdrain1)": -y21, "i(vin2)": -y12, "i(vdrain2)": -drain}
    low_drain = drain + e["g_low"] + 1j * OMEGA * e["c_low"]
    load = {"frequency": FREQUENCY, "i(vdrain1)": -drain, "i(vout1)": -couple, "i(vdrain2)": -couple,
            "i(vout2)": -load22, "i(vdrain_low1)": -low_drain, "i(vout_low1)": -couple, "i(vdrain_low2)": -couple,
            "i(vout_low2)": -load22, "i(vcoil)": -coil}
    return front, load


def fitted(elements, settle_s=300e-9, nf_db=2.0, nf_low_db=3.5):
    front, load = synthetic(elements)
    return model_fit.fit(front, load, OPERATING, SUPPLY, settle_s, nf_db, nf_low_db)


def expected(elements):
    e = elements
    return {
        "r_in": e["r_in"], "l_in": e["l_in"], "c_in": e["c_in"], "gm": e["gm"], "t_gm": e["t_gm"],
        "g_reverse": e["g_reverse"], "c_reverse": e["c_reverse"],
        "g_drain": e["g_core"] + e["g_tank"], "c_drain": e["c_core"] + e["c_tank"],
        "l_drain": e["l_drain"], "r_drain": e["r_drain"],
        "g_low": e["g_low"], "c_low": e["c_low"],
        "c_couple": e["c_couple"], "r_couple": e["r_couple"],
        "c_out": e["c_out"], "r_bias": 1 / e["g_out"],
    }


def test_synthetic_network_recovered():
    params = fitted(ELEMENTS)
    for name, value in expected(ELEMENTS).items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=0), name
    assert params["v_bias"] == 0.82
    assert params["i_active"] == pytest.approx(5e-3, rel=1e-9, abs=0)
    assert params["i_sleep"] == pytest.approx(4e-9, rel=1e-9, abs=0)
    assert params["r_iref"] == pytest.approx(12e3, rel=1e-9, abs=0)


@pytest.mark.parametrize("run", ["front", "load"])
def test_drain_seen_without_the_other_block_fails(run):
    front, load = synthetic(ELEMENTS)
    e = ELEMENTS
    couple = -1 / (e["r_couple"] + 1 / (1j * OMEGA * e["c_couple"]))
    tank = e["g_tank"] + 1j * OMEGA * e["c_tank"] - couple
    if run == "front":
        front["i(vdrain2)"] = front["i(vdrain2)"] + tank
    else:
        load["i(vdrain1)"] = load["i(vdrain1)"] + tank
    with pytest.raises(model_fit.FitError, match="drain admittance differs"):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


@pytest.mark.parametrize("element", sorted(ELEMENTS))
def test_factor_of_two_in_any_element_is_caught(element):
    doubled = dict(ELEMENTS, **{element: 2 * ELEMENTS[element]})
    before = fitted(ELEMENTS)
    after = fitted(doubled)
    changed = {name for name in expected(ELEMENTS) if after[name] != pytest.approx(before[name], rel=0.05, abs=0)}
    assert changed, element
    for name in changed:
        assert after[name] == pytest.approx(expected(doubled)[name], rel=1e-6, abs=0), name


def test_series_rlc_known_answer():
    impedance = 50 + 1j * OMEGA * 6e-9 + 1 / (1j * OMEGA * 0.7e-12)
    r, l, c = model_fit.series_rlc(FREQUENCY, impedance)
    assert r == pytest.approx(50, rel=1e-9)
    assert l == pytest.approx(6e-9, rel=1e-9, abs=0)
    assert c == pytest.approx(0.7e-12, rel=1e-9, abs=0)


def test_capacitive_shunt_with_a_negative_sign_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.shunt_gc(FREQUENCY, 1e-3 - 1j * OMEGA * 1e-12)


def test_drain_noise_known_answer():
    # at the input's resonance Zin = r_in = 50 ohm, so the drain current per EMF volt is gm / (omega C 100 ohm)
    omega = 2 * math.pi * 2.44e9
    params = {"r_in": 50.0, "l_in": 5e-9, "c_in": 1 / (omega ** 2 * 5e-9), "gm": 0.04}
    per_emf = params["gm"] / (omega * params["c_in"] * 100)
    density = model_fit.drain_noise(10 * math.log10(2), params)
    assert density == pytest.approx(4 * model_fit.BOLTZMANN * 290 * 50 * per_emf ** 2, rel=1e-9, abs=0)
    assert model_fit.drain_noise(10 * math.log10(3), params) == pytest.approx(2 * density, rel=1e-9, abs=0)


def test_wake_tau_known_answer():
    # 0.5 dB is 94.4% of the final gain, which a first-order RC reaches after 2.884 tau
    assert model_fit.wake_tau(288.4e-9) == pytest.approx(100e-9, rel=1e-3, abs=0)


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-9])
def test_bad_wake_time_fails(bad):
    with pytest.raises(model_fit.FitError):
        model_fit.wake_tau(bad)


def test_nan_point_fails():
    front, load = synthetic(ELEMENTS)
    front["i(vdrain1)"] = front["i(vdrain1)"].copy()
    front["i(vdrain1)"][4] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def test_short_sweep_fails():
    front, load = synthetic(ELEMENTS)
    load = {name: values[:-1] for name, values in load.items()}
    with pytest.raises(model_fit.FitError):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def test_missing_operating_point_fails():
    front, load = synthetic(ELEMENTS)
    with pytest.raises(KeyError):
        model_fit.fit(front, load, {"iref_pin_v": 1.2}, SUPPLY, 300e-9, 2.0, 3.5)


def test_low_gain_noise_known_answer():
    # F - 1 three times the high-gain mode's gives three times its drain noise
    nf_db = 10 * math.log10(1.5)
    params = fitted(ELEMENTS, nf_db=nf_db, nf_low_db=10 * math.log10(2.5))
    assert params["noise_low"] == pytest.approx(3 * params["noise_drain"], rel=1e-9, abs=0)
    assert params["noise_drain"] == pytest.approx(model_fit.drain_noise(nf_db, params), rel=1e-9, abs=0)


@pytest.mark.parametrize("nf_db, nf_low_db", [(3.5, 2.0), (2.0, 2.0), (2.0, float("nan")), (float("nan"), 3.5)])
def test_swapped_equal_or_missing_noise_figures_fail(nf_db, nf_low_db):
    with pytest.raises(model_fit.FitError):
        fitted(ELEMENTS, nf_db=nf_db, nf_low_db=nf_low_db)


@pytest.mark.parametrize("vector", [name for name in model_fit.LOAD_VECTORS if "_low" in name])
def test_missing_low_gain_vector_fails(vector):
    front, load = synthetic(ELEMENTS)
    del load[vector]
    with pytest.raises(model_fit.FitError, match="has no"):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


@pytest.mark.parametrize("vector", [name for name in model_fit.LOAD_VECTORS if "_low" in name])
def test_nan_in_a_low_gain_vector_fails(vector):
    front, load = synthetic(ELEMENTS)
    load[vector] = load[vector].copy()
    load[vector][7] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def test_low_gain_run_with_the_switch_open_fails():
    front, load = synthetic(dict(ELEMENTS, g_low=0.0, c_low=0.0))
    with pytest.raises(model_fit.FitError):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def test_modes_swapped_fail():
    front, load = synthetic(ELEMENTS)
    for copy in ("1", "2"):
        for port in ("drain", "out"):
            high, low = f"i(v{port}{copy})", f"i(v{port}_low{copy})"
            load[high], load[low] = load[low], load[high]
    with pytest.raises(model_fit.FitError):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def test_low_gain_shunt_on_the_output_side_fails():
    # the same shunt at rf_out instead of the drain, which the model cannot hold
    front, load = synthetic(ELEMENTS)
    shunt = ELEMENTS["g_low"] + 1j * OMEGA * ELEMENTS["c_low"]
    load["i(vdrain_low1)"] = load["i(vdrain1)"]
    load["i(vout_low2)"] = load["i(vout2)"] - shunt
    with pytest.raises(model_fit.FitError, match="Y22"):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def test_low_gain_copies_not_reciprocal_fail():
    front, load = synthetic(ELEMENTS)
    load["i(vout_low1)"] = 1.01 * load["i(vout_low1)"]
    with pytest.raises(model_fit.FitError, match="low-gain"):
        model_fit.fit(front, load, OPERATING, SUPPLY, 300e-9, 2.0, 3.5)


def write_load(path, rows):
    header = "frequency " + " ".join(f"{name} {name}" for name in model_fit.LOAD_VECTORS[1:])
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def load_rows():
    columns = len(model_fit.LOAD_VECTORS) - 1
    return [f"{f:.6e} " + " ".join(f"{index}e-3 -{index}e-4" for index in range(1, columns + 1)) for f in FREQUENCY[:3]]


def test_load_file_read_in_both_modes(tmp_path):
    write_load(tmp_path / "load.txt", load_rows())
    data = model_fit.read_load(tmp_path / "load.txt")
    low = model_fit.LOAD_VECTORS.index("i(vdrain_low1)")
    assert data["i(vdrain_low1)"][0] == pytest.approx(low * (1e-3 - 1e-4j))
    assert data["i(vdrain1)"][0] == pytest.approx(1e-3 - 1e-4j)


def test_garbled_low_gain_column_fails(tmp_path):
    rows = load_rows()
    rows[2] = rows[2].replace(" 6e-3 ", " 6e-3e ", 1)
    write_load(tmp_path / "load.txt", rows)
    with pytest.raises(ValueError):
        model_fit.read_load(tmp_path / "load.txt")


def test_load_file_without_low_gain_columns_fails(tmp_path):
    header = "frequency " + " ".join(f"{name} {name}" for name in ["i(vdrain1)", "i(vout1)", "i(vdrain2)", "i(vout2)", "i(vcoil)"])
    rows = [f"{f:.6e} " + " ".join(["1e-3 2e-3"] * 5) for f in FREQUENCY[:3]]
    (tmp_path / "load.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        model_fit.read_load(tmp_path / "load.txt")


def write_front(path, rows):
    header = "frequency " + " ".join(f"{name} {name}" for name in model_fit.FRONT_VECTORS[1:])
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_front_file_read(tmp_path):
    rows = [f"{f:.6e} " + " ".join(["1e-3 2e-3"] * 4) for f in FREQUENCY[:3]]
    write_front(tmp_path / "front.txt", rows)
    data = model_fit.read_front(tmp_path / "front.txt")
    assert data["i(vin1)"][0] == pytest.approx(1e-3 + 2e-3j)


def test_garbled_front_file_fails(tmp_path):
    rows = [f"{f:.6e} " + " ".join(["1e-3 2e-3"] * 4) for f in FREQUENCY[:3]]
    rows[1] = rows[1].replace("2e-3", "2e-3x", 1)
    write_front(tmp_path / "front.txt", rows)
    with pytest.raises(ValueError):
        model_fit.read_front(tmp_path / "front.txt")


def test_missing_front_file_fails(tmp_path):
    with pytest.raises((ValueError, OSError)):
        model_fit.read_front(tmp_path / "front.txt")


def test_model_card_lists_every_parameter():
    card = model_fit.model_card(fitted(ELEMENTS))
    for name in expected(ELEMENTS):
        assert f"+ {name}=" in card
    assert ".subckt lna rf_in rf_out en gain_lo lp iref vdd vss" in card
    assert "Nlna rf_in rf_out en gain_lo lp iref vdd vss surly_lna_fit" in card


def test_wrapper_ports_of_a_card():
    assert model_fit.wrapper_ports(model_fit.model_card(fitted(ELEMENTS))) == model_fit.LNA_PORTS
    assert model_fit.wrapper_ports(".subckt lna rf_in rf_out en iref vdd vss\n") == "rf_in rf_out en iref vdd vss"
    assert model_fit.wrapper_ports(".model m surly_lna\n") is None


def signoff_cards(runs, card):
    for corner in model_cards.CORNERS:
        folder = runs / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model.spice").write_text(f"* generated by surly/model_bench.py at {corner}\n" + card)


def test_model_cards_copied_from_a_signoff_run(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    assert model_cards.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "fitted")]) == 0
    text = (tmp_path / "fitted" / "ss_hot.spice").read_text()
    assert text.startswith("* generated by scripts/model_cards.py from the model bench of the last signoff run at ss_hot")
    assert "surly/model_bench.py" not in text
    assert "+ g_low=" in text and "+ noise_low=" in text
    assert sorted(path.name for path in (tmp_path / "fitted").iterdir()) == sorted(f"{c}.spice" for c in model_cards.CORNERS)


def test_model_cards_refuse_a_card_without_gain_lo(tmp_path):
    card = model_fit.model_card(fitted(ELEMENTS)).replace(" gain_lo", "")
    signoff_cards(tmp_path / "spec", card)
    assert model_cards.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "fitted")]) == 1
    assert not (tmp_path / "fitted").exists()


def test_model_cards_need_every_corner(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    (tmp_path / "spec" / "model" / "ff_cold" / "model.spice").unlink()
    assert model_cards.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "fitted")]) == 1
    assert not (tmp_path / "fitted").exists()


def test_top_netlist_leaves_out_the_drawn_macro():
    text = model_bench.top_netlist(ROOT)
    for cell in ("lna_core", "lna_load", "lna_macro"):
        assert not [line for line in text.splitlines() if line.startswith(".include") and cell in line], cell
    assert ".subckt lna_macro" not in text
    assert "coils.spice" in text
    assert ".subckt lna_front rf_in drain rf_out iref en gain_lo lp vdd vss" in text
    front = text.split(".subckt lna_front")[1].split(".ends")[0]
    assert [line.split()[0] for line in front.strip().splitlines()[1:]] == ["Xlg", "Rgate", "Lwire_g", "Xmacro", "Lwire_src", "Xls"]
    coil = text.split(".subckt lna_drain_coil")[1].split(".ends")[0]
    assert [line.split()[0] for line in coil.strip().splitlines()[1:]] == ["Lwire_drain", "Xld"]


def test_deck_puts_includes_after_the_title(tmp_path):
    bench = "TITLE\n.include $ROOT/cells/lna.spice\n.include $ROOT/benches/enabled.spice\nR1 a 0 1\n.end\n"
    text = model_bench.deck(bench, ["h.spice", "n.spice"], root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["TITLE", ".include h.spice", ".include n.spice"]
    assert "cells/lna.spice" not in text
    assert f".include {tmp_path}/benches/enabled.spice" in lines


def test_deck_sets_parameters_after_the_defaults(tmp_path):
    bench = "TITLE\n.include $ROOT/benches/enabled.spice\n.param gain_lo=0\n.control\nop\n.endc\n.end\n"
    lines = model_bench.deck(bench, ["h.spice"], root=tmp_path, params={"gain_lo": 1}).splitlines()
    assert lines[-2:] == [".param gain_lo=1", ".end"]
    assert lines.index(".param gain_lo=0") < lines.index(".param gain_lo=1")


def test_deck_without_an_end_line_fails(tmp_path):
    with pytest.raises(ValueError):
        model_bench.deck("TITLE\nR1 a 0 1\n", ["h.spice"], root=tmp_path, params={"gain_lo": 1})


def curves(gain, nf=(2.0, 2.1, 2.2)):
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    return {"frequency": frequency, "gain_db": np.array(gain), "s11_db": np.array([-14.0, -14.5, -15.0]),
            "nf_db": np.array(nf)}


@pytest.mark.parametrize("model_gain, worst", [([24.3, 24.0, 23.8], 0.3), ([23.5, 24.0, 24.5], 0.5)])
def test_gain_error_is_the_largest_difference_either_sign(model_gain, worst):
    transistors = {"band": curves([24.0, 24.0, 24.0]), "band_low": curves([9.0, 9.0, 9.0]),
                   "sleep_ua": 0.004, "settle_ns": 300.0}
    model = {"band": curves(model_gain), "band_low": curves([9.0, 9.0, 9.0]), "sleep_ua": 0.004, "settle_ns": 296.0}
    figures = model_bench.compare(transistors, model)
    assert figures["gain_error_db"] == pytest.approx(worst)
    assert figures["gain_error_lo_db"] == 0.0
    assert figures["settle_error_ns"] == pytest.approx(4.0)
    assert figures["nf_error_db"] == 0.0


@pytest.mark.parametrize("model_gain, worst", [([9.2, 9.0, 8.9], 0.2), ([8.6, 9.0, 9.1], 0.4)])
def test_low_gain_errors_come_from_the_low_gain_runs(model_gain, worst):
    transistors = {"band": curves([24.0, 24.0, 24.0]), "band_low": curves([9.0, 9.0, 9.0], nf=(3.4, 3.6, 3.9)),
                   "sleep_ua": 0.004, "settle_ns": 300.0}
    model = {"band": curves([24.0, 24.0, 24.0]), "band_low": curves(model_gain, nf=(3.4, 3.7, 3.9)),
             "sleep_ua": 0.004, "settle_ns": 300.0}
    figures = model_bench.compare(transistors, model)
    assert figures["gain_error_lo_db"] == pytest.approx(worst)
    assert figures["gain_error_db"] == 0.0
    assert figures["nf_transistors_lo_db"] == 3.6
    assert figures["nf_model_lo_db"] == 3.7
    assert figures["nf_error_lo_db"] == pytest.approx(0.1)
    assert figures["nf_error_db"] == 0.0


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 2


def low_power_card(elements=LOW_POWER_ELEMENTS):
    front, load = synthetic(elements)
    params = model_fit.fit(front, load, LOW_POWER_OPERATING, LOW_POWER_SUPPLY, 310e-9, 2.3, 3.8)
    return model_fit.card_names(params, 1)


def test_synthetic_low_power_network_recovered():
    card = low_power_card()
    for name, value in expected(LOW_POWER_ELEMENTS).items():
        key = name + "_lp" if name in model_fit.LOW_POWER_SET else name
        assert card[key] == pytest.approx(value, rel=1e-6, abs=0), key
    assert card["v_bias_lp"] == 0.76
    assert card["i_active_lp"] == pytest.approx(4.2e-3 / 1.8, rel=1e-9, abs=0)
    assert card["i_sleep_lp"] == pytest.approx(4.1e-9, rel=1e-9, abs=0)
    assert card["r_iref_lp"] == pytest.approx(11.4e3, rel=1e-9, abs=0)
    assert card["tau_wake_lp"] == pytest.approx(model_fit.wake_tau(310e-9), rel=1e-9, abs=0)
    assert not set(model_fit.LOW_POWER_SET) & set(card)


def test_low_power_set_holds_what_lp_changes():
    # fitted with lp low and with lp high, the parameters outside the set come out the same
    low = fitted(ELEMENTS)
    high = model_fit.fit(*synthetic(LOW_POWER_ELEMENTS), LOW_POWER_OPERATING, LOW_POWER_SUPPLY, 310e-9, 2.3, 3.8)
    for name in low:
        if name in model_fit.LOW_POWER_SET:
            assert high[name] != pytest.approx(low[name], rel=1e-3, abs=0), name
        else:
            assert high[name] == pytest.approx(low[name], rel=1e-9, abs=0), name


@pytest.mark.parametrize("element", FRONT_ELEMENTS)
def test_factor_of_two_in_a_low_power_element_is_caught(element):
    doubled = dict(LOW_POWER_ELEMENTS, **{element: 2 * LOW_POWER_ELEMENTS[element]})
    before, after = low_power_card(), low_power_card(doubled)
    changed = {name for name in before if after[name] != pytest.approx(before[name], rel=0.05, abs=0)}
    assert changed, element
    assert all(name.endswith("_lp") for name in changed), changed
    for name in changed & {name + "_lp" for name in expected(doubled)}:
        assert after[name] == pytest.approx(expected(doubled)[name[:-3]], rel=1e-6, abs=0), name


def test_card_names_by_lp_state():
    params = fitted(ELEMENTS)
    assert model_fit.card_names(params, 0) == params
    high = model_fit.card_names(params, 1)
    assert sorted(name for name in high if name.endswith("_lp")) == sorted(f"{name}_lp" for name in model_fit.LOW_POWER_SET)
    assert high["gm_lp"] == params["gm"] and high["g_low"] == params["g_low"]


@pytest.mark.parametrize("lp", [2, -1, 0.5, "1"])
def test_card_names_refuse_another_lp(lp):
    with pytest.raises(model_fit.FitError):
        model_fit.card_names(fitted(ELEMENTS), lp)


def test_low_power_set_matches_the_model_source():
    # every _lp parameter of models/lna.va defaults to its lp-low partner, and the fit names the same set
    source = (ROOT / "models" / "lna.va").read_text()
    pairs = re.findall(r"parameter real (\w+)_lp = (\w+)\b", source)
    assert pairs and all(name == default for name, default in pairs)
    assert sorted(name for name, _ in pairs) == sorted(model_fit.LOW_POWER_SET)


def test_card_parameters_read_back():
    params = fitted(ELEMENTS)
    read = model_fit.card_parameters(model_fit.model_card(params))
    assert list(read) == list(params)
    for name, value in params.items():
        assert read[name] == pytest.approx(value, rel=1e-7, abs=0), name


@pytest.mark.parametrize("line", ["+ gm=0.04x", "+ gm=", "+ gm", "+ =0.04", "+ gm=nan"])
def test_garbled_card_parameter_fails(line):
    card = model_fit.model_card(fitted(ELEMENTS)).replace(f"+ gm={fitted(ELEMENTS)['gm']:.8g}", line)
    with pytest.raises(model_fit.FitError):
        model_fit.card_parameters(card)


def test_card_without_parameters_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.card_parameters(".subckt lna a b\n.ends lna\n")


@pytest.mark.parametrize("environ, lp", [({}, 0), ({"SIGNOFF_LP": "0"}, 0), ({"SIGNOFF_LP": "1"}, 1),
                                         ({"SIGNOFF_LP": "1.0"}, 1), ({"SIGNOFF_LP": " 0.0 "}, 0)])
def test_lp_from_signoff(environ, lp):
    assert model_bench.low_power_state(environ) == lp


@pytest.mark.parametrize("text", ["", "high", "2", "0.5", "nan", "1 0"])
def test_garbled_lp_fails(text):
    with pytest.raises(ValueError):
        model_bench.low_power_state({"SIGNOFF_LP": text})


def test_bench_with_a_garbled_lp_fails_before_it_simulates(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_LP", "yes")):
        monkeypatch.setenv(name, value)
    assert model_bench.main() == 1
    assert list(tmp_path.iterdir()) == []


def test_runs_pass_lp_to_every_deck(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model_bench, "run_bench",
                        lambda folder, name, includes, params=None, run=None: calls.append((run or name, params)))
    model_bench.transistor_runs(tmp_path, "h", "n", "t", 1)
    model_bench.model_runs(tmp_path, "h", "c", 1)
    assert len(calls) == 10
    assert all(params["lp"] == 1 for _, params in calls)
    assert sorted(run for run, params in calls if params.get("gain_lo") == 1) == ["band_low", "band_low"]


def signoff_lp_card(runs, corner, card, folder_name=None):
    folder = runs / "model" / (folder_name or f"{corner}_lp_1")
    folder.mkdir(parents=True)
    (folder / "model.spice").write_text(model_bench.CARD_HEADERS[1] + card)


def make_cards(tmp_path):
    return model_cards.main(["--runs", str(tmp_path / "spec"), "--out", str(tmp_path / "fitted")])


def test_model_cards_take_the_low_power_set_from_the_lp_runs(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    high = low_power_card()
    signoff_lp_card(tmp_path / "spec", "tt", model_fit.model_card(high))
    # signoff names a run by its at-value as given, 1 in a configuration and 1.0 on the command line
    signoff_lp_card(tmp_path / "spec", "ss_hot", model_fit.model_card(high), "ss_hot_lp_1.0")
    signoff_lp_card(tmp_path / "spec", "ff_hot", model_fit.model_card(high), "ff_hot_lp_0")
    assert make_cards(tmp_path) == 0

    low = fitted(ELEMENTS)
    for corner in model_cards.CORNERS:
        text = (tmp_path / "fitted" / f"{corner}.spice").read_text()
        read = model_fit.card_parameters(text)
        assert model_fit.wrapper_ports(text) == model_fit.LNA_PORTS
        for name, value in low.items():
            assert read[name] == pytest.approx(value, rel=1e-7, abs=0), (corner, name)
        if corner in ("tt", "ss_hot"):
            assert "fitted by the run with lp high" in text
            for name in model_fit.LOW_POWER_SET:
                assert read[name + "_lp"] == pytest.approx(high[name + "_lp"], rel=1e-7, abs=0), (corner, name)
                assert read[name + "_lp"] != pytest.approx(read[name], rel=1e-3, abs=0), (corner, name)
        else:
            assert f"no run with lp high at {corner}" in text
            assert not [name for name in read if name.endswith("_lp")], corner


def test_model_cards_refuse_an_lp_run_with_another_load(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    signoff_lp_card(tmp_path / "spec", "tt", model_fit.model_card(low_power_card(dict(LOW_POWER_ELEMENTS, r_couple=30.0))))
    assert make_cards(tmp_path) == 1
    assert not (tmp_path / "fitted").exists()


@pytest.mark.parametrize("scale, status", [(1.001, 0), (0.999, 0), (1.01, 1), (0.99, 1)])
def test_model_cards_take_an_lp_run_within_the_agreement(tmp_path, scale, status):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    shifted = dict(LOW_POWER_ELEMENTS, c_couple=scale * LOW_POWER_ELEMENTS["c_couple"])
    signoff_lp_card(tmp_path / "spec", "tt", model_fit.model_card(low_power_card(shifted)))
    assert make_cards(tmp_path) == status


def test_model_cards_refuse_an_lp_run_with_lp_low(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    signoff_lp_card(tmp_path / "spec", "ss_hot", model_fit.model_card(fitted(ELEMENTS)))
    assert make_cards(tmp_path) == 1
    assert not (tmp_path / "fitted").exists()


def test_model_cards_refuse_an_lp_run_without_a_card(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    (tmp_path / "spec" / "model" / "tt_lp_1").mkdir()
    assert make_cards(tmp_path) == 1


def test_model_cards_refuse_two_lp_runs_at_a_corner(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    signoff_lp_card(tmp_path / "spec", "tt", model_fit.model_card(low_power_card()))
    signoff_lp_card(tmp_path / "spec", "tt", model_fit.model_card(low_power_card()), "tt_lp_1.0")
    assert make_cards(tmp_path) == 1


def test_model_cards_refuse_a_garbled_lp_card(tmp_path):
    signoff_cards(tmp_path / "spec", model_fit.model_card(fitted(ELEMENTS)))
    card = model_fit.model_card(low_power_card())
    signoff_lp_card(tmp_path / "spec", "tt", card.replace("+ gm_lp=", "+ gm_lp=x", 1))
    assert make_cards(tmp_path) == 1
