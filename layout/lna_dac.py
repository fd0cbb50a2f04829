# lna_dac drawn by hand placement into build/layout/lna_dac.gds and .lef (make layout)
#
# The string stands as a row of bars, one segment a column with its rppd trim piece on top
# and a dummy bar at each end; each tap is the foot of its column, where the first level of
# the switch tree sits. The tree's levels follow in rows underneath, each switch under the
# pair that it selects between, with its code bit and complement on Metal3 lines. The logic
# cells stand on the ground rail at the left, the amplifier, the replica, the level switch
# and the caps at the right. Only the sizes come from circuit/lna_dac.sp; a netlist device
# that main() does not place stops the script.

import os
import sys

sys.path.insert(0, os.path.join(os.environ.get("LNA_ROOT", os.getcwd()), "layout"))

import pya  # noqa: E402

from draw import (Drawing, Mim, Row, dummy, finish, grid, horizontal_resistor,  # noqa: E402
                  netlist_sizes, pmos_dummy, rail, run, to_rail, vertical_resistor)

RAIL = (0.0, 3.0)            # ground rail along the bottom
X0 = 34.0                    # the string's and the tree's left edge
PITCH = 3.4                  # string column pitch
LEVEL_Y = [25.0, 20.0, 15.0, 10.0, 5.0]   # tree rows, level 0 (at the taps) to level 4
TAP_STRIP = (29.3, 30.3)     # Metal1 with p-taps between the tree and the string
STRING_Y = 32.5              # foot of every string bar
BUS = {"pd_n": 0.6, "pd": 1.4, "sel_low": 2.2, "sel_low_n": 3.0, "vdd": 3.8}   # Metal5 lines to the analog part
STUB_TOP = 2.5                # above a cell's origin, where each pin's stub turns onto Metal4
JUMP = {"decode_n": 9.3, "sel_low": 9.8, "pd": 10.8}   # Metal3 lines of the logic's own nets
CELL_Y = RAIL[1]             # the logic cells stand on the rail


def col_x(column):
    return X0 + column * PITCH


def std_cell(d, name, cell_name, x):
    """A kit standard cell on the rail at x; returns the placed origin."""
    d.size(name)
    if cell_name not in d.cells:
        library = pya.Layout()
        library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                                  "sg13g2_stdcell.gds"))
        cell = d.layout.create_cell(cell_name)
        cell.copy_tree(library.cell(cell_name))
        d.cells[cell_name] = cell
    d.place(d.cells[cell_name], x, CELL_Y)
    return x


def logic(d):
    """The code inverters, the power-down inverter and the code-31 decoder, standing on the
    rail with 1.2 um between cells. Each pin leaves on a Metal2 (or Metal3) stub to STUB_TOP
    and on a Metal4 vertical from there. Returns {net: [Metal4 x]} and the VDD tap."""
    cells = [("xinv4", "sg13g2_inv_1"), ("xinv3", "sg13g2_inv_1"), ("xinv2", "sg13g2_inv_1"),
             ("xinv1", "sg13g2_inv_1"), ("xinv0", "sg13g2_inv_1"), ("xinvpd", "sg13g2_inv_1"),
             ("xdecode_high", "sg13g2_nand4_1"), ("xdecode", "sg13g2_nor3_1"), ("xdecode_inv", "sg13g2_inv_1")]
    widths = {"sg13g2_inv_1": 1.44, "sg13g2_nand4_1": 2.88, "sg13g2_nor3_1": 2.4}
    origin, x = {}, 1.0
    for name, cell in cells:
        origin[name] = std_cell(d, name, cell, x)
        x = grid(x + widths[cell] + 1.2)
    y0 = CELL_Y
    verticals = {}

    def up(net, px, py, layer="Metal2", jog=None, top=STUB_TOP):
        """Pin at (px, py): a tower to layer, a stub up to STUB_TOP (after a jog to x = jog at
        the pin's height), and a tower onto Metal4 there."""
        d.tower(px, py, "Metal1", layer, pad_bottom=False)
        x = px
        if jog is not None:
            d.box(layer, min(px, jog) - 0.13, py - 0.13, max(px, jog) + 0.13, py + 0.13)
            x = jog
            d.tower(x, py, layer, layer)
        d.box(layer, x - 0.13, py, x + 0.13, y0 + top)
        d.tower(x, y0 + top, layer, "Metal4")
        verticals.setdefault(net, []).append(grid(x))

    for k in range(5):
        o = origin["xinv%d" % k]
        up("b%d" % k, o + 0.47, y0 + 1.685)
        up("b%d_n" % k, o + 0.97, y0 + 2.9)
    o = origin["xinvpd"]
    up("pd", o + 0.47, y0 + 1.685)
    up("pd_n", o + 0.97, y0 + 2.9)
    o = origin["xdecode_high"]
    # A and B: their pin shapes lengthened by 40 nm up and down for Via1's end enclosure
    d.box("Metal1", o + 1.965, y0 + 1.55, o + 2.24, y0 + 1.89)
    d.box("Metal1", o + 1.44, y0 + 1.55, o + 1.70, y0 + 1.89)
    up("b1", o + 0.425, y0 + 1.71, jog=o - 0.5)
    up("b2", o + 1.015, y0 + 1.71, layer="Metal3")
    up("b3", o + 1.57, y0 + 1.72, layer="Metal3")
    up("b4", o + 2.10, y0 + 1.72, jog=o + 3.3)
    # Y: up on Metal2, then a jog right at STUB_TOP clear of B's vertical
    d.tower(o + 1.935, y0 + 2.9, "Metal1", "Metal2", pad_bottom=False)
    d.box("Metal2", o + 1.935 - 0.13, y0 + 2.9, o + 1.935 + 0.13, y0 + STUB_TOP + 0.13)
    d.box("Metal2", o + 1.935 - 0.13, y0 + STUB_TOP - 0.13, o + 2.6 + 0.13, y0 + STUB_TOP + 0.13)
    d.tower(o + 2.6, y0 + STUB_TOP, "Metal2", "Metal4")
    verticals.setdefault("decode_n", []).append(grid(o + 2.6))
    o = origin["xdecode"]
    up("decode_n", o + 0.48, y0 + 1.68)
    up("b0_n", o + 1.44, y0 + 1.68)
    up("pd", o + 1.92, y0 + 1.68, jog=o + 3.0)
    up("sel_low", o + 2.095, y0 + 2.9, top=3.3)
    o = origin["xdecode_inv"]
    up("sel_low", o + 0.47, y0 + 1.685)
    up("sel_low_n", o + 0.97, y0 + 2.9)
    # VDD: the cells' rails joined, a flat tower onto Metal5 past the last cell
    d.box("Metal1", 1.0, y0 + 3.56, x + 0.5, y0 + 4.0)
    vdd_tap = (grid(x + 0.2), y0 + 3.7)
    d.tower(vdd_tap[0], vdd_tap[1], "Metal1", "Metal5", flat=True)
    return verticals, vdd_tap


