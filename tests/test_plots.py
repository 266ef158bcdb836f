# ----------------------------------------------------------------------------
# test_plots.py  tests of the readers of the datasheet's plots
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from pelwideband.meas import MeasurementError

SCRIPT = Path(__file__).resolve().parents[1] / "doc/plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

HEADER = "process,rescap,vdd,temp,code,code_continuous,s21_3g_db,nf_3g_db,note"
ROWS = ["tt,typical,1.8,-40,12,12.4,14.9,2.1,", "tt,typical,1.8,27,11,11.6,14.6,2.5,typical", "ss,high,1.62,105,11,11.2,12.8,3.7,slow hot"]


def table(tmp_path, header=HEADER, rows=ROWS):
    path = tmp_path / "sweeps.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


# ---- sweep table -----------------------------------------------------------

def test_sweeps_good(tmp_path):
    rows = plots.read_sweeps(table(tmp_path))
    assert len(rows) == 3
    assert rows[2]["process"] == "ss" and rows[2]["vdd"] == 1.62 and rows[2]["code"] == 11
    assert rows[2]["rescap"] == "high" and rows[1]["note"] == "typical"


def test_sweeps_res_cap_named_and_points_once(tmp_path):
    with pytest.raises(MeasurementError, match="rescap 'nokit' is not one of"):
        plots.read_sweeps(table(tmp_path, rows=[ROWS[0].replace("typical", "nokit")]))
    plots.read_sweeps(table(tmp_path, rows=[ROWS[0], ROWS[0].replace("typical", "high")]))
    with pytest.raises(MeasurementError, match="repeats tt, res/cap typical"):
        plots.read_sweeps(table(tmp_path, rows=[ROWS[0], ROWS[0]]))


def test_sweeps_missing_column(tmp_path):
    header = HEADER.replace("code_continuous,", "")
    rows = [",".join(row.split(",")[:5] + row.split(",")[6:]) for row in ROWS]
    with pytest.raises(MeasurementError, match=r"sweeps\.csv: .*column code_continuous missing"):
        plots.read_sweeps(table(tmp_path, header, rows))


def test_sweeps_not_a_number(tmp_path):
    rows = [ROWS[0], ROWS[1].replace("14.6", "n/a"), ROWS[2]]
    with pytest.raises(MeasurementError, match=r"sweeps\.csv: garbled, line 3 s21_3g_db 'n/a' is not a number"):
        plots.read_sweeps(table(tmp_path, rows=rows))


def test_sweeps_empty_field(tmp_path):
    rows = [ROWS[0].replace(",2.1,", ",,")]
    with pytest.raises(MeasurementError, match="nf_3g_db '' is not a number"):
        plots.read_sweeps(table(tmp_path, rows=rows))


def test_sweeps_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match=r"sweeps\.csv: missing sweep table"):
        plots.read_sweeps(tmp_path / "sweeps.csv")


# ---- calibrated code -------------------------------------------------------

def test_code_found(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 11\nsettle_cycles = 26\ns21_min_db = 13.0013\n")
    assert plots.calibrated_code(log) == 11


def test_code_absent(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("settle_cycles = 26\ns21_min_db = 13.0013\n")
    with pytest.raises(MeasurementError, match=r"command\.log: no `code = N` line"):
        plots.calibrated_code(log)


def test_code_not_five_bits(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 11.5\n")
    with pytest.raises(MeasurementError, match="not a 5-bit code"):
        plots.calibrated_code(log)


def test_code_log_missing(tmp_path):
    with pytest.raises(MeasurementError, match=r"command\.log: missing command log"):
        plots.calibrated_code(tmp_path / "command.log")


# ---- command line ----------------------------------------------------------

def test_missing_run_exits(tmp_path, capsys):
    code = plots.main(["--run", "signoff run, extracted leaves", "--signoff", str(tmp_path), "--out", str(tmp_path), "--only", "nf"])
    assert code == 1
    assert "spec/noise/tt: missing run folder" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
