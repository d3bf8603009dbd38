"""Mirror error budget: ratio-dependent sizing of the four ranges.

We size every range's small device from
    sigma^2 = (A_beta^2 + 2 A_VT^2 / Vov^2) (N + 1) / (N WL_s)
with A_VT the pair coefficient and 2/Vov read as gm/ID from a simulation of the series stack at
10 % of full scale. The same simulation gives each segment's share of the gate sensitivity, which
scales the VT term, because the segments do not share it equally.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

# kit mismatch, sg13_hv_nmos, per instance
A_VT_DEVICE = 7.0        # mV um
A_BETA = 0.5             # % um
SIGMA_DRAWN_NM = 3.0     # W and L each, not scaled with area

A_VT_PAIR = math.sqrt(2.0) * A_VT_DEVICE
OTHER_TERMS_PCT = 0.3    # rgc offset through VDS, off-device leakage, gradients (RSS)
TARGET_PCT = 1.15        # true sigma that keeps a 30-sample estimate under 1.5 %
SEGMENT_MAX_UM = 10.0

# built sizes of the small devices (W, total L, series segments)
DESIGN = {
    1: (1.41, 70.7, 8),
    10: (0.66, 33.0, 4),
    100: (0.63, 31.6, 4),
    1000: (0.63, 31.6, 4),
}
FULL_SCALE_OUT = 1e-6
DRAIN_VOLTAGE = 1.45
STEP_MV = 1.0


def vt_term(gm_id):
    """(2 A_VT^2 / Vov^2) in %^2 um^2 with 2/Vov = gm/ID [1/V] and A_VT in mV um."""
    return 2.0 * (A_VT_PAIR * 1e-3 * gm_id / 2.0) ** 2 * 1e4


def segment_factor(shares):
    """Variance factor of a series stack whose segments carry these shares of the gate sensitivity.

    Equal shares give 1. Each segment has 1/n of the area, so its VT sigma is sqrt(n) times the
    whole device's, and the factor is n times the sum of the squared shares.
    """
    shares = list(shares)
    total = sum(shares)
    if not shares or total <= 0 or min(shares) < 0:
        raise ValueError(f"bad segment shares: {shares}")
    return len(shares) * sum((share / total) ** 2 for share in shares)


def mismatch_variance(ratio, area, gm_id, factor=1.0):
    """VT and beta variance of the ratio in %^2, for small-device area in um^2."""
    if ratio < 1 or area <= 0 or gm_id <= 0 or factor < 1.0 - 1e-9:
        raise ValueError("ratio >= 1, area > 0, gm/ID > 0 and a segment factor >= 1 are needed")
    return (A_BETA ** 2 + vt_term(gm_id) * factor) * (ratio + 1) / (ratio * area)


def width_variance(width, segments, input_width, input_instances):
    """Drawn-width term of the ratio in %^2, from the small device's W and series segments and the
    W and number of the input side's instances.

    Every instance draws its own W. A narrower segment acts like a longer one wherever it sits in
    its stack, so each of n segments carries 1/n of the width sensitivity, and the segment factor
    of the VT term does not apply here.
    """
    if min(width, input_width) <= 0 or segments < 1 or input_instances < 1:
        raise ValueError("widths > 0, at least one segment and one input instance are needed")
    output = (SIGMA_DRAWN_NM * 1e-3 / width * 100.0) ** 2 / segments
    input_side = (SIGMA_DRAWN_NM * 1e-3 / input_width * 100.0) ** 2 / input_instances
    return output + input_side


def sigma_pct(ratio, width, length, segments, gm_id, factor=1.0):
    """Sigma of a range whose input is N copies of the small device."""
    area = width * length
    variance = (mismatch_variance(ratio, area, gm_id, factor)
                + width_variance(width, segments, width, ratio * segments) + OTHER_TERMS_PCT ** 2)
    return math.sqrt(variance)


def required_area(ratio, gm_id, aspect, factor=1.0, target=TARGET_PCT):
    """Least WL_s that meets the target with every term, at a given W/L (bisection)."""
    def sigma(area):
        width = math.sqrt(area * aspect)
        segments = max(1, math.ceil(area / width / SEGMENT_MAX_UM))
        return sigma_pct(ratio, width, area / width, segments, gm_id, factor)

    low, high = 0.1, 1e6
    if sigma(high) > target:
        raise ValueError(f"x{ratio}: no area meets {target} %")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if sigma(middle) > target:
            low = middle
        else:
            high = middle
    return high


def linear_area(gm_id, target=TARGET_PCT):
    """Area of every range under linear sizing: each unit is the 1:1 mirror's device."""
    unit = (A_BETA ** 2 + vt_term(gm_id)) * 2.0 / (target ** 2 - OTHER_TERMS_PCT ** 2)
    return sum((ratio + 1) * unit for ratio in DESIGN)


