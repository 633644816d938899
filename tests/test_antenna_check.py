"""The antenna check's reading of Magic's output and of the extraction, on typed runs."""

import shutil
import sys

import pytest

from surly import kit

sys.path.insert(0, str(kit.ROOT / "scripts"))
import antenna_check as antenna  # noqa: E402

CASES = kit.ROOT / "tests" / "cases"


def log(name):
    return (CASES / name).read_text()


@pytest.fixture
def extraction(tmp_path):
    """The typed .ext files of tests/cases/antenna_ext, kept there as .ext.txt, under the names Magic gives."""
    for path in (CASES / "antenna_ext").glob("*.ext.txt"):
        shutil.copy(path, tmp_path / path.name.removesuffix(".txt"))
    return tmp_path


# complete runs

def test_clean_run_has_no_violation():
    violations, microns = antenna.parse_log(log("antenna_clean.log"), "lna_load")

    assert violations == []
    assert microns == pytest.approx(0.005)


def test_two_violations_with_their_fields():
    violations, _ = antenna.parse_log(log("antenna_two.log"), "lna_macro")

    assert [violation.plane for violation in violations] == ["metal4", "metal2"]
    assert [violation.ratio for violation in violations] == [684.25, 2716.5]
    assert [violation.limit for violation in violations] == [400.0, 2600.0]
    assert violations[0].gate == (20981, -2860, 21051, -2660)
    assert violations[1].gate == (24500, -2500, 24530, -2400)
    assert [violation.cell for violation in violations] == ["lna_core_0", ""]


def test_gate_nets_through_the_instance(extraction):
    violations, _ = antenna.parse_log(log("antenna_two.log"), "lna_macro")
    antenna.name_nets(violations, extraction, "lna_macro")

    assert [violation.net for violation in violations] == ["lna_core_0/lp", "lna_core_0/clamp"]


def test_resistors_and_capacitors_are_no_gates(extraction):
    nets = antenna.gate_nets(extraction, "lna_core", (28490, -4510, 28540, -4480))

    assert nets == {"clamp"}


def test_child_rectangle_under_a_mirrored_use():
    # a use mirrored about the y axis and moved by 100 in x
    assert antenna.into_child((10, 0, 30, 5), [-1, 0, 100, 0, 1, 0]) == (70, 0, 90, 5)


def test_report_lists_each_violation(extraction):
    violations, microns = antenna.parse_log(log("antenna_two.log"), "lna_macro")
    antenna.name_nets(violations, extraction, "lna_macro")
    text = antenna.report("lna_macro", "build/gds/lna_macro.gds", violations, microns)

    assert "Violations: 2" in text
    assert "| lna_core_0/lp | lna_core_0 | metal4 | 684.25 | 400 | 105.08, -13.80 |" in text


# runs that must not pass

def test_missing_marker_fails():
    with pytest.raises(antenna.CheckError, match="marker"):
        antenna.parse_log(log("antenna_no_marker.log"), "lna_core")


@pytest.mark.parametrize("text", ["", "\n\n", log("antenna_garbled.log")])
def test_empty_or_garbled_output_fails(text):
    with pytest.raises(antenna.CheckError):
        antenna.parse_log(text, "lna_core")


def test_marker_of_another_cell_fails():
    with pytest.raises(antenna.CheckError, match="lna_core"):
        antenna.parse_log(log("antenna_clean.log"), "lna_core")


@pytest.mark.parametrize("dropped", ["Running antenna checks.", "antennacheck finished.",
                                     "Extracting lna_load into lna_load.ext:", "antenna check units"])
def test_dropped_step_fails(dropped):
    text = "\n".join(line for line in log("antenna_clean.log").splitlines() if not line.startswith(dropped))

    with pytest.raises(antenna.CheckError):
        antenna.parse_log(text, "lna_load")


def test_marked_areas_without_a_printed_violation_fail():
    text = log("antenna_clean.log").replace("antenna check end lna_load 0", "antenna check end lna_load 4")

    with pytest.raises(antenna.CheckError, match="4 areas"):
        antenna.parse_log(text, "lna_load")


def test_violation_outside_the_check_fails():
    text = log("antenna_clean.log").replace("Reading extract file.",
                                            "Antenna violation detected at plane metal1\nReading extract file.")

    with pytest.raises(antenna.CheckError, match="outside"):
        antenna.parse_log(text, "lna_load")


def test_magic_error_fails():
    text = log("antenna_clean.log").replace("Reading extract file.",
                                            'Error parsing "antenna.tcl": invalid command name "orig"\n'
                                            "Reading extract file.")

    with pytest.raises(antenna.CheckError, match="Error parsing"):
        antenna.parse_log(text, "lna_load")


def test_stop_in_the_script_is_its_reason():
    text = log("antenna_clean.log") + "antenna check: no cell lna_macro in build/gds/lna_macro.gds\n"

    with pytest.raises(antenna.CheckError, match="no cell lna_macro"):
        antenna.parse_log(text, "lna_load")


def test_cell_line_without_its_violation_fails():
    text = log("antenna_clean.log").replace("antennacheck finished.", "Cell: lna_load\nantennacheck finished.")

    with pytest.raises(antenna.CheckError, match="not followed"):
        antenna.parse_log(text, "lna_load")


def test_missing_gds_is_status_2(tmp_path, capsys):
    status = antenna.main([str(tmp_path / "lna_macro.gds"), "lna_macro", "--out", str(tmp_path / "antenna")])

    assert status == 2
    assert "could not run" in capsys.readouterr().out
    assert "could not run" in (tmp_path / "antenna" / "lna_macro.txt").read_text()

