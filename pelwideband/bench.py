# ----------------------------------------------------------------------------
# bench.py  command benches that need the calibrated code
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from . import loop, meas, spice, tone, waves
from .meas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SWEEP_POINTS = 400                      # 0.1-20 GHz, 50 MHz apart
RESET_CODE = 12
DONE_BY = 5.1e-6                        # code read-back time of the calibration run


# ---- run context -----------------------------------------------------------

class Context:
    """Paths and conditions that signoff gives a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if name not in os.environ]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def preamble(self, title, netlist=None):
        cells = netlist or self.netlist
        return (f"{title}\n.include {self.header}\n.include {cells}\n.include {KIT_CELLS}\n"
                f".include {ROOT}/blocks/pelwideband.spice\n")


def rig(folder):
    """benches/rig.inc and the FSM harness for a deck in `folder`, the FSM's build linked in."""
    build = ROOT / "build/sar_fsm.vvp"
    if not build.is_file():
        raise MeasurementError(f"{build} is missing: run make rtl")
    link = Path(folder) / "sar_fsm.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(build)
    harness = (ROOT / "benches/fsm_io.inc").read_text().replace("$ROOT/build/sar_fsm.vvp", "./sar_fsm.vvp")
    fixture = (ROOT / "benches/rig.inc").read_text()
    fixture = fixture.replace(".include ../blocks/pelwideband.spice\n", "").replace(".include fsm_io.inc\n", "")
    return harness + fixture


def calibrate(context, temp=None):
    """The code that the FSM finds after power-up at this corner and sample, or at another temperature."""
    deck = context.preamble("* power-up calibration") + (f".temp {temp:g}\n" if temp is not None else "")
    deck += ".param tovr=1 tone=0 ftone=3e9 tdelay=0\n" + rig(context.folder)
    deck += f""".tran 1n {DONE_BY + 0.1e-6:.3g}
.options method=gear
.control
run
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(done) {' '.join(f'v({bit})' for bit in waves.BITS)}
.endc
.end
"""
    name = "powerup" if temp is None else f"powerup_{temp:g}"
    deck = deck.replace("powerup.dat", f"{name}.dat")
    spice.run(deck, context.folder, name, minutes=20)
    record = waves.read_wrdata(context.folder / f"{name}.dat", ["done", *waves.BITS])
    cycles, _ = waves.settle(record, context.vdd)
    return waves.code_at(record, DONE_BY, context.vdd), cycles


def fixed_code(code):
    """Sources of a fixed-code deck: supply, references and code pins driven by kit buffers."""
    bits = "\n".join(f".param b{4 - i}={(code >> (4 - i)) & 1}" for i in range(5))
    pins = "\n".join(f"Vt{n} t{n} 0 {{b{n}*vdd}}\nXt{n} t{n} 0 0 vdd vdd code{n} sky130_fd_sc_hd__buf_2" for n in range(4, -1, -1))
    return f"""{bits}
Vsup  vsup 0  {{vdd}}
Rsup  vsup vdd 0.05
Vref  vrefs 0 1.2
Rref  vrefs vref 100
{pins}
Xts   0 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
Xip   rfin rfout vref code4 code3 code2 code1 code0 swap cmp vdd 0 pelwideband
.nodeset v(xip.xbg.vn)=0.65
"""


def alter(code):
    return "\n".join(f"alterparam b{n}={(code >> n) & 1}" for n in range(4, -1, -1)) + "\nreset\n"


# ---- amp -------------------------------------------------------------------