TRACKS = ["stage1", "load", "pbias", "out", "tail", "vlevel", "vctrl", "idac_amp", "inn", "tree_out"]
TRACK_Y = {net: 11.3 + 1.0 * index for index, net in enumerate(TRACKS)}   # Metal3, between the rows
ROW_N = 6.0                  # the amplifier's NMOS row, gates toward the rail and the bus
ROW_P = 22.5                 # its PMOS row, gates toward the tracks
VDD_RAIL = (29.5, 32.5)      # Metal1 and Metal2 with n-taps, over the PMOS row
RES_Y = 35.0                 # the long resistors lie above the VDD rail


def pieces(d, specs, x, y, gate, model, dummy_size):
    """Rows of pieces side by side from x, each (device, fingers); a dummy finger of
    dummy_size (w, l) at each end. Returns [(device, Row)] and the right edge."""
    rows = []
    if model == "nmos":
        left = dummy(d, x, y, dummy_size[0], dummy_size[1], gate, "Metal1")
    else:
        left = pmos_dummy(d, x, y, dummy_size[0], dummy_size[1], "bottom", VDD_RAIL[0], "Metal2")
    x = grid(left.right + 0.9)
    for name, fingers in specs:
        size = dict(d.size(name))
        finger = size["w"] / size["ng"]
        size.update(w=finger * fingers, ng=fingers)
        row = Row(d, name, x, y, gate, "even", size=size, model=model)
        rows.append((name, row))
        x = grid(row.right + 0.9)
    right = dummy(d, x, y, dummy_size[0], dummy_size[1], gate, "Metal1") if model == "nmos" \
        else pmos_dummy(d, x, y, dummy_size[0], dummy_size[1], "bottom", VDD_RAIL[0], "Metal2")
    return rows, right.right


def drop(d, x, y_from, net, layer_from, layer="Metal4"):
    """A vertical on layer (Metal4 from the NMOS row, Metal5 from the PMOS row, so that the
    two rows' verticals never meet) from a point on layer_from to the net's track, with towers
    (flat on Metal1 bars, standing on Metal2 bars and on the tracks)."""
    d.tower(x, y_from, layer_from, layer, flat=layer_from == "Metal1")
    y_to = TRACK_Y[net]
    d.box(layer, x - 0.13, min(y_from, y_to) - 0.13, x + 0.13, max(y_from, y_to) + 0.13)
    d.tower(x, y_to, "Metal3", layer)
    return x


