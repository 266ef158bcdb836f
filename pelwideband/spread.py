# ----------------------------------------------------------------------------
# spread.py  the trimmed gain's terms: where the loop settles, and what moves S21
# ----------------------------------------------------------------------------
# The loop holds the replica's gm_r RS at k; the gain follows only the share
# of each load that R sets. This study splits the trimmed S21 at 3 GHz into
# its path gains at the code where the loop settles, found continuously (the
# zero of the replica residual between two codes, no quantisation), and
# measures the two sensitivities that the spread is made of:
#   the bias:  S21 with every current +-10 % (the DAC's code moved by
#              I = I0 (0.40 + 0.04 code)), resistors held, at one corner;
#   the res/cap corner: S21 at hh and ll (typical transistors, 1.8 V, 27 C)
#              at their own settled code against tt at its own.
#
#   python3 -m pelwideband.spread bench          command bench of studies/spread.toml
#   python3 -m pelwideband.spread summary DIR    the table of a `make spread` run
#   python3 -m pelwideband.spread crossings DIR  trimmed S21 at 3 GHz of each crossing against tt
import csv
import json
import sys
from pathlib import Path

from . import bench, spice, waves
from .meas import MeasurementError

CODES = range(32)
PATH = ("gin", "gs1", "gcc", "gs2", "gout")      # RFIN->G1, G1->D1, D1->G2, G2->D2, D2->RFOUT
LABELS = {"gin": "input match", "gs1": "stage 1", "gcc": "CC", "gs2": "stage 2", "gout": "CO"}
BIAS_STEP = 0.10                                  # every current +-10 %
SIGNOFF_CORNERS = ("ss_hot", "ss_cold", "ff_cold")
RES_CORNERS = ("hh", "ll")


def per_code(values, name):
    """[value at code 0, ..., 31] of `name_N` in the deck's printed values; a missing code raises."""
    missing = [code for code in CODES if f"{name}_{code}" not in values]
    if missing:
        raise MeasurementError(f"spread.sp printed no {name} at codes {missing}")
    return [values[f"{name}_{code}"] for code in CODES]


def settled_code(residual):
    """The continuous code where the residual, rising with the code, crosses zero.

    Linear between the two codes on either side; a residual that never
    changes sign, or that falls there, raises.
    """
    for code in range(len(residual) - 1):
        low, high = residual[code], residual[code + 1]
        if low <= 0 < high:
            return code + (-low) / (high - low)
        if low > 0 >= high:
            raise MeasurementError(f"replica residual falls through zero between codes {code} and {code + 1}: a swapped sign")
    raise MeasurementError(f"replica residual does not cross zero over codes 0-31 ({residual[0]:.4g} to {residual[-1]:.4g})")


def at_code(series, code):
    """`series` (one value a code) at a continuous code, linear between codes; outside 0-31 raises."""
    if not 0 <= code <= len(series) - 1:
        raise MeasurementError(f"code {code:.3f} is outside 0-{len(series) - 1}")
    low = min(int(code), len(series) - 2)
    part = code - low
    return series[low] + part * (series[low + 1] - series[low])


def bias_codes(code, step=BIAS_STEP):
    """The continuous codes at which every current is (1 - step) and (1 + step) times its value at `code`."""
    share = bench.dac_share(code)
    return tuple((share * (1 + sign * step) - 0.40) / 0.04 for sign in (-1, 1))


def figures_of(values):
    """The study's figures at one corner from the deck's printed values."""
    residual = per_code(values, "residual")
    series = {name: per_code(values, name) for name in ("s21", *PATH, "replica_gain")}
    code = settled_code(residual)
    figures = {"code_settled": code, "replica_gain": at_code(series["replica_gain"], code),
               "s21_3g_db": at_code(series["s21"], code)}
    figures.update({f"{name}_db": at_code(series[name], code) for name in PATH})
    low, high = bias_codes(code)
    for name in ("s21", *PATH):
        figures[f"{name}_bias_db"] = (at_code(series[name], high) - at_code(series[name], low)) / 2
    return figures


