# Drawing helpers shared by the hand-placed layout scripts (lna_core.py, lna_bias.py): the
# kit's PCells placed at given coordinates, boxes and via stacks, transistor rows with their
# gate bars and straps, and the GDS and LEF written at the end. Where each device goes and
# how each net runs is in the block's own script; nothing here places or routes.

import os
import sys

import pya

ROOT = os.environ.get("LNA_ROOT", os.getcwd())
sys.path.insert(0, os.path.join(ROOT, "tools"))
import readings  # noqa: E402
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "Metal2": (10, 0), "Metal2.text": (10, 25), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "NWell": (31, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}
TAP_PITCH = 6.0
BLOCK = "draw"             # the block being drawn, for messages


def fail(message):
    """Stop with an error. KLayout's batch mode exits 0 on SystemExit, so leave the hard way."""
    sys.stderr.write(f"layout/{BLOCK}.py: {message}\n")
    sys.stderr.flush()
    sys.stdout.flush()
    os._exit(1)


def um(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200.0)) * 5


def grid(value):
    return um(value) / 1000.0


# Sizes from the netlists

def netlist_sizes(top, names):
    """{'xgain.xm3': {'model': ..., 'w': um, 'l': um, 'ng': n}} for every device of the
    subcircuit top, read from circuit/NAME.sp for each of names; a device of top itself is
    keyed by its own name."""
    subcircuits, name = {}, None
    for path in [os.path.join(ROOT, "circuit", name + ".sp") for name in names]:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subcircuits[name].append(words)
    def entry(element):
        params = dict(word.split("=", 1) for word in element if "=" in word)
        model = [word for word in element if "=" not in word][-1]
        found = {"model": model}
        if "w" in params:
            found.update(w=readings.spice_number(params["w"]) * 1e6, l=readings.spice_number(params["l"]) * 1e6, ng=int(params.get("ng", "1")))
        return found

    sizes = {}
    for words in subcircuits[top]:
        model = [word for word in words if "=" not in word][-1]
        if model in subcircuits:
            for element in subcircuits[model]:
                sizes[words[0] + "." + element[0]] = entry(element)
        else:
            sizes[words[0]] = entry(words)
    return sizes


