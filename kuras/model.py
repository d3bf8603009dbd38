"""Error model of the KURAS mirror, with its parameters from block simulations at one corner."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from kuras import budget

RANGES = (1, 10, 100, 1000)
FULL_SCALE_OUT = budget.FULL_SCALE_OUT
LEVELS_PCT = (10, 30, 100)
LOWEST_SENSOR = 10e-9

# Randles cell of the noise bench
CELL_POTENTIAL = 0.5
R_SERIES = 1e3
C_DOUBLE_LAYER = 1e-9
NOISE_SENSOR = 100e-9
BAND_HZ = (0.1, 1e3)

CHARGE = 1.602176634e-19
FORMAT = "kuras-model-parameters 2"


class ModelError(Exception):
    pass


# parameters

class Stage:
    """One range: its small device and the curves against its output current."""

    def __init__(self, ratio, data):
        self.ratio = ratio
        self.width = number(data, "width")
        self.length = number(data, "length")
        self.segments = int(number(data, "segments"))
        self.area = self.width * self.length
        self.input_width = number(data, "input_width")
        self.input_instances = int(number(data, "input_instances"))
        self.leakage_in = number(data, "leakage_in", positive=False)
        self.leakage_out = number(data, "leakage_out", positive=False)
        self.current = curve(data, "current")
        if np.any(np.diff(self.current) <= 0):
            raise ModelError(f"x{ratio}: currents do not rise")
        size = len(self.current)
        self.curves = {name: curve(data, name, size, positive=name in ("gm_id",))
                       for name in ("gm_id", "gds_id", "ratio_error", "vds")}
        self.factor_current = curve(data, "factor_current")
        self.factor_values = curve(data, "factor", len(self.factor_current))
        if np.any(self.factor_values < 1.0 - 1e-9):
            raise ModelError(f"x{ratio}: segment factor below 1")
        self.we_noise = curve(data, "we_noise_psd")
        self.noise_current = number(data, "mirror_noise_current")
        self.noise_in = curve(data, "mirror_noise_in_psd", len(self.we_noise))
        self.noise_out = curve(data, "mirror_noise_out_psd", len(self.we_noise))
        self.white_in = number(data, "mirror_white_in_psd", positive=False)
        self.white_out = number(data, "mirror_white_out_psd", positive=False)

    def at(self, name, output):
        return interpolate(self.current, self.curves[name], output, f"x{self.ratio} {name}")

    def gm_id(self, output):
        return self.at("gm_id", output)

    def gds_id(self, output):
        return self.at("gds_id", output)

    def factor(self, output):
        # outside the simulated points the nearest one holds
        return float(np.interp(np.log(output), np.log(self.factor_current), self.factor_values))


class Parameters:
    def __init__(self, data):
        if not isinstance(data, dict) or data.get("format") != FORMAT:
            raise ModelError(f"not a parameter file of format {FORMAT!r}")
        self.corner = str(data.get("corner", ""))
        self.frequency = curve(data, "frequency")
        self.ctrl_noise = curve(data, "ctrl_noise_psd", len(self.frequency))
        self.rgc_noise = curve(data, "rgc_noise_psd", len(self.frequency))
        self.rgc_offset_sigma = number(data, "rgc_offset_sigma")
        self.rgc_offset_mean = number(data, "rgc_offset_mean", positive=False)
        ranges = data.get("ranges")
        if not isinstance(ranges, dict) or sorted(ranges, key=int) != [str(n) for n in RANGES]:
            raise ModelError(f"ranges must be exactly {RANGES}")
        self.stages = {ratio: Stage(ratio, ranges[str(ratio)]) for ratio in RANGES}
        for stage in self.stages.values():
            if len(stage.we_noise) != len(self.frequency):
                raise ModelError(f"x{stage.ratio}: WE-amplifier noise not on the frequency grid")

    def stage(self, ratio):
        if ratio not in self.stages:
            raise ModelError(f"no range x{ratio}")
        return self.stages[ratio]


def number(data, key, positive=True):
    value = data.get(key) if isinstance(data, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{key}: missing or not a number ({value!r})")
    if positive and value <= 0:
        raise ModelError(f"{key}: must be positive ({value!r})")
    return float(value)


def curve(data, key, size=None, positive=False):
    values = data.get(key) if isinstance(data, dict) else None
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{key}: not a list of numbers") from None
    if array.ndim != 1 or len(array) < 2 or not np.all(np.isfinite(array)):
        raise ModelError(f"{key}: not a list of at least two finite numbers")
    if size is not None and len(array) != size:
        raise ModelError(f"{key}: {len(array)} values, {size} expected")
    if positive and np.any(array <= 0):
        raise ModelError(f"{key}: values must be positive")
    return array


def interpolate(currents, values, current, what):
    if not currents[0] * (1 - 1e-9) <= current <= currents[-1] * (1 + 1e-9):
        raise ModelError(f"{what}: {current:.3g} A lies outside {currents[0]:.3g} to {currents[-1]:.3g} A")
    return float(np.interp(math.log(current), np.log(currents), values))


def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return Parameters(data)


# model

def sigma_pct(parameters, ratio, sensor):
    """Mismatch sigma of N I(IOUT) / I(WE) - 1 in %."""
    stage = parameters.stage(ratio)
    output = sensor / ratio
    gm_id = stage.gm_id(output)
    factor = stage.factor(output)
    devices = budget.mismatch_variance(ratio, stage.area, gm_id, factor)
    width = budget.width_variance(stage.width, stage.segments, stage.input_width, stage.input_instances)
    cascode = (100.0 * stage.gds_id(output) * parameters.rgc_offset_sigma) ** 2
    return math.sqrt(devices + width + cascode)


def systematic_pct(parameters, ratio, sensor):
    """Systematic N I(IOUT) / I(WE) - 1 in %: the mirror at equal drains, the residual VDS
    through the output conductance, and the idle ranges' leakage."""
    stage = parameters.stage(ratio)
    output = sensor / ratio
    mirror = stage.at("ratio_error", output)
    cascode = stage.gds_id(output) * stage.at("vds", output)
    leakage = (ratio * stage.leakage_out - stage.leakage_in) / sensor
    return 100.0 * (mirror + cascode + leakage)


