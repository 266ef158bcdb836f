# ----------------------------------------------------------------------------
# loop.py  loop breaking and phase margin of the bias references
# ----------------------------------------------------------------------------
import re

import numpy as np

from .meas import MeasurementError


def break_gate(netlist, subckt, device, node, source):
    """(netlist, old gate net) with the gate of `device` in `subckt` moved onto `node`.

    The device is a four-terminal kit MOS instance (name d g s b model ...).
    The injection source `source` (AC 1, DC 0) is placed inside the subcircuit
    from `node` to the old gate net, so the loop stays closed at DC and opens
    for AC. The netlist given is a copy that a bench simulates.
    """
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(subckt)}\b.*?^\.ends\b", netlist)
    if not body:
        raise MeasurementError(f"no subcircuit {subckt} in the netlist")
    lines = body[0].split("\n")
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(hits) != 1:
        raise MeasurementError(f"{subckt} holds {len(hits)} instances named {device}, not one")
    words = lines[hits[0]].split()
    old = words[2]
    words[2] = node
    lines[hits[0]] = " ".join(words)
    lines.insert(hits[0] + 1, f"{source} {node} {old} dc 0 ac 1")
    return netlist[:body.start()] + "\n".join(lines) + netlist[body.end():], old


def phase_margin(freq, gain):
    """Phase margin in degrees of a loop gain T(f), with T > 0 at low frequency.

    T = -v(return) / v(forward) for a series voltage injection. The margin is
    180 + angle(T) at the first frequency where |T| falls through 1. A loop
    whose gain is below 1 from the start, or never reaches 1, raises.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the loop-gain record holds a value that is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is not above 1")
    if gain[0].real <= 0:
        raise MeasurementError("loop gain is not positive at low frequency: the loop sign is wrong")
    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise MeasurementError("loop gain never falls to 1 within the sweep")
    i = below[0]
    phase = np.unwrap(np.angle(gain))
    x0, x1 = np.log10(magnitude[i - 1]), np.log10(magnitude[i])
    share = x0 / (x0 - x1)
    crossing = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return float(180 + np.degrees(crossing))
