# ----------------------------------------------------------------------------
# merge.py  parallel MOS fingers of an extracted leaf as one device
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from .meas import MeasurementError

GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")
PARAMETER = re.compile(r"^([a-z]+)=([-+0-9.eE]+)$")


def _mos(words):
    """{name, nets, model, params} of a kit MOS instance line, None for any other line."""
    if len(words) < 6 or words[0][0] not in "xX" or "fet_" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        match = PARAMETER.match(word.lower())
        if not match:
            raise MeasurementError(f"{words[0]}: unreadable parameter {word!r}")
        params[match[1]] = float(match[2])
    missing = [key for key in GEOMETRY if key not in params]
    if missing or set(params) - set(GEOMETRY):
        raise MeasurementError(f"{words[0]}: parameters {sorted(params)}, not the extractor's {list(GEOMETRY)}")
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def merge_fingers(text):
    """An extracted netlist with every group of parallel, equal MOS fingers written as one device.

    Fingers are parallel when gate, bulk, model, W and L are equal and their
    channels join the same two nets, in either order. The device keeps the
    first finger's name and orientation; W is the sum, nf the count, and the
    junction areas and perimeters are summed on the net where each finger
    has them. Every other line is kept as it is.
    """
    lines = text.split("\n")
    groups, order, out = {}, [], []
    for line in lines:
        device = _mos(line.split())
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk = device["nets"]
        p = device["params"]
        key = (gate, bulk, device["model"], p["w"], p["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"first": device, "area": {}, "perimeter": {}, "count": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, p["ad"], p["pd"]), (source, p["as"], p["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
    text_out = []
    for item in out:
        if not isinstance(item, tuple):
            text_out.append(item)
            continue
        group = groups[item]
        first = group["first"]
        drain, gate, source, bulk = first["nets"]
        p, n = first["params"], group["count"]
        if drain == source:
            ad = as_ = group["area"][drain] / 2
            pd = ps = group["perimeter"][drain] / 2
        else:
            ad, as_ = group["area"][drain], group["area"][source]
            pd, ps = group["perimeter"][drain], group["perimeter"][source]
        text_out.append(f"{first['name']} {drain} {gate} {source} {bulk} {first['model']} "
                        f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={p['w'] * n:.6g} l={p['l']:.6g} nf={n}")
    return "\n".join(text_out)


def main(source, target):
    text = Path(source).read_text()
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends\b", text):
        raise MeasurementError(f"{source}: no whole subcircuit")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by pelwideband.merge\n" + merge_fingers(text))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasurementError, OSError, TypeError) as error:
        print(f"Error: merge: {error}")
        sys.exit(1)