def cell_impedance(sensor, frequency):
    charge_transfer = CELL_POTENTIAL / sensor
    return R_SERIES + charge_transfer / (1 + 2j * math.pi * frequency * charge_transfer * C_DOUBLE_LAYER)


def noise_spectra(parameters, ratio, sensor):
    """Input-referred noise current densities in A^2/Hz on the parameter file's frequencies."""
    stage = parameters.stage(ratio)
    frequency = parameters.frequency
    output = sensor / ratio
    cell = np.abs(cell_impedance(sensor, frequency)) ** 2
    we = stage.we_noise / cell
    ctrl = parameters.ctrl_noise / cell
    cascode = (ratio * stage.gds_id(output) * output) ** 2 * parameters.rgc_noise
    amplifiers = we + ctrl + cascode

    # thermal noise scales with gm, flicker noise with gm^2
    scale = stage.gm_id(output) * output / (stage.gm_id(stage.noise_current) * stage.noise_current)

    def device(spectrum, white):
        return white * scale + np.maximum(spectrum - white, 0.0) * scale ** 2

    mirror = device(stage.noise_in, stage.white_in) + ratio ** 2 * device(stage.noise_out, stage.white_out)
    shot = np.full_like(frequency, 2 * CHARGE * sensor)
    return {"frequency": frequency, "ota_we": we, "ota_ctrl": ctrl, "cascode": cascode,
            "amplifiers": amplifiers, "mirror": mirror, "shot": shot,
            "total": amplifiers + mirror + shot}


def rms_noise(frequency, psd, band=BAND_HZ):
    """RMS over the band, each interval taken as a power law between its ends (as .noise does)."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], psd[inside]
    if len(f) < 2 or f[0] > band[0] * 1.001 or f[-1] < band[1] * 0.999:
        raise ModelError(f"the spectrum does not cover {band[0]} to {band[1]} Hz")
    if np.any(s <= 0):
        return math.sqrt(np.trapezoid(s, f))
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def range_for(sensor):
    """The range that the controller chooses: the lowest whose full scale holds the current."""
    for ratio in RANGES:
        if sensor <= ratio * FULL_SCALE_OUT * (1 + 1e-9):
            return ratio
    raise ModelError(f"{sensor:g} A is above every range")


def figures(parameters):
    values = {}
    for ratio in RANGES:
        full = ratio * FULL_SCALE_OUT
        for level in LEVELS_PCT:
            values[f"sigma_x{ratio}_{level}_pct"] = sigma_pct(parameters, ratio, level / 100 * full)
        values[f"sys_x{ratio}_pct"] = max(abs(systematic_pct(parameters, ratio, level / 100 * full))
                                          for level in LEVELS_PCT)
    values["sigma_max_pct"] = max(values[f"sigma_x{ratio}_10_pct"] for ratio in RANGES)
    values["sys_max_pct"] = max(values[f"sys_x{ratio}_pct"] for ratio in RANGES)
    values["sys_x1_10n_pct"] = systematic_pct(parameters, 1, LOWEST_SENSOR)
    values["sigma_x1_10n_pct"] = sigma_pct(parameters, 1, LOWEST_SENSOR)
    spectra = noise_spectra(parameters, 1, NOISE_SENSOR)
    values["noise_in_rms_pa"] = rms_noise(spectra["frequency"], spectra["total"]) * 1e12
    values["rgc_offset_sigma_mv"] = parameters.rgc_offset_sigma * 1e3
    values["vds_max_mv"] = max(abs(value) for stage in parameters.stages.values()
                               for value in stage.curves["vds"]) * 1e3
    return values


def print_figures(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# block simulations

V_DRAIN = budget.DRAIN_VOLTAGE
DRAIN_STEP = 0.01
GATE_STEP = 0.005
GATE_TOP = 2.0
GRID = np.logspace(math.log10(5e-9), math.log10(1.5e-6), 51)
FACTOR_CURRENTS = (10e-9, 100e-9, 1e-6)
OFFSET_SAMPLES = 30
FOLLOWER_ERROR = 0.01
NODESETS = "build/nodeset/pstat.inc"
SPECTRUM = "dec 20 0.1 1k"
MIRROR_SPECTRUM = "dec 10 0.1 100k"


class SimulationError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def subckt_devices(text, name):
    """(drain, gate, source, w um, l um, m) of every MOS device in one subcircuit."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            lines.append(line.lower())
    else:
        raise ModelError(f"no subcircuit {name}")
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xm" or len(words) < 6 or "mos" not in words[5]:
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6
            m = spice_number(params.get("m", "1"))
        except KeyError:
            raise ModelError(f"device without w or l: {line}") from None
        devices.append((words[1], words[2], words[3], w, l, m))
    return devices


