# lna_bias drawn by hand placement into build/layout/lna_bias.gds and .lef (make layout)
#
# Each mirror is a row of self-cascode units, a long lower device under a wide upper one
# on the same gate, split into pieces placed symmetrically about the row's centre (common
# centroid), with a grounded or VDD-tied dummy unit at each end. Every device's pieces are
# joined on Metal3 tracks chosen for it below. Only the sizes come from circuit/lna_bias.sp;
# a netlist device that main() does not place stops the script.

import os
import sys

sys.path.insert(0, os.path.join(os.environ.get("LNA_ROOT", os.getcwd()), "layout"))

from draw import (Drawing, Row, dummy, finish, grid, horizontal_resistor, inverter,  # noqa: E402
                  netlist_sizes, pmos_dummy, rail, run, stack_bar, to_rail)

RAIL = (0.0, 4.0)            # ground rail under the NMOS mirror
N_LOW = 6.0                  # the NMOS mirror's lower (long, matching) row
GAP = 1.3                    # between a stack's two rows: its middle bar
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
N_TRACKS = 21.8              # the NMOS mirror's tracks, upwards
RAIL2 = (34.0, 36.0)         # second ground rail, under the switches, enables and clamps
SMALL_Y = 38.5               # their row, gates on top
LINES = {"pd_n": 44.5, "pd": 45.5, "legs_top": 46.5}   # Metal3 lines over that row
P_TRACKS = 47.5              # the PMOS mirrors' tracks, upwards
P_UPPER = 58.5               # PMOS upper (wide) row, gates facing the tracks
P_LOWER = P_UPPER + 12.0 + GAP   # PMOS lower (long, matching) row, sources to the VDD rail
VDD_RAIL = (76.5, 80.5)
PIN_Y = 82.5                 # pins on the top edge, each reached on Metal5


def piece(d, name, fingers, x, y, gate, joined, model="nmos"):
    """Part of a multi-finger device: `fingers` of its fingers as one PCell."""
    size = dict(d.size(name))
    finger = size["w"] / size["ng"]
    size.update(w=finger * fingers, ng=fingers)
    return Row(d, name, x, y, gate, joined, size=size, model=model)


