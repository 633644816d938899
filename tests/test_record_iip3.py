"""The IIP3 record: figures, tones and the datasheet block, on made-up runs."""

import math
import subprocess
import sys

import pytest

from surly import kit
BOTH_EXTRACTED = "* lna_macro, extracted by the project"

sys.path.insert(0, str(kit.ROOT / "scripts"))
import record_iip3 as record  # noqa: E402

POST_LOG = "iip3_dbm = 1.028391\niip3_lower_dbm = 1.028391\niip3_upper_dbm = 1.2\n"
DATASHEET = f"# Datasheet\n\n## Linearity\n\n{record.START}\nold words\n{record.END}\n\n## Operating point at tt\n\nkept\n"


def make_run(folder, post_log=POST_LOG, deck=None, netlist=BOTH_EXTRACTED):
    run = folder / "spec" / "two_tone" / "tt"
    run.mkdir(parents=True)
    if post_log is not None:
        (run / "post.log").write_text(post_log)
    (run / "run.sp").write_text(deck if deck is not None else (kit.ROOT / "benches" / "two_tone.sp").read_text())
    (run / "cells.spice").write_text(f"* The cells of bench two_tone\n{netlist}\n")
    return run


def record_into(tmp_path, **run):
    make_run(tmp_path / "iip3", **run)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(DATASHEET)
    argv = [str(tmp_path / "iip3"), "--date", "2000-01-01", "--datasheet", str(datasheet)]
    return record.main(argv), datasheet.read_text()


# numbers and figures

@pytest.mark.parametrize("text, value", [("35.57m", 0.03557), ("2.435g", 2.435e9), ("1MEG", 1e6),
                                         ("50", 50.0), ("100n", 1e-7), ("4.7kohm", 4700.0)])
def test_spice_numbers(text, value):
    assert record.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        record.spice_number("m35")


def test_figures_from_post_log(tmp_path):
    run = make_run(tmp_path)
    figures = record.iip3_figures(run / "post.log")
    assert figures["iip3_dbm"] == 1.028391
    assert figures["iip3_upper_dbm"] == 1.2


@pytest.mark.parametrize("post_log", [None, "", "two_tone: window holds no whole common period\n",
                                      "iip3_lower_dbm = 1\niip3_upper_dbm = 1\n",
                                      POST_LOG.replace("1.028391", "nan", 1),
                                      POST_LOG.replace("1.028391", "1.0x", 1)])
def test_no_iip3_figure_fails(tmp_path, post_log):
    run = make_run(tmp_path, post_log=post_log)
    with pytest.raises(ValueError):
        record.iip3_figures(run / "post.log")


# tones

def test_tones_of_the_bench():
    frequencies, level_dbm, resistance = record.tones((kit.ROOT / "benches" / "two_tone.sp").read_text())
    assert frequencies == pytest.approx([2.435e9, 2.445e9], abs=1.0)
    assert level_dbm == pytest.approx(-25.0, abs=0.01)
    assert resistance == 50.0
    record.check_against_post(frequencies, level_dbm)


def test_tone_level_known_answer():
    # 100 mV EMF behind 50 ohm: 0.1^2 / 400 W, -16.02 dBm
    deck = ("title\nVa emf mid dc 0 sin(0 100m 1g)\nVb mid 0 sin(0 0.1 1.01g)\nRs emf rf_in 50\n"
            ".subckt lna rf_in rf_out\nVx rf_in x sin(0 1 5g)\nR1 rf_in x 1k\n.ends\n")
    frequencies, level_dbm, _ = record.tones(deck)
    assert frequencies == pytest.approx([1e9, 1.01e9])
    assert level_dbm == pytest.approx(10 * math.log10(0.01 / 400 / 1e-3), abs=1e-9)
    assert level_dbm == pytest.approx(-16.02, abs=0.01)


@pytest.mark.parametrize("deck", [
    "title\nVa emf 0 sin(0 100m 1g)\nRs emf rf_in 50\n",
    "title\nVa emf mid sin(0 100m 1g)\nVb mid 0 sin(0 50m 1.01g)\nRs emf rf_in 50\n",
    "title\nVa emf mid sin(0 100m 1g)\nVb mid 0 sin(0 100m 1.01g)\nRs emf x 50\n",
    "title\nVa emf mid sin(0 100m)\nVb mid 0 sin(0 100m 1.01g)\nRs emf rf_in 50\n",
])
def test_unclear_tones_fail(deck):
    with pytest.raises(ValueError):
        record.tones(deck)


def test_deck_that_disagrees_with_post_fails():
    with pytest.raises(ValueError, match="post script"):
        record.check_against_post([2.435e9, 2.445e9], -22.0)
    with pytest.raises(ValueError, match="post script"):
        record.check_against_post([2.43e9, 2.45e9], -25.0)


# datasheet

def test_block_goes_between_the_markers(tmp_path):
    status, text = record_into(tmp_path)
    assert status == 0
    assert "old words" not in text
    assert text.startswith("# Datasheet\n\n## Linearity\n\n")
    assert text.endswith(f"{record.END}\n\n## Operating point at tt\n\nkept\n")
    assert "IIP3 is +1.0 dBm at tt on the extracted macro, in the high-gain mode" in text
    assert "two_tone bench run by `make iip3` on 2000-01-01" in text
    assert "-25.0 dBm available power each at 2.435 and 2.445 GHz from a 50 ohm source" in text
    assert "| Lower | 2.425 GHz | +1.03 |" in text
    assert "| Upper | 2.455 GHz | +1.20 |" in text


def test_schematic_run_says_so(tmp_path):
    status, text = record_into(tmp_path, netlist="* lna_macro")
    assert status == 0
    assert "on the schematic, in the high-gain mode" in text


def test_run_on_another_cell_reads_as_schematic(tmp_path):
    status, text = record_into(tmp_path, netlist="* lna_core, extracted by Magic\n* lna_macro")
    assert status == 0
    assert "on the schematic, in the high-gain mode" in text


def test_run_without_iip3_leaves_the_datasheet(tmp_path):
    with pytest.raises(ValueError, match="printed no iip3_dbm"):
        record_into(tmp_path, post_log="iip3_lower_dbm = 1\niip3_upper_dbm = 1\n")
    assert (tmp_path / "datasheet.md").read_text() == DATASHEET


@pytest.mark.parametrize("text", [DATASHEET.replace(record.END, ""), DATASHEET.replace(record.START, ""),
                                  DATASHEET + record.START + "\n", f"{record.END}\n{record.START}\n"])
def test_markers_must_be_there_once(text):
    with pytest.raises(ValueError):
        record.replace_block(text, "new")


def test_script_exits_non_zero_without_a_figure(tmp_path):
    make_run(tmp_path / "iip3", post_log="")
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(DATASHEET)
    result = subprocess.run([sys.executable, str(kit.ROOT / "scripts" / "record_iip3.py"), str(tmp_path / "iip3"),
                             "--date", "2000-01-01", "--datasheet", str(datasheet)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no iip3_dbm" in result.stderr
    assert datasheet.read_text() == DATASHEET