def mirror_sizes(text):
    """Small (output) device and input of every range, traced from X and WE through the devices
    that share the range's gate line."""
    devices = subckt_devices(text, "mirror_array")
    sizes = {}
    for index, ratio in enumerate(RANGES):
        gate = f"g{index}"
        own = [device for device in devices if device[1] == gate]
        sides = {}
        for start in ("x", "we"):
            nets, members, paths = {start}, set(), {start: (0, 0.0)}
            frontier = [start]
            while frontier:
                net = frontier.pop(0)
                for device, (drain, _, source, _, length, _) in enumerate(own):
                    if device in members or net not in (drain, source):
                        continue
                    members.add(device)
                    other = source if net == drain else drain
                    steps, total = paths[net]
                    paths.setdefault(other, (steps + 1, total + length))
                    if other not in nets and other != "vss":
                        nets.add(other)
                        frontier.append(other)
            if "vss" not in paths:
                raise ModelError(f"x{ratio}: no path from {start} to VSS through {gate}")
            sides[start] = (members, paths["vss"])
        output, input_ = sides["x"][0], sides["we"][0]
        if output & input_ or len(output | input_) != len(own):
            raise ModelError(f"x{ratio}: the devices on {gate} do not split into an input and an output")
        segments, length = sides["x"][1]
        area = sum(own[k][3] * own[k][4] * own[k][5] for k in output)
        input_widths = {round(own[k][3], 6) for k in input_}
        if len(input_widths) != 1:
            raise ModelError(f"x{ratio}: input devices of unequal width {sorted(input_widths)}")
        sizes[ratio] = {
            "width": area / length, "length": length, "segments": segments,
            "input_width": input_widths.pop(), "input_instances": len(input_),
            "input_area": sum(own[k][3] * own[k][4] * own[k][5] for k in input_),
            "input_drain_width": sum(own[k][3] * own[k][5] for k in input_ if "we" in own[k][::2]),
            "output_drain_width": sum(own[k][3] * own[k][5] for k in output if "x" in own[k][::2]),
        }
    return sizes


def spiceinit(folder):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(kit) as source:
        text = source.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text + "\nset num_threads=1\nset numdgt=10\nset wr_singlescale\nset wr_vecnames\n")


def run_deck(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         env=env)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular|timestep too small|transient op failed", line, re.IGNORECASE)]
    if run.returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice exit {run.returncode}; " + "; ".join(failed[:3]))
    return run.stdout


