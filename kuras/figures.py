"""Figures of the KURAS benches, computed from what each deck wrote into its run folder."""

import math
import os
import sys

import numpy as np

RANGES = (1, 10, 100, 1000)


class BenchError(Exception):
    pass


def records(text, tag, fields):
    """Rows of `tag` lines in a deck log, each with exactly `fields` numbers after the tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"bad {tag} line: {line!r}")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError:
            raise BenchError(f"bad {tag} line: {line!r}") from None
    if not rows:
        raise BenchError(f"no {tag} lines in the log")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"non-finite value in {tag} lines")
    return values


def ratio_error_pct(i_we, difference):
    """N I(IOUT) / I(WE) - 1 in %, from I(WE) and the deck's N I(IOUT) - I(WE)."""
    if i_we <= 0:
        raise BenchError(f"no sensor current ({i_we:g} A)")
    return difference / i_we * 100.0


# transfer and mismatch

def unmeasured(text):
    """Cases that a deck reported without an operating point (opfail), with a transient that stopped
    early (tranfail), or skipped (notrun)."""
    return [" ".join(line.split()[:2]) for line in text.splitlines()
            if line.startswith(("opfail ", "notrun ", "tranfail "))]


def require_measured(text, what):
    """Fail when the deck reported any of its `what` unmeasured."""
    failed = unmeasured(text)
    if failed:
        raise BenchError(f"{what} not measured: {', '.join(failed)}")


def transfer(text):
    """Per-point signed errors, the worst magnitude, and the cell-potential error."""
    require_measured(text, "ranges")
    points = records(text, "point", 5)
    figures = {}
    worst = 0.0
    for ratio, pct, i_we, difference, cell_error in points:
        error = ratio_error_pct(i_we, difference)
        figures[f"e_x{ratio:g}_{pct:g}_pct"] = error
        worst = max(worst, abs(error))
        if ratio == 10 and pct == 30:
            figures["dvcell_mv"] = cell_error * 1e3
    if "dvcell_mv" not in figures:
        raise BenchError("no x10 point at 30 % for the cell potential")
    expected = {f"e_x{n}_{p}_pct" for n in RANGES for p in (10, 30, 100)}
    missing = expected - figures.keys()
    if missing:
        raise BenchError(f"missing points: {sorted(missing)}")
    figures["err_max_pct"] = worst
    return figures


def point_errors(text):
    """Signed error of every point, for benches with a few points."""
    require_measured(text, "points")
    points = records(text, "point", 5)
    return {f"e_x{ratio:g}_{pct:g}_pct": ratio_error_pct(i_we, difference)
            for ratio, pct, i_we, difference, _ in points}


def ratio(text):
    """Systematic error per range, worst over V(WE)."""
    require_measured(text, "points")
    points = records(text, "point", 4)
    figures = {}
    for range_ratio in RANGES:
        rows = points[points[:, 0] == range_ratio]
        if len(rows) < 3:
            raise BenchError(f"x{range_ratio}: {len(rows)} V(WE) points, 3 needed")
        errors = [abs(ratio_error_pct(i_we, difference)) for _, _, i_we, difference in rows]
        figures[f"sys_x{range_ratio}_pct"] = max(errors)
    return figures


# loop gain

def loop_gain(frequency, real, imag):
    return np.asarray(frequency, float), np.asarray(real, float) + 1j * np.asarray(imag, float)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity-gain crossing of a loop gain T. At the lowest frequency
    a negative-feedback loop lies between 0 (finite gain) and a little past -90 degrees (an
    integrator with a pole below the sweep), and an inverted one near 180 or +90 degrees."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise BenchError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no crossing")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if not -135.0 < phase[0] < 45.0:
        raise BenchError(f"loop gain phase {phase[0]:.0f} deg at the lowest frequency, not negative feedback")
    margins = []
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 1.0 > magnitude[index + 1]:
            lo, hi = np.log(magnitude[index]), np.log(magnitude[index + 1])
            share = lo / (lo - hi)
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            margins.append(180.0 + crossing)
    if not margins:
        raise BenchError("loop gain stays above 1 over the sweep")
    return min(margins)


