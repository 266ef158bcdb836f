# ----------------------------------------------------------------------------
# plots.py  the datasheet's plots from a sign-off run, the model sweeps and the layout
# ----------------------------------------------------------------------------
# python3 doc/plots.py --run "signoff run of revision abc1234, extracted leaves"
#         [--signoff build/signoff/pelwideband] [--sweeps doc/sweeps.csv] [--out doc]
#         [--only sparams,nf,p1db,sweeps,layout]
#
# Every input is read and checked before any picture is drawn; a missing or
# garbled file stops the script with exit code 1 and the file's name.
import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from pelwideband import bench, meas, spice, tone, waves  # noqa: E402
from pelwideband.meas import MeasurementError  # noqa: E402
from pelwideband.views import calibrated_code  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BAND = (2e9, 4e9)
S21_MIN_DB = 9.0                  # signoff/pelwideband.limits.toml, s21_band
S11_MAX_DB = -5.0                 # s11_band
NF_MAX_DB = 5.5                   # nf_band
SHOWN = (0.5e9, 6e9)              # frequency span of the S-parameter plot
AGREE_DB = 0.01                   # a record against the figure its command.log printed
SIZE = (8.0, 5.0)                 # inches at DPI: 800 x 500 px
DPI = 100
COLOURS_PNG = 128                 # palette of the written PNGs, keeps each under ~100 kB

SWEEP_COLUMNS = ("process", "rescap", "vdd", "temp", "code", "code_continuous", "s21_3g_db", "nf_3g_db", "note")
SWEEP_NUMBERS = ("vdd", "temp", "code", "code_continuous", "s21_3g_db", "nf_3g_db")
PROCESSES = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:orange", "fs": "tab:purple"}
SUPPLIES = {1.62: "--", 1.8: "-", 1.98: ":"}
RESCAPS = {"low": ":", "typical": "-", "high": "--"}
SWEEP_SUPPLY = 1.62                     # the plotted supply, where S21 is least
TEMPS = (-40.0, 105.0)

LEAVES = ("stage1", "stage2", "trim_dac", "bias_gen", "ref_divider", "comparator")
UM_PER_PX = 0.25                  # rendering scale, the same for every leaf
GAP_UM = 15.0                     # space between the leaves in the picture

# KLayout script: each GDS rendered over its own bounding box at one um per pixel
RENDER = """\
import json
import pya
for source, target in json.loads(jobs):
    view = pya.LayoutView()
    view.load_layout(source, 0)
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()
    width = max(1, round(box.width() / float(umpp)))
    height = max(1, round(box.height() / float(umpp)))
    view.zoom_box(box)
    view.save_image(target, width, height)
    print("box", json.dumps([target, box.left, box.bottom, box.right, box.top]))
"""


# ---- readers ---------------------------------------------------------------

def logged(path):
    """{name: value} of the `name = value` lines of a command bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing command log")
    return spice.values(path.read_text(errors="replace"))


def logged_figure(path, name):
    value = logged(path).get(name)
    if value is None:
        raise MeasurementError(f"{path}: no `{name} = ...` line")
    return value


def agree(path, record, name, value):
    """A figure drawn from a record must be the one that its command.log printed."""
    printed = logged_figure(path, name)
    if abs(printed - value) > AGREE_DB:
        raise MeasurementError(f"{record}: gives {name} = {value:.4f}, {path} printed {printed:.4f}: not the same run")


def conditions(folder):
    """(supply in V, temperature in C) of a run folder, from its header.spice."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing corner header")
    text = path.read_text(errors="replace")
    temp = re.search(r"(?mi)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)", text)
    try:
        return float(vdd[1]), float(temp[1])
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: garbled, no .temp or .param vdd line") from None


