# ----------------------------------------------------------------------------
# units.py  resistor units of the blocks under both kit model sets
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .meas import MeasurementError

BLOCKS = "blocks/*.spice"
RUNS = Path("build/units")

# libs.tech/combined is what signoff loads; libs.tech/ngspice holds the
# width models of its own that other flows read
MODEL_SETS = {
    "combined": "libs.tech/combined/sky130.lib.spice",
    "ngspice": "libs.tech/ngspice/sky130.lib.spice",
}

# tt devices in each section, so that only the passives move
CORNERS = {"tt": "tt", "high": "hh", "low": "ll"}

BIAS = 0.1                              # V across each unit
TEMPERATURE = 27                        # C
JOBS = 2

RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")
WIDTH_MODEL = re.compile(r"_(\d+)p(\d+)$")
PARAMETER = re.compile(r"^([a-z]+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$")

# a unit is its model, w and l; terminals (2, or 3 with the body) go with the model
Unit = namedtuple("Unit", "model w l terminals")


# ---- unit finder -------------------------------------------------------------

def _lines(text):
    """(line number, words) of each netlist statement, continuations joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s|\s\$$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise MeasurementError(f"line {number}: a continuation with no statement before it")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


def _unit(words, where):
    """Unit of a kit resistor instance, None for any other statement."""
    if words[0][0] not in "xX":
        return None
    models = [index for index, word in enumerate(words) if RESISTOR.match(word.lower())]
    if not models:
        return None
    index = models[0]
    model = words[index].lower()
    params = {}
    for word in words[index + 1:]:
        match = PARAMETER.match(word.lower())
        if not match:
            raise MeasurementError(f"{where}: {words[0]}: unreadable parameter {word!r}")
        params[match[1]] = float(match[2])
    if set(params) - {"w", "l"}:
        raise MeasurementError(f"{where}: {words[0]}: parameters {sorted(params)}, only w and l are read")
    if "l" not in params:
        raise MeasurementError(f"{where}: {words[0]}: {model} with no l")

    width = WIDTH_MODEL.search(model)
    if width:
        drawn = float(f"{width[1]}.{width[2]}")
        if "w" in params and not math.isclose(params["w"], drawn, rel_tol=1e-9):
            raise MeasurementError(f"{where}: {words[0]}: w={params['w']:g} on the {drawn:g} um width model")
        w = drawn
    elif "w" in params:
        w = params["w"]
    else:
        raise MeasurementError(f"{where}: {words[0]}: {model} with no w")
    if w <= 0 or params["l"] <= 0:
        raise MeasurementError(f"{where}: {words[0]}: w={w:g} l={params['l']:g}")
    if index not in (3, 4):
        raise MeasurementError(f"{where}: {words[0]}: {index - 1} terminals")
    return Unit(model, w, params["l"], index - 1)


def find_units(paths):
    """{Unit: {block: instances}} of every kit resistor in the netlists at `paths`."""
    units = {}
    terminals = {}
    paths = [Path(path) for path in paths]
    if not paths:
        raise MeasurementError("no netlists to read")
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"{path}: missing netlist")
        for number, words in _lines(path.read_text()):
            unit = _unit(words, f"{path}:{number}")
            if unit and terminals.setdefault(unit.model, unit.terminals) != unit.terminals:
                raise MeasurementError(f"{path}:{number}: {words[0]}: {unit.model} with "
                                       f"{unit.terminals} terminals, elsewhere {terminals[unit.model]}")
            if unit:
                used = units.setdefault(unit, {})
                used[path.stem] = used.get(path.stem, 0) + 1
    if not units:
        raise MeasurementError(f"no kit resistor in {', '.join(str(path) for path in paths)}")
    return dict(sorted(units.items()))


# ---- decks and their output --------------------------------------------------

def _instance(unit, index):
    nets = f"n{index} 0" + (" 0" if unit.terminals == 3 else "")
    if WIDTH_MODEL.search(unit.model):
        return f"XR{index} {nets} {unit.model} l={unit.l:g}"
    return f"XR{index} {nets} {unit.model} w={unit.w:g} l={unit.l:g}"


def deck(units, library, section):
    """Deck of every unit alone on BIAS volts, printing r0, r1, ... in ohm."""
    if '"' in str(library) or "\n" in str(library):
        raise MeasurementError(f"{str(library)!r}: a path with a quote or a line break cannot be read")
    lines = [f"resistor units, {section}",
             f'.lib "{library}" {section}',
             f".temp {TEMPERATURE}", ""]
    for index, unit in enumerate(units):
        lines.append(f"V{index} n{index} 0 {BIAS}")
        lines.append(_instance(unit, index))
    lines += ["", ".control", "op"]
    for index in range(len(units)):
        lines.append(f"let r{index} = {BIAS}/(-i(v{index}))")
        lines.append(f"echo r{index} = $&r{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(log, count):
    """The `count` values r0 .. r(count-1) of a units deck's log; a missing, extra or unphysical one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*r(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"r{index}: unreadable value {match[2]!r}") from None
        if index in found:
            raise MeasurementError(f"r{index} printed twice")
        found[index] = value
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasurementError(f"no value for unit{'s' if len(missing) > 1 else ''} "
                               + ", ".join(f"r{index}" for index in missing))
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise MeasurementError(f"values for units that the deck does not hold: r{extra[0]}")
    values = [found[index] for index in range(count)]
    for index, value in enumerate(values):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"r{index} = {value:g} ohm")
    return values


