# lna_core drawn from the stage netlists into build/layout/lna_core.gds (make layout)

import os
import re
import sys

import pya

ROOT = os.environ.get("LNA_ROOT", os.getcwd())
CORE = os.path.join(ROOT, "circuit", "lna_core.sp")
STAGES = [os.path.join(ROOT, "circuit", name + ".sp")
          for name in ("lna_input_stage", "lna_gain_stage", "lna_output_buffer", "lna_decoupling")]
GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")
LIBRARY = "SG13_dev"

# layers (GDS number, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Metal3": (30, 0), "NWell": (31, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

# placement, in um
RAIL_HEIGHT = 6.0        # ground rail under the device row, Metal1 and Metal2
DEVICE_Y = 3.0           # bottom of every device's Activ, resistor body and MIM
SLOT_GAP = 3.0           # between device slots
GROUP_GAP = 1.0          # between a device, its dummy and its replica
STRAP_PITCH = 1.2        # least distance between two straps of one device
CHANNEL_GAP = 3.0        # from the tallest device to the first track
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.6        # the wide-metal spacing (Mn.f), kept between every two tracks
VDD_WIDTH = 4.0
TAP_PITCH = 6.0          # p-taps along the ground rail, well inside LU.b's 20 um
EDGE = 2.0               # free margin left of the first slot

GROUND, SUPPLY = "vss", "vdd"
COIL_PINS = ("gate", "src1", "d1", "d2")   # brought up to TopMetal2 pads on the top edge
PAD = 4.0


def fail(message):
    """Stop with an error. KLayout's batch mode exits 0 on SystemExit, so leave the hard way."""
    sys.stderr.write("lna_core.py: " + message + "\n")
    sys.stderr.flush()
    sys.stdout.flush()
    os._exit(1)


def um(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200.0)) * 5


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError("not a number: " + text)
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


# Netlists

def read_subcircuits(paths):
    found = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1]
                found[name] = {"ports": words[2:], "elements": []}
            elif key == ".ends":
                name = None
            elif name and key[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                found[name]["elements"].append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1],
                                                "params": params})
            elif name:
                fail(f"{path}: element not drawn by this script: {line.strip()}")
    return found


PINS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
        "rppd": ("a", "b", "bn"), "rsil": ("a", "b", "bn"), "rhigh": ("a", "b", "bn"),
        "cap_cmim": ("top", "bottom"), "sg13g2_inv_1": ("y", "a", "vdd", "vss")}


def core_devices():
    """lna_core flattened: a list of devices, stage by stage."""
    subcircuits = read_subcircuits([CORE] + STAGES)
    core = subcircuits["lna_core"]
    ports = core["ports"]
    stages = []
    for instance in core["elements"]:
        stage = subcircuits[instance["model"]]
        outer = dict(zip(stage["ports"], instance["nodes"]))
        devices = []
        for element in stage["elements"]:
            model = element["model"]
            if model not in PINS:
                fail(f"{instance['model']}: {element['name']} is a {model}, which lna_core does not draw"
                     + (" (a drawn block carries no wire loads)" if model == "cparasitic" else ""))
            nets = [outer.get(node, instance["name"] + "_" + node) for node in element["nodes"]]
            devices.append({"name": instance["name"] + "_" + element["name"], "short": element["name"],
                            "model": model, "pins": dict(zip(PINS[model], nets)), "params": element["params"]})
        stages.append({"name": instance["name"], "input": outer[stage["ports"][0]],
                       "ports": set(outer.values()), "devices": devices})
    return ports, stages


def is_mos(device):
    return device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")