def extracted_cells(folder):
    """The cells that a run simulated from their extracted layout, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing cell netlist")
    text = path.read_text(errors="replace")
    if not re.search(r"(?mi)^\.subckt\s", text):
        raise MeasurementError(f"{path}: garbled, no subcircuit")
    return tuple(re.findall(r"(?m)^\* (\w+), extracted by", text))


def run_folder(signoff, name, corner):
    folder = Path(signoff) / "spec" / name / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: missing run folder of bench {name} at {corner}")
    return folder


def netlist_kind(folders, run):
    """'extracted' or 'schematic' for a set of run folders, with the extracted cells named.

    All folders must agree, and the --run text must not name the other kind.
    """
    found = {folder: extracted_cells(folder) for folder in folders}
    kinds = set(found.values())
    if len(kinds) != 1:
        raise MeasurementError("run folders mix netlists: " + "; ".join(f"{folder}: {cells or 'schematic'}" for folder, cells in found.items()))
    cells = kinds.pop()
    kind = "extracted" if cells else "schematic"
    other = "schematic" if cells else "extracted"
    if other in run.lower() and kind not in run.lower():
        raise MeasurementError(f"--run says {other}, but {next(iter(found))}/cells.spice is {kind}")
    if re.search(r"\bmodel\b", run.lower()):
        raise MeasurementError(f"--run names a model run, but {next(iter(found)).parents[2]} is a transistor run")
    if cells:
        return kind, f"extracted {', '.join(cells)}, other blocks schematic"
    return kind, "every block schematic"


def read_sweeps(path):
    """Rows of the model sweep table, each a dict; every column checked.

    Columns: process (tt, ss, ff, sf, fs), rescap (low, typical, high), vdd (1.62, 1.8, 1.98 V), temp
    (-40 to 105 C), code (0 to 31), code_continuous, s21_3g_db, nf_3g_db
    (numbers), note (free text). A point appears once.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing sweep table")
    with path.open(newline="", errors="replace") as handle:
        # a generated table opens with '#' lines that name its generator
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        header = reader.fieldnames or []
        missing = [column for column in SWEEP_COLUMNS if column not in header]
        if missing:
            raise MeasurementError(f"{path}: garbled header, column {', '.join(missing)} missing")
        if len(set(header)) != len(header):
            raise MeasurementError(f"{path}: garbled header, a column appears twice")
        rows, seen = [], set()
        for row in reader:
            line = reader.line_num
            if None in row or any(row[column] is None for column in SWEEP_COLUMNS):
                count = sum(value is not None for key, value in row.items() if key is not None) + len(row.get(None, []))
                raise MeasurementError(f"{path}: garbled, line {line} has {count} fields, not {len(header)}")
            values = {"process": row["process"].strip(), "rescap": row["rescap"].strip(), "note": row["note"]}
            for column in SWEEP_NUMBERS:
                try:
                    values[column] = float(row[column])
                except ValueError:
                    raise MeasurementError(f"{path}: garbled, line {line} {column} '{row[column]}' is not a number") from None
                if not math.isfinite(values[column]):
                    raise MeasurementError(f"{path}: garbled, line {line} {column} is not finite")
            if values["process"] not in PROCESSES:
                raise MeasurementError(f"{path}: line {line} process '{values['process']}' is not one of {', '.join(PROCESSES)}")
            if values["rescap"] not in RESCAPS:
                raise MeasurementError(f"{path}: line {line} rescap '{values['rescap']}' is not one of {', '.join(RESCAPS)}")
            supply = min(SUPPLIES, key=lambda v: abs(v - values["vdd"]))
            if abs(supply - values["vdd"]) > 1e-6:
                raise MeasurementError(f"{path}: line {line} vdd {values['vdd']:g} is not one of 1.62, 1.8, 1.98")
            values["vdd"] = supply
            if not TEMPS[0] <= values["temp"] <= TEMPS[1]:
                raise MeasurementError(f"{path}: line {line} temp {values['temp']:g} is outside -40 to 105 C")
            if values["code"] != int(values["code"]) or not 0 <= values["code"] <= 31:
                raise MeasurementError(f"{path}: line {line} code {values['code']:g} is not a 5-bit code")
            point = (values["process"], values["rescap"], values["vdd"], values["temp"])
            if point in seen:
                raise MeasurementError(f"{path}: line {line} repeats {point[0]}, res/cap {point[1]}, {point[2]:g} V, {point[3]:g} C")
            seen.add(point)
            rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data rows in sweep table")
    return rows


# ---- loaders: every input of a plot, checked -------------------------------

def corner_label(folder, corner, code):
    vdd, temp = conditions(folder)
    return f"{corner}, {vdd:g} V, {temp:g} C, code {code}"


