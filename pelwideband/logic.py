# ----------------------------------------------------------------------------
# logic.py  command benches of the SAR trim search: Icarus benches and the flow
# ----------------------------------------------------------------------------
"""python3 -m pelwideband.logic tb|reset|flow [FOLDER]

tb and reset compile rtl/sar_fsm.sv with their bench in Icarus, run it and
print the bench's figures; flow runs flow/run_flow.sh (the stock OpenROAD flow,
slow and fast corners) and prints the worst setup and hold slack and the
detailed router's violations. Work goes to FOLDER, else $SIGNOFF_DIR, else
build/logic/<bench>. Anything missing or unreadable exits 1 with its reason.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_fsm.sv"

# bench: (testbench, the figure that is judged, the count that must be above zero)
BENCHES = {
    "tb": (ROOT / "benches" / "fsm_tb.sv", "failures", "checks"),
    "reset": (ROOT / "benches" / "fsm_reset_tb.sv", "unknown_outputs", "samples"),
}
SIM_SECONDS = 120
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
FLOW_MINUTES = 15
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
STA_DIGITS = 0.002       # ns: the corner report keeps 4 decimals, the metrics more


class LogicError(RuntimeError):
    """A run or a report that cannot give a trustworthy figure."""


# ---- printed figures ---------------------------------------------------------

def figures(text, names):
    """{name: int} of `name = N` lines in a bench's output: each name exactly once, a whole number."""
    found = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise LogicError(f"no '{name} = N' line in the bench's output")
        if len(lines) > 1:
            raise LogicError(f"'{name}' printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if match is None:
            raise LogicError(f"garbled figure line: {lines[0]!r}")
        found[name] = int(match[1])
    return found


def simulate(testbench, judged, count, folder):
    """Compile the RTL with a bench into `folder`, run it, and return the judged figure and the count."""
    testbench, folder = Path(testbench), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{testbench.stem}.vvp"
    image.unlink(missing_ok=True)
    try:
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(testbench)],
                               capture_output=True, text=True, timeout=SIM_SECONDS)
    except FileNotFoundError:
        raise LogicError("iverilog is not installed") from None
    (folder / f"{testbench.stem}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {testbench.name}: {build.stderr.strip()[-2000:]}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=SIM_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp ran over {SIM_SECONDS} s on {testbench.name}") from None
    (folder / f"{testbench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp exited {run.returncode} on {testbench.name}: {(run.stdout + run.stderr).strip()[-2000:]}")
    values = figures(run.stdout, (judged, count))
    if values[count] == 0:
        raise LogicError(f"{testbench.name} printed {count} = 0: it judged nothing")
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    return {judged: values[judged], count: values[count]}


# ---- flow reports ------------------------------------------------------------

def corner_slack(text):
    """{corner: {"setup_slack_ns": x, "hold_slack_ns": y}} of flow/corner_slack.tcl's report.

    Every corner of CORNERS must have its section with both numbers once.
    """
    sections = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 2:
            corner = fields[1]
            if corner in sections:
                raise LogicError(f"corner {corner} reported twice (line {number})")
            sections[corner] = {}
        elif fields[0] in ("setup_slack_ns", "hold_slack_ns") and len(fields) == 2 and corner is not None:
            try:
                value = float(fields[1])
            except ValueError:
                raise LogicError(f"garbled slack on line {number}: {line.strip()!r}") from None
            if value != value or abs(value) > 1e6:
                raise LogicError(f"slack out of range on line {number}: {line.strip()!r}")
            if fields[0] in sections[corner]:
                raise LogicError(f"{fields[0]} twice at corner {corner} (line {number})")
            sections[corner][fields[0]] = value
        else:
            raise LogicError(f"garbled line {number} of the corner report: {line.strip()!r}")
    for corner in CORNERS:
        if corner not in sections:
            raise LogicError(f"no section for corner {corner} in the corner report")
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if name not in sections[corner]:
                raise LogicError(f"no {name} at corner {corner} in the corner report")
    return sections