def placement_order(stage):
    """Groups of devices in signal order: a breadth-first walk from the stage's input.

    A transistor is entered at any pin but left only through its drain or source, and the
    walk stops at the stage's other ports, so bias and control parts fall behind the signal
    path. A replica (a transistor named after another with an r) joins its device's group."""
    devices = stage["devices"]
    names = {device["short"]: device for device in devices}
    replicas = {device["short"] for device in devices if is_mos(device)
                and device["short"][:-1] in names and device["short"].endswith("r") and is_mos(names[device["short"][:-1]])}
    rank, seen, frontier, level = {}, {stage["input"]}, [stage["input"]], 0
    while frontier:
        reached = []
        for device in devices:
            if device["short"] in rank or device["short"] in replicas:
                continue
            pins = device["pins"]
            if not any(net in frontier for net in pins.values()):
                continue
            rank[device["short"]] = level
            exits = [pins["d"], pins["s"]] if is_mos(device) else list(pins.values())
            for net in exits:
                if net not in seen and net not in (GROUND, SUPPLY) and net not in stage["ports"]:
                    seen.add(net)
                    reached.append(net)
        frontier, level = reached, level + 1
    order = sorted((device for device in devices if device["short"] not in replicas),
                   key=lambda device: (rank.get(device["short"], level), devices.index(device)))
    return [[device] + [names[short] for short in sorted(replicas) if short[:-1] == device["short"]]
            for device in order]