def load_sparams(args):
    curves = []
    folders = [run_folder(args.signoff, "amp", corner) for corner in CORNERS]
    kind, detail = netlist_kind(folders, args.run)
    for corner, folder in zip(CORNERS, folders):
        log = folder / "command.log"
        code = calibrated_code(log)
        record = folder / "amp_cal.s2p"
        network = meas.forward(meas.load_touchstone(record, points=bench.SWEEP_POINTS, f_stop=20e9), *BAND)
        figures = meas.band_figures(network, *BAND)
        agree(log, record, "s21_min_db", figures["s21_min_db"])
        agree(log, record, "s11_max_db", figures["s11_max_db"])
        curves.append((corner, corner_label(folder, corner, code), network.f, network.s_db[:, 1, 0], network.s_db[:, 0, 0]))
    return {"kind": kind, "detail": detail, "curves": curves, "source": f"{args.signoff}/spec/amp/CORNER/amp_cal.s2p"}


def load_nf(args):
    curves = []
    folders = [run_folder(args.signoff, "noise", corner) for corner in CORNERS]
    kind, detail = netlist_kind(folders, args.run)
    for corner, folder in zip(CORNERS, folders):
        log = folder / "command.log"
        code = calibrated_code(log)
        record = folder / "noise.dat"
        freq, density = meas.read_noise(record, f_stop=BAND[1])
        figure = meas.noise_figure(freq, density)
        agree(log, record, "nf_max_db", meas.nf_max_db(freq, density, f_lo=BAND[0], f_hi=BAND[1]))
        curves.append((corner, corner_label(folder, corner, code), freq, figure))
    return {"kind": kind, "detail": detail, "curves": curves, "source": f"{args.signoff}/spec/noise/CORNER/noise.dat"}


def load_p1db(args):
    """Stepped tones at every corner that the run holds; typical must be there.

    The p1db bench runs only at the corners of its rows (the stretch row is
    stated at typical), so the other corners are drawn when present.
    """
    base = Path(args.signoff) / "spec" / "p1db"
    corners = [corner for corner in CORNERS if (base / corner).is_dir()]
    if "tt" not in corners:
        raise MeasurementError(f"{base / 'tt'}: missing run folder of bench p1db at tt")
    folders = [run_folder(args.signoff, "p1db", corner) for corner in corners]
    kind, detail = netlist_kind(folders, args.run)
    curves = []
    for corner, folder in zip(corners, folders):
        log = folder / "command.log"
        code = calibrated_code(log)
        out = []
        for n, power in enumerate(bench.P1DB_POWERS):
            record = waves.read_wrdata(folder / f"p1db_{n}.dat", ["rfout"])
            if record["time"][-1] < bench.P1DB_STOP * (1 - meas.TOLERANCE):
                raise MeasurementError(f"{folder / f'p1db_{n}.dat'}: truncated, ends at {record['time'][-1]:.4g} s, "
                                       f"not {bench.P1DB_STOP:.4g} s")
            try:
                amplitude = tone.amplitude(record["time"], record["rfout"], tone.FTONE, tone.PERIODS)
            except MeasurementError as error:
                raise MeasurementError(f"{folder / f'p1db_{n}.dat'}: {error}") from None
            if amplitude <= 0:
                raise MeasurementError(f"{folder / f'p1db_{n}.dat'}: no 3 GHz component at RFOUT")
            out.append(amplitude)
        out = np.array(out)
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (bench.P1DB_POWERS / 10))
        gain = 20 * np.log10(2 * out / emf)
        pout = 10 * np.log10(out ** 2 / (2 * 50) / 1e-3)
        p1db = bench.compression_point(bench.P1DB_POWERS, gain)
        agree(log, folder / "p1db_N.dat", "p1db_in_dbm", p1db)
        agree(log, folder / "p1db_N.dat", "gain_small_db", gain[0])
        curves.append((corner, corner_label(folder, corner, code), gain, pout, p1db))
    return {"kind": kind, "detail": detail, "curves": curves, "source": f"{args.signoff}/spec/p1db/CORNER/p1db_N.dat",
            "corners": corners}