# ---- table -------------------------------------------------------------------

def swing_pct(value, typical):
    """Change of a corner's value from the typical one, in percent."""
    if not (typical > 0 and value > 0):
        raise MeasurementError(f"resistances {value:g} and {typical:g} ohm")
    return 100.0 * (value / typical - 1.0)


def _name(unit):
    short = unit.model.removeprefix("sky130_fd_pr__")
    return f"{short} l={unit.l:g}" if WIDTH_MODEL.search(unit.model) else f"{short} w={unit.w:g} l={unit.l:g}"


def table(units, results):
    """Text table: each unit, where it is used, and under each model set its tt value and swings.

    `results` is {model set: {corner: [ohm, one a unit]}} with the corners tt, high and low.
    """
    header = ["unit", "used in"]
    for name in results:
        header += [f"{name} tt ohm", "high %", "low %"]
    rows = []
    for index, (unit, used) in enumerate(units.items()):
        row = [_name(unit), ", ".join(f"{block} {count}" for block, count in used.items())]
        for values in results.values():
            typical = values["tt"][index]
            row += [f"{typical:.1f}", f"{swing_pct(values['high'][index], typical):+.1f}",
                    f"{swing_pct(values['low'][index], typical):+.1f}"]
        rows.append(row)
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]

    def line(row):
        cells = [cell.ljust(width) if column < 2 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        return "  ".join(cells).rstrip()

    rule = "  ".join("-" * width for width in widths)
    return "\n".join([line(header), rule] + [line(row) for row in rows]) + "\n"


# ---- runs --------------------------------------------------------------------

def measure(units, kit, folder):
    """{model set: {corner: [ohm]}}, one ngspice run a model set and corner in folder."""
    jobs = [(name, corner) for name in MODEL_SETS for corner in CORNERS]

    def one(job):
        name, corner = job
        library = Path(kit) / MODEL_SETS[name]
        if not library.is_file():
            raise MeasurementError(f"{library}: missing model library")
        log = spice.run(deck(list(units), library, CORNERS[corner]), Path(folder) / f"{name}_{corner}", "units")
        try:
            return resistances(log, len(units))
        except MeasurementError as error:
            raise MeasurementError(f"{folder}/{name}_{corner}/units.log: {error}") from None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        values = list(pool.map(one, jobs))
    results = {name: {} for name in MODEL_SETS}
    for (name, corner), found in zip(jobs, values):
        results[name][corner] = found
    return results


def main(argv):
    if len(argv) > 1:
        raise MeasurementError("usage: python3 -m pelwideband.units")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    units = find_units(sorted(Path().glob(BLOCKS)))
    results = measure(units, Path(root) / "sky130A", RUNS)
    text = table(units, results)
    (RUNS / "table.txt").write_text(text)
    print(f"Resistor units of {BLOCKS}, {BIAS:g} V across each, {TEMPERATURE} C; "
          f"high and low are the kit's res/cap corners hh and ll")
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (MeasurementError, spice.SimulationError, OSError) as error:
        print(f"Error: units: {error}")
        sys.exit(1)