# device simulation

DECK = """* gate sensitivity of each segment of the small mirror device
{models}
vd d 0 {drain}
vg g 0 0.9
{segments}
.control
set num_threads=1
dc vg 0.3 2.0 0.002
let id = -i(vd)
meas dc vgate find v(g) when id={current}
alter vg $&vgate
op
let id = -i(vd)
echo "base $&id"
foreach k {indices}
  alter vs$k -{step}m
  op
  let id = -i(vd)
  echo "segment $k $&id"
  alter vs$k 0
end
.endc
.end
"""


def stack_deck(width, length, segments, current, temp=27.0, models=None):
    """Deck of the stack with a 0 V source in every segment's gate, drain at the mirror's VDS.

    `models` replaces the kit's tt models and the temperature, for example with an .include of
    another corner's header.
    """
    step = length / segments
    nodes = ["d"] + [f"n{k}" for k in range(1, segments)] + ["0"]
    lines = []
    for k in range(segments):
        lines.append(f"vs{k + 1} g g{k + 1} 0")
        lines.append(f"xm{k + 1} {nodes[k]} g{k + 1} {nodes[k + 1]} 0 sg13_hv_nmos "
                     f"w={width}u l={step:.4f}u ng=1 m=1")
    if models is None:
        models = f".lib cornerMOShv.lib mos_tt\n.temp {temp}"
    return DECK.format(models=models, drain=DRAIN_VOLTAGE, segments="\n".join(lines), current=current,
                       indices=" ".join(str(k + 1) for k in range(segments)), step=STEP_MV)


