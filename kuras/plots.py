"""Datasheet plots from the runs of `make plots`, the records in doc/records and a sign-off table."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kuras import blanking, figures  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {1: "tab:blue", 10: "tab:orange", 100: "tab:green", 1000: "tab:red"}
SIZE = (6.0, 3.6)
DPI = 90


class PlotError(Exception):
    pass


def post_figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    return figures.read_post(path)


def worst_loop(runs, bench):
    """(margin, corner, case, data file) of the lowest phase margin of a loop bench."""
    worst = None
    for corner in CORNERS:
        post = os.path.join(runs, "spec", bench, corner, "post.log")
        if not os.path.isfile(post):
            raise PlotError(f"missing {post}")
        with open(post) as handle:
            for line in handle:
                words = line.replace(",", "").split()
                if words[:5] == ["#", bench, "worst", "measured", "case:"] and len(words) == 8:
                    margin, case = float(words[6]), words[5]
                    if worst is None or margin < worst[0]:
                        worst = (margin, corner, case, os.path.join(runs, "spec", bench, corner,
                                                                    f"loop_{case}.txt"))
    if worst is None:
        raise PlotError(f"no worst case of {bench} under {runs}")
    return worst


def loop_gains(runs, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for bench in ("pm_ctrl", "pm_we", "pm_rgc"):
        margin, corner, case, path = worst_loop(runs, bench)
        data = figures.read_columns(path, 3)
        frequency, gain = figures.loop_gain(data[:, 0], data[:, 1], data[:, 2])
        label = f"{bench[3:]} {case} {corner}, {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        angle = np.degrees(np.unwrap(np.angle(gain)))
        phase.semilogx(frequency, angle - 360.0 * np.round(angle[0] / 360.0))
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=7)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Worst loop gain of each loop over the CI cases and corners", fontsize=9)
    save(figure, out)


def range_change(runs, out):
    directory = os.path.join(runs, "spec", "settle", "tt")
    data = figures.read_columns(os.path.join(directory, "settle.txt"), 6)
    with open(os.path.join(directory, "run.log")) as handle:
        ((down, back, end, _),) = figures.events(handle.read(), 4)
    time, current = data[:, 0], data[:, 1]
    window = (time > down - 5e-6) & (time < back)
    final = np.mean(current[(time > back - 5e-6) & (time < back)])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[window] - down) * 1e6, current[window] * 1e9)
    for edge in (0.99, 1.01):
        axes.axhline(final * edge * 1e9, color="grey", linewidth=0.5)
    axes.set_ylim(0, 2.5 * final * 1e9)
    axes.set_xlabel("time after the change (us)")
    axes.set_ylabel("I(IOUT) (nA)")
    settle = figures.settling_time(time, current, down, back) * 1e6
    axes.set_title(f"x100 to x1000 at 100 uA, Rs 1 k, Cdl 1 nF, tt: within 1 % after {settle:.1f} us",
                   fontsize=9)
    save(figure, out)


def record(path, columns):
    """Rows of a CSV record with # lines left out, each checked for the named columns."""
    try:
        return [row for _, row in blanking.rows(path, columns)]
    except blanking.RecordError as error:
        raise PlotError(str(error)) from None


def by_range(rows, corner, value):
    """{ratio: (currents, values)} of one corner, the chosen range's points only."""
    curves = {}
    for row in rows:
        if row["corner"] != corner or row["chosen"] != "1":
            continue
        ratio = int(row["range"].lstrip("x"))
        curves.setdefault(ratio, ([], []))
        curves[ratio][0].append(float(row["sensor_a"]))
        curves[ratio][1].append(float(row[value]))
    if not curves:
        raise PlotError(f"no {value} rows for {corner}")
    return curves


def model_lines(axes, rows, value, label):
    """One line a range and corner of a model record: tt solid, slow dashed, fast dotted."""
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        for ratio, (current, values) in sorted(by_range(rows, corner, value).items()):
            axes.semilogx(current, values, style, color=COLOURS[ratio], linewidth=1,
                          label=f"{label}{ratio}" if corner == "tt" else None)


def monte_carlo(table):
    """{(corner, ratio, pct): sigma} of the mismatch rows in a sign-off values table."""
    points = {}
    for row in record(table, ("row", "where", "value")):
        name = row["row"]
        if not name.startswith("sigma_x") or name.count("_") != 2:
            continue
        _, ratio, pct = name.split("_")
        corner = row["where"].split(",")[0].strip()
        points[(corner, int(ratio[1:]), int(pct))] = float(row["value"])
    if not points:
        raise PlotError(f"no mismatch rows in {table}")
    return points


def sigma_curve(records, table, out):
    rows = record(os.path.join(records, "model_sigma.csv"), ("corner", "range", "sensor_a",
                                                              "sigma_pct", "chosen"))
    points = monte_carlo(table)
    figure, axes = plt.subplots(figsize=SIZE)
    model_lines(axes, rows, "sigma_pct", "model x")
    for (corner, ratio, pct), sigma in sorted(points.items()):
        marker = {"tt": "o", "slow": "v", "fast": "^"}.get(corner, "x")
        axes.semilogx(ratio * pct * 1e-8, sigma, marker, color=COLOURS[ratio], markersize=4,
                      fillstyle="none")
    axes.axhline(1.5, color="grey", linewidth=0.5)
    axes.set_xlabel("sensor current (A)")
    axes.set_ylabel("sigma of the current error (%)")
    axes.set_title("Model (lines: tt, slow dashed, fast dotted) and 30-sample Monte Carlo (markers)",
                   fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out)


def transfer_error(records, out):
    rows = record(os.path.join(records, "model_transfer.csv"), ("corner", "range", "sensor_a",
                                                                 "systematic_pct", "chosen"))
    figure, axes = plt.subplots(figsize=SIZE)
    model_lines(axes, rows, "systematic_pct", "x")
    axes.set_xlabel("sensor current (A)")
    axes.set_ylabel("systematic error (%)")
    axes.set_title("Transfer error from 10 nA to 1 mA, model (tt, slow dashed, fast dotted)",
                   fontsize=9)
    axes.legend(fontsize=7)
    save(figure, out)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="output folder of the signoff sim runs of make plots")
    parser.add_argument("table", help="values.csv of a sign-off run, for the Monte Carlo points")
    parser.add_argument("records", help="folder of the model's records")
    parser.add_argument("doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    try:
        loop_gains(args.runs, os.path.join(args.doc, "loop_gains.png"))
        range_change(args.runs, os.path.join(args.doc, "range_change.png"))
        sigma_curve(args.records, args.table, os.path.join(args.doc, "sigma.png"))
        transfer_error(args.records, os.path.join(args.doc, "transfer_error.png"))
    except (PlotError, figures.BenchError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
