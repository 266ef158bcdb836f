# ----------------------------------------------------------------------------
# views.py  Touchstone views of the calibrated IP, from a sign-off simulation
# ----------------------------------------------------------------------------
# python3 -m pelwideband.views RUNS OUT
#   RUNS: the output folder of `signoff sim signoff/pelwideband.toml amp package`
#   at the four corners; OUT gets pelwideband_DUT_CORNER.s2p for each.
import sys
from pathlib import Path

from . import bench, meas, spice
from .meas import MeasurementError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
VIEWS = {"die": "amp", "package": "package"}     # view: the bench that writes BENCH_cal.s2p


def calibrated_code(log_path):
    """The calibrated code that a command bench printed as `code = N` in its log; a missing log, no such line,
    two different codes, or a value that is not a 5-bit code raises."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing command log")
    matches = (spice.VALUE.match(line) for line in path.read_text(errors="replace").splitlines())
    codes = {float(match[2]) for match in matches if match and match[1].lower() == "code"}
    if not codes:
        raise MeasurementError(f"{path}: no `code = N` line (0 calibrated codes printed, not one)")
    if len(codes) > 1:
        raise MeasurementError(f"{path}: {len(codes)} calibrated codes printed, not one")
    code = codes.pop()
    if code != int(code) or not 0 <= code <= 31:
        raise MeasurementError(f"{path}: garbled, code = {code:g} is not a 5-bit code")
    return int(code)


def touchstone(runs, out):
    """[path] of the views written: each corner's calibrated .s2p, checked as the benches read it, with a header."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for view, name in VIEWS.items():
        for corner in CORNERS:
            folder = Path(runs) / "spec" / name / corner
            source = folder / f"{name}_cal.s2p"
            meas.load_touchstone(source, points=bench.SWEEP_POINTS, f_stop=20e9)
            code = calibrated_code(folder / "command.log")
            target = out / f"pelwideband_{view}_{corner}.s2p"
            header = (f"! pelwideband, {'on the die bench' if view == 'die' else 'in the package of benches/package.inc'}, "
                      f"corner {corner}, calibrated code {code}\n! S-parameters from ngspice .sp, ports RFIN (1) and RFOUT (2), 50 ohm\n")
            target.write_text(header + source.read_text())
            written.append(target)
    return written


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pelwideband.views RUNS OUT")
        return 2
    try:
        written = touchstone(argv[1], argv[2])
    except MeasurementError as error:
        print(f"Error: views: {error}")
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
