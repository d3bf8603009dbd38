"""Area of the macro's blocks from their netlists, the mirror's layout and the routed controller."""

import argparse
import csv
import io
import math
import os
import re
import shlex
import sys

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
MIM = {"cap_cmim"}
RESISTORS = {"rhigh", "rsil", "rppd"}

# estimated wire loads of the schematics, no device
IGNORED = {"cparasitic"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# names of the datasheet's table
NAMES = {"bias": "bias", "ota_ctrl": "control amplifier", "ota_we": "WE amplifier",
         "ota_rgc": "regulated cascode amplifier", "range_sel": "range select", "mirror_array": "mirror core",
         "kuras_ctrl": "controller"}

COLUMNS = ("block", "instances", "gate_um2", "mim_um2", "resistor_um2", "width_um", "height_um",
           "area_um2", "source")


class AreaError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise AreaError(f"{where}: cannot read {text!r}")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise AreaError(f"{where}: bad value {text!r}")
    return value


def read(path):
    if not os.path.isfile(path):
        raise AreaError(f"no file {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def statements(text):
    """Lines of a SPICE deck with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError(f"continuation with nothing to continue: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def instance(line):
    """Name, model and parameters of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    if len(positional) < 2:
        raise AreaError(f"no model in {line!r}")
    return words[0], positional[-1], parameters


def cell_area(text, label):
    """Gate, MIM and resistor area in um2 of one xschem netlist, counting every m.

    xschem writes one line a bit for a bus instance (XM10[18] to XM10[0]), so every line counts."""
    lines = statements(text)
    if ".end" not in (line.lower() for line in lines):
        raise AreaError(f"{label}: netlist stops before .end")

    totals = {"gate_um2": 0.0, "mim_um2": 0.0, "resistor_um2": 0.0}
    names = set()
    devices = 0
    for line in lines:
        if line.startswith("."):
            continue
        if line[0] not in "xX":
            raise AreaError(f"{label}: not an xschem instance line: {line!r}")
        name, model, parameters = instance(line)
        if name.lower() in names:
            raise AreaError(f"{label}: {name} appears twice")
        names.add(name.lower())

        if model in IGNORED:
            continue
        if model in MOS:
            column = "gate_um2"
        elif model in MIM:
            column = "mim_um2"
        elif model in RESISTORS:
            column = "resistor_um2"
        else:
            raise AreaError(f"{label}: unknown device {model} in {name}")
        where = f"{label} {name}"
        for key in ("w", "l"):
            if key not in parameters:
                raise AreaError(f"{where}: no {key}")
        width = number(parameters["w"], where) * 1e6
        length = number(parameters["l"], where) * 1e6
        copies = number(parameters.get("m", "1"), where)
        if width == 0 or length == 0 or copies != int(copies) or copies < 1:
            raise AreaError(f"{where}: bad size {parameters}")
        totals[column] += width * length * copies
        devices += 1

    if not devices:
        raise AreaError(f"{label}: no devices")
    return totals


def placements(text, top):
    """How many times the hierarchy under `top` places each cell that the deck does not define."""
    children = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise AreaError(f"bad .subckt line: {line!r}")
            if current is not None:
                raise AreaError(f".subckt {words[1]} starts inside .subckt {current}")
            current = words[1]
            children[current] = []
        elif keyword == ".ends":
            if current is None:
                raise AreaError(".ends outside a .subckt")
            current = None
        elif keyword[0] == "x" and current is not None:
            name, model, parameters = instance(line)
            copies = number(parameters.get("m", "1"), f"{current} {name}")
            if copies != int(copies) or copies < 1:
                raise AreaError(f"{current} {name}: bad m")
            children[current].append((model, int(copies)))
    if current is not None:
        raise AreaError(f".subckt {current} has no .ends")
    if top not in children:
        raise AreaError(f"no .subckt {top} in the macro's netlist")

    counts = {}

    def walk(cell, copies, path):
        if cell in path:
            raise AreaError(f"{cell} places itself")
        for child, multiple in children[cell]:
            if child in children:
                walk(child, copies * multiple, path + (cell,))
            else:
                counts[child] = counts.get(child, 0) + copies * multiple

    walk(top, 1, ())
    if not counts:
        raise AreaError(f"{top} places no cells")
    return counts


def layout_box(path):
    """Top cell name and bounding box in um of a GDS file."""
    import klayout.db

    if not os.path.isfile(path):
        raise AreaError(f"no file {path}")
    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AreaError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise AreaError(f"{path}: empty layout")
    return tops[0].name, box.width(), box.height()


def controller_figures(text):
    """Die area, core area and cell count, from `die,core,cells` or the flow's area report."""
    if os.path.isfile(text):
        from kuras import flow

        try:
            values = flow.layout(read(text))
        except flow.FlowError as error:
            raise AreaError(f"{text}: {error}") from None
        return values["die_area_um2"], values["core_area_um2"], int(values["cell_count"])
    words = text.split(",")
    if len(words) != 3:
        raise AreaError(f"controller figures {text!r} are not die,core,cells nor a report")
    die, core = (number(word, "controller") for word in words[:2])
    cells = number(words[2], "controller")
    if min(die, core, cells) <= 0 or cells != int(cells):
        raise AreaError(f"bad controller figures {text!r}")
    return die, core, int(cells)


def table(netlists, macro, top, layouts, controller):
    """Rows of the record, one a block and the macro's total last."""
    counts = placements(read(macro), top)
    boxes = {}
    for path in layouts:
        name, width, height = layout_box(path)
        if name not in counts:
            raise AreaError(f"{path}: the macro places no {name}")
        boxes[name] = (width, height)

    rows = []
    for block in sorted(counts, key=lambda cell: (cell in boxes, cell)):
        copies = counts[block]
        path = os.path.join(netlists, f"{block}.spice")
        area = {key: value * copies for key, value in cell_area(read(path), block).items()}
        row = {"block": block, "instances": copies, **area}
        if block in boxes:
            width, height = boxes[block]
            row.update(width_um=width, height_um=height, area_um2=width * height * copies,
                       source="drawn layout, devices from the schematic",
                       table_source="drawn layout, devices from the schematic")
        else:
            row.update(area_um2=sum(area.values()), source="schematic, not drawn", table_source="schematic")
        rows.append(row)

    die, core, cells = controller
    rows.append({"block": "kuras_ctrl", "instances": 1, "area_um2": die, "core_um2": core, "cells": cells,
                 "source": f"routed block, die (core {core:.0f} um2, {cells} cells)",
                 "table_source": "routed block"})

    total = {"block": "total", "source": "sum of the blocks", "table_source": "sum of the blocks"}
    for key in ("gate_um2", "mim_um2", "resistor_um2", "area_um2"):
        total[key] = sum(row.get(key, 0.0) for row in rows)
    rows.append(total)
    return rows


def write(rows, header):
    out = io.StringIO()
    for line in header:
        out.write(f"# {line}\n")
    writer = csv.DictWriter(out, COLUMNS, lineterminator="\n", extrasaction="ignore")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: f"{value:.2f}" if isinstance(value, float) else value
                         for key, value in row.items()})
    return out.getvalue()


