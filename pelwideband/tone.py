# ----------------------------------------------------------------------------
# tone.py  3 GHz gain of the whole-IP transient
# ----------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np

from . import waves
from .meas import MeasurementError

NAMES = ["rfout", "done", *waves.BITS]
FTONE = 3e9
EMF = 6.3246e-3        # V peak: -40 dBm available from 50 ohm (P = E^2 / 8R)
PERIODS = 6            # fitted at the end of the record
CODE_AT = 4.9e-6


def amplitude(time, values, freq, periods):
    """Peak amplitude of the `freq` component over the last `periods` periods.

    A least-squares fit of offset + a cos + b sin on the samples as they lie,
    each weighted by its trapezoid share of time, so that harmonics cancel on
    an uneven time step as they do on an even one; the amplitude is hypot(a, b).
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the record holds a value that is not finite")
    start = time[-1] - periods / freq
    inside = time >= start
    if time[0] > start or inside.sum() < 8 * periods:
        raise MeasurementError(f"fewer than 8 samples a period over the last {periods} periods")
    t, v = time[inside], values[inside]
    steps = np.diff(t)
    weight = np.sqrt(np.concatenate([[steps[0]], steps[:-1] + steps[1:], [steps[-1]]]) / 2)
    phase = 2 * math.pi * freq * t
    basis = np.column_stack([np.ones_like(t), np.cos(phase), np.sin(phase)])
    (_, a, b), *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    return float(math.hypot(a, b))


def figures(record, vdd):
    """Transducer gain in dB into 50 ohm, 20 log10(2 |Vout| / EMF), and the code."""
    out = amplitude(record["time"], record["rfout"], FTONE, PERIODS)
    if out <= 0:
        raise MeasurementError("no 3 GHz component at RFOUT")
    return {"gain_db": 20 * math.log10(2 * out / EMF), "code": waves.code_at(record, CODE_AT, vdd),
            "settle_cycles": waves.settle(record, vdd)[0]}


def main(folder):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    record = waves.read_wrdata(Path(folder) / "whole.dat", NAMES)
    waves.show(figures(record, vdd))


if __name__ == "__main__":
    waves.post(main, "whole record")
