"""The README's results table from signoff's values, on small made-up runs."""

import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("results_table", pathlib.Path(__file__).parent.parent / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

REPORT = {"name": "lna", "version": "x", "verdict": "OPEN",
          "checks": {"spec": {"items": [{"name": "nf", "status": "pass"}, {"name": "gain", "status": "fail"}]}}}
ROWS = [{"name": "nf", "max": 4.0, "unit": "dB"}, {"name": "gain", "min": 15.0, "unit": "dB"},
        {"name": "iip3", "min": -10.0, "stretch": True}]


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
    table = results_table.render(REPORT, ROWS, values, {"lna:spec:gain"}).splitlines()
    nf = next(line for line in table if line.startswith("| nf "))
    gain = next(line for line in table if line.startswith("| gain "))
    iip3 = next(line for line in table if line.startswith("| iip3 "))
    assert "| 2.1 |" in nf and nf.endswith("| met |")
    assert "| 14 | 13 |" in gain and gain.endswith("| open, pending |")
    assert iip3.endswith("| stretch, missed |")


def test_unpending_failure_reads_missed(tmp_path):
    write_values(tmp_path / "values.csv", ["gain,tt,14,dB,schematic"])
    table = results_table.render(REPORT, ROWS, results_table.read_values(tmp_path / "values.csv"), set())
    assert next(line for line in table.splitlines() if line.startswith("| gain ")).endswith("| missed |")


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "values.csv", ["nf,tt,1.x,dB,schematic"])
    with pytest.raises(ValueError):
        results_table.read_values(tmp_path / "values.csv")


def test_extracted_value_is_not_called_schematic(tmp_path):
    write_values(tmp_path / "values.csv", ["nf,tt,1.6,dB,extracted"])
    with pytest.raises(ValueError, match="schematic"):
        results_table.read_values(tmp_path / "values.csv")


def test_missing_columns_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\nnf,1.6\n")
    with pytest.raises(ValueError):
        results_table.read_values(tmp_path / "values.csv")
