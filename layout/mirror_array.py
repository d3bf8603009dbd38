"""Draws mirror_array from the kit's nmosHV and ptap1 cells (run by `make layout`)."""

import os
import sys

import pya

PYTHON_LIB = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PYTHON_LIB, PYTHON_LIB + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

NETLIST = globals().get("netlist", "build/netlist/mirror_array.spice")
RANGES = {"0": "x1", "1": "x10", "2": "x100", "3": "x1000"}

# Unit letters, one string a row, bottom to top, with a repeat count. Both blocks mirror about
# their centre, so the input and output of every range share one centroid.
#   I O   x1000 input chain, output chain       i o   x100 input chain, output chain
#   T U   x10 input chain, output chain          P Q   x1 input, output in two halves
#   D     dummy
BLOCK_LOW = [
    ("D D D", 1),
    ("D I D", 50),
    ("D i D", 5),
    ("D o D", 1),
    ("D O D", 1),
    ("D i D", 5),
    ("D I D", 50),
    ("D D D", 1),
]
BLOCK_HIGH = [
    ("D D D", 1),
    ("D T T T T T D", 1),
    ("D U D", 1),
    ("D T T T T T D", 1),
    ("D Q P Q D", 1),
    ("D D D", 1),
]
GROUP_ROWS = 12

# pitches and clearances (um)
SHARED = 0.38           # finger pitch is l + SHARED when fingers share a stripe
STRIPE = 0.30
GAP = 0.51              # between diffusions that share nothing (Act.b)
ROW_SPACE = 1.17        # row pitch is w + ROW_SPACE, set by the poly bars (Gat.b)
TGO_MARGIN = 0.82       # thick-oxide box beyond a row's active, poly bars included (TGO.c)
TIE = 0.50
TIE_SPACE = 0.40
STRAP_WIDE = 12.0       # WE and VSS straps of x100 and x1000
STRAP = 1.0
BAR = 8.0
TRUNK = 1.0
TRUNK_PITCH = 2.5
M3_SPACE = 0.6          # Mn.f for straps over 10 um wide

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "tgo": (44, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25),
}


def grid(value):
    return round(value / 0.005) * 0.005


def microns(text):
    if not text.endswith("u"):
        raise ValueError(f"size without u: {text}")
    return float(text[:-1])


def schematic_sizes(path):
    """Finger width and length of each range, and the cascode, from the schematic's netlist.

    Both sides of every ratio must use the same finger, because the model scales beta and VT
    with the width of one finger.
    """
    sizes, cascode = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].startswith("XM"):
                continue
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            finger = (grid(microns(params["w"]) / int(params["ng"])), microns(params["l"]))
            if words[0] == "XMC":
                cascode = {"w": params["w"], "l": params["l"], "ng": params["ng"]}
                continue
            size = RANGES[words[0][3]]
            if sizes.setdefault(size, finger) != finger:
                raise ValueError(f"{size} mixes fingers {sizes[size]} and {finger} ({words[0]})")
    if sorted(sizes) != sorted(RANGES.values()) or cascode is None:
        raise ValueError(f"{path} lacks a range or the cascode")
    return sizes, cascode


SIZES, CASCODE = schematic_sizes(NETLIST)


class LayoutError(Exception):
    pass


# units

class Island:
    """Segments that share diffusion; each segment is (ng, stripe nets, gate net)."""

    def __init__(self, width, length, segments, dummy=False):
        self.width, self.length, self.dummy = width, length, dummy
        self.segments = segments
        for (_, left, _), (_, right, _) in zip(segments, segments[1:]):
            if left[-1] != right[0]:
                raise LayoutError(f"neighbouring segments share a stripe of two nets: {left[-1]} {right[0]}")

    @property
    def pitch(self):
        return self.length + SHARED

    @property
    def fingers(self):
        return sum(ng for ng, _, _ in self.segments)

    @property
    def span(self):
        return self.fingers * self.pitch + STRIPE

    def stripes(self):
        nets = list(self.segments[0][1])
        for _, more, _ in self.segments[1:]:
            nets += more[1:]
        return nets

    def gates(self):
        return [gate for ng, _, gate in self.segments for _ in range(ng)]