def sparams(context, base, codes, temp=None, name="amp"):
    """{label: Network} of .sp runs at the fixed codes {label: code}, at the header's or another temperature."""
    control = "".join(f"{alter(value)}sp lin {SWEEP_POINTS} 0.1e9 20e9\nlet Rbase = 50\nwrs2p {name}_{label}.s2p\n" for label, value in codes.items())
    deck = context.preamble("* S-parameters at fixed codes") + fixed_code(base) + (f".temp {temp:g}\n" if temp is not None else "")
    deck += "V1    rfin  0 dc 0 ac 1 portnum 1 z0 50\nV2    rfout 0 dc 0 ac 0 portnum 2 z0 50\n.control\n" + control + ".endc\n.end\n"
    spice.run(deck, context.folder, name, minutes=20)
    return {label: meas.load_touchstone(context.folder / f"{name}_{label}.s2p", points=SWEEP_POINTS, f_stop=20e9) for label in codes}


def amp(context):
    """S-parameters at the calibrated code, at codes 0 and 31, and at the reset code."""
    code, cycles = calibrate(context)
    networks = sparams(context, code, {"cal": code, "code0": 0, "code31": 31, "reset": RESET_CODE})
    trimmed = meas.band_figures(meas.forward(networks["cal"], 2e9, 4e9))
    edges = {"s21_2g_db": trimmed["s21_lo_db"], "s21_4g_db": trimmed["s21_hi_db"], "tilt_db": trimmed["tilt_db"]}
    untrimmed = meas.band_figures(networks["reset"])
    stable = [meas.stability(networks[label]) for label in ("cal", "code0", "code31")]
    return {
        "code": code,
        "settle_cycles": cycles,
        "s21_min_db": trimmed["s21_min_db"],
        "s11_max_db": trimmed["s11_max_db"],
        "s21_3g_db": trimmed["s21_3g_db"],
        **edges,
        "s21_3g_untrimmed_db": untrimmed["s21_3g_db"],
        "k_min": min(one["k_min"] for one in stable),
        "delta_max": max(one["delta_max"] for one in stable),
    }


# ---- drift -----------------------------------------------------------------

TEMPERATURES = (-40.0, 105.0)


def dac_share(code):
    """I_dac / I0 = 0.40 + 0.04 code."""
    return 0.40 + 0.04 * code


def reference_currents(context, code):
    """{temperature: I0} at both ends of the range, from operating points at a fixed code."""
    probe = "@m.xip.xbg.xmno.msky130_fd_pr__nfet_01v8[id]"
    control = "".join(f"option temp={t:g}\nop\nlet i0 = {probe}\necho i0_{n} = $&i0\n" for n, t in enumerate(TEMPERATURES))
    deck = context.preamble("* I0 at both temperature ends") + fixed_code(code) + "Rin rfin 0 50\nRout rfout 0 50\n.control\n" + control + ".endc\n.end\n"
    values = spice.values(spice.run(deck, context.folder, "reference", minutes=20))
    currents = {t: values.get(f"i0_{n}") for n, t in enumerate(TEMPERATURES)}
    if any(value is None or value <= 0 for value in currents.values()):
        raise MeasurementError(f"I0 not printed, or not a sink, at both temperatures: {currents}")
    return currents


def drift(context):
    """S21 with the code found at this corner's temperature, held, at the other end of the range.

    Also the current ratio that the loop asks for between the two ends,
    I0(hot) (0.40 + 0.04 code_hot) / I0(cold) (0.40 + 0.04 code_cold), from a
    second search at the other end, beside I0(hot)/I0(cold) alone.
    """
    code, _ = calibrate(context)
    here = float(os.environ.get("SIGNOFF_TEMP", "27"))
    other = TEMPERATURES[1] if here < sum(TEMPERATURES) / 2 else TEMPERATURES[0]
    network = sparams(context, code, {"held": code}, temp=other, name="drift")["held"]
    figures = meas.band_figures(meas.forward(network, 2e9, 4e9))
    code_other, _ = calibrate(context, temp=other)
    cold, hot = TEMPERATURES
    code_cold, code_hot = (code, code_other) if other == hot else (code_other, code)
    currents = reference_currents(context, code)
    i0_ratio = currents[hot] / currents[cold]
    return {"code": code, "code_other": code_other, "temp_measured": other,
            "s21_min_db": figures["s21_min_db"], "s21_3g_db": figures["s21_3g_db"],
            "i0_ratio": i0_ratio, "loop_ratio": i0_ratio * dac_share(code_hot) / dac_share(code_cold)}