class Tracks:
    """Horizontal Metal3 tracks above a mirror, one net each, in the order given."""

    def __init__(self, d, nets, y0):
        self.d = d
        self.y = {net: y0 + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.spans = {net: [] for net in nets}

    def drain(self, net, row):
        """A Metal2 riser from the left end of a wide piece's joined bar to the net's track."""
        x = row.bar[0] + 0.3
        self.d.box("Metal2", x - 0.2, min(row.bar[1], self.y[net] - 0.3), x + 0.2, max(row.bar[3], self.y[net] + 0.3))
        self.d.via(x, self.y[net], "Metal2", "Metal3")
        self.spans[net].append(x)

    def mid(self, net, bar):
        """A Metal4 riser from the right end of a middle bar to the net's track."""
        x = bar[2] - 0.35
        y = (bar[1] + bar[3]) / 2
        self.d.via(x, y, "Metal1", "Metal4")
        self.d.wire("Metal4", 0.6, (x, y), (x, self.y[net]))
        self.d.via(x, self.y[net], "Metal3", "Metal4")
        self.spans[net].append(x)

    def draw(self, extend=None):
        for net, xs in self.spans.items():
            low, high = min(xs), max(xs)
            if extend and net in extend:
                high = max(high, extend[net])
            self.d.box("Metal3", low - 0.35, self.y[net] - TRACK_WIDTH / 2, high + 0.35, self.y[net] + TRACK_WIDTH / 2)


def nmos_mirror(d):
    """The IREF mirror: master, fixed leg, DAC copy and the four trim legs as self-cascode
    units (a 12/0.75 finger over a 1/2 finger), in the order
    fixed dac master leg3 leg2 leg1 leg0 leg1 leg2 leg3 master dac fixed, halves mirrored about
    leg0, a grounded dummy unit at each end. The lower row's gates face the rail."""
    order = [("fixed", 21), ("dac_copy", 10), ("master", 25), ("leg3", 4), ("leg2", 2), ("leg1", 1),
             ("leg0", 1), ("leg1", 1), ("leg2", 2), ("leg3", 4), ("master", 25), ("dac_copy", 10), ("fixed", 21)]
    upper_y = N_LOW + 1.0 + GAP
    x = 3.0
    low_dummy = dummy(d, x, N_LOW, 1.0, 2.0, "bottom", "Metal1")
    dummy(d, x, upper_y, 12.0, 0.75, "top", "Metal4")
    x = grid(low_dummy.right + 1.0)
    columns = []
    for name, fingers in order:
        low = piece(d, "x" + name + "_low", fingers, x, N_LOW, "bottom", "even")
        up = piece(d, "x" + name, fingers, x, upper_y, "top", "even")
        bar = stack_bar(d, low, up)
        columns.append((name, low, up, bar))
        x = grid(low.right + 1.0)
    high_dummy = dummy(d, x, N_LOW, 1.0, 2.0, "bottom", "Metal1")
    dummy(d, x, upper_y, 12.0, 0.75, "top", "Metal4")
    first, last = columns[0], columns[-1]
    # gates: one Metal1 bar along each row over every piece, both on master
    d.box("Metal1", first[1].gate_bar[0], first[1].gate_bar[1], last[1].gate_bar[2], first[1].gate_bar[3])
    d.box("Metal1", first[2].gate_bar[0], first[2].gate_bar[1], last[2].gate_bar[2], first[2].gate_bar[3])
    # lower sources to the rail, one strap every 10 um or so of each piece
    for name, low, up, bar in columns:
        count = max(1, int((low.right - low.left) // 10.0))
        for k in range(count):
            to_rail(d, low.left + (k + 0.5) * (low.right - low.left) / count, low.bar[3], 0.8)
    return columns, low_dummy, high_dummy


def pmos_mirror(d, x, lower_name, upper_name, order):
    """A PMOS mirror of self-cascode units (a long lower finger on VDD under a wide upper one),
    pieces in the given order, a VDD-tied dummy unit at each end. The lower row's sources climb
    to the VDD rail; the upper row's drains and the middle bars go down to the tracks.
    order: (device, fingers); a device whose upper_name is None has no upper device, and its
    drains leave on a bar of their own. Returns the columns and the right edge."""
    columns = []
    lower_size = d.size(lower_name(order[0][0]))
    finger = lower_size["w"] / lower_size["ng"]
    first_dummy = pmos_dummy(d, x, P_LOWER, finger, lower_size["l"], "top", VDD_RAIL[0], "Metal1").right
    x = grid(first_dummy + 1.0)
    for name, fingers in order:
        low = piece(d, lower_name(name), fingers, x, P_LOWER, "top", "even", model="pmos")
        for k in range(max(1, int((low.right - low.left) // 8.0))):
            sx = low.left + (k + 0.5) * (low.right - low.left) / max(1, int((low.right - low.left) // 8.0))
            d.box("Metal2", sx - 0.4, low.bar[1], sx + 0.4, VDD_RAIL[0] + 0.5)
        if upper_name(name):
            up = piece(d, upper_name(name), fingers, x, P_UPPER, "bottom", "even", model="pmos")
            bar = stack_bar(d, up, low)
        else:
            up, bar = None, low.out_bar(d)
        columns.append((name, low, up, bar))
        x = grid(low.right + 1.0)
    return columns, pmos_dummy(d, x, P_LOWER, finger, lower_size["l"], "top", VDD_RAIL[0], "Metal1").right


def main():
    d = Drawing("lna_bias", netlist_sizes("lna_bias", ("lna_bias",)), RAIL)
    pins = {}

    # ---- NMOS mirror and its tracks
    columns, low_dummy, high_dummy = nmos_mirror(d)
    n_nets = ["master_mid", "fixed_mid", "dac_mid", "leg3_mid", "leg2_mid", "leg1_mid",
              "fixed_drain", "dac_top", "leg3_drain", "leg2_drain", "leg1_drain", "leg0_drain"]
    tracks = Tracks(d, n_nets, N_TRACKS)
    drains = {"fixed": "fixed_drain", "dac_copy": "dac_top", "leg3": "leg3_drain", "leg2": "leg2_drain",
              "leg1": "leg1_drain", "leg0": "leg0_drain"}
    mids = {"master": "master_mid", "fixed": "fixed_mid", "dac_copy": "dac_mid", "leg3": "leg3_mid",
            "leg2": "leg2_mid", "leg1": "leg1_mid"}
    masters = []
    for name, low, up, bar in columns:
        if name in drains:
            tracks.drain(drains[name], up)
        if name in mids:
            tracks.mid(mids[name], bar)
        if name == "master":
            masters.append((low, up))
    # master: its drains (Metal2 over the wide row) meet the wide row's gate bar through Via1,
    # and a Metal3 drop joins the long row's gate bar beside the first piece's source straps
    for low, up in masters:
        for k in range(4):
            x = up.left + 3.0 + k * 6.0
            d.box("Metal2", x - 0.3, up.bar[3] - 0.2, x + 0.3, up.gate_bar[3])
            d.box("Via1", x - 0.095, up.gate_bar[1] + 0.035, x + 0.095, up.gate_bar[1] + 0.225)
    low, up = masters[0]
    drop_x = up.left + 12.5
    d.box("Metal1", drop_x - 0.35, up.gate_bar[1], drop_x + 0.35, up.gate_bar[3] + 0.5)
    d.via(drop_x, up.gate_bar[3] + 0.25, "Metal1", "Metal4")
    d.wire("Metal4", 0.6, (drop_x, up.gate_bar[3] + 0.25), (drop_x, low.gate_bar[1] - 0.35))
    d.box("Metal1", drop_x - 0.35, low.gate_bar[1] - 0.7, drop_x + 0.35, low.gate_bar[3])
    d.via(drop_x, low.gate_bar[1] - 0.35, "Metal1", "Metal4")
    master_point = (up.left + 30.0, up.gate_bar[3] + 0.25)
    d.box("Metal1", master_point[0] - 0.35, up.gate_bar[1], master_point[0] + 0.35, master_point[1] + 0.3)
    d.via(master_point[0], master_point[1], "Metal1", "Metal4")

    # ---- second rail and the small NMOS row: each device over the mirror piece or the PMOS
    # tracks that it serves, gates on top
    d.rail = RAIL2
    inv_a, inv_y, inv_vdd = inverter(d, "xinv", 3.0)
    plan = [
            ("xmaster_off", 90.0, "master", "vss"), ("xref_switch", 92.0, "master", "iref"),
            ("xclamp_ib1", 112.0, "vss", "ib1"), ("xclamp_ib3", 116.0, "vss", "ib3"),
            ("xclamp_ibuf", 120.0, "vss", "ibuf"),
            ("xlegs_enable", 140.0, "legs_top", "trim_gate"), ("xswitch_fixed", None, "legs_top", "fixed_drain"),
            ("xswitch3", None, "legs_top", "leg3_drain"), ("xswitch2", None, "legs_top", "leg2_drain"),
            ("xswitch1", None, "legs_top", "leg1_drain"), ("xswitch0", None, "legs_top", "leg0_drain"),
            ("xdac_enable", 185.0, "dac_gate", "dac_top"),
            ("xvcas_leg", 200.0, "vss", "vcas_leg"), ("xvcas_diode", None, "vcas_diode", "vcas_leg"),
            ("xclamp_string", 238.0, "vss", "idac_string"), ("xclamp_amp", 242.0, "vss", "idac_amp")]
    small = {}
    x = 0.0
    for name, at, joined_net, out_net in plan:
        x = at if at is not None else grid(x)
        row = Row(d, name, x, SMALL_Y, "top", "even")
        small[name] = (row, row.out_bar(d))
        if joined_net == "vss":
            to_rail(d, (row.left + row.right) / 2, row.bar[3], 0.5)
        x = row.right + (1.0 if joined_net == "legs_top" else 1.5)
    rail(d, high_dummy.right + 3.0)
    d.rail = RAIL
    rail(d, high_dummy.right + 3.0)
    width = high_dummy.right + 3.0
    # the two ground rails joined at both ends of the mirror
    for x0, x1 in ((0.0, 2.0), (width - 1.5, width)):
        d.box("Metal1", x0, RAIL[0], x1, RAIL2[1])
        d.box("Metal2", x0, RAIL[0], x1, RAIL2[1])

    def gate_to_line(name, net, offset=0.0):
        row = small[name][0]
        gx = grid(row.gates[len(row.gates) // 2] + offset)
        d.box("Metal1", gx - 0.2, row.gate_bar[1], gx + 0.2, LINES[net])
        d.via(gx, LINES[net], "Metal1", "Metal3")
        return gx

    line_x = {"pd_n": [], "pd": []}
    for name, net in (("xref_switch", "pd_n"), ("xlegs_enable", "pd_n"), ("xdac_enable", "pd_n"),
                      ("xvcas_leg", "pd_n"), ("xmaster_off", "pd"), ("xclamp_ib1", "pd"), ("xclamp_ib3", "pd"),
                      ("xclamp_ibuf", "pd"), ("xclamp_string", "pd"), ("xclamp_amp", "pd")):
        line_x[net].append(gate_to_line(name, net))
    # the inverter: A from the pd line on its left, Y out to its right and up to the pd_n
    # line, its VDD rail carried left and up on Metal4 to the VDD rail
    d.box("Metal1", 0.25, inv_a[1] - 0.165, inv_a[0] + 0.16, inv_a[1] + 0.165)
    d.via(0.6, inv_a[1], "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (0.6, inv_a[1]), (0.6, LINES["pd"]))
    line_x["pd"].append(0.6)
    d.box("Metal1", inv_y[0] - 0.115, RAIL2[1] + 1.52, inv_y[0] + 2.0, RAIL2[1] + 1.85)
    d.via(inv_y[0] + 1.65, RAIL2[1] + 1.685, "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (inv_y[0] + 1.65, RAIL2[1] + 1.685), (inv_y[0] + 1.65, LINES["pd_n"]))
    line_x["pd_n"].append(inv_y[0] + 1.65)
    d.box("Metal1", 1.45, inv_vdd[1] - 0.22, inv_vdd[0], inv_vdd[1] + 0.22)
    d.box("Metal1", 1.45, inv_vdd[1] - 0.22, 2.15, inv_vdd[1] + 1.03)
    d.via(1.8, inv_vdd[1] + 0.72, "Metal1", "Metal4")
    d.wire("Metal4", 0.8, (1.8, inv_vdd[1] + 0.72), (1.8, VDD_RAIL[0] + 1.0))
    d.via(1.8, VDD_RAIL[0] + 1.0, "Metal2", "Metal4")

    # legs_top: the switches' and the enable's Metal2 bars bridged into one
    legs = [small[name][0] for name in ("xlegs_enable", "xswitch_fixed", "xswitch3", "xswitch2", "xswitch1", "xswitch0")]
    d.box("Metal2", legs[0].left, min(row.bar[1] for row in legs), legs[-1].right,
          min(row.bar[3] for row in legs))
    # each switch's leg drain (out bar, under the switch) down on Metal4 to its track
    for name, net in (("xswitch_fixed", "fixed_drain"), ("xswitch3", "leg3_drain"), ("xswitch2", "leg2_drain"),
                      ("xswitch1", "leg1_drain"), ("xswitch0", "leg0_drain"), ("xdac_enable", "dac_top")):
        row, out = small[name]
        ox = (out[0] + out[2]) / 2
        d.box("Metal1", out[0], out[1] - 0.5, out[2], out[3])
        d.via(ox, out[1] - 0.35, "Metal1", "Metal4")
        d.wire("Metal4", 0.6, (ox, out[1] - 0.35), (ox, tracks.y[net]))
        d.via(ox, tracks.y[net], "Metal3", "Metal4")
        tracks.spans[net].append(ox)
    # the leg switches' gates: t0 to t3 are pins, the fixed one's gate is on VDD
    pin_x = {}
    for name, net in (("xswitch3", "t3"), ("xswitch2", "t2"), ("xswitch1", "t1"), ("xswitch0", "t0"),
                      ("xswitch_fixed", "vdd")):
        row = small[name][0]
        gx = grid((row.left + row.right) / 2)
        d.box("Metal1", gx - 0.35, row.gate_bar[1], gx + 0.35, row.gate_bar[3] + 0.6)
        d.via(gx, row.gate_bar[3] + 0.45, "Metal1", "Metal5")
        top = VDD_RAIL[0] + 1.0 if net == "vdd" else PIN_Y
        d.wire("Metal5", 0.8, (gx, row.gate_bar[3] + 0.45), (gx, top))
        if net == "vdd":
            d.via(gx, top, "Metal2", "Metal5")
        else:
            pin_x[net] = gx
    # master: the two small devices' bars bridged, and a Metal4 drop to the mirror's gate
    ref, off = small["xref_switch"][0], small["xmaster_off"][0]
    d.box("Metal2", off.left, ref.bar[1], ref.right, off.bar[3])
    mx = ref.left + 1.0
    d.via(mx, (ref.bar[1] + ref.bar[3]) / 2, "Metal2", "Metal4")
    d.wire("Metal4", 0.6, (mx, (ref.bar[1] + ref.bar[3]) / 2), (mx, 37.0), (master_point[0], 37.0), master_point)
    # master_off's drain (out bar) is on vss: down to the rail
    out = small["xmaster_off"][1]
    d.box("Metal1", out[0], RAIL2[1] - 0.1, out[2], out[3])
    # iref: the reference switch's out bar to its pin
    out = small["xref_switch"][1]
    ix = out[2] - 0.3
    d.via(ix, (out[1] + out[3]) / 2, "Metal1", "Metal5")
    d.box("Metal1", ix - 0.35, out[1], out[2], out[3])
    d.wire("Metal5", 0.8, (ix, (out[1] + out[3]) / 2), (ix, PIN_Y))
    pin_x["iref"] = ix
    # vcas_diode: gate on its own drain bar; source bridged to vcas_leg's drain under both
    dio = small["xvcas_diode"][0]
    gx = dio.joined[0]
    d.box("Metal2", gx - 0.2, dio.bar[1], gx + 0.2, dio.gate_bar[3])
    d.box("Via1", gx - 0.095, dio.gate_bar[1] + 0.035, gx + 0.095, dio.gate_bar[1] + 0.225)
    leg_out, dio_out = small["xvcas_leg"][1], small["xvcas_diode"][1]
    d.box("Metal1", leg_out[0], leg_out[1], dio_out[2], leg_out[3])
    # vcas_drop lies right of the diode: its left end on the diode's drain bar
    drop = horizontal_resistor(d, "xvcas_drop", grid(dio.right + 2.0), SMALL_Y + 0.5)
    d.box("Metal2", dio.bar[0], dio.bar[1], drop[0][2], dio.bar[3])
    d.box("Metal1", drop[0][0], drop[0][1], drop[0][2], drop[0][3])
    d.via((drop[0][0] + drop[0][2]) / 2, (drop[0][1] + drop[0][3]) / 2, "Metal1", "Metal2", 1, 1)
    vcas_drop_end = ((drop[1][0] + drop[1][2]) / 2, (drop[1][1] + drop[1][3]) / 2)

    # ---- PMOS mirrors under the VDD rail, their tracks under them
    trim_order = [("ib1", 26), ("ib3", 11), ("ibuf", 5), ("trim", 5), ("trim", 5), ("ibuf", 5), ("ib3", 10), ("ib1", 25)]
    trim_names = {"ib1": ("xout_ib1", "xout_ib1_top"), "ib3": ("xout_ib3", "xout_ib3_top"),
                  "ibuf": ("xout_ibuf", "xout_ibuf_top"), "trim": ("xtrim_diode", "xtrim_diode_top")}
    trim_cols, trim_right = pmos_mirror(d, 3.0, lambda n: trim_names[n][0], lambda n: trim_names[n][1], trim_order)
    p_nets = ["trim_gate", "ib1", "ib3", "ibuf", "ib1_mid", "ib3_mid", "ibuf_mid", "trim_mid"]
    trim_tracks = Tracks(d, p_nets, P_TRACKS)
    for name, low, up, bar in trim_cols:
        trim_tracks.drain({"ib1": "ib1", "ib3": "ib3", "ibuf": "ibuf", "trim": "trim_gate"}[name], up)
        trim_tracks.mid(name + "_mid", bar)
    offs_x = grid(trim_right + 1.0)
    dac_order = [("vcas", 10), ("string", 3), ("amp", 3), ("rep", 1), ("diode", 5), ("low", 1), ("diode", 5),
                 ("rep", 1), ("amp", 2), ("string", 2), ("vcas", 10)]
    dac_names = {"vcas": ("xvcas_feed", None), "string": ("xout_string", "xout_string_top"),
                 "amp": ("xout_amp", "xout_amp_top"), "rep": ("xout_rep", "xout_rep_top"),
                 "diode": ("xdac_diode", "xdac_diode_top"), "low": ("xout_low", "xout_low_top")}
    dac_cols, dac_right = pmos_mirror(d, offs_x + 6.0, lambda n: dac_names[n][0], lambda n: dac_names[n][1], dac_order)
    dac_nets = ["dac_gate", "vcas", "idac_string", "idac_amp", "idac_rep", "idac_low",
                "string_mid", "amp_mid", "rep_mid", "dac_mid_p"]
    dac_tracks = Tracks(d, dac_nets, P_TRACKS)
    dac_drains = {"string": "idac_string", "amp": "idac_amp", "rep": "idac_rep", "diode": "dac_gate", "low": "idac_low"}
    dac_mids = {"string": "string_mid", "amp": "amp_mid", "rep": "rep_mid", "diode": "dac_mid_p"}
    for name, low, up, bar in dac_cols:
        if name == "vcas":
            dac_tracks.mid("vcas", bar)
            continue
        dac_tracks.drain(dac_drains[name], up)
        if name in dac_mids:
            dac_tracks.mid(dac_mids[name], bar)
    # gate bars along each row, and both rows onto the gate track
    for cols, tr, net in ((trim_cols, trim_tracks, "trim_gate"), (dac_cols, dac_tracks, "dac_gate")):
        lows = [c[1] for c in cols]
        ups = [c[2] for c in cols if c[2] is not None]
        d.box("Metal1", lows[0].gate_bar[0], lows[0].gate_bar[1], lows[-1].gate_bar[2], lows[0].gate_bar[3])
        d.box("Metal1", ups[0].gate_bar[0], ups[0].gate_bar[1], ups[-1].gate_bar[2], ups[0].gate_bar[3])
        gx = grid(ups[0].left + 0.9)
        d.box("Metal1", gx - 0.2, tr.y[net], gx + 0.2, ups[0].gate_bar[3])
        d.via(gx, tr.y[net], "Metal1", "Metal3")
        tr.spans[net].append(gx)
        hx = grid(lows[0].left + 1.0) if net == "trim_gate" else grid(lows[-1].right - 3.0)
        d.via(hx, lows[0].gate_bar[3] + 0.45, "Metal1", "Metal4")
        d.box("Metal1", hx - 0.35, lows[0].gate_bar[1], hx + 0.35, lows[0].gate_bar[3] + 0.5)
        d.wire("Metal4", 0.6, (hx, lows[0].gate_bar[3] + 0.45), (hx, tr.y[net]))
        d.via(hx, tr.y[net], "Metal3", "Metal4")
        tr.spans[net].append(hx)

    # the power-down pull-ups: trim_off and dac_off between the mirrors, vcas_off at the right
    offs = {}
    for name, x in (("xtrim_off", offs_x), ("xdac_off", offs_x + 2.5), ("xvcas_off", grid(dac_right + 1.0))):
        row = Row(d, name, x, P_LOWER, "bottom", "even", model="pmos")
        d.box("Metal2", row.bar[0], row.bar[1], row.bar[0] + 0.5, VDD_RAIL[0] + 0.5)
        offs[name] = (row, row.out_bar(d))
    # each pull-up's drain leaves past its right end and drops on Metal4 to its net's track
    for name, tr, net in (("xtrim_off", trim_tracks, "trim_gate"), ("xdac_off", dac_tracks, "dac_gate"),
                          ("xvcas_off", dac_tracks, "vcas")):
        row, out = offs[name]
        ox = grid(row.right + 0.6)
        d.box("Metal1", out[0], out[1], ox + 0.35, out[3] + 0.2)
        d.via(ox, out[3] - 0.1, "Metal1", "Metal4")
        d.wire("Metal4", 0.6, (ox, out[3] - 0.1), (ox, tr.y[net]))
        d.via(ox, tr.y[net], "Metal3", "Metal4")
        tr.spans[net].append(ox)
    t_row, v_row, k_row = offs["xtrim_off"][0], offs["xvcas_off"][0], offs["xdac_off"][0]
    # their gates on pd_n: one bar under trim_off and dac_off, one under vcas_off, each down on Metal4
    d.box("Metal1", t_row.gate_bar[0], t_row.gate_bar[1], k_row.gate_bar[2], t_row.gate_bar[3])
    for row in (t_row, v_row):
        gx = grid(row.gates[0])
        d.box("Metal1", gx - 0.35, row.gate_bar[1] - 0.7, gx + 0.35, row.gate_bar[3])
        d.via(gx, row.gate_bar[1] - 0.4, "Metal1", "Metal4")
        d.wire("Metal4", 0.6, (gx, row.gate_bar[1] - 0.4), (gx, LINES["pd_n"]))
        d.via(gx, LINES["pd_n"], "Metal3", "Metal4")
        line_x["pd_n"].append(gx)

    # the small row's outputs and enables up on Metal4 to the PMOS tracks
    for name, tr, net in (("xclamp_ib1", trim_tracks, "ib1"), ("xclamp_ib3", trim_tracks, "ib3"),
                          ("xclamp_ibuf", trim_tracks, "ibuf"), ("xlegs_enable", trim_tracks, "trim_gate"),
                          ("xclamp_string", dac_tracks, "idac_string"), ("xclamp_amp", dac_tracks, "idac_amp")):
        row, out = small[name]
        ox = out[2] + 0.5
        oy = (out[1] + out[3]) / 2 - 0.1
        d.box("Metal1", out[0], oy - 0.31, ox + 0.35, oy + 0.31)
        d.via(ox, oy, "Metal1", "Metal4")
        d.wire("Metal4", 0.6, (ox, oy), (ox, tr.y[net]))
        d.via(ox, tr.y[net], "Metal3", "Metal4")
        tr.spans[net].append(ox)
    row = small["xdac_enable"][0]
    ex = row.bar[2] + 0.5
    d.box("Metal2", row.bar[0], row.bar[1], ex + 0.35, row.bar[3])
    d.via(ex, (row.bar[1] + row.bar[3]) / 2, "Metal2", "Metal4")
    d.wire("Metal4", 0.6, (ex, (row.bar[1] + row.bar[3]) / 2), (ex, dac_tracks.y["dac_gate"]))
    d.via(ex, dac_tracks.y["dac_gate"], "Metal3", "Metal4")
    dac_tracks.spans["dac_gate"].append(ex)
    d.via(vcas_drop_end[0], vcas_drop_end[1], "Metal1", "Metal4")
    d.wire("Metal4", 0.6, vcas_drop_end, (vcas_drop_end[0], dac_tracks.y["vcas"]))
    d.via(vcas_drop_end[0], dac_tracks.y["vcas"], "Metal3", "Metal4")
    dac_tracks.spans["vcas"].append(vcas_drop_end[0])

    # ---- VDD rail with n-taps, the well, and the pins on the top edge
    right = max(width, v_row.right + 3.0)
    d.box("Metal1", 0.0, VDD_RAIL[0], right, VDD_RAIL[1])
    d.box("Metal2", 0.0, VDD_RAIL[0], right, VDD_RAIL[1])
    x = 1.0
    while x + 1.0 < right:
        d.box("Via1", x, VDD_RAIL[0] + 0.5, x + 0.19, VDD_RAIL[0] + 0.69)
        d.box("Via1", x, VDD_RAIL[1] - 0.69, x + 0.19, VDD_RAIL[1] - 0.5)
        x += 1.0
    tap = d.pcell("ntap1", {"w": "1u", "l": "1u"})
    x = 1.0
    while x + 1.0 < right:
        d.place(tap, x, (VDD_RAIL[0] + VDD_RAIL[1]) / 2 - 0.5)
        x += 6.0
    d.box("NWell", 0.5, P_UPPER - 1.0, right - 0.5, VDD_RAIL[1] + 0.6)
    for net, tr, x in (("ib1", trim_tracks, 20.0), ("ib3", trim_tracks, 26.0), ("ibuf", trim_tracks, 32.0),
                       ("idac_string", dac_tracks, dac_cols[1][1].left + 1.0),
                       ("idac_amp", dac_tracks, dac_cols[2][1].left + 1.0),
                       ("idac_rep", dac_tracks, dac_cols[3][1].left + 0.8),
                       ("idac_low", dac_tracks, dac_cols[5][1].left + 0.8),
                       ("vcas", dac_tracks, dac_cols[0][1].left + 3.0)):
        x = grid(x)
        d.via(x, tr.y[net], "Metal3", "Metal5")
        d.wire("Metal5", 0.8, (x, tr.y[net]), (x, PIN_Y))
        tr.spans[net].append(x)
        pin_x[net] = x
    for net in ("pd",):
        x = 8.0
        d.via(x, LINES[net], "Metal3", "Metal5")
        d.wire("Metal5", 0.8, (x, LINES[net]), (x, PIN_Y))
        line_x[net].append(x)
        pin_x[net] = x
    for net, x in pin_x.items():
        d.via(x, PIN_Y, "Metal2", "Metal5")
        pins[net] = (x, PIN_Y, "Metal2")
    pins["vss"] = (1.0, (RAIL[0] + RAIL[1]) / 2, "Metal2")
    pins["vdd"] = (1.0, (VDD_RAIL[0] + VDD_RAIL[1]) / 2, "Metal2")
    for tr in (trim_tracks, dac_tracks):
        tr.draw()
    return d, pins, small, tracks, columns, line_x, pin_x, right


def finish_all():
    d, pins, small, tracks, columns, line_x, pin_x, width = main()
    tracks.draw()
    for net, xs in line_x.items():
        d.box("Metal3", min(xs) - 0.35, LINES[net] - 0.25, max(xs) + 0.35, LINES[net] + 0.25)
    finish(d, pins, {})


run(finish_all)