def simulate_stack(width, length, segments, current, temp=27.0):
    """gm/ID and the segments' shares of the gate sensitivity, from the kit at tt."""
    deck = stack_deck(width, length, segments, current, temp)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory() as folder:
        init = os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        with open(init) as source, open(os.path.join(folder, ".spiceinit"), "w") as copy:
            copy.write(source.read())
        with open(os.path.join(folder, "stack.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk),
                             timeout=300)
    return parse_stack(run.stdout, segments, STEP_MV * 1e-3)


def parse_stack(text, segments, step):
    """gm/ID (1/V) and per-segment shares from the base current and each segment's raised gate."""
    base, raised = None, {}
    for line in text.splitlines():
        words = line.split()
        try:
            if words[:1] == ["base"] and len(words) == 2:
                base = float(words[1])
            elif words[:1] == ["segment"] and len(words) == 3:
                raised[int(words[1])] = float(words[2])
        except ValueError:
            raise ValueError(f"bad line in the simulator output: {line!r}") from None
    if base is None or not math.isfinite(base) or base <= 0:
        raise ValueError("no base current in the simulator output")
    if sorted(raised) != list(range(1, segments + 1)):
        raise ValueError(f"expected segments 1 to {segments}, got {sorted(raised)}")
    gains = [(raised[k] - base) / base / step for k in range(1, segments + 1)]
    if not all(math.isfinite(gain) and gain > 0 for gain in gains):
        raise ValueError(f"current does not rise with every segment's gate: {gains}")
    return sum(gains), [gain / sum(gains) for gain in gains]


# Monte Carlo records

SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def sample_figures(folder, figure):
    """{sample: value} of one printed figure, from the run.log of every sample folder."""
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$")
    values = {}
    for path in sorted(glob.glob(os.path.join(folder, "**", "run.log"), recursive=True)):
        match = SAMPLE_FOLDER.search(os.path.basename(os.path.dirname(path)))
        if not match:
            continue
        with open(path) as handle:
            found = [pattern.match(line) for line in handle]
        found = [hit.group(1) for hit in found if hit]
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines of {figure}")
        try:
            number = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {figure} is not a number: {found[0]!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}: {figure} is {number}")
        values[int(match.group(1))] = number
    if len(values) < 2:
        raise ValueError(f"fewer than two samples of {figure} under {folder}")
    return values


def write_record(path, columns, note=None):
    """CSV of samples by figure, every column complete; returns each figure's sample sigma."""
    samples = sorted(next(iter(columns.values())))
    for figure, values in columns.items():
        if sorted(values) != samples:
            raise ValueError(f"{figure} does not have the same samples as the other figures")
    with open(path, "w") as handle:
        if note:
            handle.write(f"# {note}\n")
        handle.write("sample," + ",".join(columns) + "\n")
        for sample in samples:
            handle.write(f"{sample}," + ",".join(f"{columns[name][sample]:.6g}" for name in columns) + "\n")
    return {figure: float(np.std(list(values.values()), ddof=1)) for figure, values in columns.items()}


def table(stacks, stretch_stack):
    """Rows of the budget from each range's (gm/ID, segment factor), and the x1 stretch sigma."""
    rows = []
    for ratio, (width, length, segments) in DESIGN.items():
        gm_id, factor = stacks[ratio]
        rows.append({
            "ratio": ratio,
            "gm_id": gm_id,
            "factor": factor,
            "wl_min": required_area(ratio, gm_id, width / length, factor),
            "wl_built": width * length,
            "input": ratio * width * length,
            "sigma": sigma_pct(ratio, width, length, segments, gm_id, factor),
            "devices": math.sqrt(mismatch_variance(ratio, width * length, gm_id, factor)
                                 + width_variance(width, segments, width, ratio * segments)),
        })
    width, length, segments = DESIGN[1]
    stretch = sigma_pct(1, width, length, segments, *stretch_stack)
    return rows, stretch


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gm-id", type=float, help="use this gm/ID instead of simulating")
    parser.add_argument("--factor", type=float, default=1.0,
                        help="segment factor to use with --gm-id (default 1, equal shares)")
    parser.add_argument("--record", nargs="+", metavar=("CSV", "FIGURE=FOLDER"),
                        help="write the samples of each figure found under its run folder to CSV")
    args = parser.parse_args(argv)

    if args.record:
        output, pairs = args.record[0], args.record[1:]
        if not pairs or any("=" not in pair for pair in pairs):
            parser.error("--record takes a CSV path and FIGURE=FOLDER pairs")
        columns = {figure: sample_figures(folder, figure)
                   for figure, folder in (pair.split("=", 1) for pair in pairs)}
        note = "written by `make budget-records` (python3 -m kuras.budget --record) from signoff sim runs"
        for figure, sigma in write_record(output, columns, note).items():
            print(f"{figure}: sigma {sigma:.3f} % over {len(columns[figure])} samples")
        return 0

    stacks = {}
    for ratio, (width, length, segments) in DESIGN.items():
        if args.gm_id:
            stacks[ratio] = (args.gm_id, args.factor)
        else:
            gm_id, shares = simulate_stack(width, length, segments, 0.1 * FULL_SCALE_OUT)
            stacks[ratio] = (gm_id, segment_factor(shares))
            print(f"x{ratio} segment shares, drain first: "
                  + " ".join(f"{share:.3f}" for share in shares))
    width, length, segments = DESIGN[1]
    if args.gm_id:
        stretch_stack = (args.gm_id, args.factor)
    else:
        gm_id, shares = simulate_stack(width, length, segments, 0.01 * FULL_SCALE_OUT, 70.0)
        stretch_stack = (gm_id, segment_factor(shares))

    rows, stretch = table(stacks, stretch_stack)
    print()
    print("| range | gm/ID at 10 % (1/V) | segment factor | WL_s needed (um2) | WL_s built (um2) "
          "| input (um2) | devices only (%) | sigma (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| x{row['ratio']} | {row['gm_id']:.2f} | {row['factor']:.3f} | {row['wl_min']:.1f} "
              f"| {row['wl_built']:.1f} | {row['input']:.0f} | {row['devices']:.2f} | {row['sigma']:.2f} |")
    built = sum((row["ratio"] + 1) * row["wl_built"] for row in rows)
    linear = linear_area(max(stack[0] for stack in stacks.values()))
    print(f"\nmirror gate area {built:.0f} um2, linear sizing {linear:.0f} um2")
    print(f"x1 at 10 nA and 70 C: gm/ID {stretch_stack[0]:.1f} /V, sigma {stretch:.2f} %")
    worst = max(row["sigma"] for row in rows)
    print(f"worst range sigma {worst:.2f} % against {TARGET_PCT} %")
    return 0 if worst <= TARGET_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