# ---- noise -----------------------------------------------------------------

def noise(context):
    """Noise figure over 2-4 GHz at the calibrated code, port resistor at 290 K."""
    code, _ = calibrate(context)
    points = 21
    # ngspice takes a resistor's noise temperature as its instance temp in
    # kelvin plus its model's tnom in Celsius, so the port model has tnom = 0
    deck = context.preamble("* noise figure at the calibrated code") + fixed_code(code) + f"""Vs    src   0 dc 0 ac 1
Rs    src   rfin rport r=50 temp=16.85
.model rport r tnom=0
Rl    rfout 0 50 noisy=0
.control
noise v(rfout) Vs lin {points} 2e9 4e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
"""
    spice.run(deck, context.folder, "noise", minutes=20)
    freq, density = meas.read_noise(context.folder / "noise.dat", points=points, f_stop=4e9)
    return {"code": code, "nf_max_db": meas.nf_max_db(freq, density)}


# ---- biasloop --------------------------------------------------------------

LOOPS = {"stage1": ("VB1", ("X", "VSS")), "stage2": ("VB2", ("Z", "VSS"))}       # MB1, MB2: gate, channel
LOOP_CODES = (0, 12, 31)


def dac_net(net):
    """The probe path of a trim_dac net in the fixed-code deck: a port is the top's own net."""
    text = (ROOT / "blocks/trim_dac.spice").read_text()
    ports = next(line.split()[2:] for line in text.split("\n") if line.lower().startswith(".subckt trim_dac"))
    top = next(line.split()[1:-1] for line in (ROOT / "blocks/pelwideband.spice").read_text().split("\n") if line.endswith(" trim_dac"))
    upper = [port.upper() for port in ports]
    return f"xip.{top[upper.index(net.upper())].lower()}" if net.upper() in upper else f"xip.xdac.{net.lower()}"


def biasloop(context):
    """Loop gain of each bias reference, broken at its mirror gate, and I(M1)/(4 I_tail) at codes 0, 12, 31 and the calibrated code."""
    calibrated, _ = calibrate(context)
    text = context.netlist.read_text()
    margins = []
    for stage, (old, ends) in LOOPS.items():
        broken = loop.break_gate(text, "trim_dac", old, ends, "brk_" + stage, "Vinj_" + stage)
        cells = context.folder / f"cells_{stage}.spice"
        cells.write_text(broken)
        control = "".join(f"{alter(code)}ac dec 40 1e3 1e11\nlet t = -v({dac_net(old)}) / v(xip.xdac.brk_{stage})\n"
                          f"set wr_singlescale\nwrdata loop_{stage}_{code}.dat real(t) imag(t)\n" for code in LOOP_CODES)
        deck = context.preamble(f"* loop gain of the {stage} reference", cells) + fixed_code(RESET_CODE) + \
            "Rin rfin 0 50\nRout rfout 0 50\n.control\n" + control + ".endc\n.end\n"
        spice.run(deck, context.folder, f"loop_{stage}", minutes=20)
        for code in LOOP_CODES:
            table = np.loadtxt(context.folder / f"loop_{stage}_{code}.dat")
            if table.ndim != 2 or table.shape[1] != 3:
                raise MeasurementError(f"loop_{stage}_{code}.dat: garbled loop-gain record")
            margins.append(loop.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]))

    # the kit's model reports [id] in the direction a finger conducts, however it is listed
    sums = {"m1": ("G1", ("D1", "S1")), "tail": ("ITAIL", ("ST", "VSS"))}
    probes = {name: [f"@m.xip.xs1.{inst.lower()}.m{model.lower()}[id]" for inst, model in loop.mos_instances(text, "stage1", gate, ends)]
              for name, (gate, ends) in sums.items()}
    codes = sorted(set(LOOP_CODES) | {calibrated})
    control = "".join(f"{alter(value)}op\n" + "".join(f"let {name}_{value} = 0\n" + "".join(f"let {name}_{value} = {name}_{value} + {vector}\n" for vector in terms)
                                                      + f"echo {name}_{value} = $&{name}_{value}\n" for name, terms in probes.items())
                      for value in codes)
    deck = context.preamble("* bias current ratios") + fixed_code(RESET_CODE) + "Rin rfin 0 50\nRout rfout 0 50\n.control\n" + control + ".endc\n.end\n"
    values = spice.values(spice.run(deck, context.folder, "ratio", minutes=20))
    ratios = {}
    for value in codes:
        m1, tail = values.get(f"m1_{value}"), values.get(f"tail_{value}")
        if m1 is None or tail is None or tail <= 0:
            raise MeasurementError(f"no bias currents printed at code {value}")
        ratios[value] = m1 / (4 * tail)
    errors = [100 * (ratios[value] - 1) for value in LOOP_CODES]
    return {"code": calibrated, "pm_deg": min(margins), "ratio_err_pct": max(errors, key=abs),
            "ratio_cal": ratios[calibrated], "ratio_cal_err_pct": 100 * (ratios[calibrated] - 1)}