def string(d):
    """The string's columns: dummy, xrs31 to xrs1, xrsbot, dummy. Returns the foot point of
    each tap's column (tap 31 is idac_string) and the top of xrsbot (string_leg)."""
    feet = {}
    segments = [("xrs%d" % k, "xrs%dp" % k) for k in range(31, 0, -1)]
    top_y = STRING_Y
    for column, (bar, trim) in enumerate(segments, start=1):
        x = col_x(column)
        length = d.size(bar)["l"]
        pads = vertical_resistor(d, bar, x, STRING_Y)
        piece = vertical_resistor(d, trim, x - 0.75, STRING_Y + length + 2.0)
        d.box("Metal1", x, pads[1][1], x + 0.5, piece[0][3])
        # the piece's top end is the next tap: down on Metal2 to the next column's foot
        ret = x + 1.9
        d.box("Metal1", piece[1][0], piece[1][1], ret + 0.2, piece[1][3])
        d.via(ret, (piece[1][1] + piece[1][3]) / 2, "Metal1", "Metal2", 1, 1)
        d.box("Metal2", ret - 0.2, STRING_Y - 1.2, ret + 0.2, (piece[1][1] + piece[1][3]) / 2 + 0.15)
        foot = col_x(column + 1) + 0.25
        d.box("Metal2", ret - 0.2, STRING_Y - 1.2, foot + 0.2, STRING_Y - 0.8)
        feet[32 - column] = (x + 0.25, pads[0])
        top_y = max(top_y, piece[1][3])
    # xrsbot: tap 0 at its foot, string_leg at its top
    bot_x = col_x(32)
    bot = vertical_resistor(d, "xrsbot", bot_x - 0.75, STRING_Y)
    feet[0] = (bot_x + 0.25, bot[0])
    for tap, (fx, pad) in feet.items():
        # every foot: its pad down to a Metal1/Metal2 via under the string
        d.box("Metal1", min(pad[0], fx - 0.3), STRING_Y - 1.3, max(pad[2], fx + 0.3), pad[3])
        d.via(fx, STRING_Y - 1.0, "Metal1", "Metal2", 1, 1)
        d.box("Metal2", fx - 0.2, STRING_Y - 1.2, fx + 0.2, STRING_Y - 0.8)
    # a dummy bar at each end, both ends on the tap strip
    for column in (0, 33):
        x = col_x(column) + (0.0 if column == 0 else 0.5)
        size = {"w": 0.5, "l": 40.0}
        cell = d.pcell("rsil", {"w": "0.5u", "l": "40u"})
        d.place(cell, x, STRING_Y)
        d.box("Metal1", x + 0.02, TAP_STRIP[0], x + 0.48, STRING_Y - 0.07)
        d.box("Metal1", x + 0.02, STRING_Y + size["l"] + 0.07, x + 0.48, STRING_Y + size["l"] + 0.33)
        d.box("Metal1", x - 1.0, TAP_STRIP[0], x - 0.6, STRING_Y + size["l"] + 0.33)
        d.box("Metal1", x - 1.0, STRING_Y + size["l"] + 0.07, x + 0.48, STRING_Y + size["l"] + 0.33)
    return feet, (bot_x + 0.25, bot[1]), top_y


def tree(d, feet):
    """The switch tree: level 0 at the taps, each later level under the pair it selects.
    Returns tree_out's point (Metal4 at the last bridge) and the line spans per bit."""
    lines = {}
    positions = [feet[tap][0] for tap in range(32)]   # source point of each level-0 input, by index
    names = []
    for k in range(16):
        names.append(("xt%da" % k, "xt%db" % k))
    for k in range(16, 24):
        names.append(("xt%da" % k, "xt%db" % k))
    for k in range(24, 28):
        names.append(("xt%da" % k, "xt%db" % k))
    for k in range(28, 30):
        names.append(("xt%da" % k, "xt%db" % k))
    names.append(("xt30a", "xt30b"))
    offsets = [0, 16, 24, 28, 30]
    counts = [16, 8, 4, 2, 1]
    out = None
    for level in range(5):
        y = LEVEL_Y[level]
        line_y = {"a": y + 2.3, "b": y + 3.3}
        new_positions = []
        for pair in range(counts[level]):
            name_a, name_b = names[offsets[level] + pair]
            # input 2*pair goes to a (right), 2*pair + 1 to b (left)
            xa, xb = positions[2 * pair], positions[2 * pair + 1]
            rows = {}
            for name, x_in, side in ((name_a, xa, "a"), (name_b, xb, "b")):
                row = Row(d, name, grid(x_in - 0.25), y, "top", "even")
                rows[side] = row
                if level == 0:
                    d.box("Metal2", x_in - 0.2, row.bar[1], x_in + 0.2, STRING_Y - 0.8)
                else:
                    d.via(x_in, (row.bar[1] + row.bar[3]) / 2, "Metal2", "Metal4")
                # the gate climbs past the device's right end, clear of the source's riser
                gx = grid(row.right + 0.3)
                d.box("Metal1", row.gate_bar[0], row.gate_bar[1], gx + 0.13, row.gate_bar[3])
                d.box("Metal1", gx - 0.13, row.gate_bar[1], gx + 0.13, line_y[side] + 0.31)
                d.tower(gx, line_y[side], "Metal1", "Metal3")
                lines.setdefault((level, side), []).append(gx)
            # the pair's drains: one Metal1 bridge under both, and a via to Metal4 at its middle
            left, right = sorted((rows["a"].out[0], rows["b"].out[0]))
            d.box("Metal1", left - 0.08, y - 0.96, right + 0.08, y - 0.25)
            xm = grid((left + right) / 2)
            d.via(xm, y - 0.65, "Metal1", "Metal4")
            if level < 4:
                d.wire("Metal4", 0.6, (xm, y - 0.65), (xm, LEVEL_Y[level + 1] + 0.5))
            else:
                out = (xm, y - 0.65)
            new_positions.append(xm)
        positions = new_positions
    return out, lines


