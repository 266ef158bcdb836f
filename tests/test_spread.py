# ----------------------------------------------------------------------------
# test_spread.py  tests of the trimmed-gain study: settled code, interpolation, terms
# ----------------------------------------------------------------------------
import json

import pytest

from pelwideband import spread
from pelwideband.meas import MeasurementError


def printed(residual=lambda c: 0.01 * (c - 11.25), s21=lambda c: 10 + 0.1 * c, path=None):
    """Printed values of spread.sp with a known answer: the residual crosses zero at code 11.25."""
    path = path or {name: (lambda c, k=k: k + 0.01 * c) for k, name in enumerate(spread.PATH)}
    values = {}
    for code in spread.CODES:
        values[f"residual_{code}"] = residual(code)
        values[f"replica_gain_{code}"] = 19 / 7 + 0.01 * (code - 11.25)
        values[f"s21_{code}"] = s21(code)
        for name, law in path.items():
            values[f"{name}_{code}"] = law(code)
    return values


def test_settled_code_between_two_codes():
    assert spread.settled_code([-3.0, -1.0, 1.0, 3.0]) == pytest.approx(1.5)
    assert spread.settled_code([-3.0, -2.0, -1.0, 3.0]) == pytest.approx(2.25)


def test_settled_code_of_a_falling_residual_raises():
    with pytest.raises(MeasurementError, match="swapped sign"):
        spread.settled_code([3.0, 1.0, -1.0, -3.0])


@pytest.mark.parametrize("residual", [[-3.0, -2.0, -1.0], [1.0, 2.0, 3.0]])
def test_a_residual_that_never_crosses_raises(residual):
    with pytest.raises(MeasurementError, match="does not cross"):
        spread.settled_code(residual)


def test_at_code_interpolates_and_holds_the_ends():
    series = [0.0, 10.0, 30.0]
    assert spread.at_code(series, 0.5) == pytest.approx(5.0)
    assert spread.at_code(series, 1.25) == pytest.approx(15.0)
    assert spread.at_code(series, 2.0) == pytest.approx(30.0)
    for outside in (-0.1, 2.1):
        with pytest.raises(MeasurementError):
            spread.at_code(series, outside)


def test_bias_codes_move_every_current_ten_percent():
    # code 10: I = 0.80 I0; 0.72 and 0.88 I0 are codes 8 and 12
    low, high = spread.bias_codes(10)
    assert low == pytest.approx(8.0)
    assert high == pytest.approx(12.0)


def test_figures_of_a_known_deck():
    figures = spread.figures_of(printed())
    assert figures["code_settled"] == pytest.approx(11.25)
    assert figures["replica_gain"] == pytest.approx(19 / 7)
    assert figures["s21_3g_db"] == pytest.approx(11.125)
    assert figures["gs1_db"] == pytest.approx(1 + 0.1125)
    # +-10 % of 0.85 I0 is +-2.125 codes: S21 moves 0.1 dB a code, so 0.2125 dB per 10 %
    assert figures["s21_bias_db"] == pytest.approx(0.2125)
    assert figures["gout_bias_db"] == pytest.approx(0.02125)


def test_figures_of_a_falling_gain_read_a_negative_sensitivity():
    figures = spread.figures_of(printed(s21=lambda c: 10 - 0.1 * c))
    assert figures["s21_bias_db"] == pytest.approx(-0.2125)


def test_figures_of_a_deck_with_a_missing_code_raise():
    values = printed()
    del values["gs2_17"]
    with pytest.raises(MeasurementError, match="gs2 at codes \\[17\\]"):
        spread.figures_of(values)


def corner_file(folder, corner, s21, gs2=0.0, code=11.0):
    figures = {"code_settled": code, "s21_3g_db": s21, **{f"{name}_db": 0.0 for name in spread.PATH},
               "s21_bias_db": 0.7, **{f"{name}_bias_db": 0.1 for name in spread.PATH}}
    figures["gs2_db"] = gs2
    path = folder / "spec/spread" / corner
    path.mkdir(parents=True)
    (path / "spread.json").write_text(json.dumps(figures))


def test_summary_names_the_larger_end_in_either_order(tmp_path):
    for first, second in ((-1.2, 0.8), (0.8, -1.2)):
        folder = tmp_path / f"run{first}"
        corner_file(folder, "tt", 14.0)
        corner_file(folder, "hh", 13.5, gs2=-0.4)
        corner_file(folder, "ll", 14.5, gs2=0.4)
        corner_file(folder, "ss_hot", 14.0 + first)
        corner_file(folder, "ss_cold", 13.9)
        corner_file(folder, "ff_cold", 14.0 + second)
        lines = spread.summary(folder)
        worst = "ss_hot" if first == -1.2 else "ff_cold"
        assert lines[-1].startswith(f"spread of the settled gain: 1.20 dB at {worst}")
        assert any(line.startswith("hh:") and "S21 -0.50 dB" in line and "stage 2 -0.40" in line for line in lines)


def test_summary_of_a_missing_corner_raises(tmp_path):
    corner_file(tmp_path, "tt", 14.0)
    with pytest.raises(MeasurementError, match="hh"):
        spread.summary(tmp_path)


def test_crossings_against_tt(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "s21_3g_trim_tt,tt,14.0,dB,extracted\n"
        "s21_3g_trim_tt,sf,13.2,dB,extracted\n"
        "s21_3g_trim_tt,ff_cold_rhigh,15.1,dB,extracted\n"
        "s21_band,tt,12.0,dB,extracted\n")
    lines = spread.crossings(tmp_path)
    assert "sf: -0.80 dB" in lines
    assert lines[-1] == "spread at the crossings: 1.10 dB at ff_cold_rhigh"


def test_crossings_without_tt_raise(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\ns21_3g_trim_tt,sf,13.2,dB,extracted\n")
    with pytest.raises(MeasurementError, match="at tt"):
        spread.crossings(tmp_path)