def read_table(path, columns):
    """Rows of a wrdata file with one scale column and `columns` more."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != columns + 1 or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: {rows.shape[1] - 1} columns of {columns}, or too few rows")
    return rows


def echoed(text, tag, count):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise SimulationError(f"bad {tag} line: {line!r}") from None
    if len(rows) != count or any(not all(map(math.isfinite, row)) for row in rows):
        raise SimulationError(f"{len(rows)} {tag} lines of {count}")
    return rows


def gate_sources(active=None, level=0.0):
    return "\n".join(f"vg{k} g{k} 0 dc {level if k == active else 0} ac 1" for k in range(4))


MIRROR_DECK = """* KURAS model: the mirror alone, WE and X held at {drain} V, cascode off
.include {header}
.include {netlist}
vwe we 0 {drain}
vx x 0 {drain}
vout iout 0 {drain}
vcas vcas 0 0
{gates}
xdut we x iout vcas g0 g1 g2 g3 0 mirror_array
hin sense_in 0 vwe 1
hout sense_out 0 vx 1
.control
op
let leak_in = -i(vwe)
let leak_out = -i(vx)
echo "leakage $&leak_in $&leak_out"
{ranges}
.endc
.end
"""

MIRROR_RANGE = """dc vg{k} 0 {top} {step}
let iin = -i(vwe)
let iout = -i(vx)
wrdata mirror_x{ratio}.txt iin iout
meas dc vgate find v(g{k}) when iout={noise_current}
echo "gate {ratio} $&vgate"
set gate = "$&vgate"
alter vx {drain_up}
dc vg{k} 0 {top} {step}
let iout = -i(vx)
wrdata mirror_x{ratio}_drain.txt iout
alter vx {drain}
alter vg{k} $gate
noise v(sense_out) vg{k} {spectrum}
setplot previous
wrdata noise_x{ratio}_out.txt onoise_spectrum
noise v(sense_in) vg{k} {spectrum}
setplot previous
wrdata noise_x{ratio}_in.txt onoise_spectrum
alter vg{k} 0
"""


def mirror_deck(header, netlist):
    ranges = []
    for k, ratio in enumerate(RANGES):
        ranges.append(MIRROR_RANGE.format(
            k=k, ratio=ratio, top=GATE_TOP, step=GATE_STEP, noise_current=0.1 * FULL_SCALE_OUT,
            drain=V_DRAIN, drain_up=V_DRAIN + DRAIN_STEP, spectrum=MIRROR_SPECTRUM))
    return MIRROR_DECK.format(header=header, netlist=netlist, drain=V_DRAIN, gates=gate_sources(),
                              ranges="".join(ranges))


CASCODE_DECK = """* KURAS model: residual VDS of the regulated cascode, WE held at {drain} V, IOUT at 2.6 V
.include {header}
.include {netlist}
.include {root}/benches/supplies.sp
xbias vdd 0 ibias ib_ctrl ib_we ib_rgc bias
vctrl_load vdd ib_ctrl 0
vwe_load vdd ib_we 0
xrgc vdd 0 we x vcas ib_rgc ota_rgc
xdut we x iout vcas g0 g1 g2 g3 0 mirror_array
vwe we 0 {drain}
vout iout 0 2.6
{gates}
.control
{ranges}
.endc
.end
"""

CASCODE_RANGE = """dc vg{k} {start:.4f} {top} {step}
let iout = -i(vout)
let vds = v(x) - v(we)
wrdata cascode_x{ratio}.txt iout vds v(vcas)
"""


def cascode_deck(header, netlist, root, starts):
    ranges = "".join(CASCODE_RANGE.format(k=k, ratio=ratio, start=starts[ratio], top=GATE_TOP,
                                          step=2 * GATE_STEP)
                     for k, ratio in enumerate(RANGES))
    return CASCODE_DECK.format(header=header, netlist=netlist, root=root, drain=V_DRAIN,
                               gates=gate_sources(), ranges=ranges)


# Each amplifier runs alone as a follower at its own input and output level. Feedback to the
# inverting input divides the input and the noise alike, so .noise still gives the amplifier's own
# input noise. Newton starts from the macro's nodesets of the same amplifier and range, because
# from a cold start the WE amplifier in x10 and x100 at the fast corner settled only through
# ngspice's transient op, once 62 mV off its input. The deck still checks the follower.
AMPLIFIER_DECK = """* KURAS model: input noise of {cell} ({case}) as a DC follower
.include {header}
.include {netlist}
.include {root}/benches/supplies.sp
xbias vdd 0 ibias ib_ctrl ib_we ib_rgc bias
{loads}
vhigh high 0 {vdd}
vin in 0 dc {input} ac 1
xamplifier vdd 0 in inn out {bias} {selects}{cell}
efeedback inn shift out 0 1
vshift shift 0 {shift:.4f}
.param bit0={bit0} bit1={bit1}
{nodesets}
.nodeset v(out)={level:.4f} v(inn)={input}
.control
op
let input_error = v(inn) - v(in)
let level = v(out)
echo "follower $&input_error $&level"
noise v(out) vin {spectrum}
setplot previous
wrdata noise_{case}.txt inoise_spectrum
.endc
.end
"""


RANGE_BITS = {1: (0, 0), 10: (1, 0), 100: (1, 1), 1000: (0, 1)}
MACRO_PREFIX = "xdut.xcore."


def amplifier_nodesets(text, instance):
    """The macro's nodeset lines of one amplifier instance, moved onto xamplifier."""
    prefix = f"v({MACRO_PREFIX}{instance}."
    lines = [line.replace(prefix, "v(xamplifier.") for line in text.splitlines()
             if line.startswith(".nodeset") and prefix in line]
    if not lines:
        raise SimulationError(f"no nodesets of {instance} in the macro's nodeset file")
    return "\n".join(lines)


def amplifier_decks(header, netlist, root, vdd, gates, vcas, nodesets):
    """{case: deck} for the control amplifier, the cascode amplifier and the WE amplifier in each
    range, each at its own input and output level."""
    cases = {"ctrl": ("ota_ctrl", "xctrl", "ib_ctrl", "", 1, V_DRAIN + CELL_POTENTIAL, V_DRAIN + CELL_POTENTIAL),
             "rgc": ("ota_rgc", "xrgc", "ib_rgc", "", 1, V_DRAIN, vcas)}
    for k, ratio in enumerate(RANGES):
        selects = " ".join("high" if select == k else "0" for select in range(4)) + " "
        cases[f"we_x{ratio}"] = ("ota_we", "xwe", "ib_we", selects, ratio, V_DRAIN, gates[ratio])
    decks = {}
    for case, (cell, instance, bias, selects, ratio, level_in, level_out) in cases.items():
        loads = "\n".join(f"v{other}_load vdd {other} 0" for other in ("ib_ctrl", "ib_we", "ib_rgc")
                           if other != bias)
        decks[case] = AMPLIFIER_DECK.format(
            cell=cell, case=case, header=header, netlist=netlist, root=root, loads=loads, vdd=vdd,
            input=level_in, bias=bias, selects=selects, shift=level_in - level_out, level=level_out,
            bit0=RANGE_BITS[ratio][0], bit1=RANGE_BITS[ratio][1],
            nodesets=amplifier_nodesets(nodesets, instance), spectrum=SPECTRUM)
    return decks


OFFSET_DECK = """* KURAS model: offset of {count} regulated-cascode amplifiers, each with its own mismatch
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vin inp 0 {drain}
vshift shift 0 {shift:.4f}
{instances}
.control
op
{echoes}
.endc
.end
"""