# Drawing

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_core")
        self.cells = {}
        self.straps = []           # (x, y, net, layer, width) to be carried up to the net's track
        self.rail_stacks = []      # Metal5 points to drop onto the ground rail
        self.keepout = []          # rail spans with taps of their own
        self.heights = []          # device tops, under the channel

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layer(layer)).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                fail(f"the kit's library {LIBRARY} has no PCell {name}; is KLAYOUT_PATH set?")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirror=False):
        transform = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(x), um(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))

    def shapes(self, cell, layer):
        """Merged boxes of one layer of a cell, in um."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        return sorted([(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                       for box in (polygon.bbox() for polygon in region.each())])

    def stack(self, bottom, top, x, y):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1}
        self.place(self.pcell("via_stack", params), x, y)

    def strap(self, x, y, net, layer="Metal3", width=0.5):
        self.straps.append((x, y, net, layer, width))


def strap_positions(count, left, right):
    span = right - left
    if count and span < count * STRAP_PITCH - 0.01:
        raise ValueError
    return [left + span * (index + 0.5) / count for index in range(count)]


def draw_mos(drawing, device, x, extend):
    """One transistor with its Activ's lower left corner at (x, DEVICE_Y); returns its right edge.

    The kit's PCell leaves the fingers apart: a poly bar with contacts joins the gates above
    the Activ, the drain strips go up through Via1 to a Metal2 bar across the device, and the
    source strips join on a Metal1 bar below it, or run straight down into the ground rail."""
    params = device["params"]
    model = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
    cell = drawing.pcell(model, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", "1"))})
    pins = dict(device["pins"])
    if model == "nmos" and pins["b"] != GROUND:
        fail(f"{device['name']}: an NMOS body off the ground net needs a well of its own")
    if pins["d"] == GROUND and pins["s"] != GROUND:
        pins["d"], pins["s"] = pins["s"], pins["d"]
    activ = drawing.shapes(cell, "Activ")
    left, right = min(box[0] for box in activ), max(box[2] for box in activ)
    height = max(box[3] for box in activ)
    gates = [box for box in drawing.shapes(cell, "GatPoly") if box[1] < 0 < height < box[3]]
    strips = [box for box in drawing.shapes(cell, "Metal1") if box[1] <= 0.0 and box[3] >= height]
    if len(strips) != len(gates) + 1:
        fail(f"{device['name']}: {len(gates)} gates and {len(strips)} diffusion strips in the PCell")
    drawing.place(cell, x - left, DEVICE_Y)
    base = x - left
    y0, top = DEVICE_Y, DEVICE_Y + height
    centres = [base + (box[0] + box[2]) / 2 for box in strips]
    sources, drains = centres[0::2], centres[1::2]
    dummy = pins["g"] == pins["d"] == pins["s"] == GROUND

    # gate bar
    gate_centres = [base + (box[0] + box[2]) / 2 for box in gates]
    drawing.box("GatPoly", min(base + gates[0][0], gate_centres[0] - 0.15), top + 0.10,
                max(base + gates[-1][2], gate_centres[-1] + 0.15), top + 0.50)
    for centre in gate_centres:
        drawing.box("Cont", centre - 0.08, top + 0.26, centre + 0.08, top + 0.42)
    bar_right = right + extend
    drawing.box("Metal1", min(base, gate_centres[0] - 0.2), top + 0.21,
                max(gate_centres[-1] + 0.2, base + bar_right), top + 0.47)

    # source and drain strips
    ground_strips = centres if dummy else sources if pins["s"] == GROUND else []
    for centre in ground_strips:
        drawing.box("Metal1", centre - 0.08, -0.1, centre + 0.08, y0)
    if not dummy:
        for centre in drains:
            drawing.box("Metal1", centre - 0.125, y0 + 0.1, centre + 0.125, top - 0.1)
            via = y0 + 0.2
            while via + 0.19 <= top - 0.2 + 1e-9:
                drawing.box("Via1", centre - 0.095, via, centre + 0.095, via + 0.19)
                via += 0.41
        drawing.box("Metal2", min(base, drains[0] - 0.2), y0 + 0.1,
                    max(drains[-1] + 0.2, base + bar_right), top - 0.1)
        if pins["s"] != GROUND:
            for centre in sources:
                drawing.box("Metal1", centre - 0.08, y0 - 0.5, centre + 0.08, y0)
            drawing.box("Metal1", base, y0 - 0.85, max(sources[-1] + 0.08, base + bar_right), y0 - 0.45)

    # gate to ground: Via1 on the bar and a Metal2 strap down into the rail
    if dummy or pins["g"] == GROUND:
        centre = gate_centres[len(gate_centres) // 2]
        drawing.box("Metal1", centre - 0.2, top + 0.21, centre + 0.2, top + 0.47)
        drawing.box("Via1", centre - 0.095, top + 0.245, centre + 0.095, top + 0.435)
        drawing.box("Metal2", centre - 0.15, -0.1, centre + 0.15, top + 0.49)

    # pins up to the channel
    wanted = [(name, pins[name]) for name in ("s", "d", "g") if pins[name] != GROUND and not dummy]
    try:
        places = strap_positions(len(wanted), base + 0.35, base + bar_right - 0.35)
    except ValueError:
        fail(f"{device['name']}: no room for {len(wanted)} straps")
    for (name, net), place in zip(wanted, places):
        place = um(place) / 1000
        if name == "g":
            drawing.box("Metal1", place - 0.15, top + 0.21, place + 0.15, top + 1.2)
            drawing.stack("Metal1", "Metal3", place, top + 1.2)
            drawing.strap(place, top + 1.2, net)
        elif name == "d":
            drawing.stack("Metal2", "Metal3", place, (y0 + top) / 2)
            drawing.strap(place, (y0 + top) / 2, net)
        else:
            drawing.box("Metal1", place - 0.15, y0 - 1.6, place + 0.15, y0 - 0.45)
            drawing.stack("Metal1", "Metal3", place, y0 - 1.6)
            drawing.strap(place, y0 - 1.6, net)
    if len(wanted) > 0 and extend > 0:
        return base + bar_right + 0.35
    return base + right


def needed_extension(device):
    """Room to the right of a narrow transistor for its straps."""
    pins = device["pins"]
    count = sum(pins[name] != GROUND for name in ("s", "d", "g"))
    if pins["g"] == pins["d"] == pins["s"] == GROUND:
        return 0.0
    params = device["params"]
    fingers = int(params.get("ng", "1"))
    width = fingers * (number(params["l"]) * 1e6 + 0.38) + 0.3
    return um(max(0.0, count * STRAP_PITCH + 0.7 - width)) / 1000


def draw_group(drawing, group, x):
    """A transistor, then for each replica a dummy finger and the replica, in one finger row."""
    device, replicas = group[0], group[1:]
    if device["model"] == "sg13_lv_pmos":
        if replicas:
            fail(f"{device['name']}: a PMOS replica row is not drawn")
        return draw_pmos(drawing, device, x)
    x = draw_mos(drawing, device, x, 0.0 if replicas else needed_extension(device))
    for replica in replicas:
        dummy = {"name": replica["name"] + "_dummy", "model": device["model"],
                 "pins": {"d": GROUND, "g": GROUND, "s": GROUND, "b": GROUND},
                 "params": {"w": "%gu" % (number(device["params"]["w"]) * 1e6 / int(device["params"].get("ng", "1"))),
                            "l": device["params"]["l"], "ng": "1"}}
        x = draw_mos(drawing, dummy, x + GROUP_GAP, 0.0)
        last = replica is replicas[-1]
        x = draw_mos(drawing, replica, x + GROUP_GAP, needed_extension(replica) if last else 0.0)
    return x


def draw_pmos(drawing, device, x):
    """A PMOS with an n-tap to its left in one well, the tap tied to the body net."""
    body = device["pins"]["b"]
    tap = drawing.pcell("ntap1", {"w": "1u", "l": "1u"})
    drawing.place(tap, x, DEVICE_Y)
    drawing.stack("Metal1", "Metal3", x + 0.5, DEVICE_Y + 0.5)
    drawing.strap(x + 0.5, DEVICE_Y + 0.5, body)
    start = x + 2.0
    right = draw_mos(drawing, device, start, needed_extension(device))
    height = number(device["params"]["w"]) * 1e6 / int(device["params"].get("ng", "1"))
    drawing.box("NWell", x - 0.24, DEVICE_Y - 0.31, right + 0.31, DEVICE_Y + height + 0.31)
    return right


def draw_resistor(drawing, device, x):
    params = device["params"]
    model = device["model"]
    values = {"w": params["w"], "l": params["l"]}
    if model != "rsil":
        values["b"] = int(params.get("b", "0"))
        if values["b"]:
            fail(f"{device['name']}: a bent resistor is not drawn")
    cell = drawing.pcell(model, values)
    outline = sorted(drawing.shapes(cell, "Metal1"), key=lambda box: box[1])
    low, high = outline[0], outline[-1]
    left = cell.bbox().left / 1000
    width = number(params["w"]) * 1e6
    nets = [device["pins"]["a"], device["pins"]["b"]]
    if nets[0] == GROUND:
        nets.reverse()
    base = x - left
    drawing.place(cell, base, DEVICE_Y)
    lower, upper = nets[1], nets[0]
    if lower == GROUND:
        drawing.box("Metal1", base + low[0], -0.1, base + low[2], DEVICE_Y + low[3])
    else:
        drawing.box("Metal1", base + low[0], DEVICE_Y + low[1], base + width + 1.35, DEVICE_Y + low[3])
        place = base + width + 1.0
        drawing.stack("Metal1", "Metal3", place, DEVICE_Y + (low[1] + low[3]) / 2)
        drawing.strap(place, DEVICE_Y + (low[1] + low[3]) / 2, lower)
    centre = base + width / 2
    tip = DEVICE_Y + high[3] + 0.8
    drawing.box("Metal1", centre - 0.15, DEVICE_Y + high[1], centre + 0.15, tip)
    drawing.stack("Metal1", "Metal3", centre, tip)
    drawing.strap(centre, tip, upper)
    return base + width + 1.35


def draw_cap(drawing, device, x):
    """A MIM: the top plate leaves on TopMetal1, the bottom plate on Metal5."""
    params = device["params"]
    cell = drawing.pcell("cmim", {"w": params["w"], "l": params["l"]})
    width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
    base = x + 0.6
    drawing.place(cell, base, DEVICE_Y)
    top_net, bottom_net = device["pins"]["top"], device["pins"]["bottom"]
    top_x, bottom_x = um(base + width * 0.25) / 1000, um(base + width * 0.75) / 1000
    if top_net == GROUND:
        fail(f"{device['name']}: a MIM's top plate on ground is not drawn")
    drawing.strap(top_x, DEVICE_Y + length - 0.9, top_net, "TopMetal1", 1.64)
    if bottom_net == GROUND:
        drawing.box("Metal5", bottom_x - 0.5, -RAIL_HEIGHT / 2, bottom_x + 0.5, DEVICE_Y)
        drawing.rail_stacks.append(bottom_x)
    else:
        drawing.strap(bottom_x, DEVICE_Y + length, bottom_net, "Metal5", 1.0)
    return base + width + 0.6


def draw_inverter(drawing, device, x):
    """The kit's sg13g2_inv_1, its VSS rail sitting on the ground rail."""
    library = pya.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                              "sg13g2_stdcell.gds"))
    source = library.cell("sg13g2_inv_1")
    if "sg13g2_inv_1" not in drawing.cells:
        cell = drawing.layout.create_cell("sg13g2_inv_1")
        cell.copy_tree(source)
        drawing.cells["sg13g2_inv_1"] = cell
    cell = drawing.cells["sg13g2_inv_1"]
    origin = x + 1.6
    lift = 0.2
    drawing.place(cell, origin, lift)
    pins = device["pins"]
    # A and Y are carried out of the cell on Metal1, since their own centres are off the grid.
    drawing.box("Metal1", origin - 1.0, lift + 1.52, origin + 0.625, lift + 1.85)
    drawing.stack("Metal1", "Metal3", origin - 1.0, lift + 1.685)
    drawing.strap(origin - 1.0, lift + 1.685, pins["a"])
    drawing.box("Metal1", origin + 0.855, lift + 1.52, origin + 2.4, lift + 1.85)
    drawing.stack("Metal1", "Metal3", origin + 2.4, lift + 1.685)
    drawing.strap(origin + 2.4, lift + 1.685, pins["y"])
    drawing.box("Metal1", origin + 0.57, lift + 3.78, origin + 0.87, lift + 5.0)
    drawing.stack("Metal1", "Metal3", origin + 0.72, lift + 5.0)
    drawing.strap(origin + 0.72, lift + 5.0, pins["vdd"])
    if pins["vss"] != GROUND:
        fail(f"{device['name']}: the inverter's VSS must be the ground rail")
    drawing.keepout.append((x, origin + 3.0))
    return origin + 2.75