def load_sweeps(args):
    return {"rows": read_sweeps(args.sweeps), "source": str(args.sweeps)}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def load_layout(args):
    """Each leaf rendered by KLayout at UM_PER_PX, with its bounding box in um."""
    sources = [ROOT / "build/layout" / f"{leaf}.gds" for leaf in LEAVES]
    for source in sources:
        if not source.is_file() or source.stat().st_size == 0:
            raise MeasurementError(f"{source}: missing layout, run make layout")
    props = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not props.is_file():
        raise MeasurementError(f"{props}: missing KLayout layer properties of the kit")
    if shutil.which("klayout") is None:
        raise MeasurementError("klayout is not on the PATH")
    with tempfile.TemporaryDirectory(prefix="plots_layout_") as folder:
        script = Path(folder) / "render.py"
        script.write_text(RENDER)
        images = [Path(folder) / f"{leaf}.png" for leaf in LEAVES]
        try:
            jobs = json.dumps([[str(source), str(image)] for source, image in zip(sources, images)])
            done = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"jobs={jobs}",
                                   "-rd", f"umpp={UM_PER_PX}", "-rd", f"props={props}"],
                                  capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise MeasurementError("klayout timed out rendering the leaves") from None
        boxes = {}
        for line in done.stdout.splitlines():
            if not line.startswith("box ["):
                continue
            try:
                target, *corners = json.loads(line[4:])
                boxes[target] = tuple(float(value) for value in corners)
            except (json.JSONDecodeError, TypeError, ValueError):
                raise MeasurementError(f"klayout printed a garbled box: {line[:120]}") from None
            if len(corners) != 4:
                raise MeasurementError(f"klayout printed a garbled box: {line[:120]}")
        leaves = []
        for leaf, source, image in zip(LEAVES, sources, images):
            if done.returncode != 0 or not image.is_file() or str(image) not in boxes:
                tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
                raise MeasurementError(f"{source}: klayout did not render it: {' / '.join(tail) or 'no output'}")
            leaves.append((leaf, boxes[str(image)], matplotlib.image.imread(image)))
    # the GDS that the sign-off run hashed, when that run is at hand
    same = None
    report = Path(args.signoff) / "report.json"
    if report.is_file():
        try:
            inputs = json.loads(report.read_text()).get("inputs", {})
        except (json.JSONDecodeError, AttributeError):
            raise MeasurementError(f"{report}: garbled sign-off report") from None
        hashed = [inputs.get(f"build/layout/{leaf}.gds") for leaf in LEAVES]
        if all(hashed):
            same = all(value == digest(source) for value, source in zip(hashed, sources))
    return {"leaves": leaves, "same": same, "report": report}


# ---- drawings --------------------------------------------------------------

def figure():
    return plt.figure(figsize=SIZE, dpi=DPI)


def footnote(fig, run, kind, source):
    """The run, the kind of netlist and the source files, in one or two lines at the foot."""
    text = textwrap.fill(f"{run} | {kind} | {source}", width=165, subsequent_indent="    ")
    fig.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom")


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)


def draw_sparams(data, run):
    fig = figure()
    top, bottom = fig.subplots(2, 1, sharex=True)
    for corner, label, freq, s21, s11 in data["curves"]:
        shown = (freq >= SHOWN[0]) & (freq <= SHOWN[1])
        top.plot(freq[shown] / 1e9, s21[shown], color=COLOURS[corner], lw=1.2, label=label)
        bottom.plot(freq[shown] / 1e9, s11[shown], color=COLOURS[corner], lw=1.2)
    for axis in (top, bottom):
        shade_band(axis)
        axis.grid(True, lw=0.4, color="0.8")
    top.hlines(S21_MIN_DB, *(f / 1e9 for f in BAND), color="tab:red", lw=1.6, ls="--", label=f"limit, S21 >= {S21_MIN_DB:g} dB")
    bottom.hlines(S11_MAX_DB, *(f / 1e9 for f in BAND), color="tab:red", lw=1.6, ls="--", label=f"limit, S11 <= {S11_MAX_DB:g} dB")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(SHOWN[0] / 1e9, SHOWN[1] / 1e9)
    top.legend(fontsize=7, loc="lower center", ncol=2)
    bottom.legend(fontsize=7, loc="lower right")
    fig.suptitle(f"S21 and S11 at the calibrated code, 2.0-4.0 GHz band shaded ({data['kind']})", fontsize=10)
    footnote(fig, run, data["detail"], data["source"])
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return fig