def dummy(size, ng):
    width, length = SIZES[size]
    return Island(width, length, [(ng, ["VSS"] * (ng + 1), "VSS")], dummy=True)


def stack_segments(prefix, drain, gate, count, reverse=False):
    """Single-finger series stack drain -> prefix0 -> ... -> VSS."""
    nodes = [drain] + [f"{prefix}{k}" for k in range(count - 1)] + ["VSS"]
    if reverse:
        nodes = nodes[::-1]
    return [(1, [nodes[k], nodes[k + 1]], gate) for k in range(count)]


def long_chain(size, gate, index):
    """Four 10-finger segments: A and B share node a, C and D share node c, b joins B and C."""
    width, length = SIZES[size]
    a, b, c = (f"{size}_{index}_{node}" for node in "abc")
    outer = [n % 2 == 0 for n in range(11)]
    first = Island(width, length, [(10, [a if even else "WE" for even in outer], gate),
                                   (10, [a if even else b for even in outer], gate)])
    second = Island(width, length, [(10, [c if even else b for even in outer], gate),
                                    (10, [c if even else "VSS" for even in outer], gate)])
    return [first, second]


class Counter:
    def __init__(self):
        self.counts = {}

    def next(self, name):
        self.counts[name] = self.counts.get(name, -1) + 1
        return self.counts[name]


def build_row(letters, counter):
    """Range, islands about x = 0 and routed nets of one row, from its unit letters."""
    units = letters.split()
    if units[0] != "D" or units[-1] != "D":
        raise LayoutError(f"row {letters!r} must start and end with a dummy")
    inner = units[1:-1]
    if inner in (["I"], ["i"]):
        size, gate = ("x1000", "G3") if inner == ["I"] else ("x100", "G2")
        first, second = long_chain(size, gate, counter.next(size))
        left = -(first.span + GAP + second.span) / 2
        return size, [(left, first), (left + first.span + GAP, second)], {}
    if inner in (["O"], ["o"]):
        size, gate = ("x1000", "G3") if inner == ["O"] else ("x100", "G2")
        width, length = SIZES[size]
        island = Island(width, length, stack_segments(f"{size}_out_", "X", gate, 4))
        return size, [(-island.span / 2, island)], {"VSS": "right"}
    if inner and set(inner) == {"T"}:
        width, length = SIZES["x10"]
        segments = []
        for k in range(len(inner)):
            index = counter.next("x10")
            segments += stack_segments(f"x10_{index}_", "WE", "G1", 4, reverse=k % 2 == 1)
        island = Island(width, length, segments)
        return "x10", [(-island.span / 2, island)], {}
    if inner == ["U"]:
        width, length = SIZES["x10"]
        island = Island(width, length, stack_segments("x10_out_", "X", "G1", 4))
        return "x10", [(-island.span / 2, island)], {}
    if inner == ["Q", "P", "Q"]:
        width, length = SIZES["x1"]
        output = stack_segments("x1_out_", "X", "G0", 8)
        inputs = Island(width, length, stack_segments("x1_in_", "WE", "G0", 8))
        first, second = Island(width, length, output[:4]), Island(width, length, output[4:])
        return "x1", [(-inputs.span / 2 - GAP - first.span, first), (-inputs.span / 2, inputs),
                      (inputs.span / 2 + GAP, second)], {}
    if inner in ([], ["D"]):
        return None, [], {}
    raise LayoutError(f"unknown row {letters!r}")


def fill(size, start, end):
    """One dummy island centred in [start, end), as many fingers as fit."""
    width, length = SIZES[size]
    count = int((end - start - STRIPE) / (length + SHARED))
    if count < 1:
        return []
    island = dummy(size, count)
    return [(start + (end - start - island.span) / 2, island)]


