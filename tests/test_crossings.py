import sys

import pytest

from surly import kit

sys.path.insert(0, str(kit.ROOT / "scripts"))
import crossings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_case(folder, table_rows, values="row,where,value,unit,netlist\nnf,tt,1.5,dB,schematic\ngain,tt,21.0,dB,schematic\n"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(HEADER + "".join(table_rows))


def about(name):
    return [key for key, names in crossings.row_names().items() if name in names][0]


def test_case_reads_values_and_status(tmp_path):
    write_case(tmp_path, [
        f"| {about('nf')} | at most 4 | 1.5 | dB | tt | 1.5 | 1.5 | met on the schematic |\n",
        f"| {about('gain')} | at least 15 | 21 | dB | tt | 21 | 21 | missed on the schematic |\n",
    ])
    values, status = crossings.read_case(tmp_path)
    assert [row["row"] for row in values] == ["nf", "gain"]
    assert float(values[1]["value"]) == 21.0
    assert status == {"nf": "met on the schematic", "gain": "missed on the schematic"}


def test_rows_sharing_a_description_keep_their_order(tmp_path):
    shared = about("function")
    assert about("function_typical") == shared
    write_case(tmp_path, [
        f"| {shared} | at least 15 | 22 | dB | tt | 22 | 22 | met on the schematic |\n",
        f"| {shared} | at least 15 | 14 | dB | ff_hot | 14 | 22 | missed on the schematic |\n",
    ])
    _, status = crossings.read_case(tmp_path)
    assert status == {"function_typical": "met on the schematic", "function": "missed on the schematic"}


def test_case_without_values_fails(tmp_path):
    write_case(tmp_path, [], values="row,where,value,unit,netlist\n")
    with pytest.raises(RuntimeError, match="no values"):
        crossings.read_case(tmp_path)


def test_case_with_unknown_row_fails(tmp_path):
    write_case(tmp_path, ["| nokit figure | at most 4 | 1.5 | dB | tt | 1.5 | 1.5 | met |\n"])
    with pytest.raises(RuntimeError, match="no row"):
        crossings.read_case(tmp_path)


def test_case_with_garbled_table_fails(tmp_path):
    write_case(tmp_path, [f"| {about('nf')} | at most 4 | 1.5 |\n"])
    with pytest.raises(RuntimeError, match="unexpected line"):
        crossings.read_case(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(RuntimeError, match="left no"):
        crossings.read_case(tmp_path)