class Drawing:
    """One block's layout: its top cell, the PCells placed in it, and its ground rail
    (rail = (low, high) in um), which the dummies, the inverters and to_rail reach."""

    def __init__(self, name, sizes, rail):
        global BLOCK
        BLOCK = name
        self.name = name
        self.sizes = sizes
        self.rail = rail
        self.drawn = set()
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.keepout = []        # rail spans where no p-tap goes (the inverter's own tie)

    def size(self, name):
        if name not in self.sizes:
            fail(f"{name} is placed here but is not in the netlists")
        self.drawn.add(name)
        return self.sizes[name]

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer(layer)).insert(
            pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def wire(self, layer, width, *points):
        """A Manhattan path of boxes through the points, width across each segment."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                fail(f"a {layer} wire from {x0, y0} to {x1, y1} is not Manhattan")
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                fail(f"the kit's library {LIBRARY} has no PCell {name}; is KLAYOUT_PATH set?")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotation=pya.Trans.R0):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, um(x), um(y))))

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        return sorted([(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                       for box in (polygon.bbox() for polygon in region.each())])

    def via(self, x, y, bottom, top, columns=2, rows=2):
        """The kit's via_stack centred at (x, y), from one metal to another."""
        x, y = grid(x), grid(y)
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        if top in ("TopMetal1", "TopMetal2"):
            params.update(vt1_columns=1, vt1_rows=1)
        if top == "TopMetal2":
            params.update(vt2_columns=1, vt2_rows=1)
        if bottom == "Metal5":
            params = {"b_layer": bottom, "t_layer": top, "vt1_columns": 2, "vt1_rows": 2}
        self.place(self.pcell("via_stack", params), x, y)

    def tower(self, x, y, bottom, top, flat=False, pad_bottom=True):
        """A narrow via stack of single vias (0.26 by 0.62 um pads, each over the minimum
        area, standing or flat), for pins of standard cells and lines on a tight pitch.
        pad_bottom=False leaves out the lowest pad, where a cell's own pin shape is the pad."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        low, high = order.index(bottom), order.index(top)
        x, y = grid(x), grid(y)
        half_x, half_y = (0.31, 0.13) if flat else (0.13, 0.31)
        for index in range(low, high + 1):
            if index > low or pad_bottom:
                self.box(order[index], x - half_x, y - half_y, x + half_x, y + half_y)
            if index < high:
                self.box("Via%d" % (index + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, text, x, y):
        self.top.shapes(self.layer("Metal2.text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


# Transistor rows

class Row:
    """One transistor drawn as `parts` PCells side by side, its Activ's lower left at (x, y).

    The gate poly bar with a contact on each finger and a Metal1 bar runs along the side
    `gate` ('bottom' or 'top'). Of the diffusion strips, counted from the left in each part,
    `joined` ('even' or 'odd') are joined over the Activ by a Metal2 bar through Via1, and the
    others leave on Metal1 through the side away from the gate, `reach` um past the Activ.
    With `band`, the Metal2 bar covers only that much of the Activ at the gate's end, so it
    couples less to the out strips under it (the GCT, whose two ends must stay apart)."""

    def __init__(self, drawing, name, x, y, gate, joined, reach=0.65, parts=1, model="nmos", size=None,
                 band=None):
        size = size or drawing.size(name)
        self.name, self.gate_side = name, gate
        fingers = size["ng"] // parts
        if fingers * parts != size["ng"]:
            fail(f"{name}: {size['ng']} fingers do not split into {parts} parts")
        width = size["w"] / size["ng"]
        cell = drawing.pcell(model, {"w": "%gu" % (width * fingers), "l": "%gu" % size["l"], "ng": fingers})
        activ = drawing.shapes(cell, "Activ")[0]
        span = activ[2] - activ[0]
        self.height = activ[3] - activ[1]
        self.left, self.bottom, self.top = x, y, y + self.height
        gates, strips, joined_strips, out_strips = [], [], [], []
        for part in range(parts):
            base = x + part * (span + 0.5) - activ[0]
            drawing.place(cell, base, y)
            part_gates = [base + (box[0] + box[2]) / 2 for box in drawing.shapes(cell, "GatPoly")]
            part_strips = [base + (box[0] + box[2]) / 2 for box in drawing.shapes(cell, "Metal1")
                           if box[1] <= 0.0 and box[3] >= self.height]
            if len(part_strips) != len(part_gates) + 1:
                fail(f"{name}: {len(part_gates)} gates and {len(part_strips)} strips in the PCell")
            gates += part_gates
            strips += part_strips
            first = 0 if joined == "even" else 1
            joined_strips += part_strips[first::2]
            out_strips += part_strips[1 - first::2]
        self.right = x + parts * span + (parts - 1) * 0.5
        self.gates, self.strips, self.joined, self.out = gates, strips, joined_strips, out_strips
        gate_half = (drawing.shapes(cell, "GatPoly")[0][2] - drawing.shapes(cell, "GatPoly")[0][0]) / 2

        # gate bar
        if gate == "bottom":
            poly, contact, metal = (y - 0.50, y - 0.10), (y - 0.42, y - 0.26), (y - 0.47, y - 0.21)
        else:
            poly, contact, metal = (self.top + 0.10, self.top + 0.50), (self.top + 0.26, self.top + 0.42), \
                (self.top + 0.21, self.top + 0.47)
        for part in range(parts):
            part_gates = gates[part * fingers:(part + 1) * fingers]
            overhang = max(gate_half, 0.15)
            drawing.box("GatPoly", part_gates[0] - overhang, poly[0], part_gates[-1] + overhang, poly[1])
        for centre in gates:
            drawing.box("Cont", centre - 0.08, contact[0], centre + 0.08, contact[1])
        self.gate_bar = (min(x, gates[0] - 0.2), metal[0], max(self.right, gates[-1] + 0.2), metal[1])
        drawing.box("Metal1", *self.gate_bar)

        # joined strips: Metal2 over the Activ
        low, high = y + 0.1, self.top - 0.1
        if band:
            low, high = (low, low + band) if gate == "bottom" else (high - band, high)
        if high - low < 0.45:
            # a finger under 0.65 um: one Via1 in the middle of each strip
            middle = y + self.height / 2
            low, high = middle - 0.15, middle + 0.15
            for centre in joined_strips:
                drawing.box("Metal1", centre - 0.125, middle - 0.2, centre + 0.125, middle + 0.2)
                drawing.box("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        for centre in joined_strips if high - low >= 0.45 else []:
            drawing.box("Metal1", centre - 0.125, low, centre + 0.125, high)
            via = low + 0.1
            while via + 0.19 <= high - 0.1 + 1e-9:
                drawing.box("Via1", centre - 0.095, via, centre + 0.095, via + 0.19)
                via += 0.41
        self.bar = (x, low, self.right, high)
        drawing.box("Metal2", *self.bar)

        # the other strips leave through the far side
        if gate == "bottom":
            self.out_end = self.top + reach
            for centre in out_strips:
                drawing.box("Metal1", centre - 0.08, self.top - 0.1, centre + 0.08, self.out_end)
        else:
            self.out_end = y - reach
            for centre in out_strips:
                drawing.box("Metal1", centre - 0.08, self.out_end, centre + 0.08, y + 0.1)

    def out_bar(self, drawing):
        """A Metal1 bar joining the out strips at their ends, 0.25 um clear of the Activ."""
        if self.gate_side == "bottom":
            bar = (self.out[0] - 0.08, self.top + 0.25, self.out[-1] + 0.08, self.out_end)
        else:
            bar = (self.out[0] - 0.08, self.out_end, self.out[-1] + 0.08, self.bottom - 0.25)
        drawing.box("Metal1", *bar)
        return bar


def stack_bar(drawing, lower, upper):
    """The middle node of a stack: one Metal1 bar between the rows, which the lower row's
    out strips reach from below and the upper row's from above."""
    bar = (min(lower.out[0], upper.out[0]) - 0.08, lower.top + 0.25,
           max(lower.out[-1], upper.out[-1]) + 0.08, upper.bottom - 0.25)
    drawing.box("Metal1", *bar)
    return bar


def join_strips(drawing, row, y, gate):
    """Both strips of a one-finger dummy run into its gate's Metal1 bar."""
    for centre in row.strips:
        if gate == "bottom":
            drawing.box("Metal1", centre - 0.08, row.gate_bar[1], centre + 0.08, y + 0.1)
        else:
            drawing.box("Metal1", centre - 0.08, row.top - 0.1, centre + 0.08, row.gate_bar[3])


def dummy(drawing, x, y, width, length, gate, rail_layer):
    """A one-finger dummy of the neighbour's finger size, every terminal on ground.

    Both strips run into the gate's Metal1 bar. Row A's dummy drops onto the rail in Metal1;
    a dummy higher up reaches the rail on Metal4 (rail_layer), under the vcas line and clear
    of the Metal3 wires that run between the rows and the rail."""
    size = {"w": width, "l": length, "ng": 1}
    row = Row(drawing, "dummy", x, y, gate, "even", reach=0.0, size=size)
    join_strips(drawing, row, y, gate)
    centre = (row.left + row.right) / 2
    if rail_layer == "Metal1":
        drawing.box("Metal1", centre - 0.2, drawing.rail[1] - 0.1, centre + 0.2, row.gate_bar[1])
    else:
        via_y = row.gate_bar[3] + 0.45 if gate == "top" else row.gate_bar[1] - 0.45
        drawing.box("Metal1", centre - 0.35, min(via_y, row.gate_bar[1]), centre + 0.35, max(via_y, row.gate_bar[3]))
        drawing.via(centre, via_y, "Metal1", rail_layer)
        middle = (drawing.rail[0] + drawing.rail[1]) / 2
        drawing.wire(rail_layer, 0.6, (centre, via_y), (centre, middle))
        drawing.via(centre, middle, "Metal2", rail_layer)
    return row


def pmos_dummy(drawing, x, y, width, length, gate, vdd_edge, layer):
    """A one-finger PMOS dummy, every terminal on VDD. Its gate bar reaches the VDD rail, whose
    lower edge is vdd_edge, on Metal1 or, through a tower, on Metal2."""
    row = Row(drawing, "dummy", x, y, gate, "even", reach=0.0, size={"w": width, "l": length, "ng": 1},
              model="pmos")
    join_strips(drawing, row, y, gate)
    if layer == "Metal1":
        centre = (row.left + row.right) / 2
        drawing.box("Metal1", centre - 0.2, row.gate_bar[1], centre + 0.2, vdd_edge + 0.1)
    else:
        centre = grid((row.left + row.right) / 2)
        drawing.tower(centre, row.gate_bar[1] + 0.05, "Metal1", "Metal2", flat=True)
        drawing.box("Metal2", centre - 0.13, row.gate_bar[1] - 0.08, centre + 0.13, vdd_edge + 0.5)
    return row


def pmos(drawing, name, x, y, gate):
    """The power-down pull-up: a PMOS with an n-tap on its left in one well, body on VDD."""
    tap = drawing.pcell("ntap1", {"w": "1u", "l": "1u"})
    drawing.place(tap, x, y)
    row = Row(drawing, name, x + 2.0, y, gate, "even", reach=0.45, model="pmos")
    drawing.box("NWell", x - 0.24, y - 0.9, row.right + 0.31, row.top + 0.9)
    return row, (x + 0.5, y + 0.5)


# Resistors and MIMs

def horizontal_resistor(drawing, name, x, y):
    """A resistor lying left to right: its body from x to x + l at height y to y + w.
    Returns (left pad, right pad)."""
    size = drawing.size(name)
    model = size["model"]
    params = {"w": "%gu" % size["w"], "l": "%gu" % size["l"]}
    if model != "rsil":
        params["b"] = 0
    cell = drawing.pcell(model, params)
    pads = sorted(drawing.shapes(cell, "Metal1"), key=lambda box: box[1])
    # R270 turns (u, v) into (v, -u); the body (u from 0 to w, v from 0 to l) lands on
    # x from 0 to l and y from -w to 0, so shift it up by w.
    origin_x, origin_y = x, y + size["w"]
    drawing.place(cell, origin_x, origin_y, pya.Trans.R270)
    turned = [(origin_x + box[1], origin_y - box[2], origin_x + box[3], origin_y - box[0]) for box in pads]
    return sorted(turned)


def vertical_resistor(drawing, name, x, y):
    """A resistor standing: body from (x, y) up by l. Returns (bottom pad, top pad)."""
    size = drawing.size(name)
    model = size["model"]
    params = {"w": "%gu" % size["w"], "l": "%gu" % size["l"]}
    if model != "rsil":
        params["b"] = 0
    cell = drawing.pcell(model, params)
    pads = sorted(drawing.shapes(cell, "Metal1"), key=lambda box: box[1])
    drawing.place(cell, x, y)
    return [(x + box[0], y + box[1], x + box[2], y + box[3]) for box in pads]


class Mim:
    """A cap_cmim whose MIM spans x to x + w and hangs from top."""

    def __init__(self, drawing, name, x, top):
        size = drawing.size(name)
        self.w, self.l = size["w"], size["l"]
        self.x0, self.x1 = x, x + self.w
        self.y1 = top
        self.y0 = top - self.l
        drawing.place(drawing.pcell("cmim", {"w": "%gu" % self.w, "l": "%gu" % self.l}), x, self.y0)
        plate = drawing.shapes(drawing.pcell("cmim", {"w": "%gu" % self.w, "l": "%gu" % self.l}), "TopMetal1")[0]
        self.top_plate = (x + plate[0], self.y0 + plate[1], x + plate[2], self.y0 + plate[3])
        self.bottom_plate = (x - 0.6, self.y0 - 0.6, self.x1 + 0.6, self.y1 + 0.6)

    def top_lead(self, drawing, x, y_end, width=2.0):
        """TopMetal1 from the top plate straight up to y_end."""
        drawing.box("TopMetal1", x - width / 2, self.top_plate[3] - 2.0, x + width / 2, y_end)

    def bottom_lead(self, drawing, x, y_end, width=1.0):
        """Metal5 from the bottom plate's upper edge straight up to y_end."""
        drawing.box("Metal5", x - width / 2, self.bottom_plate[3] - 0.3, x + width / 2, y_end)


def inverter(drawing, name, x):
    """The kit's sg13g2_inv_1 standing on the rail; returns (A, Y, VDD) points on Metal1."""
    drawing.size(name)
    library = pya.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                              "sg13g2_stdcell.gds"))
    cell = drawing.layout.create_cell("sg13g2_inv_1")
    cell.copy_tree(library.cell("sg13g2_inv_1"))
    y = drawing.rail[1]
    drawing.place(cell, x, y)
    drawing.keepout.append((x - 1.0, x + 2.5))
    return (x + 0.4675, y + 1.685), (x + 0.97, y + 2.5), (x + 0.72, y + 3.78)