class Row:
    def __init__(self, size, islands, routes):
        self.size = size
        self.width = SIZES[size][0]
        self.islands = islands
        self.routes = routes
        self.y = None

    @property
    def pitch(self):
        return grid(self.width + ROW_SPACE)


class Block:
    """Rows of one block, with its ties and thick-oxide groups, about x = 0."""

    def __init__(self, table, size):
        counter = Counter()
        lines = [letters for letters, repeat in table for _ in range(repeat)]
        built = [build_row(letters, counter) for letters in lines]
        self.half = grid(max(max(x + island.span, -x) for _, islands, _ in built for x, island in islands) + 0.005)
        end_span = max(dummy(row_size or size, 2).span for row_size, _, _ in built)
        self.left = -self.half - GAP - end_span
        self.right = self.half + GAP + end_span
        self.rows = []
        for row_size, islands, routes in built:
            row_size = row_size or size
            end = dummy(row_size, 2)
            placed = [(self.left, end)]
            edge = -self.half
            for x, island in sorted(islands, key=lambda item: item[0]):
                placed += fill(row_size, edge, x - GAP)
                placed.append((x, island))
                edge = x + island.span + GAP
            placed += fill(row_size, edge, self.half)
            placed.append((self.right - end.span, end))
            self.rows.append(Row(row_size, placed, routes))
        self.columns = (self.left + STRIPE / 2, self.right - STRIPE / 2)

    def group_sizes(self):
        """Groups of at most GROUP_ROWS rows, mirrored about the centre of the block."""
        count = len(self.rows)
        middle = min(GROUP_ROWS, count)
        if (count - middle) % 2:
            middle -= 1
        side, rest = [], (count - middle) // 2
        while rest > 0:
            side.append(min(GROUP_ROWS, rest))
            rest -= side[-1]
        return side[::-1] + [middle] + side

    def place(self, bottom):
        """Row, tie and group positions from the bottom up; returns the top of the last tie."""
        self.ties, self.groups = [bottom], []
        y = bottom + TIE + TIE_SPACE + TGO_MARGIN
        index = 0
        for size in self.group_sizes():
            low = y - TGO_MARGIN
            for _ in range(size):
                row = self.rows[index]
                row.y = y
                y += row.pitch
                index += 1
            high = self.rows[index - 1].y + self.rows[index - 1].width + TGO_MARGIN
            self.groups.append((low, high))
            self.ties.append(high + TIE_SPACE)
            y = high + TIE_SPACE + TIE + TIE_SPACE + TGO_MARGIN
        return self.ties[-1] + TIE