OFFSET_INSTANCE = """iib{i} vdd ibias{i} 5u
rib{i} vdd ibias{i} 10meg
xbias{i} vdd 0 ibias{i} ibc{i} ibw{i} ibr{i} bias
vibc{i} vdd ibc{i} 0
vibw{i} vdd ibw{i} 0
xrgc{i} vdd 0 inp inn{i} out{i} ibr{i} ota_rgc
e{i} inn{i} shift out{i} 0 1
.nodeset v(out{i})={level:.4f} v(inn{i})={drain}
"""


def mismatch_header(text):
    """The corner's header with the hv and lv MOS models taken from their mismatch sections."""
    changed, count = re.subn(r"(cornerMOS[hl]v\.lib\s+mos_[a-z]+)\s*$", r"\1_mismatch", text,
                             flags=re.MULTILINE)
    if count != 2:
        raise SimulationError(f"expected two MOS library lines in the header, found {count}")
    return changed


def offset_deck(header, netlist, vcas):
    instances = "".join(OFFSET_INSTANCE.format(i=i, level=vcas, drain=V_DRAIN)
                        for i in range(1, OFFSET_SAMPLES + 1))
    echoes = "\n".join(f'let offset = v(inn{i}) - v(inp)\necho "offset {i} $&offset"'
                       for i in range(1, OFFSET_SAMPLES + 1))
    return OFFSET_DECK.format(count=OFFSET_SAMPLES, header=header, netlist=netlist, drain=V_DRAIN,
                              shift=V_DRAIN - vcas, instances=instances, echoes=echoes)


def log_derivative(x, current):
    """d ln(I) / dx by central differences."""
    return np.gradient(np.log(current), x)


def mirror_curves(folder, ratio, leak_in, leak_out):
    main = read_table(os.path.join(folder, f"mirror_x{ratio}.txt"), 2)
    drain = read_table(os.path.join(folder, f"mirror_x{ratio}_drain.txt"), 1)
    gate, current_in, current_out = main[:, 0], main[:, 1] - leak_in, main[:, 2] - leak_out
    if len(drain) != len(main):
        raise SimulationError(f"x{ratio}: the two drain sweeps differ in length")
    usable = (current_out > 1e-12) & (current_in > 0)
    gate, current_in, current_out = gate[usable], current_in[usable], current_out[usable]
    raised = drain[usable, 1] - leak_out
    if current_out[-1] < GRID[-1] or current_out[0] > GRID[0]:
        raise SimulationError(f"x{ratio}: the gate sweep covers {current_out[0]:.3g} to "
                              f"{current_out[-1]:.3g} A, not {GRID[0]:.3g} to {GRID[-1]:.3g} A")
    gm_id = log_derivative(gate, current_out)
    gds_id = (raised - current_out) / DRAIN_STEP / current_out
    ratio_error = ratio * current_out / current_in - 1
    log_out = np.log(current_out)
    if np.any(np.diff(log_out) <= 0):
        raise SimulationError(f"x{ratio}: the output current does not rise with the gate")
    at = {name: np.interp(np.log(GRID), log_out, values)
          for name, values in (("gm_id", gm_id), ("gds_id", gds_id), ("ratio_error", ratio_error),
                               ("gate", gate))}
    return at


def psd(path):
    rows = read_table(path, 1)
    return rows[:, 0], rows[:, 1] ** 2