def draw_device(drawing, group, x):
    device = group[0]
    if is_mos(device):
        return draw_group(drawing, group, x)
    if device["model"] in ("rppd", "rsil", "rhigh"):
        return draw_resistor(drawing, device, x)
    if device["model"] == "cap_cmim":
        return draw_cap(drawing, device, x)
    return draw_inverter(drawing, device, x)


# Channel

def route(drawing, ports, right_edge):
    """Horizontal Metal2 tracks packed by the left-edge rule, VDD as the wide top track."""
    spans = {}
    for x, _, net, _, width in drawing.straps:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x - width / 2), max(high, x + width / 2))
    edges = {ports[0]: "left", "rfout": "right"}
    for net, side in edges.items():
        if net in spans:
            low, high = spans[net]
            spans[net] = (0.0, high) if side == "left" else (low, right_edge)
    tops = [y for _, y, _, _, _ in drawing.straps]
    channel = max(drawing.heights + tops) + CHANNEL_GAP
    rows = []
    track = {}
    for net in sorted((net for net in spans if net != SUPPLY), key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        for index, end in enumerate(rows):
            if end + 2.0 < low:
                rows[index] = high
                track[net] = index
                break
        else:
            rows.append(high)
            track[net] = len(rows) - 1
    pitch = TRACK_WIDTH + TRACK_SPACE
    centre = {net: channel + index * pitch for net, index in track.items()}
    centre[SUPPLY] = channel + len(rows) * pitch - TRACK_WIDTH / 2 + TRACK_SPACE + VDD_WIDTH / 2
    spans[SUPPLY] = (0.0, right_edge)

    for net, (low, high) in spans.items():
        half = VDD_WIDTH / 2 if net == SUPPLY else TRACK_WIDTH / 2
        drawing.box("Metal2", low - 0.35, centre[net] - half, high + 0.35, centre[net] + half)
    for x, y, net, layer, width in drawing.straps:
        if net == GROUND:
            fail(f"a strap at x = {x:.2f} um is on the ground net")
        end = centre[net]
        reach = 0.82 if layer == "TopMetal1" else 0.35
        drawing.box(layer, x - width / 2, y, x + width / 2, end + reach)
        if layer != "Metal2":
            drawing.stack("Metal2", layer, x, end)
    top = channel + len(rows) * pitch + TRACK_SPACE + VDD_WIDTH
    return centre, top + coil_pads(drawing, centre, top + 1.0)


def coil_pads(drawing, centre, base):
    """A TopMetal2 pad on the top edge for each coil pin, over one of its straps.

    RFIN's gate takes the strap nearest the left edge; the others take the middle one of
    their straps, moved along where it would come within 6 um of a pad already placed."""
    placed = []
    for net in COIL_PINS:
        places = sorted(x for x, _, strap_net, _, _ in drawing.straps if strap_net == net)
        if not places:
            fail(f"the coil pin {net} reaches no device")
        if net != COIL_PINS[0]:
            middle = places[len(places) // 2]
            places.sort(key=lambda x: abs(x - middle))
        x = next((x for x in places if all(abs(x - other) >= 6.0 for other in placed)), None)
        if x is None:
            fail(f"no room for the pad of the coil pin {net}")
        placed.append(x)
        params = {"b_layer": "Metal2", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2,
                  "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        drawing.place(drawing.pcell("via_stack", params), x, centre[net])
        drawing.box("TopMetal2", x - 1.0, centre[net], x + 1.0, base)
        drawing.box("TopMetal2", x - PAD / 2, base, x + PAD / 2, base + PAD)
    return 1.0 + PAD


def draw_rail(drawing, right_edge):
    drawing.box("Metal1", 0.0, -RAIL_HEIGHT, right_edge, 0.0)
    drawing.box("Metal2", 0.0, -RAIL_HEIGHT, right_edge, 0.0)
    x = 1.0
    while x + 1.0 < right_edge:
        drawing.box("Via1", x, -RAIL_HEIGHT + 0.5, x + 0.19, -RAIL_HEIGHT + 0.69)
        drawing.box("Via1", x, -1.0, x + 0.19, -0.81)
        x += 1.0
    tap = drawing.pcell("ptap1", {"w": "1u", "l": "1u"})
    x = 1.0
    while x + 1.0 < right_edge:
        if not any(low - 1.0 < x + 1.0 and x < high + 1.0 for low, high in drawing.keepout):
            drawing.place(tap, x, -2.0)
        x += TAP_PITCH
    for x in drawing.rail_stacks:
        drawing.stack("Metal2", "Metal5", x, -RAIL_HEIGHT / 2)


def label(drawing, text, x, y):
    drawing.top.shapes(drawing.layer("Metal2.text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def main():
    """Every device is placed as a kit PCell in one row above the ground rail, stage by stage
    from RFIN's side to RFOUT's, and brings its pins up on vertical straps to a channel of
    Metal2 tracks, one per net, under the wide VDD line. Sizes and connections all come from
    the netlists, so a resized stage is redrawn by running the script again."""
    ports, stages = core_devices()
    drawing = Drawing()
    x = EDGE
    for stage in stages:
        for group in placement_order(stage):
            x = draw_device(drawing, group, x)
            device = group[0]
            if device["model"] == "cap_cmim":
                drawing.heights.append(DEVICE_Y + number(device["params"]["l"]) * 1e6 + 0.6)
            x = um(x + SLOT_GAP) / 1000
    right_edge = x
    drawing.heights.append(max(y for _, y, _, _, _ in drawing.straps))
    draw_rail(drawing, right_edge)
    centre, height = route(drawing, ports, right_edge)

    # port labels on the tracks, the ground on the rail
    for port in ports:
        if port == GROUND:
            label(drawing, port, 1.0, -RAIL_HEIGHT / 2)
        elif port in centre:
            low = min(x for x, _, net, _, _ in drawing.straps if net == port)
            spot = 0.5 if port == ports[0] else right_edge - 0.5 if port == "rfout" else low
            label(drawing, port, spot, centre[port])
        else:
            fail(f"the port {port} reaches no device")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    print(f"lna_core: {sum(len(group) for stage in stages for group in placement_order(stage))} devices, "
          f"{right_edge:.1f} by {height + RAIL_HEIGHT:.1f} um, written to {os.path.relpath(GDS, ROOT)}")


try:
    main()
except Exception as error:
    import traceback
    traceback.print_exc()
    fail(f"{type(error).__name__}: {error}")