def run(context):
    """The bench at the run's corner: spread.sp over the 32 codes, figures also kept as spread.json."""
    log = bench.run_deck(context, "spread", "spread", [bench.fixed_numbers(context, 0)])
    figures = figures_of(spice.values(log))
    (context.folder / "spread.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


# ---- summaries of a run folder ------------------------------------------------

def load(runs, corner):
    """The figures of the spread bench at `corner` in a `make spread` run folder; a missing one raises."""
    path = Path(runs) / "spec/spread" / corner / "spread.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; run make spread")
    return json.loads(path.read_text())


def shares(corner, reference):
    """{term: dB} of S21 and of each path gain at `corner` against `reference`."""
    return {name: corner[f"{name}_db"] - reference[f"{name}_db"] for name in ("s21_3g", *PATH)}


def summary(runs):
    """Lines of the table: the bias sensitivity at tt, the res/cap terms, each sign-off corner's terms."""
    tt = load(runs, "tt")
    lines = [f"trimmed S21 at 3 GHz, settled codes found continuously (run folder {runs})",
             f"tt: code {tt['code_settled']:.2f}, S21 {tt['s21_3g_db']:.2f} dB; every current +10 %: "
             f"{tt['s21_bias_db']:+.2f} dB (" + ", ".join(f"{LABELS[name]} {tt[f'{name}_bias_db']:+.2f}" for name in PATH) + ")"]
    corners = {corner: load(runs, corner) for corner in (*RES_CORNERS, *SIGNOFF_CORNERS)}
    for corner, one in corners.items():
        terms = shares(one, tt)
        lines.append(f"{corner}: code {one['code_settled']:.2f}, S21 {terms['s21_3g']:+.2f} dB against tt ("
                     + ", ".join(f"{LABELS[name]} {terms[name]:+.2f}" for name in PATH) + ")")
    ends = {corner: corners[corner]["s21_3g_db"] - tt["s21_3g_db"] for corner in SIGNOFF_CORNERS}
    worst = max(ends, key=lambda corner: abs(ends[corner]))
    lines.append(f"spread of the settled gain: {abs(ends[worst]):.2f} dB at {worst} "
                 f"({', '.join(f'{corner} {value:+.2f}' for corner, value in ends.items())})")
    return lines


def crossings(runs, reference="tt"):
    """Lines: amp.s21_3g_db of every corner of a crossings run against `reference`, from its values.csv."""
    path = Path(runs) / "spec/values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; run make crossings")
    values = {}
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            if row.get("row") == "s21_3g_trim_tt":
                values[row["where"]] = float(row["value"])
    if reference not in values or len(values) < 2:
        raise MeasurementError(f"{path}: trimmed S21 at 3 GHz at {reference} and at least one other corner wanted, found {sorted(values)}")
    lines = [f"trimmed S21 at 3 GHz against {reference} ({values[reference]:.2f} dB), from {path}"]
    lines += [f"{corner}: {value - values[reference]:+.2f} dB" for corner, value in values.items() if corner != reference]
    worst = max((corner for corner in values if corner != reference), key=lambda corner: abs(values[corner] - values[reference]))
    lines.append(f"spread at the crossings: {abs(values[worst] - values[reference]):.2f} dB at {worst}")
    return lines


def main(argv):
    try:
        if argv[:1] == ["bench"]:
            waves.show(run(bench.Context()))
        elif argv[:1] == ["summary"] and len(argv) == 2:
            print("\n".join(summary(argv[1])))
        elif argv[:1] == ["crossings"] and len(argv) == 2:
            print("\n".join(crossings(argv[1])))
        else:
            print("usage: python3 -m pelwideband.spread bench | summary DIR | crossings DIR")
            return 2
    except (MeasurementError, spice.SimulationError) as error:
        print(f"Error: spread: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
