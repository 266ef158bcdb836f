# ----------------------------------------------------------------------------
# test_tables.py  the results tables written from a sign-off run
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from pelwideband.meas import MeasurementError

SCRIPT = Path(__file__).resolve().parents[1] / "doc/tables.py"
spec = importlib.util.spec_from_file_location("tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
TABLE = HEADER + ("| S21, least over 2.0-4.0 GHz | at least 9 | 10.5 | dB | ss_hot | 10.5 | 13.9 | met |\n"
                  "| \\|Delta\\|, most | at most 1.0 | 0.98 | - | tt | 0.97 | 0.98 | met |\n")
VALUES = ("row,where,value,unit,netlist\ns21_band,tt,12.3,dB,layout\ns21_band,ss_hot,10.5,dB,layout\n"
          "s21_band,ff_cold,13.9,dB,layout\ndelta,tt,0.98,,layout\ndelta,ss_hot,0.97,,layout\n")


def run(tmp_path, table=TABLE, values=VALUES):
    folder = tmp_path / "spec"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.md").write_text(table)
    (folder / "values.csv").write_text(values)
    return tmp_path


def test_rows_with_least_typical_and_greatest(tmp_path):
    folder = run(tmp_path)
    rows = tables.entries(tables.read_table(folder / "spec/table.md"), tables.read_values(folder / "spec/values.csv"))
    assert rows[0] == ("S21, least over 2.0-4.0 GHz", ">= 9 dB", "10.5", "12.3", "13.9", "10.5", "ss_hot", "met")
    # the escaped bar is read back, and the typical value is the row's own at tt, not the worst
    assert rows[1][0] == "|Delta|, most" and rows[1][3] == "0.98" and rows[1][1] == "<= 1.0"


def test_rows_pair_in_order_and_agree(tmp_path):
    swapped = VALUES.split("\n")
    folder = run(tmp_path, values="\n".join([swapped[0], *swapped[4:6], *swapped[1:4]]) + "\n")
    with pytest.raises(MeasurementError, match="does not hold its worst value 10.5 at ss_hot"):
        tables.entries(tables.read_table(folder / "spec/table.md"), tables.read_values(folder / "spec/values.csv"))
    folder = run(tmp_path, values=VALUES + "extra,tt,1,,layout\n")
    with pytest.raises(MeasurementError, match="2 rows and values.csv 3"):
        tables.entries(tables.read_table(folder / "spec/table.md"), tables.read_values(folder / "spec/values.csv"))


def test_garbled_or_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing sign-off table"):
        tables.read_table(tmp_path / "none.md")
    folder = run(tmp_path, table=TABLE.replace("| Status |", "|"))
    with pytest.raises(MeasurementError, match="header"):
        tables.read_table(folder / "spec/table.md")
    folder = run(tmp_path, table=TABLE + "| cut | row |\n")
    with pytest.raises(MeasurementError, match="line 5"):
        tables.read_table(folder / "spec/table.md")
    folder = run(tmp_path, values=VALUES.replace("12.3", "n/a"))
    with pytest.raises(MeasurementError, match="value 'n/a'"):
        tables.read_values(folder / "spec/values.csv")


def test_markers_stand_once_each():
    markers = ("<!-- a -->", "<!-- b -->")
    text = "head\n<!-- a -->\nold\n<!-- b -->\ntail"
    assert tables.replace(text, markers, ["new"], "x") == "head\n<!-- a -->\n\nnew\n\n<!-- b -->\ntail"
    with pytest.raises(MeasurementError, match="once each"):
        tables.replace("head\n<!-- b -->\n<!-- a -->", markers, ["new"], "x")
    with pytest.raises(MeasurementError, match="once each"):
        tables.replace(text + "\n<!-- a -->", markers, ["new"], "x")
