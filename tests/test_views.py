# ----------------------------------------------------------------------------
# test_views.py  the Touchstone views gathered from the benches' runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from pelwideband import views
from pelwideband.meas import MeasurementError


def through(path, gain=2.0):
    """A 400-point ngspice-style .s2p, 0.1-20 GHz, of a matched amplifier with S21 = gain."""
    rows = [f" {f:.6e} 0 0 {gain} 0 0 0 0 0" for f in np.linspace(1e8, 2e10, 400)]
    path.write_text("!2-port S-parameter file\n# Hz S RI R 50\n" + "\n".join(rows) + "\n")


def runs(tmp_path, code_line="code = 11"):
    for view, name in views.VIEWS.items():
        for n, corner in enumerate(views.CORNERS):
            folder = tmp_path / "spec" / name / corner
            folder.mkdir(parents=True)
            through(folder / f"{name}_cal.s2p", gain=2.0 + n)
            (folder / "command.log").write_text(f"settle_cycles = 26\n{code_line}\n")
    return tmp_path


def test_every_corner_and_view_written_with_its_code(tmp_path):
    written = views.touchstone(runs(tmp_path / "runs"), tmp_path / "out")
    assert len(written) == 8
    text = (tmp_path / "out" / "pelwideband_package_ss_cold.s2p").read_text()
    assert text.startswith("! pelwideband, in the package") and "corner ss_cold, calibrated code 11" in text
    # the data rows are the source's: ss_cold is the third corner, S21 = 4
    assert " 1.000000e+08 0 0 4.0 0 0 0 0 0" in text


def test_a_missing_or_truncated_view_fails(tmp_path):
    folder = runs(tmp_path / "runs")
    (folder / "spec/amp/ff_cold/amp_cal.s2p").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        views.touchstone(folder, tmp_path / "out")
    path = folder / "spec/amp/ff_cold/amp_cal.s2p"
    through(path)
    path.write_text("\n".join(path.read_text().split("\n")[:200]) + "\n")
    with pytest.raises(MeasurementError, match="truncated"):
        views.touchstone(folder, tmp_path / "out")


def test_the_code_must_be_printed_once(tmp_path):
    with pytest.raises(MeasurementError, match="0 calibrated codes"):
        views.touchstone(runs(tmp_path / "a", code_line="codes unread"), tmp_path / "out")
    with pytest.raises(MeasurementError, match="2 calibrated codes"):
        views.touchstone(runs(tmp_path / "b", code_line="code = 11\ncode = 12"), tmp_path / "out")