def simulate(folder, header, netlist, root, vdd):
    spiceinit(folder)
    with open(netlist) as handle:
        sizes = mirror_sizes(handle.read())
    with open(header) as handle:
        header_text = handle.read()

    # mirror alone
    text = run_deck(folder, "mirror", mirror_deck(header, netlist))
    leak_in, leak_out = echoed(text, "leakage", 1)[0]
    levels = {int(ratio): value for ratio, value in echoed(text, "gate", len(RANGES))}
    stages = {}
    for ratio in RANGES:
        stages[ratio] = dict(sizes[ratio], **{name: values for name, values
                                               in mirror_curves(folder, ratio, leak_in, leak_out).items()})

    # idle ranges' leakage, shared by drain width
    total_in = sum(size["input_drain_width"] for size in sizes.values())
    total_out = sum(size["output_drain_width"] for size in sizes.values())
    for ratio, stage in stages.items():
        stage["leakage_in"] = leak_in * (1 - sizes[ratio]["input_drain_width"] / total_in)
        stage["leakage_out"] = leak_out * (1 - sizes[ratio]["output_drain_width"] / total_out)

    # regulated cascode in place
    starts = {ratio: float(stages[ratio]["gate"][0]) - 0.05 for ratio in RANGES}
    run_deck(folder, "cascode", cascode_deck(header, netlist, root, starts))
    vcas = None
    for ratio in RANGES:
        rows = read_table(os.path.join(folder, f"cascode_x{ratio}.txt"), 3)
        current, vds, cascode_gate = rows[:, 1], rows[:, 2], rows[:, 3]
        if current[0] > GRID[0] or current[-1] < GRID[-1] or np.any(np.diff(current) <= 0):
            raise SimulationError(f"x{ratio}: the cascode sweep does not cover the current grid")
        stages[ratio]["vds"] = np.interp(np.log(GRID), np.log(current), vds)
        if ratio == 1:
            vcas = float(np.interp(math.log(0.1 * FULL_SCALE_OUT), np.log(current), cascode_gate))

    # amplifiers' noise
    spectra = {}
    with open(os.path.join(root, NODESETS)) as handle:
        nodesets = handle.read()
    decks = amplifier_decks(header, netlist, root, vdd, levels, vcas, nodesets)
    for case, deck in decks.items():
        error, level = echoed(run_deck(folder, f"amplifier_{case}", deck), "follower", 1)[0]
        if abs(error) > FOLLOWER_ERROR:
            raise SimulationError(f"amplifier_{case}: the follower sits {error * 1e3:.1f} mV off its input "
                                  f"(output {level:.3f} V)")
        spectra[case] = psd(os.path.join(folder, f"noise_{case}.txt"))
    frequency, ctrl_noise = spectra["ctrl"]
    rgc_frequency, rgc_noise = spectra["rgc"]
    if not np.allclose(rgc_frequency, frequency):
        raise SimulationError("the amplifiers' spectra are not on one grid")
    for ratio in RANGES:
        we_frequency, stages[ratio]["we_noise_psd"] = spectra[f"we_x{ratio}"]
        if not np.allclose(we_frequency, frequency):
            raise SimulationError("the amplifiers' spectra are not on one grid")

    # mirror devices' noise, gate held
    for ratio in RANGES:
        stage = stages[ratio]
        for side in ("in", "out"):
            mirror_frequency, spectrum = psd(os.path.join(folder, f"noise_x{ratio}_{side}.txt"))
            stage[f"mirror_white_{side}_psd"] = float(spectrum[-1])
            stage[f"mirror_noise_{side}_psd"] = np.exp(np.interp(np.log(frequency), np.log(mirror_frequency),
                                                                 np.log(spectrum)))
        stage["mirror_noise_current"] = 0.1 * FULL_SCALE_OUT

    # regulated-cascode amplifier offset, one instance a sample
    mismatch = os.path.join(folder, "header_mismatch.spice")
    with open(mismatch, "w") as handle:
        handle.write(mismatch_header(header_text))
    text = run_deck(folder, "offset", offset_deck(mismatch, netlist, vcas))
    offsets = np.array([value for _, value in echoed(text, "offset", OFFSET_SAMPLES)])
    if np.max(np.abs(offsets)) > 10 * FOLLOWER_ERROR:
        raise SimulationError(f"offset: a cascode amplifier sits {np.max(np.abs(offsets)) * 1e3:.0f} mV off")

    # segment shares of each small device
    for ratio in RANGES:
        stage = stages[ratio]
        factors = []
        for current in FACTOR_CURRENTS:
            deck = budget.stack_deck(round(stage["width"], 4), stage["length"], stage["segments"], current,
                                     models=f".include {header}")
            name = f"stack_x{ratio}_{current * 1e9:.0f}n"
            output = run_deck(folder, name, deck)
            _, shares = budget.parse_stack(output, stage["segments"], budget.STEP_MV * 1e-3)
            factors.append(budget.segment_factor(shares))
        stage["factor_current"] = list(FACTOR_CURRENTS)
        stage["factor"] = factors

    ranges = {}
    for ratio, stage in stages.items():
        stage.pop("gate")
        stage["current"] = GRID
        ranges[str(ratio)] = {key: (value.tolist() if isinstance(value, np.ndarray) else value)
                              for key, value in stage.items()}
    return {
        "format": FORMAT,
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": os.environ.get("SIGNOFF_TEMP"),
        "vdd": vdd,
        "frequency": frequency.tolist(),
        "ctrl_noise_psd": ctrl_noise.tolist(),
        "rgc_noise_psd": rgc_noise.tolist(),
        "rgc_offset_sigma": float(np.std(offsets, ddof=1)),
        "rgc_offset_mean": float(np.mean(offsets)),
        "rgc_offset_samples": len(offsets),
        "cascode_gate": vcas,
        "leakage_all_in": leak_in,
        "leakage_all_out": leak_out,
        "ranges": ranges,
    }


def bench():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    folder = os.environ["SIGNOFF_DIR"]
    data = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                    float(os.environ["SIGNOFF_VDD"]))
    path = os.path.join(folder, "parameters.json")
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
    return load(path)


# records

CORNERS = ("tt", "slow", "fast")
RECORD_POINTS_PER_DECADE = 20


def record_points(ratio):
    """Sensor currents of one range in the records: its output from 10 nA to full scale."""
    decades = np.arange(0, 2 * RECORD_POINTS_PER_DECADE + 1) / RECORD_POINTS_PER_DECADE
    return ratio * 10e-9 * 10 ** decades


def transistor_spectrum(run_folder, scratch):
    """Input noise density (A^2/Hz) of the noise bench, from a copy of its deck that also writes
    the spectrum."""
    os.makedirs(scratch, exist_ok=True)
    with open(os.path.join(run_folder, "run.sp")) as handle:
        lines = handle.read().splitlines()
    analyses = [k for k, line in enumerate(lines) if line.startswith("noise ")]
    if len(analyses) != 1:
        raise SimulationError(f"{run_folder}/run.sp holds {len(analyses)} noise analyses, not one")
    lines[analyses[0] + 1:analyses[0] + 1] = ["setplot previous", "wrdata transistor_spectrum.txt inoise_spectrum"]
    shutil.copy(os.path.join(run_folder, "cells.spice"), scratch)
    spiceinit(scratch)
    run_deck(scratch, "run", "\n".join(lines) + "\n")
    return psd(os.path.join(scratch, "transistor_spectrum.txt"))


