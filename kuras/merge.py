"""Joins the fingers of Magic's extracted MOS devices into one instance a drawn unit.

Magic writes one line a finger, with drain and source swapped from finger to finger. Fingers that
share the same pair of channel nets, gate, bulk, model, length and finger width are one drawn
unit, so they become one instance with ng set and w, ad, as, pd and ps summed. Devices whose four
terminals sit on one net (shorted dummies) are dropped. Every other line, the capacitors
included, is kept as it is.
"""

import argparse
import re
import sys

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    unit = match.group(2).lower()
    if unit.startswith("meg"):
        scale = SCALE["meg"]
    elif unit[:1] in SCALE:
        scale = SCALE[unit[:1]]
    else:
        raise MergeError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, nets, model, params) of an X or M line with four nets."""
    words = line.split()
    if len(words) < 6 or "=" in "".join(words[1:6]):
        raise MergeError(f"MOS line without four nets and a model: {line!r}")
    name, nets, model = words[0], words[1:5], words[5]
    params = {}
    for word in words[6:]:
        if word.count("=") != 1:
            raise MergeError(f"bad parameter {word!r} in {line!r}")
        key, text = word.split("=")
        params[key.lower()] = value(text)
    if "w" not in params or "l" not in params:
        raise MergeError(f"MOS line without w and l: {line!r}")
    return name, nets, model, params


def is_mos(line, models):
    words = line.split()
    return len(words) > 5 and words[0][:1].upper() in "XM" and words[5] in models


def merge(text, models=("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")):
    """Merged netlist text and the counts (fingers read, instances written, dummies dropped)."""
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends in the netlist")

    groups, kept, fingers, dropped, first_device = {}, [], 0, 0, None
    for line in lines:
        if not is_mos(line, models):
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse_device(line)
        fingers += 1
        if first_device is None:
            first_device = len(kept)
        if drain == gate == source == bulk:
            dropped += 1
            continue
        if any(params.get(key, 1.0) != 1.0 for key in ("m", "nf", "ng")):
            raise MergeError(f"finger that is already a multiple: {line!r}")
        pair = tuple(sorted((drain, source)))
        swapped = (drain, source) != pair
        key = (pair, gate, bulk, model, round(params["l"] * 1e12), round(params["w"] * 1e12))
        group = groups.setdefault(key, {"name": name, "count": 0, "sums": {}, "other": None})
        group["count"] += 1
        other = {field: number for field, number in params.items() if field not in SUMMED and field != "l"}
        if group["other"] is None:
            group["other"] = other
        elif group["other"] != other:
            raise MergeError(f"fingers of one unit differ in {sorted(set(other) ^ set(group['other']))}: {line!r}")
        for field in SUMMED:
            if field in params:
                target = SWAPPED.get(field, field) if swapped else field
                group["sums"][target] = group["sums"].get(target, 0.0) + params[field]
    if fingers == 0:
        raise MergeError("no MOS devices in the netlist")

    devices = []
    for key, group in groups.items():
        (drain, source), gate, bulk, model, length, _ = key
        fields = [f"w={group['sums']['w'] * 1e6:.6g}u", f"l={length * 1e-6:.6g}u", f"ng={group['count']}"]
        fields += [f"{field}={group['sums'][field]:.6g}" for field in ("ad", "as", "pd", "ps")
                   if field in group["sums"]]
        fields += [f"{field}={number:.6g}" for field, number in group["other"].items()]
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} " + " ".join(fields))
    merged = kept[:first_device] + devices + kept[first_device:]
    return "\n".join(merged) + "\n", (fingers, len(devices), dropped)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's flat extracted netlist")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        text = handle.read()
    try:
        merged, (fingers, devices, dropped) = merge(text)
    except MergeError as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(merged)
    print(f"merge: {fingers} fingers into {devices} instances, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