def amplifier(d, ax, tree_out, vdd_tap):
    """The amplifier, its bias, the GCT replica and the level switch, in an NMOS row and a
    PMOS row with their Metal3 tracks between them. Returns the tracks' x spans."""
    spans = {net: [] for net in TRACKS}

    def to_track(x, y, net, layer):
        spans[net].append(drop(d, x, y, net, layer, "Metal5" if y > TRACK_Y[TRACKS[-1]] else "Metal4"))

    def out_up(row, net, shift=0.0):
        """A row's out bar (its drains) to the net's track, from shift um past its right end
        when shift is given."""
        bar = row.out_bar(d)
        x = grid(row.out[0])    # on an out strip, clear of the sources' straps between them
        if shift:
            x = grid(row.right + shift)
            d.box("Metal1", bar[2] - 0.1, bar[1], x + 0.31, bar[3])
        to_track(x, (bar[1] + bar[3]) / 2, net, "Metal1")

    def bus_up(x, gate_y, net):
        """A gate bar at gate_y fed from the Metal5 bus line of net on Metal4."""
        d.tower(x, BUS[net], "Metal4", "Metal5", flat=True)
        d.box("Metal4", x - 0.13, BUS[net] - 0.13, x + 0.13, gate_y + 0.13)
        d.tower(x, gate_y, "Metal1", "Metal4", flat=True)
        spans_bus.setdefault(net, []).append(x)

    spans_bus = {}
    # ---- NMOS row: bias mirror and load mirror common-centroid, then the rest
    bias, x = pieces(d, [("xbias_diode", 1), ("xbias_mirror", 1), ("xbias_diode", 1)], ax, ROW_N, "bottom",
                     "nmos", (2.0, 2.0))
    load, x = pieces(d, [("xload_diode", 1), ("xload_mirror", 1), ("xload_mirror", 1), ("xload_diode", 1)],
                     grid(x + 1.5), ROW_N, "bottom", "nmos", (4.0, 4.0))
    for group, net in ((bias, "idac_amp"), (load, "load")):
        bars = [row.gate_bar for _, row in group]
        d.box("Metal1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
        # the sources: the pieces' Metal2 bars bridged, and down to the rail from the last one,
        # away from the gate's tower at the first
        first, last = group[0][1], group[-1][1]
        d.box("Metal2", first.bar[0], first.bar[1], last.bar[2], min(row.bar[3] for _, row in group))
        to_rail(d, last.joined[-1], last.bar[3], 0.26)
        gx = grid(bars[0][0] + 0.3)
        to_track(gx, ROW_N - 0.34, net, "Metal1")
    for name, row in bias:
        out_up(row, "idac_amp" if name == "xbias_diode" else "pbias")
    for name, row in load:
        out_up(row, "load" if name == "xload_diode" else "stage1")
    x = grid(x + 1.5)
    singles = {}
    for name, gate_net, joined_net, out_net in (
            ("xstage1_off", "pd", "vss", "stage1"), ("xoutput", "stage1", "vss", "out"),
            ("xmdleg", "pd_n", "vss", None), ("xpass_n", "sel_low_n", "vctrl", "vlevel"),
            ("xpass_low", "sel_low", "vctrl", None), ("xreplica", "vlevel", "out", "vlevel")):
        row = Row(d, name, x, ROW_N, "bottom", "even")
        singles[name] = row
        # the gate leaves past the device's left end, clear of the sources' straps
        gx = grid(row.left - 0.6)
        d.box("Metal1", gx - 0.31, row.gate_bar[1], row.gate_bar[0] + 0.1, row.gate_bar[3])
        if gate_net in BUS:
            bus_up(gx, ROW_N - 0.34, gate_net)
        else:
            to_track(gx, ROW_N - 0.34, gate_net, "Metal1")
        if joined_net == "vss":
            for strip in row.joined:
                to_rail(d, strip, row.bar[3], 0.26)
        else:
            jx = grid(row.joined[-1])
            to_track(jx, (row.bar[1] + row.bar[3]) / 2, joined_net, "Metal2")
        if out_net:
            out_up(row, out_net, shift=0.9)
        x = grid(row.right + 2.5)
    n_right = x
    # ---- PMOS row, right of the NMOS row so that no vertical of one meets the other's: the
    # pbias mirror common-centroid, the input pair ABBA, then the rest
    mirror, x = pieces(d, [("xoutput_source", 4), ("xtail", 2), ("xpbias_diode", 1), ("xpbias_diode", 1),
                           ("xtail", 2), ("xoutput_source", 4)], n_right, ROW_P, "bottom", "pmos", (4.0, 1.0))
    bars = [row.gate_bar for _, row in mirror]
    d.box("Metal1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
    to_track(grid(bars[0][0] + 0.3), ROW_P - 0.34, "pbias", "Metal1")
    for name, row in mirror:
        for strip in row.joined:
            d.box("Metal2", strip - 0.13, row.bar[1], strip + 0.13, VDD_RAIL[0] + 0.5)
        out_up(row, {"xoutput_source": "out", "xtail": "tail", "xpbias_diode": "pbias"}[name])
    pair, x = pieces(d, [("xinput_n", 2), ("xinput_p", 2), ("xinput_p", 2), ("xinput_n", 2)],
                     grid(x + 1.5), ROW_P, "bottom", "pmos", (5.0, 2.0))
    for name, row in pair:
        to_track(grid(row.gates[0]), ROW_P - 0.34, "inn" if name == "xinput_n" else "tree_out", "Metal1")
        to_track(grid(row.joined[0]), (row.bar[1] + row.bar[3]) / 2, "tail", "Metal2")
        out_up(row, "load" if name == "xinput_n" else "stage1")
    x = grid(x + 1.5)
    for name, gate_net, joined_net, out_net in (("xpbias_off", "pd_n", "vdd", "pbias"),
                                                ("xlevel_off", "pd_n", "vdd", "vlevel"),
                                                ("xpass_p", "sel_low", "vctrl", "vlevel")):
        row = Row(d, name, x, ROW_P, "bottom", "even", model="pmos")
        singles[name] = row
        gx = grid(row.left - 0.6)
        d.box("Metal1", gx - 0.31, row.gate_bar[1], row.gate_bar[0] + 0.1, row.gate_bar[3])
        bus_up(gx, ROW_P - 0.34, gate_net)
        if joined_net == "vdd":
            d.box("Metal2", row.left - 0.2, row.bar[1], row.left + 0.06, VDD_RAIL[0] + 0.5)
        else:
            to_track(grid(row.joined[-1]), (row.bar[1] + row.bar[3]) / 2, joined_net, "Metal2")
        out_up(row, out_net, shift=0.9)
        x = grid(row.right + 2.5)
    p_right = x
    # the well, the VDD rail with its n-taps, and the logic's VDD from the bus
    right = max(n_right, p_right)
    d.box("NWell", n_right - 1.0, ROW_P - 1.2, right, VDD_RAIL[1] + 0.6)
    d.box("Metal1", ax - 1.0, VDD_RAIL[0], right, VDD_RAIL[1])
    d.box("Metal2", ax - 1.0, VDD_RAIL[0], right, VDD_RAIL[1])
    tap = d.pcell("ntap1", {"w": "1u", "l": "1u"})
    xt = n_right - 0.5
    while xt + 1.0 < right:
        d.place(tap, xt, (VDD_RAIL[0] + VDD_RAIL[1]) / 2 - 0.5)
        d.box("Via1", xt + 0.4, VDD_RAIL[0] + 0.3, xt + 0.59, VDD_RAIL[0] + 0.49)
        xt += 6.0
    d.box("Metal5", ax - 0.8, BUS["vdd"] - 0.25, ax - 0.54, VDD_RAIL[0] + 1.0)
    d.tower(ax - 0.67, VDD_RAIL[0] + 0.7, "Metal2", "Metal5")
    for net, xs in spans_bus.items():
        d.box("Metal5", 1.0, BUS[net] - 0.25, max(xs) + 0.31, BUS[net] + 0.25)
    d.box("Metal5", vdd_tap[0] - 0.13, BUS["vdd"] - 0.25, ax - 0.54, BUS["vdd"] + 0.25)
    # tree_out arrives on Metal5 just over the bus, then climbs on Metal4 to its track
    run_y = BUS["vdd"] + 0.7
    d.box("Metal4", tree_out[0] - 0.13, run_y, tree_out[0] + 0.13, tree_out[1])
    d.tower(tree_out[0], run_y, "Metal4", "Metal5", flat=True)
    d.box("Metal5", tree_out[0] - 0.31, run_y - 0.13, ax - 1.32, run_y + 0.13)
    d.tower(ax - 1.63, run_y, "Metal4", "Metal5", flat=True)
    d.box("Metal4", ax - 1.76, run_y, ax - 1.5, TRACK_Y["tree_out"] + 0.31)
    d.tower(ax - 1.63, TRACK_Y["tree_out"], "Metal3", "Metal4")
    spans["tree_out"].append(ax - 1.63)
    # ---- above the VDD rail: the feedback divider, the loop test resistor, the code-31 level
    # resistor, the zero, the replica's feed stub, the Miller cap and vlevel's cap
    def drop5(x, y_from, net):
        d.tower(x, y_from, "Metal1", "Metal5")
        d.box("Metal5", x - 0.13, TRACK_Y[net] - 0.31, x + 0.13, y_from + 0.31)
        d.tower(x, TRACK_Y[net], "Metal3", "Metal5")
        spans[net].append(x)

    # rf1 and rf2 end together at fb, whatever their lengths
    fb_x = ax + 103.0
    rf1 = horizontal_resistor(d, "xrf1", grid(fb_x - d.size("xrf1")["l"]), RES_Y)
    rf2 = horizontal_resistor(d, "xrf2", grid(fb_x - d.size("xrf2")["l"]), RES_Y + 2.5)
    d.box("Metal1", rf1[1][0], rf1[1][1], rf1[1][2], rf2[1][3])           # fb
    rloop = horizontal_resistor(d, "xrloop", grid(rf1[1][2] + 2.0), RES_Y + 1.25)
    d.box("Metal1", rf1[1][0], rloop[0][1], rloop[0][2], rloop[0][3])
    # out leaves rf1's left end past the rows' left edge, clear of the PMOS row's verticals
    d.box("Metal1", grid(ax - 3.4) - 0.31, rf1[0][1], rf1[0][2], rf1[0][3])
    drop5(grid(ax - 3.4), (rf1[0][1] + rf1[0][3]) / 2, "out")
    drop5(grid(rloop[1][2] + 0.4), (rloop[1][1] + rloop[1][3]) / 2, "inn")
    d.box("Metal1", rloop[1][0], rloop[1][1], grid(rloop[1][2] + 0.4) + 0.31, rloop[1][3])
    # divider_leg: rf2's left end down to xmdleg's drain on Metal5
    leg = singles["xmdleg"]
    leg_bar = leg.out_bar(d)
    lx = grid(leg_bar[2] + 0.9)
    d.box("Metal1", leg_bar[2] - 0.1, leg_bar[1], lx + 0.31, leg_bar[3])
    d.tower(lx, (leg_bar[1] + leg_bar[3]) / 2, "Metal1", "Metal5", flat=True)
    d.box("Metal5", lx - 0.13, (leg_bar[1] + leg_bar[3]) / 2, lx + 0.13, RES_Y + 2.75)
    d.box("Metal1", min(rf2[0][0], lx - 0.31), rf2[0][1], max(rf2[0][2], lx + 0.31), rf2[0][3])
    d.tower(lx, (rf2[0][1] + rf2[0][3]) / 2, "Metal1", "Metal5", flat=True)
    # the code-31 level: rlow from idac_low (xpass_low's drain, and the pin) to the rail
    rlow = horizontal_resistor(d, "xrlow", ax + 3.0, RES_Y + 5.0)
    low = singles["xpass_low"]
    low_bar = low.out_bar(d)
    px = grid(low_bar[2] + 0.9)
    d.box("Metal1", low_bar[2] - 0.1, low_bar[1], px + 0.31, low_bar[3])
    d.tower(px, (low_bar[1] + low_bar[3]) / 2, "Metal1", "Metal5", flat=True)
    d.box("Metal5", px - 0.13, (low_bar[1] + low_bar[3]) / 2, px + 0.13, RES_Y + 5.25)
    d.box("Metal1", min(rlow[0][0], px - 0.31), rlow[0][1], max(rlow[0][2], px + 0.31), rlow[0][3])
    d.tower(px, (rlow[0][1] + rlow[0][3]) / 2, "Metal1", "Metal5", flat=True)
    gx = grid(max(rlow[1][2] + 1.0, right + 1.0))
    d.box("Metal1", rlow[1][0], rlow[1][1], gx + 0.31, rlow[1][3])
    d.tower(gx, (rlow[1][1] + rlow[1][3]) / 2, "Metal1", "Metal5", flat=True)
    d.tower(gx, RAIL[0] + 1.0, "Metal2", "Metal5")
    # the zero: stage1 to comp, then the Miller cap from comp (top plate) to out (bottom plate)
    rz = horizontal_resistor(d, "xrz", ax + 3.0, RES_Y + 7.5)
    drop5(grid(ax - 2.4), (rz[0][1] + rz[0][3]) / 2, "stage1")
    d.box("Metal1", grid(ax - 2.4) - 0.31, rz[0][1], rz[0][2], rz[0][3])
    cc = Mim(d, "xcc", ax + 45.0, RES_Y + 12.0 + 23.0)
    comp_x = grid(cc.x0 + 2.0)
    d.box("Metal1", rz[1][0], rz[1][1], comp_x + 0.35, rz[1][3])
    d.via(comp_x, (rz[1][1] + rz[1][3]) / 2, "Metal1", "TopMetal1")
    d.box("TopMetal1", comp_x - 0.82, (rz[1][1] + rz[1][3]) / 2, comp_x + 0.82, cc.top_plate[1] + 2.0)
    ox = grid(cc.x0 + 6.0)
    d.box("Metal5", ox - 0.5, TRACK_Y["out"] - 0.31, ox + 0.5, cc.bottom_plate[1] + 0.3)
    d.tower(ox, TRACK_Y["out"], "Metal3", "Metal5")
    spans["out"].append(ox)
    # vlevel: its cap as two plates, the replica's feed stub, down to the vlevel track
    cv1 = Mim(d, "xcvlevel1", ax + 72.0, RES_Y + 12.0 + 57.7)
    cv2 = Mim(d, "xcvlevel2", cv1.x1 + 3.0, RES_Y + 12.0 + 57.7)
    d.box("TopMetal1", cv1.top_plate[2] - 1.0, cv1.top_plate[1] + 5.0, cv2.top_plate[0] + 1.0, cv1.top_plate[3] - 5.0)
    vx = grid(cv1.x0 + 10.0)
    d.box("TopMetal1", vx - 0.82, RES_Y + 9.0, vx + 0.82, cv1.top_plate[1] + 2.0)
    d.via(vx, RES_Y + 9.0, "Metal5", "TopMetal1")
    d.box("Metal5", vx - 0.4, TRACK_Y["vlevel"] - 0.31, vx + 0.4, RES_Y + 9.0)
    d.tower(vx, TRACK_Y["vlevel"], "Metal3", "Metal5")
    spans["vlevel"].append(vx)
    # the bottom plates on ground: bridged, and over to the ground vertical past the rows
    d.box("Metal5", cv1.bottom_plate[2] - 0.1, cv1.y0 + 2.0, cv2.bottom_plate[0] + 0.1, cv1.y1 - 2.0)
    rrep = horizontal_resistor(d, "xrrep", grid(vx + 3.0), RES_Y + 9.5)
    d.box("Metal1", vx - 0.35, rrep[0][1], rrep[0][2], rrep[0][3])
    d.via(vx, (rrep[0][1] + rrep[0][3]) / 2, "Metal1", "Metal5")
    d.box("Metal5", vx - 0.4, RES_Y + 9.0, vx + 0.4, (rrep[0][1] + rrep[0][3]) / 2)
    pins = {}
    pins["idac_rep"] = (grid(rrep[1][2] + 1.0), (rrep[1][1] + rrep[1][3]) / 2, "Metal1")
    d.box("Metal1", rrep[1][0], rrep[1][1], pins["idac_rep"][0] + 0.3, rrep[1][3])
    gx2 = grid(max(gx, cv2.bottom_plate[2] + 1.0))
    d.box("Metal5", gx - 0.13, RAIL[0] + 1.0, gx + 0.13, cv2.y0 + 1.0)
    d.box("Metal5", cv2.bottom_plate[2] - 0.1, cv2.y0, max(gx, gx2) + 0.13, cv2.y0 + 1.0)
    pins["idac_low"] = (px, (rlow[0][1] + rlow[0][3]) / 2, "Metal2")
    edge = max(right, gx + 2.0, cv2.x1 + 2.0)
    for net, back in (("vctrl", 0.6), ("idac_amp", 2.0)):
        spans[net].append(right - back)
        pins[net] = (right - back, TRACK_Y[net], "Metal3")
    pins["vdd"] = (right - 1.0, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, "Metal2")
    return spans, singles, edge, pins


def main():
    d = Drawing("lna_dac", netlist_sizes("lna_dac", ("lna_dac",)), RAIL)
    pins = {}
    feet, string_leg, string_top = string(d)
    tree_out, lines = tree(d, feet)

    # tap strip between the tree and the string, tied to the rail at both ends
    right_tree = col_x(35)
    d.box("Metal1", X0 - 3.0, TAP_STRIP[0], right_tree, TAP_STRIP[1])
    tap = d.pcell("ptap1", {"w": "1u", "l": "1u"})
    x = X0 - 2.5
    while x + 1.0 < right_tree:
        d.place(tap, x, TAP_STRIP[0])
        x += 6.0
    for x0 in (X0 - 3.0, right_tree - 1.0):
        d.box("Metal1", x0, RAIL[0], x0 + 1.0, TAP_STRIP[1])

    # xmsleg, right of the tree's first level: string_leg down to it, its source to the strip
    leg = Row(d, "xmsleg", grid(col_x(34)), LEVEL_Y[0], "top", "even")
    lx, lpad = string_leg
    ret = lx + 1.65
    d.box("Metal1", lpad[0], lpad[1], ret + 0.2, lpad[3])
    d.via(ret, (lpad[1] + lpad[3]) / 2, "Metal1", "Metal2", 1, 1)
    d.box("Metal2", ret - 0.2, leg.bar[1], ret + 0.2, (lpad[1] + lpad[3]) / 2 + 0.15)
    d.box("Metal2", ret - 0.2, leg.bar[1], leg.bar[2], leg.bar[3])
    # its source (the out bar) on Metal1 to the strip's tie, its gate from the pd_n line
    tie = right_tree - 1.0
    d.box("Metal1", leg.out[0] - 0.08, leg.out_end, tie + 0.5, leg.bottom - 0.25)
    pd_n_x = grid(leg.left - 0.6)
    d.box("Metal1", pd_n_x - 0.31, leg.gate_bar[1], leg.gate_bar[0] + 0.1, leg.gate_bar[3])
    d.tower(pd_n_x, (leg.gate_bar[1] + leg.gate_bar[3]) / 2, "Metal1", "Metal4", flat=True)
    d.box("Metal4", pd_n_x - 0.13, BUS["pd_n"], pd_n_x + 0.13, (leg.gate_bar[1] + leg.gate_bar[3]) / 2)
    d.tower(pd_n_x, BUS["pd_n"], "Metal4", "Metal5", flat=True)
    # idac_string, the string's top node, on Metal2 out to the left edge
    d.box("Metal2", 0.3, STRING_Y - 1.2, feet[31][0], STRING_Y - 0.8)
    pins["idac_string"] = (0.6, STRING_Y - 1.0, "Metal2")
    # the logic and its lines: each bit's line runs left to its pin at the edge, each
    # complement's to its inverter; the logic's own nets on Metal3 jumpers and the bus
    verticals, vdd_tap = logic(d)
    line_of = {}
    for level in range(5):
        line_of["b%d" % level] = (LEVEL_Y[level] + 2.3, (level, "a"))
        line_of["b%d_n" % level] = (LEVEL_Y[level] + 3.3, (level, "b"))
    for net, xs in verticals.items():
        ends = []
        if net in line_of:
            ends.append(line_of[net][0])
            lines[line_of[net][1]].extend(xs)
        if net in JUMP:
            ends.append(JUMP[net])
        if net in BUS:
            ends.append(BUS[net])
        for x in xs:
            low, high = min(ends + [CELL_Y + STUB_TOP]), max(ends + [CELL_Y + STUB_TOP])
            d.box("Metal4", x - 0.13, low - 0.31, x + 0.13, high + 0.31)
            for y in ends:
                d.tower(x, y, "Metal4" if y in BUS.values() and net in BUS else "Metal3",
                        "Metal5" if y in BUS.values() and net in BUS else "Metal4")
        for net_jump, y in JUMP.items():
            if net_jump == net:
                extra = [0.3] if net == "pd" else []
                d.box("Metal3", min(xs + extra) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    for level in range(5):
        lines[(level, "a")].append(0.3)
    d.box("Metal5", vdd_tap[0] - 0.13, BUS["vdd"] - 0.25, vdd_tap[0] + 0.13, vdd_tap[1])
    spans, singles, right, amp_pins = amplifier(d, grid(col_x(36) + 3.0), tree_out, vdd_tap)
    pins.update(amp_pins)
    return d, pins, feet, tree_out, lines, leg, string_top, verticals, vdd_tap, spans, singles, right


def finish_all():
    d, pins, feet, tree_out, lines, leg, string_top, verticals, vdd_tap, spans, singles, right = main()
    for net, xs in spans.items():
        d.box("Metal3", min(xs) - 0.35, TRACK_Y[net] - 0.2, max(xs) + 0.35, TRACK_Y[net] + 0.2)
    for (level, side), xs in lines.items():
        y = LEVEL_Y[level] + (2.3 if side == "a" else 3.3)
        d.box("Metal3", min(xs) - 0.35, y - 0.2, max(xs) + 0.35, y + 0.2)
    rail(d, right)
    for level in range(5):
        pins["b%d" % level] = (0.6, LEVEL_Y[level] + 2.3, "Metal3")
    pins["pd"] = (0.6, JUMP["pd"], "Metal3")
    pins["vss"] = (0.6, (RAIL[0] + RAIL[1]) / 2, "Metal2")
    finish(d, pins, {})


run(finish_all)