def rail(drawing, right):
    """The ground rail from x = 0 to right, Metal1 and Metal2 with a p-tap every 6 um."""
    low, high = drawing.rail
    drawing.box("Metal1", 0.0, low, right, high)
    drawing.box("Metal2", 0.0, low, right, high)
    x = 1.0
    while x + 1.0 < right:
        drawing.box("Via1", x, low + 0.5, x + 0.19, low + 0.69)
        drawing.box("Via1", x, high - 0.69, x + 0.19, high - 0.5)
        x += 1.0
    tap = drawing.pcell("ptap1", {"w": "1u", "l": "1u"})
    x = 1.0
    while x + 1.0 < right:
        if not any(a < x + 1.0 and x < b for a, b in drawing.keepout):
            drawing.place(tap, x, (low + high) / 2 - 0.5)
        x += TAP_PITCH


def to_rail(drawing, x, y_top, width=1.0):
    """A Metal2 strap from y_top down onto the rail."""
    drawing.box("Metal2", x - width / 2, drawing.rail[1] - 0.5, x + width / 2, y_top)


def write_lef(d, pins, path):
    """The block's abstract: its size, each pin on its own net's metal, all other metal as OBS.

    Pins are the label squares (and for the coil pins the TopMetal2 pads, for vss the rail
    and for vdd the VDD line); OBS is every metal shape of the layout, merged and cut into
    rectangles, less the pin shapes on that layer."""
    box = d.top.bbox()
    width, height = box.width() / 1000, box.height() / 1000
    lines = [f"# {d.name} abstract, written by layout/{d.name}.py with the GDS", "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {d.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {d.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    cut = {}
    supply = {"vdd": "POWER", "vss": "GROUND"}
    for net, shapes in pins.items():
        lines += [f"  PIN {net}", "    DIRECTION " + ("INOUT" if net in supply else "OUTPUT" if net == "rfout" else "INPUT") + " ;",
                  f"    USE {supply.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer, (x0, y0, x1, y1) in shapes:
            lines += [f"      LAYER {layer} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
            cut.setdefault(layer, pya.Region()).insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        region = pya.Region(d.top.begin_shapes_rec(d.layer(layer))).merged() - cut.get(layer, pya.Region())
        rects = []
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids():
                b = piece.bbox()
                rects.append(f"        RECT {b.left / 1000:.3f} {b.bottom / 1000:.3f} {b.right / 1000:.3f} {b.top / 1000:.3f} ;")
        if rects:
            lines += [f"      LAYER {layer} ;"] + rects
    lines += ["  END", f"END {d.name}", "", "END LIBRARY", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


def finish(d, pins, extra):
    """Labels, the check that every netlist device was drawn, the GDS moved to start at (0, 0),
    and its LEF abstract, all under build/layout/.

    pins maps a port to (x, y, layer): a Metal2 label square goes there, with a via from the
    layer. extra maps a port to more (layer, box) pin shapes for the LEF (pads, rails)."""
    for net, (x, y, layer) in pins.items():
        if layer == "Metal1":
            d.via(x, y, "Metal1", "Metal2", 1, 1)
        elif layer != "Metal2":
            d.via(x, y, "Metal2", layer)
        d.box("Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        d.label(net, x, y)
    missing = sorted(set(d.sizes) - d.drawn)
    if missing:
        fail("not drawn: " + ", ".join(missing))
    box = d.top.bbox()
    shift = (-box.left / 1000, -box.bottom / 1000)
    d.top.transform(pya.Trans(-box.left, -box.bottom))
    moved = lambda b: (b[0] + shift[0], b[1] + shift[1], b[2] + shift[0], b[3] + shift[1])
    shapes = {net: [("Metal2", moved((x - 0.3, y - 0.3, x + 0.3, y + 0.3)))] for net, (x, y, _) in pins.items()}
    for net, more in extra.items():
        shapes.setdefault(net, []).extend((layer, moved(b)) for layer, b in more)
    gds = os.path.join(ROOT, "build", "layout", d.name + ".gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    d.layout.write(gds)
    write_lef(d, shapes, gds.replace(".gds", ".lef"))
    print(f"{d.name}: {len(d.drawn)} devices, {box.width() / 1000:.1f} by {box.height() / 1000:.1f} um, "
          f"written to {os.path.relpath(gds, ROOT)} and its .lef")


def run(main):
    """Run a layout script's main, and fail loudly on any error (KLayout's batch mode would
    exit 0)."""
    try:
        main()
    except Exception as error:
        import traceback
        traceback.print_exc()
        fail(f"{type(error).__name__}: {error}")