def write_csv(path, note, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.5g}" for value in row) + "\n")


def records(model_folder, noise_folder, scratch, records_folder, plots_folder, command):
    corners = {corner: load(os.path.join(model_folder, corner, "parameters.json")) for corner in CORNERS}
    note = f"Generated by `{command}` (python3 -m kuras.model records) from the model bench at tt, slow and fast"

    sigma_rows, transfer_rows = [], []
    for corner, parameters in corners.items():
        for ratio in RANGES:
            for sensor in record_points(ratio):
                chosen = int(range_for(sensor) == ratio)
                sigma_rows.append((corner, f"x{ratio}", sensor, sigma_pct(parameters, ratio, sensor), str(chosen)))
                transfer_rows.append((corner, f"x{ratio}", sensor, systematic_pct(parameters, ratio, sensor),
                                      str(chosen)))
    write_csv(os.path.join(records_folder, "model_sigma.csv"), note + "; sigma of N I(IOUT) / I(WE) - 1",
              ("corner", "range", "sensor_a", "sigma_pct", "chosen"), sigma_rows)
    write_csv(os.path.join(records_folder, "model_transfer.csv"),
              note + "; systematic N I(IOUT) / I(WE) - 1",
              ("corner", "range", "sensor_a", "systematic_pct", "chosen"), transfer_rows)

    frequency, transistors = transistor_spectrum(noise_folder, scratch)
    spectra = noise_spectra(corners["tt"], 1, NOISE_SENSOR)
    if not np.allclose(frequency, spectra["frequency"]):
        raise ModelError("the noise bench and the model use different frequencies")
    names = ("amplifiers", "mirror", "shot", "total")
    totals = {name: rms_noise(frequency, spectra[name]) * 1e12 for name in names}
    totals["transistors"] = rms_noise(frequency, transistors) * 1e12
    rows = [(f, *(math.sqrt(spectra[name][k]) * 1e12 for name in names), math.sqrt(transistors[k]) * 1e12)
            for k, f in enumerate(frequency)]
    write_csv(os.path.join(records_folder, "model_noise.csv"),
              note + " and the noise bench's .noise at tt; input noise density in pA/rtHz at 100 nA in x1; "
              "0.1 Hz to 1 kHz rms in pA: " + ", ".join(f"{name} {value:.1f}" for name, value in totals.items()),
              ("frequency_hz", "model_amplifiers", "model_mirror", "model_shot", "model_total", "transistors"), rows)

    plot(corners, spectra, transistors, plots_folder)
    return {corner: figures(parameters) for corner, parameters in corners.items()}, totals


# model against Monte Carlo

MODEL_ROW = re.compile(r"model_sigma_x(\d+)_(\d+)")
MONTE_CARLO_ROW = re.compile(r"sigma_x(\d+)_(\d+)")
SAMPLES = re.compile(r"sigma of (\d+) samples")
VALUES_COLUMNS = ("row", "where", "value", "unit")
TABLE_COLUMNS = ("corner", "range", "level_pct", "model_pct", "mc_pct", "mc_samples", "model_over_mc")


def sigma_rows(paths):
    """{(corner, source, ratio, level): (sigma %, samples)} of the model's rows model_sigma_xN_L and
    the Monte Carlo rows sigma_xN_L in sign-off values tables; source is "model" or "mc"."""
    found = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                reader = csv.DictReader(handle)
                missing = [name for name in VALUES_COLUMNS if name not in (reader.fieldnames or [])]
                if missing:
                    raise ModelError(f"{path}: no column {', '.join(missing)}")
                rows = list(reader)
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror}") from None
        for number, row in enumerate(rows, start=2):
            where = f"{path}, line {number}"
            if None in row or any(row[name] is None for name in VALUES_COLUMNS):
                raise ModelError(f"{where}: wrong number of fields")
            model_match = MODEL_ROW.fullmatch(row["row"])
            match = model_match or MONTE_CARLO_ROW.fullmatch(row["row"])
            if not match:
                continue
            source = "model" if model_match else "mc"
            ratio, level = int(match.group(1)), int(match.group(2))
            if ratio not in RANGES or level not in LEVELS_PCT:
                raise ModelError(f"{where}: {row['row']} is no range and level of the model")
            corner, _, statistic = (part.strip() for part in row["where"].partition(","))
            if not re.fullmatch(r"\w+", corner):
                raise ModelError(f"{where}: no corner in {row['where']!r}")
            samples = SAMPLES.fullmatch(statistic)
            if source == "mc" and not samples:
                raise ModelError(f"{where}: {row['row']} at {row['where']!r} is no sigma over samples")
            if source == "model" and statistic:
                raise ModelError(f"{where}: {row['row']} at {row['where']!r} is no single model value")
            if row["unit"] != "%":
                raise ModelError(f"{where}: {row['row']} is in {row['unit']!r}, not %")
            try:
                value = float(row["value"])
            except ValueError:
                raise ModelError(f"{where}: {row['row']} is not a number ({row['value']!r})") from None
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{where}: {row['row']} is {value}")
            key = (corner, source, ratio, level)
            if key in found:
                raise ModelError(f"{where}: {row['row']} at {corner} appears twice")
            found[key] = (value, int(samples.group(1)) if samples else None)
    return found