# drawing

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mirror_array")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev")
        self.variants = {}
        self.straps = []                    # [x, width, net, y_low, y_high]

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        self.top.insert(pya.DCellInstArray(self.variants[key], pya.DTrans(grid(x), grid(y))))

    def label(self, metal, net, x1, y1, x2, y2):
        self.box(metal + "pin", x1, y1, x2, y2)
        self.top.shapes(self.layers[metal + "text"]).insert(
            pya.DText(net, grid((x1 + x2) / 2), grid((y1 + y2) / 2)))

    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.box("m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def strap(self, x, width, net, y):
        self.straps.append([x, width, net, y, y])

    # devices

    def island(self, x, y, island):
        width, length, pitch = island.width, island.length, island.pitch
        offset = 0
        for ng, _, _ in island.segments:
            self.pcell("nmosHV", {"w": f"{grid(width * ng):.3f}u", "l": f"{length:.3f}u", "ng": str(ng)},
                       x + offset * pitch, y)
            offset += ng
        first = x + STRIPE + 0.04
        last = x + (island.fingers - 1) * pitch + STRIPE + 0.04 + length
        centres = [grid(x + k * pitch + STRIPE + 0.04 + length / 2) for k in range(island.fingers)]
        if island.dummy:
            # dummies take their gate contacts on top, so the row's gate bar passes below them
            self.box("poly", first, y + width + 0.18, last, y + width + 0.48)
            for centre in centres:
                self.box("cont", centre - 0.08, y + width + 0.25, centre + 0.08, y + width + 0.41)
            self.box("m1", x, y + width + 0.20, x + island.span, y + width + 0.46)
            for k in range(island.fingers + 1):
                stripe = x + k * pitch + STRIPE / 2
                self.box("m1", stripe - 0.08, y + width - 0.01, stripe + 0.08, y + width + 0.46)
        else:
            self.box("poly", first, y - 0.48, last, y - 0.18)
            for centre in centres:
                self.box("cont", centre - 0.08, y - 0.41, centre + 0.08, y - 0.25)
            self.box("m1", first, y - 0.43, last, y - 0.23)

    def row(self, row, block, offset, trunks, strap_columns):
        y, width = row.y, row.width
        middle = y + width / 2
        stripes, gates, dummies = [], set(), []
        gate_end = None
        for x, island in row.islands:
            x = grid(x + offset)
            self.island(x, y, island)
            if island.dummy:
                dummies.append((x, x + island.span))
                continue
            gates.update(island.gates())
            gate_end = x + island.span
            for k, net in enumerate(island.stripes()):
                stripes.append((x + k * island.pitch + STRIPE / 2, net))

        # Row-end dummies take their vias above the active, clear of the X route in second metal.
        for column in block.columns:
            self.stack(column + offset, y + width + 0.40)
            self.strap(column + offset, STRAP, "VSS", y + width + 0.40)

        # gate bar to its trunk
        if gates:
            if len(gates) != 1:
                raise LayoutError(f"row at y {y:.2f} has gates {sorted(gates)}")
            gate = gates.pop()
            trunk = trunks[gate]
            self.box("m1", trunk - 0.3, y - 0.43, gate_end - STRIPE, y - 0.23)
            self.box("m1", trunk - 0.3, y - 0.85, trunk + 0.3, y - 0.23)
            self.box("via1", trunk - 0.095, y - 0.695, trunk + 0.095, y - 0.505)
            self.box("m2", trunk - 0.3, y - 0.85, trunk + 0.3, y - 0.35)
            self.box("via2", trunk - 0.095, y - 0.695, trunk + 0.095, y - 0.505)

        # second metal: straps, routes and tracks
        nets = {}
        for x, net in stripes:
            nets.setdefault(net, []).append(x)
        busy, combs = [], []
        wide = row.size in ("x100", "x1000")
        for net, xs in nets.items():
            if net in ("WE", "VSS") and net not in row.routes:
                for x in xs:
                    self.stack(x, middle)
                    self.strap(x, STRAP_WIDE if wide else STRAP, net, middle)
                    busy.append((x - 0.15, x + 0.15))
        for net, xs in nets.items():
            if net == "X" or net in row.routes:
                side = "left" if net == "X" else row.routes[net]
                if side == "left":
                    target = trunks["X"]
                else:
                    # The output's source taps the middle source strap, whose potential is near
                    # the mean of the input's taps, to keep the IR drop out of the ratio.
                    columns = [column for column in strap_columns[net] if column > max(xs)]
                    if not columns:
                        raise LayoutError(f"no {net} strap right of x {max(xs):.2f}")
                    target = columns[len(columns) // 2]
                for x in xs:
                    self.via1(x, middle)
                low, high = min(xs + [target]), max(xs + [target])
                self.box("m2", low - 0.15, middle - 0.25, high + 0.15, middle + 0.25)
                self.via2(target, middle)
                busy.append((low - 0.15, high + 0.15))
        for net, xs in nets.items():
            if net in ("WE", "VSS", "X") or net in row.routes or len(xs) < 2:
                continue
            low, high = min(xs) - 0.15, max(xs) + 0.15
            if all(high + 0.21 <= start or low - 0.21 >= end for start, end in busy):
                for x in xs:
                    self.via1(x, middle)
                self.box("m2", low, middle - 0.25, high, middle + 0.25)
                busy.append((low, high))
            else:
                for start, end in combs:
                    if not (high + 0.18 <= start or low - 0.18 >= end):
                        raise LayoutError(f"{net} finds neither a track nor a comb in row at y {y:.2f}")
                for x in xs:
                    self.box("m1", x - 0.08, y + width - 0.01, x + 0.08, y + width + 0.40)
                self.box("m1", low + 0.07, y + width + 0.20, high - 0.07, y + width + 0.40)
                combs.append((low + 0.07, high - 0.07))

        # dummy top bars joined wherever no comb lies between them
        for (start, end), (next_start, next_end) in zip(dummies, dummies[1:]):
            if all(end >= comb_end or next_start <= comb_start for comb_start, comb_end in combs):
                self.box("m1", end - 0.1, y + width + 0.20, next_start + 0.1, y + width + 0.46)

    def tie(self, left, right, y, columns):
        self.pcell("ptap1", {"w": f"{grid(right - left):.3f}u", "l": f"{TIE:.3f}u"}, left, y)
        for column in columns:
            self.stack(column, y + TIE / 2)

    def check_straps(self):
        straps = sorted(self.straps, key=lambda strap: strap[0])
        for k, (x, width, net, low, high) in enumerate(straps):
            for other in straps[k + 1:]:
                if other[0] - other[1] / 2 > x + width / 2 + 12:
                    break
                if other[2] == net:
                    continue
                apart = abs(other[0] - x) - (width + other[1]) / 2
                if apart < M3_SPACE and other[3] <= high and low <= other[4]:
                    raise LayoutError(f"{net} strap at x {x:.2f} meets {other[2]} at {other[0]:.2f}")


def draw(output):
    drawing = Drawing()
    low, high = Block(BLOCK_LOW, "x1000"), Block(BLOCK_HIGH, "x10")

    # blocks share their left edge; the WE bar lies between them
    low_offset, high_offset = grid(-low.left), grid(-high.left)
    low_bottom = 0.0
    low_top = low.place(low_bottom)
    we_bar = (low_top + 1.0, low_top + 1.0 + BAR)
    high_top = high.place(we_bar[1] + 1.0)
    vss_low = (low_bottom - 1.0 - BAR, low_bottom - 1.0)
    vss_high = (high_top + 1.0, high_top + 1.0 + BAR)

    trunk_names = ["G3", "G2", "G1", "G0", "X"]
    trunks = {name: -(k + 1) * TRUNK_PITCH for k, name in enumerate(trunk_names)}

    # wide VSS strap columns, for the output rows' routes
    strap_columns = {"VSS": sorted({offset + x + k * island.pitch + STRIPE / 2
                                    for block, offset in ((low, low_offset),)
                                    for row in block.rows if row.size == "x1000" and not row.routes
                                    for x, island in row.islands if not island.dummy
                                    for k, net in enumerate(island.stripes()) if net == "VSS"})}

    for block, offset in ((low, low_offset), (high, high_offset)):
        for row in block.rows:
            drawing.row(row, block, offset, trunks, strap_columns)
        for tie in block.ties:
            drawing.tie(block.left + offset, block.right + offset, tie,
                        [column + offset for column in block.columns])
        for group_low, group_high in block.groups:
            drawing.box("tgo", block.left + offset - 0.5, group_low, block.right + offset + 0.5, group_high)

    # straps run to their bars: WE towards the middle, VSS away from it
    for strap in drawing.straps:
        x, width, net, y_low, y_high = strap
        below_we = y_high < we_bar[0]
        if net == "WE":
            strap[3], strap[4] = (y_low, we_bar[1]) if below_we else (we_bar[0], y_high)
        else:
            strap[3], strap[4] = (vss_low[0], y_high) if below_we else (y_low, vss_high[1])
    for block, offset, bar in ((low, low_offset, vss_low), (high, high_offset, vss_high)):
        for column in block.columns:
            ties = [tie + TIE / 2 for tie in block.ties]
            drawing.straps.append([column + offset, STRAP, "VSS", min(ties + [bar[0]]), max(ties + [bar[1]])])
    drawing.check_straps()
    merged = {}
    for x, width, net, y_low, y_high in drawing.straps:
        drawing.box("m3", x - width / 2, y_low, x + width / 2, y_high)
        merged.setdefault(net, []).append((x - width / 2, x + width / 2))

    # bars and trunks
    right = max(low.right + low_offset, high.right + high_offset)
    we_left = min(start for start, _ in merged["WE"])
    we_right = max(end for _, end in merged["WE"])
    drawing.box("m3", we_left, we_bar[0], we_right, we_bar[1])
    drawing.label("m3", "WE", we_left, we_bar[0], we_left + BAR, we_bar[1])
    vss_trunk = (right + 2.0, right + 2.0 + BAR)
    for bar in (vss_low, vss_high):
        drawing.box("m3", low.left + low_offset - STRAP, bar[0], vss_trunk[1], bar[1])
    drawing.box("m3", vss_trunk[0], vss_low[0], vss_trunk[1], vss_high[1])
    drawing.label("m3", "VSS", vss_trunk[0], vss_low[0], vss_trunk[1], vss_low[1])

    cascode_y = vss_low[0] - 14.0
    for name, x in trunks.items():
        bottom = cascode_y if name == "X" else low_bottom
        drawing.box("m3", x - TRUNK / 2, bottom, x + TRUNK / 2, high_top)
        drawing.label("m3", name, x - TRUNK / 2, high_top - 2.0, x + TRUNK / 2, high_top)

    # cascode: even stripes X, odd stripes IOUT, gate VCAS
    ng = int(CASCODE["ng"])
    width, length = microns(CASCODE["w"]) / ng, microns(CASCODE["l"])
    pitch = length + SHARED
    span = ng * pitch + STRIPE
    x, y = trunks["X"] - 4.0 - span, cascode_y
    drawing.pcell("nmosHV", CASCODE, x, y)
    heights = [y + 0.5 + k for k in range(int(width))]
    for stripe in range(ng + 1):
        column = x + stripe * pitch + STRIPE / 2
        for height in heights:
            if stripe % 2:
                drawing.via1(column, height)
            else:
                drawing.stack(column, height)
        if stripe % 2:
            drawing.box("m2", column - 0.15, heights[0] - 0.25, column + 0.15, y + width + 3.0)
    drawing.box("m2", x + pitch, y + width + 2.0, x + span - pitch, y + width + 3.0)
    drawing.label("m2", "IOUT", x + pitch, y + width + 2.0, x + span - pitch, y + width + 3.0)
    drawing.box("m3", x, y, x + span, y + width)
    drawing.box("m3", x, y + width / 2 - 1.0, trunks["X"] + TRUNK / 2, y + width / 2 + 1.0)
    first = x + STRIPE + 0.04
    centres = [grid(first + k * pitch + length / 2) for k in range(ng)]
    drawing.box("poly", first, y - 0.48, first + (ng - 1) * pitch + length, y - 0.18)
    for centre in centres:
        drawing.box("cont", centre - 0.08, y - 0.41, centre + 0.08, y - 0.25)
    drawing.box("m1", first - 3.0, y - 0.43, first + (ng - 1) * pitch + length, y - 0.23)
    drawing.box("m1", first - 3.0, y - 1.2, first - 2.0, y - 0.23)
    drawing.label("m1", "VCAS", first - 3.0, y - 1.2, first - 2.0, y - 0.5)
    drawing.box("tgo", x - 0.27, y - 0.82, x + span + 0.27, y + width + 0.52)
    drawing.pcell("ptap1", {"w": "0.780u", "l": f"{width:.3f}u"}, x - 2.0, y)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print(f"mirror_array: {box.width():.1f} x {box.height():.1f} um, "
          f"{sum(len(block.rows) for block in (low, high))} rows, written to {output}")
    return drawing, low, high


draw(globals().get("output", "build/gds/mirror_array.gds"))
