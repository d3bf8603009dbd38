"""Mirror error budget: ratio-dependent sizing of the four ranges.

We size every range's small device from
    sigma^2 = (A_beta^2 + 2 A_VT^2 / Vov^2) (N + 1) / (N WL_s)
with A_VT the pair coefficient and 2/Vov read as gm/ID from a device simulation at 10 % of full
scale, then add the width term and the drain-side segment term of the series-segmented devices.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

# kit mismatch, sg13_hv_nmos, per instance
A_VT_DEVICE = 7.0        # mV um
A_BETA = 0.5             # % um
SIGMA_DRAWN_NM = 3.0     # W and L each, not scaled with area

A_VT_PAIR = math.sqrt(2.0) * A_VT_DEVICE
DRAIN_SEGMENT = 1.08     # drain-side segment carries about half the VT sensitivity
OTHER_TERMS_PCT = 0.3    # rgc offset through VDS, off-device leakage, gradients (RSS)
TARGET_PCT = 1.15        # true sigma that keeps a 30-sample estimate under 1.5 %
SEGMENT_MAX_UM = 10.0

# built sizes of the small devices (W, total L, series segments)
DESIGN = {
    1: (1.41, 70.7, 8),
    10: (0.66, 33.0, 4),
    100: (0.632, 31.6, 4),
    1000: (0.632, 31.6, 4),
}
FULL_SCALE_OUT = 1e-6


def vt_term(gm_id):
    """(2 A_VT^2 / Vov^2) in %^2 um^2 with 2/Vov = gm/ID [1/V] and A_VT in mV um."""
    return 2.0 * (A_VT_PAIR * 1e-3 * gm_id / 2.0) ** 2 * 1e4


def mismatch_variance(ratio, area, gm_id, segments=1):
    """VT and beta variance of the ratio in %^2, for small-device area in um^2."""
    if ratio < 1 or area <= 0 or gm_id <= 0:
        raise ValueError("ratio >= 1, area > 0 and gm/ID > 0 are needed")
    vt = vt_term(gm_id) * (DRAIN_SEGMENT if segments > 1 else 1.0)
    return (A_BETA ** 2 + vt) * (ratio + 1) / (ratio * area)


def width_variance(width, segments):
    """Drawn-width term of the small device in %^2."""
    return (SIGMA_DRAWN_NM * 1e-3 / width * 100.0) ** 2 / segments


def sigma_pct(ratio, width, length, segments, gm_id):
    area = width * length
    variance = (mismatch_variance(ratio, area, gm_id, segments)
                + width_variance(width, segments) + OTHER_TERMS_PCT ** 2)
    return math.sqrt(variance)


def required_area(ratio, gm_id, aspect, target=TARGET_PCT):
    """Least WL_s that meets the target with every term, at a given W/L (bisection)."""
    def sigma(area):
        width = math.sqrt(area * aspect)
        segments = max(1, math.ceil(area / width / SEGMENT_MAX_UM))
        return sigma_pct(ratio, width, area / width, segments, gm_id)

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

DECK = """* gm/ID of the small mirror device
.lib cornerMOShv.lib mos_tt
.temp {temp}
.subckt small d
{segments}
.ends
i1 0 d1 {current}
i0 0 d0 {low}
x1 d1 small
x0 d0 small
.control
set num_threads=1
op
echo "vgs $&v(d1) $&v(d0)"
.endc
.end
"""


def gm_id_from_sim(width, length, segments, current, temp=27.0):
    """gm/ID from two operating points of the diode-connected device 2 % apart in current."""
    step = length / segments
    nodes = ["d"] + [f"n{k}" for k in range(1, segments)] + ["0"]
    lines = [f"xm{k} {nodes[k]} d {nodes[k + 1]} 0 sg13_hv_nmos w={width}u l={step:.4f}u ng=1 m=1"
             for k in range(segments)]
    deck = DECK.format(temp=temp, segments="\n".join(lines), current=current, low=current / 1.02)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory() as folder:
        init = os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        with open(init) as source, open(os.path.join(folder, ".spiceinit"), "w") as copy:
            copy.write(source.read())
        with open(os.path.join(folder, "gmid.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk),
                             timeout=120)
    return parse_gm_id(run.stdout, 1.02)


def parse_gm_id(text, ratio):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "vgs":
            if len(words) != 3:
                break
            try:
                high, low = float(words[1]), float(words[2])
            except ValueError:
                break
            if high <= low:
                raise ValueError(f"gate voltage does not rise with current: {high} {low}")
            return math.log(ratio) / (high - low)
    raise ValueError("no vgs line in the simulator output")


def table(gm_ids, stretch_gm_id):
    rows = []
    for ratio, (width, length, segments) in DESIGN.items():
        gm_id = gm_ids[ratio]
        rows.append({
            "ratio": ratio,
            "gm_id": gm_id,
            "wl_min": required_area(ratio, gm_id, width / length),
            "wl_built": width * length,
            "input": ratio * width * length,
            "sigma": sigma_pct(ratio, width, length, segments, gm_id),
        })
    width, length, segments = DESIGN[1]
    stretch = sigma_pct(1, width, length, segments, stretch_gm_id)
    return rows, stretch


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gm-id", type=float, help="use this gm/ID instead of simulating")
    args = parser.parse_args(argv)

    gm_ids = {}
    for ratio, (width, length, segments) in DESIGN.items():
        if args.gm_id:
            gm_ids[ratio] = args.gm_id
        else:
            gm_ids[ratio] = gm_id_from_sim(width, length, segments, 0.1 * FULL_SCALE_OUT)
    width, length, segments = DESIGN[1]
    stretch_gm_id = args.gm_id or gm_id_from_sim(width, length, segments, 0.01 * FULL_SCALE_OUT, 70.0)

    rows, stretch = table(gm_ids, stretch_gm_id)
    print("| range | gm/ID at 10 % (1/V) | WL_s needed (um2) | WL_s built (um2) | input (um2) | sigma (%) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| x{row['ratio']} | {row['gm_id']:.2f} | {row['wl_min']:.1f} | {row['wl_built']:.1f} "
              f"| {row['input']:.0f} | {row['sigma']:.2f} |")
    built = sum((row["ratio"] + 1) * row["wl_built"] for row in rows)
    linear = linear_area(max(gm_ids.values()))
    print(f"\nmirror gate area {built:.0f} um2, linear sizing {linear:.0f} um2")
    print(f"x1 at 10 nA and 70 C: gm/ID {stretch_gm_id:.1f} /V, sigma {stretch:.2f} %")
    worst = max(row["sigma"] for row in rows)
    print(f"worst range sigma {worst:.2f} % against {TARGET_PCT} %")
    return 0 if worst <= TARGET_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