def rst_table(rows):
    """The datasheet's area table, rounded to um2."""
    def figure(row, key):
        return f"{row[key]:,.0f}" if key in row else ""

    table_rows = [("block", "devices (um2)", "MIM (um2)", "resistor (um2)", "area (um2)", "source")]
    for row in rows:
        block = row["block"]
        name = "macro" if block == "total" else f"{NAMES.get(block, block)} (``{block}``)"
        area = figure(row, "area_um2")
        if "width_um" in row:
            area += f" ({row['width_um']:.1f} x {row['height_um']:.1f} um)"
        if "cells" in row:
            area += f", the die (core {row['core_um2']:,.0f} um2, {row['cells']} cells)"
        table_rows.append((name, figure(row, "gate_um2"), figure(row, "mim_um2"), figure(row, "resistor_um2"),
                           area, row["table_source"]))

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for first, *rest in table_rows:
        lines.append(f"   * - {first}")
        lines.extend(f"     - {cell}".rstrip() for cell in rest)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", help="folder of the leaf cells' xschem netlists (NAME.spice)")
    parser.add_argument("macro", help="the macro's netlist, which places the leaf cells")
    parser.add_argument("--top", default="kuras_pstat")
    parser.add_argument("--gds", action="append", default=[], help="drawn block, its area from its box")
    parser.add_argument("--controller", required=True,
                        help="routed controller: die_um2,core_um2,cells or the flow's area report")
    parser.add_argument("--commit", required=True, help="commit of the inputs, for the record")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        rows = table(args.netlists, args.macro, args.top, args.gds, controller_figures(args.controller))
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    command = " ".join(shlex.quote(word) for word in ["python3", "-m", "kuras.area", *argv])
    header = [f"Generated by `{command}`",
              f"Inputs of commit {args.commit}. An undrawn block is the W x L of its netlist, "
              "a lower bound for its layout."]
    text = write(rows, header)
    with open(args.output, "w") as handle:
        handle.write(text)
    sys.stdout.write(rst_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