def loops(directory, text, prefix):
    """pm_min_deg over every case that the deck listed as `loop NAME FILE`."""
    cases = [line.split() for line in text.splitlines() if line.startswith("loop ")]
    failed = unmeasured(text)
    if not cases:
        raise BenchError(f"no loop lines in the log; {len(failed)} cases unmeasured")
    worst = None
    for words in cases:
        if len(words) != 3:
            raise BenchError(f"bad loop line: {' '.join(words)}")
        _, name, filename = words
        try:
            data = read_columns(os.path.join(directory, filename), 3)
            frequency, gain = loop_gain(data[:, 0], data[:, 1], data[:, 2])
            margin = phase_margin(frequency, gain)
        except BenchError as error:
            print(f"# {prefix} {name}: {error}")
            failed.append(name)
            continue
        print(f"# {prefix} {name}: {margin:.1f} deg")
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst:
        print(f"# {prefix} worst measured case: {worst[1]}, {worst[0]:.1f} deg")
    if failed:
        raise BenchError(f"{len(failed)} cases unmeasured: {', '.join(failed)}")
    return {"pm_min_deg": worst[0]}


def read_columns(path, count):
    if not os.path.isfile(path):
        raise BenchError(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled data file {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < count:
        raise BenchError(f"{path}: {data.shape} values, {count} columns needed")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    return data


# transients

def last_entry(time, outside, unsettled):
    """Time of the first sample after the last one outside a band, or None when no sample is
    outside; `unsettled` is the error when the record ends outside."""
    if outside[-1]:
        raise BenchError(unsettled)
    if not outside.any():
        return None
    return time[np.nonzero(outside)[0][-1] + 1]


def settling_time(time, signal, start, stop, band=0.01):
    """Time from `start` until `signal` last leaves band x its final value before `stop`."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise BenchError(f"too few samples between {start} and {stop}")
    t, s = time[window], signal[window]
    final = np.mean(s[t >= stop - 0.02 * (stop - start)])
    if final == 0:
        raise BenchError("final value is zero")
    entry = last_entry(t, np.abs(s - final) > band * abs(final),
                       "signal has not settled by the end of the window")
    return 0.0 if entry is None else entry - start


def events(text, fields):
    return records(text, "event", fields)


def settle(directory, text):
    data = read_columns(os.path.join(directory, "settle.txt"), 6)
    time, i_out, v_cell = data[:, 0], data[:, 1], data[:, 3]
    ((down, back, end, v_set),) = events(text, 4)
    figures = {
        "t_settle_us": settling_time(time, i_out, down, back) * 1e6,
        "t_settle_back_us": settling_time(time, i_out, back, end) * 1e6,
    }
    after = time >= down
    figures["vcell_peak_mv"] = np.max(np.abs(v_cell[after] - v_set)) * 1e3
    return figures


def recover(directory, text):
    require_measured(text, "start")
    data = read_columns(os.path.join(directory, "recover.txt"), 6)
    time, i_out, v_cell = data[:, 0], data[:, 1], data[:, 3]
    ((step, over, release, end, v_set),) = events(text, 5)
    figures = {
        "t_step_us": settling_time(time, i_out, step, over, band=0.05) * 1e6,
        "t_release_us": settling_time(time, i_out, release, end, band=0.05) * 1e6,
    }
    after = time >= step
    figures["vcell_peak_mv"] = np.max(np.abs(v_cell[after] - v_set)) * 1e3
    return figures


def rsel(directory, text):
    """Peak voltage on the gates that neither the old nor the new code selects."""
    data = read_columns(os.path.join(directory, "rsel.txt"), 8)
    time = data[:, 0]
    gates = data[:, 1::2][:, :4]
    changes = events(text, 4)
    peak = 0.0
    for start, stop, old, new in changes:
        window = (time >= start) & (time <= stop)
        for gate in range(4):
            if gate in (old, new):
                continue
            peak = max(peak, float(np.max(gates[window, gate])))
    return {"third_gate_mv": peak * 1e3}


def time_average(time, signal):
    """Mean of a signal over its own time span, weighted by the (uneven) transient steps."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise BenchError("too few samples to average")
    if np.any(np.diff(time) < 0):
        raise BenchError("time runs backwards")
    return np.sum((signal[1:] + signal[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0])


def time_within(time, signal, reference, band=0.01):
    """Time from which `signal` stays within band x `reference` of it to the end of the record."""
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise BenchError("too few samples, or time runs backwards")
    entry = last_entry(time, np.abs(signal / reference - 1) > band,
                       f"not within {band * 100:g} % of the reference by the end of the record")
    return float(time[0] if entry is None else entry)


# the line of the startup post that names its run's Cdl, read back by startup_record
STARTUP_CDL_LINE = "# startup Cdl:"


def startup(directory, text):
    """Worst output error against the op and worst GIN ripple over the last fifth of each power-up
    run. Every case is printed first, also one whose run stopped early (tranfail)."""
    cases = [line.split() for line in text.splitlines() if line.startswith("startup ")]
    cdl = records(text, "startup_cdl", 1)
    if cdl.shape != (1, 1) or cdl[0, 0] <= 0:
        raise BenchError(f"startup: one positive Cdl needed, the log has {cdl.ravel()}")
    cdl = cdl[0, 0]
    print(f"{STARTUP_CDL_LINE} {cdl:.4g} F")
    failed = unmeasured(text)
    if not cases:
        raise BenchError(f"no startup lines in the log; {len(failed)} cases unmeasured")
    worst_error, worst_ripple = None, None
    for words in cases:
        if len(words) != 4:
            raise BenchError(f"bad startup line: {' '.join(words)}")
        _, name, reference, filename = words
        try:
            reference = float(reference)
        except ValueError:
            raise BenchError(f"bad startup line: {' '.join(words)}") from None
        if not math.isfinite(reference) or reference <= 0:
            raise BenchError(f"{name}: no output current at the op ({reference:g} A)")
        data = read_columns(os.path.join(directory, filename), 4)
        time, i_out, gate = data[:, 0], data[:, 1], data[:, 3]
        window = time >= time[0] + 0.8 * (time[-1] - time[0])
        if window.sum() < 2:
            raise BenchError(f"{name}: too few samples at the end of the run")
        error = abs(time_average(time[window], i_out[window]) / reference - 1) * 100
        ripple = (np.max(gate[window]) - np.min(gate[window])) * 1e3
        print(f"# startup {name}: {error:.4g} % from the op, GIN ripple {ripple:.4g} mV "
              f"from {time[window][0] * 1e6:.0f} to {time[-1] * 1e6:.0f} us")
        try:
            print(f"# startup {name}: within 1 % of the op from "
                  f"{time_within(time, i_out, reference) * 1e6:.0f} us")
        except BenchError as reason:
            print(f"# startup {name}: {reason}")
        if worst_error is None or error > worst_error[0]:
            worst_error = (error, name)
        if worst_ripple is None or ripple > worst_ripple[0]:
            worst_ripple = (ripple, name)
    print(f"# startup worst error: {worst_error[1]}, worst ripple: {worst_ripple[1]}")
    if failed:
        raise BenchError(f"{len(failed)} cases unmeasured: {', '.join(failed)}")
    return {"iout_error_pct": worst_error[0], "gin_ripple_mv": worst_ripple[0]}


def settle_all(directory, text):
    """Time from a range change until the output stays within 1 % of the destination range's op
    at the same current, and the error left at the end of the run."""
    require_measured(text, "the change")
    ((change, start, reference, stop, ratio_from, ratio_to, sensor, resistance, offset),) = \
        records(text, "change", 9)
    if reference <= 0:
        raise BenchError(f"no output current at the destination's op ({reference:g} A)")
    data = read_columns(os.path.join(directory, "settle_all.txt"), 2)
    time, i_out = data[:, 0], data[:, 1]
    after = time >= start
    if after.sum() < 10 or time[-1] < 0.999 * stop:
        raise BenchError(f"change {change:g}: the record ends at {time[-1]:g} s of {stop:g} s")
    return {
        "t_settle_us": (time_within(time[after], i_out[after], reference) - start) * 1e6,
        "final_error_pct": (i_out[-1] / reference - 1) * 100,
        "change": change,
        "ratio_from": ratio_from,
        "ratio_to": ratio_to,
        "sensor_na": sensor * 1e9,
        "rs_ohm": resistance,
        "cell_offset_before_mv": offset,
    }


PSRR_POINTS = {1e-3: "dc", 1e3: "1k", 1e5: "100k"}
PSRR_UNITS = {"vcell": "mv_v", "iout": "pct_v"}


def psrr(text):
    """Cell-potential change (mV/V) and relative output change (%/V) for each supply and frequency,
    from the deck's `psrr SUPPLY HERTZ KIND VALUE` lines; every one of the twelve must be there."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "psrr":
            continue
        if len(words) != 5 or words[1] not in ("vdd", "vddd") or words[3] not in PSRR_UNITS:
            raise BenchError(f"bad psrr line: {line!r}")
        try:
            hertz, value = float(words[2]), float(words[4])
        except ValueError:
            raise BenchError(f"bad psrr line: {line!r}") from None
        point = [name for frequency, name in PSRR_POINTS.items()
                 if abs(hertz - frequency) <= 1e-6 * max(frequency, 1.0)]
        if not point or not math.isfinite(value):
            raise BenchError(f"bad psrr line: {line!r}")
        name = f"{words[3]}_{words[1]}_{point[0]}_{PSRR_UNITS[words[3]]}"
        if name in figures:
            raise BenchError(f"psrr {name} printed twice")
        figures[name] = abs(value)
    if len(figures) != 12:
        raise BenchError(f"psrr: {len(figures)} of 12 figures in the log")
    return figures


ADC_LSB = 1e-6 / 4096
GRAY_RATIO = {0: 1, 1: 10, 3: 100, 2: 1000}
MIXED_SEQUENCE = (1, 10, 100, 1000, 100)


def mixed(directory, text):
    """Worst error of the controller's valid current words against the sensor current, the
    stages of the expected range sequence that the controller missed, and the stages in which it
    flagged no word valid, from the words that it logged at every clock."""
    require_measured(text, "the run")
    data = read_columns(os.path.join(directory, "mixed.txt"), 2)
    time, sensor = data[:, 0], data[:, 1]
    path = os.path.join(directory, "words.txt")
    if not os.path.isfile(path):
        raise BenchError(f"missing controller log {path}")
    try:
        words = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled controller log: {error}") from None
    if words.shape[0] < 2 or words.shape[1] != 7:
        raise BenchError(f"controller log: {words.shape} values, 7 columns needed")
    # Each word is judged at the rising edge whose ADC code it carries (sampled_us), half a clock
    # before the falling edge at which it was logged (time_us).
    logged, moment = words[:, 0] * 1e-6, words[:, 1] * 1e-6
    if np.any(moment > logged) or np.any(logged - moment > np.diff(logged, prepend=0) * 1.001):
        raise BenchError("controller log: a sample time after its word or more than a clock early")
    codes = words[:, 2].astype(int)
    if not set(codes) <= set(GRAY_RATIO):
        raise BenchError("controller log: a range code that is not 0 to 3")
    if logged[-1] > time[-1] * 1.001:
        raise BenchError("the controller log runs past the analog record")

    # Words sampled between a step of the sensor current and the range change that it causes
    # follow the macro's own response to the step, which the controller cannot see; they are
    # counted apart. The word of the edge that changes the range was sampled in the old range.
    ((*steps,),) = records(text, "steps", 4)
    responding = np.zeros(len(moment), bool)
    for step in steps:
        after = np.nonzero(moment >= step)[0]
        if not len(after):
            raise BenchError(f"the controller log ends before the sensor step at {step:g} s")
        changed = after[codes[after] != codes[after[0]]]
        end = moment[changed[0]] if len(changed) else np.inf
        responding |= (moment >= step) & (moment < end)

    # stages: runs of one range, each with its count of valid words
    chosen = (words[:, 5] > 0.5) & ~responding
    stages = []
    for index, code in enumerate(codes):
        if not stages or GRAY_RATIO[code] != stages[-1][0]:
            stages.append([GRAY_RATIO[code], 0])
        stages[-1][1] += int(chosen[index])
    visited = tuple(ratio for ratio, _ in stages)
    sequence_errors = sum(a != b for a, b in zip(visited, MIXED_SEQUENCE))
    sequence_errors += abs(len(visited) - len(MIXED_SEQUENCE))
    silent = sum(1 for _, count in stages if count == 0)
    print(f"# mixed ranges in turn: {' '.join(f'x{ratio}' for ratio in visited)}")
    print(f"# mixed valid words per stage: {' '.join(str(count) for _, count in stages)}")
    if not chosen.any():
        raise BenchError("the controller flagged no word valid")

    def error_pct(which):
        return (words[which, 4] * ADC_LSB / np.interp(moment[which], time, sensor) - 1) * 100

    errors = error_pct(chosen)
    worst = int(np.argmax(np.abs(errors)))
    print(f"# mixed worst word at {moment[chosen][worst] * 1e6:.1f} us: {errors[worst]:.3g} %")
    late = (words[:, 5] > 0.5) & responding
    if late.any():
        lag = error_pct(late)
        print(f"# mixed {int(late.sum())} valid words while the macro answered a sensor step, "
              f"worst {lag[np.argmax(np.abs(lag))]:.3g} %")
    return {"word_error_max_pct": float(np.max(np.abs(errors))),
            "sequence_errors": float(sequence_errors),
            "silent_stages": float(silent)}


def iq(directory, text):
    """Supply currents averaged over the last window, once the previous window agrees within 1 %."""
    require_measured(text, "start")
    data = read_columns(os.path.join(directory, "iq.txt"), 4)
    time, i_vdd, i_vddd = data[:, 0], data[:, 1], data[:, 3]
    ((start, end),) = events(text, 2)
    middle = (start + end) / 2
    last = time >= middle
    before = (time >= start) & (time <= middle)
    if last.sum() < 10 or before.sum() < 10:
        raise BenchError(f"too few samples between {start} and {end}")
    settled = time_average(time[last], i_vdd[last])
    earlier = time_average(time[before], i_vdd[before])
    if settled <= 0:
        raise BenchError(f"no supply current ({settled:g} A)")
    drift = abs(settled / earlier - 1) * 100
    if drift > 1:
        raise BenchError(f"supply current still moving: {earlier * 1e6:.4g} uA, then {settled * 1e6:.4g} uA")
    return {"idd_ua": settled * 1e6, "iddd_ua": abs(time_average(time[last], i_vddd[last])) * 1e6,
            "idd_drift_pct": drift}


BENCHES = {
    "transfer": lambda directory, text: transfer(text),
    "ratio": lambda directory, text: ratio(text),
    "lowcur": lambda directory, text: point_errors(text),
    "pm_ctrl": lambda directory, text: loops(directory, text, "pm_ctrl"),
    "pm_we": lambda directory, text: loops(directory, text, "pm_we"),
    "pm_rgc": lambda directory, text: loops(directory, text, "pm_rgc"),
    "settle": settle,
    "recover": recover,
    "rsel": rsel,
    "startup": startup,
    "iq": iq,
    "settle_all": settle_all,
    "psrr": lambda directory, text: psrr(text),
    "mixed": mixed,
}


def loop_record(folder, command):
    """Table of every loop case that a run of the loop benches left under `folder` (bench/corner_*)."""
    rows, missing = [], 0
    benches = os.path.join(folder, "spec")
    if not os.path.isdir(benches):
        raise BenchError(f"no loop runs under {folder}")
    for bench in sorted(os.listdir(benches)):
        # signoff writes its tables (table.md, values.csv) beside the bench folders
        if not os.path.isdir(os.path.join(benches, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(benches, bench))):
            corner = run.split("_")[0]
            directory = os.path.join(benches, bench, run)
            post = os.path.join(directory, "post.log")
            log = os.path.join(directory, "run.log")
            if not os.path.isfile(log):
                rows.append((bench, corner, "(whole run)", "no deck log"))
                missing += 1
                continue
            with open(log) as handle:
                for line in handle:
                    words = line.split()
                    if len(words) == 2 and words[0] in ("opfail", "notrun"):
                        rows.append((bench, corner, words[1], words[0]))
                        missing += 1
            margins = 0
            if os.path.isfile(post):
                with open(post) as handle:
                    for line in handle:
                        words = line.split()
                        if len(words) < 4 or words[:2] != ["#", bench] or not words[2].endswith(":"):
                            continue
                        result = " ".join(words[3:])
                        if len(words) == 5 and words[4] == "deg":
                            result = f"{float(words[3]):.1f} deg"
                            margins += 1
                        else:
                            missing += 1
                        rows.append((bench, corner, words[2][:-1], result))
            if not margins:
                rows.append((bench, corner, "(whole run)", "no margin"))
                missing += 1
    if not rows:
        raise BenchError(f"no loop runs under {folder}")
    lines = [f"Loop-gain phase margins over the whole grid (schematic blocks, merged extracted mirror),"
             f" made by: {command}", ""]
    width = max(len(row[2]) for row in rows)
    lines.append(f"{'bench':8} {'corner':6} {'case':{width}} margin")
    lines += [f"{bench:8} {corner:6} {case:{width}} {result}" for bench, corner, case, result in rows]
    lines.append("")
    lines.append(f"{missing} cases without a margin" if missing else "every case measured")
    return "\n".join(lines) + "\n", missing


def read_post(path):
    """The `name = number` figures that a post script printed."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    figures[words[0]] = float(words[2])
                except ValueError:
                    raise BenchError(f"{path}: bad figure line {line.strip()!r}") from None
    return figures


SETTLE_FIELDS = ("ratio_from", "ratio_to", "sensor_na", "rs_ohm", "cell_offset_before_mv",
                 "t_settle_us")


def bench_runs(folder, bench):
    """(run folder's name, path of its post.log) of every run of `bench` that signoff sim left
    under `folder`, in name order; none when the bench has no folder there."""
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        return []
    return [(run, os.path.join(runs, run, "post.log")) for run in sorted(os.listdir(runs))]


def settle_record(folder, command):
    """CSV of every range change that make settle-all left under `folder`, one row a corner and
    change; a change without a settling time is a row with 'unmeasured' and counts as missing."""
    found = bench_runs(folder, "settle_all")
    if not found:
        raise BenchError(f"no settle_all runs under {folder}")
    rows, missing = [], 0
    for run, post in found:
        corner, _, change = run.partition("_change_")
        if not change:
            continue
        figures = read_post(post) if os.path.isfile(post) else {}
        if all(name in figures for name in SETTLE_FIELDS):
            rows.append(f"{corner},{figures['ratio_from']:g},{figures['ratio_to']:g},"
                        f"{figures['sensor_na'] * 1e-9:.4g},{figures['rs_ohm']:g},"
                        f"{figures['cell_offset_before_mv']:.3g},{figures['t_settle_us']:.4g}")
        else:
            rows.append(f"{corner},change {float(change):g},,,,,unmeasured")
            missing += 1
    if not rows:
        raise BenchError(f"no settle_all runs under {folder}")
    lines = [f"# Range changes to 1 % at the destination's lowest valid current, Cdl 1 nF (schematic"
             f" blocks, merged extracted mirror); generated by: {command}",
             "corner,from,to,current_a,rs_ohm,cell_offset_before_mv,t_settle_us"] + rows
    return "\n".join(lines) + "\n", missing


STARTUP_CASE_CURRENT = {"100": 1e-6, "10": 1e-7}


STARTUP_RECORD_BENCHES = ("startup", "startup_cdl")


def startup_record(folder, command):
    """CSV of the time from power-up until each case of the startup benches stays within 1 % of
    its op, with the Cdl of its run, from every run under `folder`; a case without that time
    counts as missing."""
    found = [run for bench in STARTUP_RECORD_BENCHES for run in bench_runs(folder, bench)]
    if not found:
        raise BenchError(f"no startup runs under {folder}")
    rows, missing = [], 0
    for run, post in found:
        if not os.path.isfile(post):
            continue
        corner = run.split("_")[0]
        with open(post) as handle:
            lines = handle.read().splitlines()
        cdl = [line.split()[-2] for line in lines if line.startswith(STARTUP_CDL_LINE)]
        if len(cdl) != 1:
            raise BenchError(f"{post}: {len(cdl)} lines of the Cdl, one needed")
        for line in lines:
            words = line.split()
            if len(words) < 4 or words[:2] != ["#", "startup"] or "within" not in words:
                continue
            name = words[2].rstrip(":")
            ratio, _, level = name.partition("_")
            if not ratio.startswith("x") or level not in STARTUP_CASE_CURRENT:
                continue
            current = int(ratio[1:]) * STARTUP_CASE_CURRENT[level]
            head = f"{corner},{ratio[1:]},{current:.4g},{cdl[0]}"
            if words[-1] == "us" and words[-3] == "from":
                try:
                    rows.append(f"{head},{float(words[-2]):.4g}")
                except ValueError:
                    raise BenchError(f"{post}: bad line {line.strip()!r}") from None
            else:
                rows.append(f"{head},unmeasured")
                missing += 1
    if not rows:
        raise BenchError(f"no startup cases under {folder}")
    lines = [f"# Power-up to within 1 % of the op, supplies from 0 in 20 us (schematic blocks, merged"
             f" extracted mirror); generated by: {command}",
             "corner,range,current_a,cdl_f,t_settle_us"] + rows
    return "\n".join(lines) + "\n", missing


def main(argv):
    records_made = {"loop-record": loop_record, "settle-record": settle_record,
                    "startup-record": startup_record}
    if len(argv) == 4 and argv[1] in records_made:
        try:
            record = records_made[argv[1]]
            text, missing = record(argv[2], argv[3])
        except BenchError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        sys.stdout.write(text)
        return 1 if missing else 0
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m kuras.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(directory, "run.log")
    if not os.path.isfile(log):
        print(f"error: no deck log {log}", file=sys.stderr)
        return 1
    with open(log) as handle:
        text = handle.read()
    try:
        figures = BENCHES[argv[1]](directory, text)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