# ---- p1db ------------------------------------------------------------------

P1DB_POWERS = np.arange(-30.0, -5.9, 2.0)      # dBm available at RFIN
P1DB_STOP = 20e-9


def p1db(context):
    """Input 1-dB compression at 3 GHz at the calibrated code, from stepped tones."""
    code, _ = calibrate(context)
    runs = ""
    for n, power in enumerate(P1DB_POWERS):
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        runs += f"alterparam emf={emf:.6g}\nreset\ntran 2p {P1DB_STOP:.3g} 0 5p\nwrdata p1db_{n}.dat v(rfout)\n"
    deck = context.preamble("* stepped 3 GHz tones at the calibrated code") + fixed_code(code) + f""".param emf=1m
Vrf   rfs   0 SIN(0 {{emf}} {tone.FTONE:.6g} 0)
Rrf   rfs   rfin 50
Rout  rfout 0 50
.control
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""
    spice.run(deck, context.folder, "p1db", minutes=20)
    gains = []
    for n, power in enumerate(P1DB_POWERS):
        record = waves.read_wrdata(context.folder / f"p1db_{n}.dat", ["rfout"])
        out = tone.amplitude(record["time"], record["rfout"], tone.FTONE, tone.PERIODS)
        gains.append(20 * np.log10(2 * out / np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))))
    return {"code": code, "gain_small_db": gains[0], "p1db_in_dbm": compression_point(P1DB_POWERS, gains)}


def compression_point(powers, gains, drop=1.0):
    """Input power at which the gain first falls `drop` dB below its value at the lowest power.

    Linear interpolation between the two steps around the crossing; a sweep
    that never compresses by `drop` raises.
    """
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasurementError("a power step or a gain is not finite")
    if powers.shape != gains.shape or powers.size < 2 or np.any(np.diff(powers) <= 0):
        raise MeasurementError("the power steps must rise, one gain each")
    target = gains[0] - drop
    below = np.nonzero(gains <= target)[0]
    if not below.size:
        raise MeasurementError(f"the gain falls by {gains[0] - gains.min():.2f} dB at most: no {drop:g}-dB compression up to {powers[-1]:g} dBm")
    i = below[0]
    share = (gains[i - 1] - target) / (gains[i - 1] - gains[i])
    return float(powers[i - 1] + share * (powers[i] - powers[i - 1]))


BENCHES = {"amp": amp, "drift": drift, "noise": noise, "biasloop": biasloop, "p1db": p1db}


def main(name):
    try:
        figures = BENCHES[name](Context())
    except (MeasurementError, spice.SimulationError) as error:
        print(f"Error: bench {name}: {error}")
        return 1
    waves.show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