def draw_nf(data, run):
    fig = figure()
    axis = fig.subplots()
    for corner, label, freq, nf in data["curves"]:
        axis.plot(freq / 1e9, nf, color=COLOURS[corner], lw=1.2, marker=".", ms=4, label=label)
    axis.axhline(NF_MAX_DB, color="tab:red", lw=1.6, ls="--", label=f"limit, NF <= {NF_MAX_DB:g} dB")
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_ylim(0, NF_MAX_DB + 1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, lw=0.4, color="0.8")
    axis.legend(fontsize=7, loc="lower right")
    fig.suptitle(f"Noise figure at the calibrated code, from .noise, 50-ohm source at 290 K ({data['kind']})", fontsize=10)
    footnote(fig, run, data["detail"], data["source"])
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return fig


def draw_p1db(data, run):
    fig = figure()
    left, right = fig.subplots(1, 2, sharex=True)
    powers = bench.P1DB_POWERS
    for n, (corner, label, gain, pout, p1db) in enumerate(data["curves"]):
        colour = COLOURS[corner]
        left.plot(powers, pout, color=colour, lw=1.2, marker=".", ms=5, label=label)
        left.plot(powers, powers + gain[0], color=colour, lw=0.7, ls=":")
        left.plot([p1db], [p1db + gain[0] - 1], "o", mfc="none", mec=colour, ms=9)
        right.plot(powers, gain, color=colour, lw=1.2, marker=".", ms=5, label=label)
        right.axhline(gain[0] - 1, color=colour, lw=0.7, ls=":")
        right.plot([p1db], [gain[0] - 1], "o", mfc="none", mec=colour, ms=9)
        right.annotate(f"{corner}: input P1dB {p1db:.1f} dBm", (p1db, gain[0] - 1), xytext=(-70, -28 - 14 * n), textcoords="offset points",
                       fontsize=7, color=colour, arrowprops={"arrowstyle": "-", "color": colour, "lw": 0.6})
    left.set_ylabel("Output power into 50 ohm (dBm)")
    right.set_ylabel("Transducer gain (dB)")
    for axis in (left, right):
        axis.set_xlabel("Available input power (dBm)")
        axis.grid(True, lw=0.4, color="0.8")
    left.legend(fontsize=7, loc="upper left")
    right.text(0.98, 0.97, "dotted: small-signal gain less 1 dB\nring: 1-dB compression", transform=right.transAxes,
               fontsize=7, ha="right", va="top")
    left.text(0.98, 0.03, "dotted: linear extrapolation", transform=left.transAxes, fontsize=7, ha="right", va="bottom")
    only = "" if len(data["corners"]) == len(CORNERS) else f"; the p1db run holds {', '.join(data['corners'])} only"
    fig.suptitle(f"3 GHz compression at the calibrated code ({data['kind']}){only}", fontsize=10)
    footnote(fig, run, data["detail"], data["source"])
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return fig


def draw_sweeps(data, run):
    fig = figure()
    left, right = fig.subplots(1, 2, sharex=True)
    lines = {}
    for row in data["rows"]:
        if row["vdd"] == SWEEP_SUPPLY:
            lines.setdefault((row["process"], row["rescap"]), []).append(row)
    if not lines:
        raise MeasurementError(f"{data['source']}: no points at {SWEEP_SUPPLY:g} V")
    order = lambda item: (list(PROCESSES).index(item[0][0]), list(RESCAPS).index(item[0][1]))
    for (process, rescap), rows in sorted(lines.items(), key=order):
        rows.sort(key=lambda row: row["temp"])
        temp = [row["temp"] for row in rows]
        style = {"color": PROCESSES[process], "ls": RESCAPS[rescap], "lw": 1.1, "marker": ".", "ms": 4}
        # the integer codes of 15 lines coincide: each line is lifted by less than 0.2 code
        lift = 0.08 * (list(PROCESSES).index(process) - 2) + 0.025 * (list(RESCAPS).index(rescap) - 1)
        left.plot(temp, [row["code"] + lift for row in rows], drawstyle="steps-mid", **style)
        right.plot(temp, [row["s21_3g_db"] for row in rows], **style)
    right.axhline(S21_MIN_DB, color="tab:red", lw=1.6, ls="--")
    right.text(TEMPS[0] + 2, S21_MIN_DB + 0.15, f"band limit {S21_MIN_DB:g} dB", color="tab:red", fontsize=7)
    left.set_ylabel("Calibrated code (lines apart by < 0.2 for legibility)")
    left.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(1))
    right.set_ylabel("S21 at 3 GHz after calibration (dB)")
    for axis in (left, right):
        axis.set_xlabel("Temperature (C)")
        axis.set_xlim(TEMPS[0] - 5, TEMPS[1] + 5)
        axis.grid(True, lw=0.4, color="0.8")
    handles = [plt.Line2D([], [], color=colour, lw=1.4, label=process) for process, colour in PROCESSES.items()
               if any(key[0] == process for key in lines)]
    handles += [plt.Line2D([], [], color="0.3", ls=style, lw=1.1, label=f"res/cap {rescap}") for rescap, style in RESCAPS.items()
                if any(key[1] == rescap for key in lines)]
    left.legend(handles=handles, fontsize=7, ncol=2, loc="best")
    fig.suptitle(f"Calibrated code and trimmed S21 at 3 GHz against temperature at {SWEEP_SUPPLY:g} V (model)", fontsize=10)
    footnote(fig, run, "model", data["source"])
    fig.tight_layout(rect=(0, 0.045, 1, 1))
    return fig


