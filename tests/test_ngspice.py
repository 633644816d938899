"""surly/ngspice.py against real ngspice runs of small decks, and printed_values on hand-made logs."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from surly import ngspice  # noqa: E402
from surly.ngspice import SimulationError  # noqa: E402


def deck(*elements, prints="v(mid) i(v1)"):
    return "\n".join(["divider", *elements, ".control", "op", f"print {prints}", ".endc", ".end", ""])


DIVIDER = deck("V1 in 0 3", "R1 in mid 2k", "R2 mid 0 1k")


def test_divider_reads_back(tmp_path):
    log = ngspice.run(tmp_path / "divider", "divider.cir", DIVIDER)
    values = ngspice.printed_values(log)
    # 3 V over 2k on 1k: 1 V at mid and 1 mA out of the source, which ngspice gives as negative
    assert math.isclose(values["v(mid)"], 1.0, rel_tol=1e-6)
    assert math.isclose(values["i(v1)"], -1e-3, rel_tol=1e-6)
    assert (tmp_path / "divider" / "divider.log").read_text() == log
    assert (tmp_path / "divider" / ".spiceinit").read_text() == ngspice.HSA


def test_deck_already_in_the_folder_runs(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "divider.cir").write_text(deck("V1 in 0 3", "R1 in mid 1k", "R2 mid 0 2k"))
    values = ngspice.printed_values(ngspice.run(folder, "divider.cir"))
    assert math.isclose(values["v(mid)"], 2.0, rel_tol=1e-6)


@pytest.mark.parametrize(
    "elements",
    [
        ("V1 in 0 3", "R1 in mid 2k", "M1 mid mid 0 0 nosuchmodel W=1u L=1u"),
        ("V1 in 0 3", "R1 in mid 2k", "X1 mid 0 nosuchsubckt"),
        # one node short: ngspice drops the resistor with a warning, simulates the rest and exits 0
        ("V1 in 0 3", "R1 in mid 2k", "R2 mid"),
        ("V1 in 0 3", "R1 in mid 2k", "R2 mid 0 1k", "C1 mid"),
    ],
    ids=["unknown-model", "unknown-subckt", "resistor-node-missing", "capacitor-node-missing"],
)
def test_deck_with_an_error_raises(tmp_path, elements):
    with pytest.raises(SimulationError):
        ngspice.run(tmp_path / "bad", "bad.cir", deck(*elements, prints="v(mid)"))
    assert (tmp_path / "bad" / "bad.log").is_file()


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SimulationError, match="no such deck"):
        ngspice.run(tmp_path / "empty", "absent.cir")


def test_init_without_hsa_runs_and_none_leaves_no_spiceinit(tmp_path):
    folder = tmp_path / "plain"
    log = ngspice.run(folder, "divider.cir", DIVIDER, init="* no compatibility mode\n")
    assert math.isclose(ngspice.printed_values(log)["v(mid)"], 1.0, rel_tol=1e-6)
    (folder / ".spiceinit").write_text(ngspice.HSA)
    ngspice.run(folder, "divider.cir", DIVIDER, init=None)
    assert not (folder / ".spiceinit").exists()


def test_printed_values_reads_only_clean_numbers():
    log = "\n".join([
        "v(good) = 8.190000e-01",
        "i(vneg) = -1.00000e-03",
        "v(plain)=2",
        "v(slip) = 0.8.1",
        "v(nan) = nan",
        "v(minus_nan) = -nan",
        "v(inf) = inf",
        "v(huge) = 1e999",
        "v(complex) = 1.000000e+00,0.000000e+00",
        "v(unit) = 1.5 V",
        "v(underscore) = 1_000",
        "v(word) = high",
        "v(empty) =",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Total analysis time (seconds) = 0.004",
        "v(twice) = 1.0",
        "v(twice) = 3.0",
    ])
    assert ngspice.printed_values(log) == {"v(good)": 0.819, "i(vneg)": -1e-3, "v(plain)": 2.0, "v(twice)": 3.0}
