"""The README's results table from signoff's values, on small made-up runs."""

import importlib.util
import pathlib

import pytest

from surly import runs

spec = importlib.util.spec_from_file_location("results_table", pathlib.Path(__file__).parent.parent / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

REPORT = {"name": "lna", "version": "x", "verdict": "OPEN",
          "checks": {"spec": {"items": [{"name": "nf", "status": "pass"}, {"name": "gain", "status": "fail"}]}}}
ROWS = [{"name": "nf", "figure": "band.nf_max_db", "max": 4.0, "unit": "dB"},
        {"name": "gain", "figure": "band.gain_min_db", "min": 15.0, "unit": "dB"},
        {"name": "iip3", "figure": "two_tone.iip3_dbm", "min": -10.0, "stretch": True}]
NETLISTS = {"band": "extracted", "two_tone": "schematic"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_worst_per_corner_both_orders(tmp_path):
    write_values(tmp_path / "values.csv", [
        "nf,tt sample 1,1.9,dB,schematic", "nf,tt sample 2,2.1,dB,schematic",
        "gain,tt sample 1,16,dB,schematic", "gain,tt sample 2,14,dB,schematic",
        "gain,ss_hot sample 1,13,dB,schematic", "gain,ss_hot sample 2,17,dB,schematic",
        "iip3,tt,-12,dBm,schematic",
    ])
    values = results_table.read_values(tmp_path / "values.csv")
    table = results_table.render(REPORT, ROWS, values, {"lna:spec:gain"}, NETLISTS).splitlines()
    nf = next(line for line in table if line.startswith("| nf "))
    gain = next(line for line in table if line.startswith("| gain "))
    iip3 = next(line for line in table if line.startswith("| iip3 "))
    assert "| 2.1 |" in nf and nf.endswith("| extracted | met |")
    assert "| 14 | 13 |" in gain and gain.endswith("| open, pending |")
    assert iip3.endswith("| schematic | stretch, missed |")


def test_rows_at_parameters_fill_their_corner(tmp_path):
    rows = [{"name": "wakeup_late_iref", "figure": "wakeup.settle_ns", "max": 1000.0, "unit": "ns"}]
    write_values(tmp_path / "values.csv", ["wakeup_late_iref,tt iref_delay=50n,300,ns,configured",
                                            "wakeup_late_iref,ss_hot iref_delay=50n,450,ns,configured"])
    report = dict(REPORT, checks={"spec": {"items": [{"name": "wakeup_late_iref", "status": "pass"}]}})
    table = results_table.render(report, rows, results_table.read_values(tmp_path / "values.csv"), set(), {"wakeup": "extracted"})
    line = next(line for line in table.splitlines() if line.startswith("| wakeup_late_iref "))
    assert "| 300 | 450 |" in line and line.endswith("| extracted | met |")


def test_unpending_failure_reads_missed(tmp_path):
    write_values(tmp_path / "values.csv", ["gain,tt,14,dB,schematic"])
    table = results_table.render(REPORT, ROWS, results_table.read_values(tmp_path / "values.csv"), set(), NETLISTS)
    assert next(line for line in table.splitlines() if line.startswith("| gain ")).endswith("| missed |")


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", ["nf,tt,1.x,dB,schematic"])
    with pytest.raises(ValueError):
        results_table.read_values(tmp_path / "values.csv")


def test_unknown_netlist_label_fails(tmp_path):
    write_values(tmp_path / "values.csv", ["nf,tt,1.6,dB,nokit"])
    with pytest.raises(ValueError, match="unknown netlist"):
        results_table.read_values(tmp_path / "values.csv")


def cells(folder, bench, where, head):
    run = folder / bench / where
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{head}\n.subckt lna_macro a b\n.ends\n")


def test_macro_netlist_from_the_runs(tmp_path):
    cells(tmp_path, "band", "tt", "* lna_macro, extracted by the project")
    cells(tmp_path, "band", "ss_hot", "* lna_macro, extracted by the project")
    cells(tmp_path, "supply", "tt", "* lna_macro, extracted by Magic")
    cells(tmp_path, "clamp", "tt", "* lna_macro")
    cells(tmp_path, "gain_step", "tt", "* lna_core, extracted by Magic")
    assert runs.netlist_label(tmp_path, "band") == "extracted"
    assert runs.netlist_label(tmp_path, "supply") == "extracted"
    assert runs.netlist_label(tmp_path, "clamp") == "schematic"
    assert runs.netlist_label(tmp_path, "gain_step") == "schematic"
    assert runs.netlist_label(tmp_path, "model") == ""


@pytest.mark.parametrize("first, second", [("* lna_macro", "* lna_macro, extracted by the project"),
                                           ("* lna_macro, extracted by the project", "* lna_macro")])
def test_macro_netlist_mixed_runs_fail(tmp_path, first, second):
    cells(tmp_path, "band", "ss_hot", first)
    cells(tmp_path, "band", "tt", second)
    with pytest.raises(ValueError, match="some runs"):
        runs.netlist_label(tmp_path, "band")


def test_missing_columns_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\nnf,1.6\n")
    with pytest.raises(ValueError):
        results_table.read_values(tmp_path / "values.csv")


def test_noise_floor_known_answer():
    # the specification's example: -107.0 dBm for 4.0 dB in a 2 MHz channel
    assert results_table.noise_floor_dbm(4.0) == pytest.approx(-106.99, abs=0.01)
    assert results_table.noise_floor_dbm(2.0) == pytest.approx(-108.99, abs=0.01)


def test_floor_block_needs_every_corner():
    values = {"nf": {corner: 2.0 for corner in results_table.CORNERS}}
    assert "| Noise floor, 2 MHz channel (dBm) | -109.0 |" in results_table.floor_block(values)
    del values["nf"]["ss_hot"]
    with pytest.raises(ValueError):
        results_table.floor_block(values)


def write_model_logs(folder, skip=None):
    for corner in results_table.CORNERS:
        run = folder / "model" / corner
        run.mkdir(parents=True)
        lines = [f"{name} = 1.5" for _, names in results_table.MODEL_FIGURES for name in names if name != skip]
        (run / "command.log").write_text("\n".join(lines) + "\n")


def test_model_block_reads_every_corner(tmp_path):
    write_model_logs(tmp_path)
    block = results_table.model_block(tmp_path)
    assert "| Power-down current, model / transistors (nA) | 1.5e+03 / 1.5e+03 |" in block
    assert "| Gain, largest difference over 2.40 to 2.48 GHz (dB) | 1.5 |" in block


def test_model_block_missing_figure_fails(tmp_path):
    write_model_logs(tmp_path, skip="settle_model_ns")
    with pytest.raises(ValueError):
        results_table.model_block(tmp_path)


def test_replace_block_without_markers_fails():
    with pytest.raises(ValueError):
        results_table.replace_block("text\n", results_table.FLOOR_START, results_table.END, "x", "datasheet.md")


def write_mode_logs(folder, skip=None):
    names = {bench: [] for _, bench, _, _ in results_table.MODE_FIGURES}
    for _, bench, figures, _ in results_table.MODE_FIGURES:
        names[bench] += [figures] if isinstance(figures, str) else list(figures)
    for bench, figures in names.items():
        for index, corner in enumerate(results_table.CORNERS):
            run = folder / bench / corner
            run.mkdir(parents=True)
            lines = [f"{name} = {index + 0.25}" for name in figures if name != skip]
            (run / "post.log").write_text("\n".join(lines) + "\n")


def test_modes_block_reads_each_corner_in_order(tmp_path):
    write_mode_logs(tmp_path)
    block = results_table.modes_block(tmp_path)
    line = next(row for row in block.splitlines() if row.startswith("| Input 1 dB compression, high gain"))
    assert line == "| Input 1 dB compression, high gain (dBm) | 0.2 | 1.2 | 2.2 | 3.2 | 4.2 |"
    pair = next(row for row in block.splitlines() if row.startswith("| Mode change"))
    assert "| 0.2 / 0.2 | 1.2 / 1.2 |" in pair


def test_modes_block_missing_figure_fails(tmp_path):
    write_mode_logs(tmp_path, skip="mode_up_ns")
    with pytest.raises(ValueError, match="mode_up_ns"):
        results_table.modes_block(tmp_path)


def test_modes_block_missing_corner_fails(tmp_path):
    write_mode_logs(tmp_path)
    for path in (tmp_path / "compression" / "ff_cold").iterdir():
        path.unlink()
    (tmp_path / "compression" / "ff_cold").rmdir()
    with pytest.raises(ValueError, match="no run at ff_cold"):
        results_table.modes_block(tmp_path)


def write_low_power_logs(folder, skip=None, lp_folder="lp_1"):
    for _, bench, log, figures, _, state, corners in results_table.LOW_POWER_FIGURES:
        figures = [figures] if isinstance(figures, str) else list(figures)
        for index, corner in enumerate(results_table.CORNERS):
            if corner not in corners:
                continue
            folders = {"both": [(corner, 0.5), (f"{corner}_{lp_folder}", 0.25)], "high": [(f"{corner}_{lp_folder}", 0.25)],
                       "own": [(corner, 0.75)]}[state]
            for name, offset in folders:
                run = folder / bench / name
                run.mkdir(parents=True, exist_ok=True)
                lines = [f"{figure} = {index + offset}" for figure in figures if figure != skip]
                with open(run / log, "a") as handle:
                    handle.write("\n".join(lines) + "\n")


def test_low_power_block_full_then_low_power(tmp_path):
    write_low_power_logs(tmp_path)
    block = results_table.low_power_block(tmp_path).splitlines()
    power = next(row for row in block if row.startswith("| Supply power"))
    assert power == "| Supply power, full / low power (mW) | 0.50 / 0.25 | 1.50 / 1.25 | 2.50 / 2.25 | 3.50 / 3.25 | 4.50 / 4.25 |"
    wakeup = next(row for row in block if row.startswith("| Low power: wake-up"))
    assert wakeup == "| Low power: wake-up to 0.5 dB (ns) |  | 1 | 2 |  |  |"
    change = next(row for row in block if row.startswith("| lp change"))
    assert change.startswith("| lp change to 0.5 dB, to low / to full power (ns) | 1 / 1 | 2 / 2 |  |")


def test_low_power_block_reads_folders_of_run_and_sim(tmp_path):
    write_low_power_logs(tmp_path, lp_folder="lp_1.0")
    assert "| 0.50 / 0.25 |" in results_table.low_power_block(tmp_path)


def test_low_power_block_missing_figure_fails(tmp_path):
    write_low_power_logs(tmp_path, skip="lp_up_ns")
    with pytest.raises(ValueError, match="lp_up_ns"):
        results_table.low_power_block(tmp_path)


def test_low_power_block_missing_lp_run_fails(tmp_path):
    write_low_power_logs(tmp_path)
    for path in (tmp_path / "supply" / "ss_cold_lp_1").iterdir():
        path.unlink()
    (tmp_path / "supply" / "ss_cold_lp_1").rmdir()
    with pytest.raises(ValueError, match="0 runs at ss_cold with lp high"):
        results_table.low_power_block(tmp_path)


def test_frontend_rows_take_their_own_pending_keys(tmp_path):
    rows = [{"name": "conv_gain_i", "figure": "conversion.conv_gain_i_db", "min": 30.0, "unit": "dB"}]
    write_values(tmp_path / "values.csv", ["conv_gain_i,tt,41,dB,configured", "conv_gain_i,ff_hot,29,dB,configured"])
    values = results_table.read_values(tmp_path / "values.csv")
    table = results_table.render(REPORT, rows, values, {"frontend:spec:conv_gain_i"}, {"conversion": "extracted"},
                                 "frontend", results_table.FRONTEND_INTRO)
    line = next(line for line in table.splitlines() if line.startswith("| conv_gain_i "))
    assert "signoff/frontend.toml" in table
    assert line.endswith("| extracted | open, pending |")
    # the LNA's key does not cover a front-end row
    table = results_table.render(REPORT, rows, values, {"lna:spec:conv_gain_i"}, {"conversion": "extracted"},
                                 "frontend", results_table.FRONTEND_INTRO)
    assert next(line for line in table.splitlines() if line.startswith("| conv_gain_i ")).endswith("| missed |")