def draw_layout(data, run):
    fig = figure()
    axis = fig.add_axes((0.02, 0.06, 0.96, 0.86))
    x = 0.0
    tallest = max(box[3] - box[1] for _, box, _ in data["leaves"])
    for leaf, (left, bottom, right, top), image in data["leaves"]:
        width, height = right - left, top - bottom
        axis.imshow(image, extent=(x, x + width, 0, height), interpolation="antialiased")
        axis.add_patch(plt.Rectangle((x, 0), width, height, fill=False, lw=0.5, ec="0.5"))
        axis.text(x + width / 2, -0.04 * tallest, f"{leaf}\n{width:.1f} x {height:.1f} um",
                  ha="center", va="top", fontsize=8)
        x += width + GAP_UM
    axis.set_xlim(-GAP_UM / 2, x - GAP_UM / 2)
    axis.set_ylim(-0.14 * tallest, tallest * 1.02)
    axis.set_aspect("equal")
    axis.axis("off")
    bar = 50.0
    axis.plot([0, bar], [tallest * 0.9] * 2, color="black", lw=2)
    axis.text(bar / 2, tallest * 0.92, f"{bar:g} um", ha="center", va="bottom", fontsize=8)
    fig.suptitle("Drawn leaves at one scale, rendered from their GDS by KLayout", fontsize=10)
    if data["same"] is None:
        which = "build/layout/LEAF.gds from make layout"
    elif data["same"]:
        which = f"build/layout/LEAF.gds, the GDS hashed in {data['report']}"
    else:
        which = f"build/layout/LEAF.gds, NOT the GDS hashed in {data['report']}"
    footnote(fig, run, "drawn layout", which)
    return fig


PLOTS = {
    "sparams": (load_sparams, draw_sparams, "plot_sparams.png"),
    "nf": (load_nf, draw_nf, "plot_nf.png"),
    "p1db": (load_p1db, draw_p1db, "plot_p1db.png"),
    "sweeps": (load_sweeps, draw_sweeps, "plot_sweeps.png"),
    "layout": (load_layout, draw_layout, "layout_core.png"),
}


def save(fig, path):
    """The figure as a palette PNG of COLOURS_PNG colours."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLOURS_PNG, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)


def arguments(argv):
    parser = argparse.ArgumentParser(description="the datasheet's plots")
    parser.add_argument("--run", required=True, help="the run that made the inputs, printed on every plot")
    parser.add_argument("--signoff", default="build/signoff/pelwideband", help="the sign-off run's output folder")
    parser.add_argument("--sweeps", default="doc/sweeps.csv", help="the model sweep table")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated subset of " + ", ".join(PLOTS))
    args = parser.parse_args(argv)
    args.only = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in args.only if name not in PLOTS]
    if unknown or not args.only:
        parser.error(f"--only takes {', '.join(PLOTS)}, not {', '.join(unknown) or 'nothing'}")
    if not args.run.strip():
        parser.error("--run must name the run")
    return args


def main(argv=None):
    args = arguments(argv)
    try:
        loaded = {}
        for name in args.only:
            loaded[name] = PLOTS[name][0](args)
        out = Path(args.out)
        if not out.is_dir():
            raise MeasurementError(f"{out}: missing output folder")
    except MeasurementError as error:
        print(f"Error: plots: {error}", file=sys.stderr)
        return 1
    for name in args.only:
        path = out / PLOTS[name][2]
        save(PLOTS[name][1](loaded[name], args.run), path)
        print(f"{path}: {path.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
