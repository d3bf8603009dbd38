"""Noise contributions of the noise bench, grouped by block and device, and the model's split."""

import math
import os
import re
import sys

from kuras import model
from kuras.figures import bench_runs

CONTRIBUTIONS = "noise_contrib.txt"

BLOCKS = {"xwe": "ota_we", "xctrl": "ota_ctrl", "xmirror": "mirror_array", "xrgc": "ota_rgc",
          "xbias": "bias", "xsel": "range_sel"}

# bench elements by their role in the noise bench
BENCH = {"rwe": "set-point sources", "rre": "set-point sources", "rct": "cell Rct",
         "rs": "cell Rs", "rce": "cell Rce", "rib": "bias input"}

ENTRY = re.compile(r"^inoise_total(?:_(.+?))? = (\S+)$")
MACRO = re.compile(r"^n\.xdut\.xcore\.(x\w+)\.(x[\w\[\]]+)\.")


class NoiseError(Exception):
    pass


def read_contributions(path):
    """Total and {entry: rms A} of ngspice's integrated input noise, `print all` of noise2."""
    if not os.path.isfile(path):
        raise NoiseError(f"no noise contributions at {path}")
    total, entries = None, {}
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line:
                continue
            match = ENTRY.match(line)
            if not match:
                if line.startswith("inoise_total"):
                    raise NoiseError(f"{path}: bad line {line!r}")
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: bad value in {line!r}") from None
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{path}: bad value in {line!r}")
            if match.group(1) is None:
                total = value
            else:
                entries[match.group(1)] = entries.get(match.group(1), 0.0) + value ** 2
    if total is None:
        raise NoiseError(f"{path}: no inoise_total line")
    if not entries:
        raise NoiseError(f"{path}: no contributions")
    return total, {name: math.sqrt(power) for name, power in entries.items()}


def split_parts(names):
    """{entry: (device, part)}, part None for a device's own total. A part is named as its device
    followed by an underscore and the part's name (flicker, body thermal noise, ...)."""
    known = set(names)
    split = {}
    for name in names:
        split[name] = (name, None)
        for index in range(len(name) - 1, 0, -1):
            if name[index] == "_" and name[:index] in known:
                split[name] = (name[:index], name[index + 1:])
                break
    return split


def is_flicker(part):
    return part in ("flicker", "1overf") or "1/f" in part


def where(device):
    """(block, device) that an entry belongs to."""
    match = MACRO.match(device)
    if match:
        block = BLOCKS.get(match.group(1), match.group(1))
        return block, re.sub(r"\[\d+\]", "", match.group(2))
    name = device.split(".")[0]
    return "bench", BENCH.get(name, name)


def group(total, entries, tolerance=0.01):
    """Rows (block, device, rms A, flicker rms A), largest first, and the block totals. The
    device totals must add up (root sum of squares) to the bench's total."""
    power, flicker = {}, {}
    for name, (device, part) in split_parts(entries).items():
        key = where(device)
        if part is None:
            power[key] = power.get(key, 0.0) + entries[name] ** 2
        elif is_flicker(part):
            flicker[key] = flicker.get(key, 0.0) + entries[name] ** 2
    if not power:
        raise NoiseError("no device totals among the contributions")
    summed = math.sqrt(sum(power.values()))
    if abs(summed / total - 1) > tolerance:
        raise NoiseError(f"devices add up to {summed:.4g} A against a total of {total:.4g} A")
    rows = sorted(((block, device, math.sqrt(value), math.sqrt(flicker.get((block, device), 0.0)))
                   for (block, device), value in power.items()), key=lambda row: -row[2])
    blocks = {}
    for block, _, value, _ in rows:
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    return rows, {block: math.sqrt(value) for block, value in blocks.items()}


def model_split(parameters):
    """The model's noise at 100 nA in x1 by source, rms A over the band."""
    spectra = model.noise_spectra(parameters, 1, model.NOISE_SENSOR)
    frequency = spectra["frequency"]
    split = {}
    for name in ("ota_we", "ota_ctrl", "mirror", "shot", "cascode"):
        psd = spectra[name]
        split[name] = model.rms_noise(frequency, psd) if max(psd) > 0 else 0.0
    split["total"] = model.rms_noise(frequency, spectra["total"])
    return split


def record(folder, command, smallest=0.3e-12, most=6):
    """CSV of every noise run under `folder` (signoff sim's --out): block totals, then the `most`
    largest devices of each block above `smallest`, in pA."""
    runs = bench_runs(folder, "noise")
    if not runs:
        raise NoiseError(f"no noise runs under {folder}")
    lines = [f"# Input-referred noise, 0.1 Hz to 1 kHz at 100 nA in x1 (Rs 1 kohm, Cdl 1 nF), by "
             f"block and device, from .noise on the schematic blocks and the merged extracted "
             f"mirror; generated by: {command}",
             "corner,block,device,rms_pa,flicker_pa"]
    for run, _ in runs:
        total, entries = read_contributions(os.path.join(folder, "spec", "noise", run, CONTRIBUTIONS))
        rows, blocks = group(total, entries)
        lines.append(f"{run},total,,{total * 1e12:.3f},")
        for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
            lines.append(f"{run},{block},,{value * 1e12:.3f},")
        shown = {}
        for block, device, value, flicker in rows:
            shown[block] = shown.get(block, 0) + 1
            if value >= smallest and shown[block] <= most:
                lines.append(f"{run},{block},{device},{value * 1e12:.3f},{flicker * 1e12:.3f}")
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "record":
            sys.stdout.write(record(argv[2], argv[3]))
            return 0
        if len(argv) == 3 and argv[1] == "model":
            for name, value in model_split(model.load(argv[2])).items():
                print(f"{name} = {value * 1e12:.4g} pA")
            return 0
    except (NoiseError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("usage: python3 -m kuras.noise record FOLDER COMMAND | model PARAMETERS_JSON", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