def worst_slack(sections):
    """Worst setup and hold slack over the corners."""
    return {name: min(sections[corner][name] for corner in CORNERS) for name in ("setup_slack_ns", "hold_slack_ns")}


def route_violations(metrics, drc_report=None):
    """The detailed router's final violation count, from its metrics (and its report, if given, must agree)."""
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise LogicError(f"no violation count in the detailed route's metrics (detailedroute__route__drc_errors = {value!r})")
    if drc_report is not None:
        listed = len(re.findall(r"(?m)^violation type:", drc_report))
        if listed != value:
            raise LogicError(f"the router's report lists {listed} violations, its metrics {value}")
    return value


def derates(sdc):
    """{"early": x, "late": y} of the set_timing_derate lines of a written SDC; each must be there."""
    found = {}
    for line in sdc.splitlines():
        if line.split()[:1] != ["set_timing_derate"]:
            continue
        match = re.search(r"-(early|late)\b.*?\s([0-9.]+)\s*$", line)
        if match is None:
            raise LogicError(f"garbled derate: {line.strip()!r}")
        found.setdefault(match[1], set()).add(float(match[2]))
    for side, factor in DERATE.items():
        if found.get(side) != {factor}:
            raise LogicError(f"the flow's final SDC derates {side} by {sorted(found.get(side, []))}, not {factor}")
    return {side: factor for side, factor in DERATE.items()}


def read_flow(work):
    """Figures of a finished flow under its WORK_HOME."""
    base = ("sky130hd", "sar_fsm", "base")
    reports, logs, results = (Path(work, kind, *base) for kind in ("reports", "logs", "results"))

    def text(path):
        if not path.is_file():
            raise LogicError(f"the flow wrote no {path}")
        return path.read_text(errors="replace")

    def metrics(path):
        try:
            return json.loads(text(path))
        except json.JSONDecodeError as error:
            raise LogicError(f"{path} is not JSON: {error}") from None

    derates(text(results / "6_final.sdc"))
    worst = worst_slack(corner_slack(text(reports / "6_corner_slack.rpt")))
    final = metrics(logs / "6_report.json")
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        if not isinstance(final.get(key), (int, float)) or abs(final[key] - worst[name]) > STA_DIGITS:
            raise LogicError(f"the corner report's worst {name} {worst[name]} disagrees with the flow's {key} {final.get(key)!r}")
    violations = route_violations(metrics(logs / "5_2_route.json"), text(reports / "5_route_drc.rpt"))
    return {**worst, "route_violations": violations}


def flow(folder):
    """Run the flow afresh in folder/orfs and read its figures."""
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    minutes = int(os.environ.get("FLOW_MINUTES", FLOW_MINUTES))
    if minutes <= 0:
        raise LogicError(f"FLOW_MINUTES = {minutes}: the flow needs a time limit")
    try:
        run = subprocess.run([str(FLOW_SCRIPT), str(work)], env={**os.environ, "FLOW_MINUTES": str(minutes)},
                             capture_output=True, text=True, timeout=minutes * 60 + 120)
    except subprocess.TimeoutExpired:
        raise LogicError(f"the flow ran over {minutes} min") from None
    if run.returncode != 0:
        log = work / "flow.log"
        tail = log.read_text(errors="replace")[-3000:] if log.is_file() else run.stderr[-3000:]
        reason = f"timed out after {minutes} min" if run.returncode in (124, 137) else f"exited {run.returncode}"
        raise LogicError(f"the flow {reason}:\n{tail}")
    return read_flow(work)


# ---- entry -------------------------------------------------------------------

def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in (*BENCHES, "flow"):
        raise LogicError("usage: python3 -m pelwideband.logic tb|reset|flow [FOLDER]")
    bench = argv[0]
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / bench)
    values = flow(folder.resolve()) if bench == "flow" else simulate(*BENCHES[bench], folder.resolve())
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LogicError as error:
        print(f"Error: {error}")
        sys.exit(1)
