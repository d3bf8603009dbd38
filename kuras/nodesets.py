"""Writes the benches' nodesets from a cold operating point of each range.

A cold operating point of the whole macro needs ngspice's gmin stepping, about 1,950 Newton
iterations and 15 to 20 s, and the benches need hundreds of them (every range, case, corner and
mismatch sample). This script runs benches/nodeset.sp once for each range at each corner of the
specification's limits file from a cold start, checks each point as every bench does (and says
so when one fails the check), and writes the node voltages inside the macro as .nodeset lines
whose value follows the range bits,

    V = (1-b0)(1-b1) V(x1) + b0 (1-b1) V(x10) + b0 b1 V(x100) + (1-b0) b1 V(x1000)

(the range code is Gray: x1 00, x10 01, x100 11, x1000 10 as bit1 bit0), and the corner, which a
deck tells by its supply: below 3.15 V the slow corner's values, above 3.45 V the fast corner's,
and the typical ones between. A guess from a tt start at the slow corner fell back to gmin
stepping. A nodeset is only the first guess of Newton's iteration, which ngspice releases before
it converges, so every bench still finds its own operating point and checks it. Two files are
written, one for benches that place kuras_pstat (nodes under xdut.xcore.) and one for those that
place kuras_pstat_core (xdut.).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

RANGES = {1: (0, 0), 10: (1, 0), 100: (1, 1), 1000: (0, 1)}  # ratio: (bit0, bit1)
LIMITS = "signoff/kuras.limits.toml"
CORNERS = ("tt", "slow", "fast")
SELECT = "(vdd < 3.15) ? ({slow}) : ((vdd > 3.45) ? ({fast}) : ({tt}))"
WEIGHT = {1: "(1-bit0)*(1-bit1)", 10: "bit0*(1-bit1)", 100: "bit0*bit1", 1000: "(1-bit0)*bit1"}
CELLS = ("bias", "ota_ctrl", "ota_we", "ota_rgc", "range_sel")
PREFIX = "xdut.xcore."
# nodes of the bench fixture that every bench with nodesets has; without them Newton still needed
# gmin stepping
FIXTURE = ("ibias", "vre_set", "vwe_set", "re", "ce", "we")
LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")
TIMEOUT_S = 600


class NodesetError(Exception):
    pass


def read_ic(text):
    """Node voltages from ngspice's wrnodev output; any other line but a comment is an error."""
    nodes = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise NodesetError(f"unread line: {line!r}")
        try:
            nodes[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise NodesetError(f"not a number: {line!r}") from None
    if not nodes:
        raise NodesetError("no node voltages")
    return nodes


def weighted(points, name):
    """One corner's value of a node: the sum over the ranges weighted by the range bits."""
    return " + ".join(f"{WEIGHT[ratio]}*{points[ratio][name]:.6g}" for ratio in sorted(RANGES))


def combine(corners, prefix, replace, extra=()):
    """.nodeset lines for the macro's inner nodes, each chosen by corner and range bits.

    corners maps each corner name to its points, which map each ratio to its node voltages. Only
    nodes under prefix that every case has are written, with prefix replaced by replace, and
    after them the nodes named in extra, each a pair (name in points, name to write).
    """
    if sorted(corners) != sorted(CORNERS):
        raise NodesetError(f"corners given {sorted(corners)}, needed {sorted(CORNERS)}")
    for corner, points in corners.items():
        if sorted(points) != sorted(RANGES):
            raise NodesetError(f"{corner}: ranges given {sorted(points)}, needed {sorted(RANGES)}")
    common = set.intersection(*(set(nodes) for points in corners.values()
                                for nodes in points.values()))
    names = sorted(name for name in common if name.startswith(prefix))
    if not names:
        raise NodesetError(f"no node under {prefix}")
    pairs = [(name, replace + name[len(prefix):]) for name in names]
    for name, written in extra:
        if name not in common:
            raise NodesetError(f"no node {name}")
        pairs.append((name, written))
    lines = []
    for name, written in pairs:
        terms = SELECT.format(**{corner: weighted(points, name)
                                 for corner, points in corners.items()})
        lines.append(f".nodeset v({written}) = {{{terms}}}")
    return lines


def limit_corners(path=LIMITS):
    """The corners of the specification's limits file, by name."""
    with open(path, "rb") as handle:
        found = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    if sorted(found) != sorted(CORNERS):
        raise NodesetError(f"{path}: corners {sorted(found)}, needed {sorted(CORNERS)}")
    return found


def header(root, netlists, corner):
    """The deck's kit corner as the sign-off writes it: the process also names the diode corner,
    and a passive corner that the limits file leaves out is typical."""
    process = corner["process"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/{name}" for name in (
        f"cornerMOSlv.lib mos_{process}", f"cornerMOShv.lib mos_{process}",
        f"cornerRES.lib res_{corner.get('res', 'typ')}",
        f"cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f"cornerHBT.lib hbt_{corner.get('hbt', 'typ')}", f"cornerDIO.lib dio_{process}")]
    params = " ".join(f"{name}={value}" for name, value in corner.get("params", {}).items())
    lines += [".option method=gear reltol=1e-4 rshunt=1e13", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']} {params}".rstrip()]
    lines += [f".include {path}" for path in netlists]
    lines.append(f".include {root}/spice/kuras_pstat.sp")
    return lines


def restored(source, target):
    """xschem leaves the top .subckt line of a netlist commented; the copy has it back."""
    with open(source) as handle:
        text = handle.read()
    text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    with open(target, "w") as handle:
        handle.write(text)


def run_range(folder, corner, ratio, lines, deck):
    bit0, bit1 = RANGES[ratio]
    work = os.path.join(folder, corner, f"x{ratio}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(f"* nodeset source, x{ratio} at 100 % of full scale, {corner}\n")
        handle.write("\n".join(lines + [f".param bit0={bit0} bit1={bit1} full={ratio}u"]) + "\n")
        handle.write(deck.split("\n", 1)[1])
    ic = os.path.join(work, "nodes.ic")
    if os.path.exists(ic):
        os.remove(ic)
    env = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK="ihp-sg13g2")
    with open(os.path.join(work, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, stdout=log,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    with open(os.path.join(work, "run.log")) as log:
        text = log.read()
    if result.returncode != 0 or not os.path.exists(ic):
        raise NodesetError(f"{corner} x{ratio}: no cold operating point, see {work}/run.log")
    if "nodeset source not settled" in text:
        print(f"nodesets: {corner} x{ratio}: the op fails the benches' op check, so its nodesets"
              f" are only a rough guess; see {work}/run.log", file=sys.stderr)
    with open(ic) as handle:
        return read_ic(handle.read())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="output folder, for example build/nodeset")
    parser.add_argument("--mirror", default="build/merged/mirror_array.spice",
                        help="the mirror's netlist (the merged extraction by default)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    root = os.getcwd()
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    netlists = []
    for cell in CELLS:
        target = os.path.join(folder, f"{cell}.spice")
        restored(f"build/netlist/{cell}.spice", target)
        netlists.append(target)
    netlists.append(os.path.abspath(args.mirror))
    for path in netlists:
        if not os.path.exists(path):
            print(f"nodesets: missing {path}", file=sys.stderr)
            return 1
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nset num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    with open("benches/nodeset.sp") as handle:
        deck = handle.read()
    try:
        kit = limit_corners()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {(corner, ratio): pool.submit(run_range, folder, corner, ratio,
                                                 header(root, netlists, kit[corner]), deck)
                    for corner in CORNERS for ratio in RANGES}
            points = {corner: {ratio: jobs[corner, ratio].result() for ratio in RANGES}
                      for corner in CORNERS}
        written = {}
        fixture = [(name, name) for name in FIXTURE]
        for name, replace, extra in (("pstat.inc", PREFIX, fixture),
                                     ("core.inc", "xdut.", fixture + [("xdut.x", "x")])):
            body = combine(points, PREFIX, replace, extra)
            written[name] = len(body)
            with open(os.path.join(folder, name), "w") as handle:
                handle.write("* Generated by python3 -m kuras.nodesets from benches/nodeset.sp;"
                             " do not edit\n")
                handle.write("\n".join(body) + "\n")
    except (NodesetError, subprocess.TimeoutExpired) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    print(f"nodesets: {written['pstat.inc']} nodes from a cold op of each range at each corner,"
          f" in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