def comparison(found):
    """Rows of the table, every range and level at every corner that either source has."""
    named = {corner for corner, *_ in found}
    if not named:
        raise ModelError("no model or Monte Carlo sigma rows")
    corners = [corner for corner in CORNERS if corner in named] + sorted(named - set(CORNERS))
    rows, missing = [], []
    for corner in corners:
        for ratio in RANGES:
            for level in LEVELS_PCT:
                model_row = found.get((corner, "model", ratio, level))
                monte_carlo = found.get((corner, "mc", ratio, level))
                for name, value in (("model_sigma", model_row), ("sigma", monte_carlo)):
                    if value is None:
                        missing.append(f"{name}_x{ratio}_{level} at {corner}")
                if model_row and monte_carlo:
                    rows.append((corner, f"x{ratio}", level, model_row[0], monte_carlo[0], monte_carlo[1],
                                 model_row[0] / monte_carlo[0]))
    if missing:
        more = " and more" if len(missing) > 6 else ""
        raise ModelError(f"missing rows: {', '.join(missing[:6])}{more}")
    return rows


def farthest(rows):
    """The row whose model and Monte Carlo lie farthest apart, by the log of their ratio."""
    return max(rows, key=lambda row: abs(math.log(row[6])))


def write_table(path, rows, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(TABLE_COLUMNS) + "\n")
        for corner, ratio, level, model_value, monte_carlo, samples, quotient in rows:
            handle.write(f"{corner},{ratio},{level},{model_value:.4g},{monte_carlo:.4g},{samples},"
                         f"{quotient:.3f}\n")


def plot(corners, spectra, transistors, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 6.5), sharex=True)
    for corner, colour in zip(CORNERS, ("black", "tab:blue", "tab:red")):
        parameters = corners[corner]
        for ratio in RANGES:
            points = record_points(ratio)
            chosen = np.array([range_for(sensor) == ratio for sensor in points])
            sigma = np.array([sigma_pct(parameters, ratio, sensor) for sensor in points])
            error = np.array([systematic_pct(parameters, ratio, sensor) for sensor in points])
            label = corner if ratio == 1 else None
            upper.semilogx(points, sigma, color=colour, linewidth=0.6, linestyle=":")
            upper.semilogx(points[chosen], sigma[chosen], color=colour, label=label)
            lower.semilogx(points[chosen], error[chosen], color=colour, label=label)
    upper.axhline(1.5, color="grey", linewidth=0.8)
    upper.set_ylabel("mismatch sigma (%)")
    upper.legend(title="chosen range (dotted: other ranges)")
    lower.set_ylabel("systematic error (%)")
    lower.set_xlabel("sensor current (A)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_error.png"), dpi=90)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(7, 4))
    frequency = spectra["frequency"]
    for name, style in (("total", "k-"), ("amplifiers", "b--"), ("mirror", "g--"), ("shot", "m:")):
        axes.loglog(frequency, np.sqrt(spectra[name]) * 1e12, style, label=f"model, {name}")
    axes.loglog(frequency, np.sqrt(transistors) * 1e12, "r-", label="transistors (.noise)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.set_title("100 nA in x1, tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_noise.png"), dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="run the block simulations in $SIGNOFF_DIR and print the figures")
    evaluate = commands.add_parser("figures", help="print the figures of a parameter file")
    evaluate.add_argument("parameters")
    record = commands.add_parser("records", help="write the records and plots from runs at tt, slow and fast")
    record.add_argument("model_runs", help="folder of the model bench's runs, one folder a corner")
    record.add_argument("noise_run", help="run folder of the noise bench at tt")
    record.add_argument("made_by", help="the command that made the runs, for the records' first line")
    record.add_argument("--scratch", default="build/model_records/noise_spectrum")
    record.add_argument("--records", default="doc/records")
    record.add_argument("--plots", default="doc")
    compare = commands.add_parser("table", help="write the model against the Monte Carlo from sign-off values")
    compare.add_argument("values", nargs="+", help="values.csv of a sign-off run (more than one are merged)")
    compare.add_argument("output", help="CSV to write")
    compare.add_argument("--run", required=True, help="the run that made the values, for the first line")
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            rows = comparison(sigma_rows(args.values))
            command = " ".join(["python3 -m kuras.model table", *args.values, args.output])
            write_table(args.output, rows, f"Generated by `{command}` from {args.run}; "
                        "sigma of N I(IOUT) / I(WE) - 1 in %, model and Monte Carlo")
            worst = farthest(rows)
            print(f"{len(rows)} rows; farthest apart: {worst[1]} at {worst[2]} % at {worst[0]}, "
                  f"model {worst[3]:.3f} %, Monte Carlo {worst[4]:.3f} %, ratio {worst[6]:.2f}")
            return 0
        if args.command == "records":
            by_corner, totals = records(args.model_runs, args.noise_run, args.scratch, args.records, args.plots,
                                        args.made_by)
            for corner, values in by_corner.items():
                print(f"{corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
            print("noise at 100 nA in x1, tt, pA rms: " + ", ".join(f"{n} {v:.1f}" for n, v in totals.items()))
            return 0
        parameters = bench() if args.command == "bench" else load(args.parameters)
        print_figures(figures(parameters))
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
