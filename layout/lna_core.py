# lna_core drawn by hand placement into build/layout/lna_core.gds and .lef (make layout)
#
# Every device group sits at coordinates chosen for it in main(), and every net is a wire
# drawn there by name. Only the sizes (w, l, fingers) are read from the stage netlists, so a
# resized device is redrawn at its place; a netlist device that main() does not place, or a
# placed name that the netlist lacks, stops the script.

import os
import sys

sys.path.insert(0, os.path.join(os.environ.get("LNA_ROOT", os.getcwd()), "layout"))

from draw import (Drawing, Mim, Row, dummy, finish, grid, horizontal_resistor, inverter,  # noqa: E402
                  netlist_sizes, pmos, rail, run, stack_bar, to_rail, vertical_resistor)

# Bands, bottom to top (um). The MIMs hang from one line, their top edges at CAP_TOP, so
# every plate meets the ground rail and the devices above it within a few um.
CAP_TOP = 73.0
RAIL = (76.0, 82.0)          # ground rail, Metal1 and Metal2, p-taps along it
ROW_A = 84.5                 # lower device row: gates face the rail and the plates below
ROW_GAP = 1.3                # from row A's Activ top to row B's Activ bottom: the stack's middle bar
VDD_LINE = (99.0, 103.0)     # Metal3, the whole width
PAD_Y = (106.0, 110.0)       # TopMetal2 coil pads on the top edge
STAGES = ("lna_core", "lna_input_stage", "lna_gain_stage", "lna_output_buffer", "lna_decoupling")


def main():
    """The floorplan, left to right in signal order, in three bands.

    Bottom: the MIMs hang from CAP_TOP, so each plate's edge is a few um from the rail and the
    devices: Cvcas1, Cb, Cx (stage 1), Cc, Cf1, Cfg, Cf2 (stage 2, the GCT's filter cap in the
    gap between the branch caps), Cvcas2, Co1, Co2 (buffer), then the six decoupling plates
    at the supply entry on the right, where the VDD pin is.
    Middle: the ground rail with a p-tap every 6 um.
    Top: the devices in two rows just above the rail. M1 under M2, M3 under M4 and M6 under
    M6c are stacks whose middle node is one short Metal1 bar between the rows; each replica
    pair stands at the end of its stack, past a grounded dummy finger. The GCT sits over the
    gap between Cf1 and Cf2 beside M3, with rsil and the two rhigh at its ends. The RF nets
    are short direct wires down to the plates: g1, g3, d2 and the branch's bottom plates on
    Metal5, the top plates (cha, chc, d1, src) on TopMetal1. Above the devices run the vcas
    line (Metal4) and the VDD line (Metal3), and the coil pads sit on the top edge over their
    devices, RFIN's under Cb on the bottom edge."""
    drawing = Drawing("lna_core", netlist_sizes("lna_core", STAGES), RAIL)
    d = drawing

    # ---- caps, left to right along CAP_TOP: stage 1, stage 2 with the branch, buffer, decoupling
    c_vcas1 = Mim(d, "xin.xcvcas", 3.0, CAP_TOP)
    c_b = Mim(d, "xin.xcb", 42.5, CAP_TOP)
    c_x = Mim(d, "xin.xcx", 90.2, CAP_TOP)
    c_c = Mim(d, "xgain.xcc", 113.2, CAP_TOP)
    c_f1 = Mim(d, "xgain.xcf1", 152.7, CAP_TOP)
    c_fg = Mim(d, "xgain.xcfg", 228.7, CAP_TOP)
    c_f2 = Mim(d, "xgain.xcf2", 257.5, CAP_TOP)
    c_vcas2 = Mim(d, "xgain.xcvcas", 333.5, CAP_TOP)
    c_o1 = Mim(d, "xbuf.xco1", 373.0, CAP_TOP)
    c_o2 = Mim(d, "xbuf.xco2", 433.7, CAP_TOP)
    decaps = []
    x = 497.0
    for name in ("xcu1", "xcu2", "xcd1", "xcd2", "xcd3", "xcd4"):
        decaps.append(Mim(d, "xdecap." + name, x, CAP_TOP))
        x += decaps[-1].w + 3.0
    right_edge = grid(x + 1.0)

    # ---- stage 1: M1 under M2, the replica pair beside them with a dummy between
    row_b = ROW_A + 2.0 + ROW_GAP
    m1 = Row(d, "xin.xm1", 40.0, ROW_A, "bottom", "even")
    m1_dummy = dummy(d, grid(m1.right + 1.0), ROW_A, 2.0, 0.13, "bottom", "Metal1")
    m1r = Row(d, "xin.xm1r", grid(m1_dummy.right + 1.0), ROW_A, "bottom", "odd")
    m2 = Row(d, "xin.xm2", grid(m1.right - (d.size("xin.xm2")["ng"] * 0.51 + 0.3)), row_b, "top", "odd")
    dummy(d, m1_dummy.left, row_b, 2.0, 0.13, "top", "Metal4")
    m2r = Row(d, "xin.xm2r", m1r.left, row_b, "top", "odd")
    # drain1: M1's drains up, M2's sources down, one Metal1 bar between
    stack_bar(d, m1, m2)
    # r1mid: the replica pair's middle bar
    stack_bar(d, m1r, m2r)
    # ... M1r's sources (odd strips joined on Metal2) go down to the rail beside its gate bar
    to_rail(d, m1r.right - 0.5, m1r.bar[3], 0.8)
    # M1's gate, g1: Metal5 down to Cb's bottom plate; TopMetal1 to Cx's top plate
    g1_x = 44.0
    d.box("Metal1", g1_x - 0.35, ROW_A - 1.55, g1_x + 0.35, m1.gate_bar[3])
    d.via(g1_x, ROW_A - 1.2, "Metal1", "Metal5")
    c_b.bottom_lead(d, g1_x, ROW_A + 9.0)
    g1_top_x = 78.0
    d.box("Metal1", g1_top_x - 0.35, ROW_A - 1.55, g1_top_x + 0.35, m1.gate_bar[3])
    d.via(g1_top_x, ROW_A - 1.2, "Metal1", "TopMetal1")
    d.wire("TopMetal1", 1.64, (g1_top_x, ROW_A - 1.2), (g1_top_x, 78.6), (95.0, 78.6))
    c_x.top_lead(d, 95.0, 79.4)
    # rb1 from ib1 (at M2r's drain) to g1 (on the Metal5 lead at g1_x), lying above row B
    rb1 = horizontal_resistor(d, "xin.xrb", g1_x + 1.0, ROW_A + 8.5)
    d.box("Metal1", g1_x - 0.35, rb1[0][1], rb1[0][2], rb1[0][3])
    d.via(g1_x, (rb1[0][1] + rb1[0][3]) / 2, "Metal1", "Metal5")
    # src1: M1's sources (Metal2 over the Activ) to Cx's bottom plate and the coil pad
    src_x = 75.5
    d.via(src_x, (m1.bar[1] + m1.bar[3]) / 2, "Metal2", "Metal5")
    d.wire("Metal5", 1.0, (src_x, (m1.bar[1] + m1.bar[3]) / 2), (src_x, 76.5), (92.5, 76.5))
    c_x.bottom_lead(d, 92.5, 76.5)
    # d1: M2's drains (Metal2) to Cc's top plate on TopMetal1, the coil pad and rq1
    d1_y = (m2.bar[1] + m2.bar[3]) / 2
    d.via(m2.right - 1.0, d1_y, "Metal2", "TopMetal1")
    d.wire("TopMetal1", 1.64, (m2.right - 1.0, d1_y), (m2.right - 1.0, ROW_A + 7.3), (116.0, ROW_A + 7.3),
           (116.0, 79.0))
    c_c.top_lead(d, 116.0, 79.0)
    rq1 = vertical_resistor(d, "xin.xrq", m2.left + 6.0, ROW_A + 11.5)
    d.wire("Metal2", 0.5, (m2.left + 6.25, m2.bar[3]), (m2.left + 6.25, ROW_A + 11.2))
    d.box("Metal1", rq1[0][0], ROW_A + 10.9, rq1[0][2], rq1[0][3])
    d.via(m2.left + 6.25, ROW_A + 11.1, "Metal1", "Metal2", 1, 1)
    # M2r's drain, ib1: over the dummy column to M1r's gate bar and to rb1's right end
    ib1_x = m1r.right + 1.0
    d.box("Metal2", m2r.bar[0], m2r.bar[1], ib1_x + 0.35, m2r.bar[3])
    d.via(ib1_x, (m2r.bar[1] + m2r.bar[3]) / 2, "Metal2", "Metal3")
    d.box("Metal1", m1r.gate_bar[0], m1r.gate_bar[1], ib1_x + 0.35, m1r.gate_bar[3])
    d.via(ib1_x, m1r.gate_bar[1] - 0.2, "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (ib1_x, m1r.gate_bar[1] - 0.2), (ib1_x, rb1[1][1] + 0.15))
    d.via(ib1_x, (rb1[1][1] + rb1[1][3]) / 2, "Metal1", "Metal3")
    d.box("Metal1", rb1[1][0], rb1[1][1], ib1_x + 0.35, rb1[1][3])

    # ---- stage 2: M3 under M4, replicas on the left, the GCT beside M3 over Cfg
    m3r = Row(d, "xgain.xm3r", 171.0, ROW_A, "bottom", "odd")
    m3_dummy = dummy(d, grid(m3r.right + 1.0), ROW_A, 2.0, 0.13, "bottom", "Metal1")
    m3 = Row(d, "xgain.xm3", grid(m3_dummy.right + 1.0), ROW_A, "bottom", "even", band=1.0)
    m4r = Row(d, "xgain.xm4r", m3r.left, row_b, "top", "odd")
    dummy(d, m3_dummy.left, row_b, 2.0, 0.13, "top", "Metal4")
    m4 = Row(d, "xgain.xm4", m3.left, row_b, "top", "odd")
    stack_bar(d, m3, m4)
    stack_bar(d, m3r, m4r)
    # M3's and M3r's sources to the rail
    for x in (m3.left + 1.0, m3.left + 12.0, m3.left + 23.0, m3.left + 34.0, m3.right - 1.0):
        to_rail(d, x, m3.bar[3], 1.0)
    to_rail(d, m3r.right - 0.5, m3r.bar[3], 0.8)
    # g3: M3's gate bar down on Metal5 to Cf1's bottom plate, which is joined to Cc's
    for g3_x in (m3.left + 6.0, m3.right - 6.0):
        d.box("Metal1", g3_x - 0.35, ROW_A - 1.55, g3_x + 0.35, m3.gate_bar[3])
        d.via(g3_x, ROW_A - 1.2, "Metal1", "Metal5")
        c_f1.bottom_lead(d, g3_x, ROW_A - 1.2)
    d.box("Metal5", c_c.bottom_plate[2] - 0.1, c_c.y0 + 1.0, c_f1.bottom_plate[0] + 0.1, c_c.bottom_plate[3])
    # rb3 from ib3 to g3, standing left of M3r; its foot drops to Cf1's bottom plate
    rb3_x = m3r.left - 3.0
    rb3 = vertical_resistor(d, "xgain.xrb", rb3_x, ROW_A + 1.0)
    d.via(rb3_x + 0.25, rb3[0][1] - 0.2, "Metal1", "Metal5")
    d.box("Metal1", rb3[0][0], rb3[0][1] - 0.55, rb3[0][2], rb3[0][3])
    c_f1.bottom_lead(d, rb3_x + 0.25, rb3[0][1] - 0.2)
    # ib3: M4r's drains (Metal2), M3r's gate bar and rb3's top
    ib3_x = m3r.left - 1.0
    d.box("Metal2", ib3_x - 0.35, m4r.bar[1], m4r.bar[2], m4r.bar[3])
    d.box("Metal1", ib3_x - 0.35, m3r.gate_bar[1], m3r.gate_bar[2], m3r.gate_bar[3])
    d.via(ib3_x, m3r.gate_bar[1] - 0.1, "Metal1", "Metal3")
    d.via(ib3_x, (m4r.bar[1] + m4r.bar[3]) / 2, "Metal2", "Metal3")
    d.wire("Metal3", 0.6, (ib3_x, m3r.gate_bar[1] - 0.1), (ib3_x, rb3[1][3] + 0.8))
    d.box("Metal1", rb3[1][0], rb3[1][1], rb3[1][2], rb3[1][3] + 1.1)
    d.via(rb3_x + 0.25, rb3[1][3] + 0.8, "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (rb3_x + 0.25, rb3[1][3] + 0.8), (ib3_x, rb3[1][3] + 0.8))

    # GCT: gate (gg) faces Cfg below, drains (cha) on Metal2 to Cf1's top plate, sources (chb)
    # up to rsil and rh2; Cf2's top plate (chc) takes rsil's other end
    gct = Row(d, "xgain.xgct", 234.5, ROW_A, "bottom", "even", band=0.4)
    chb_bar = gct.out_bar(d)
    cha_x = gct.left - 1.5
    d.box("Metal2", cha_x - 0.8, gct.bar[1], gct.bar[0] + 0.5, gct.bar[3])
    d.via(cha_x, (gct.bar[1] + gct.bar[3]) / 2, "Metal2", "TopMetal1")
    d.wire("TopMetal1", 1.64, (cha_x, (gct.bar[1] + gct.bar[3]) / 2), (cha_x, 78.6), (c_f1.x1 - 2.0, 78.6))
    c_f1.top_lead(d, c_f1.x1 - 2.0, 79.4)
    gg_x = (gct.left + gct.right) / 2
    d.box("Metal1", gg_x - 0.35, ROW_A - 1.55, gg_x + 0.35, gct.gate_bar[3])
    d.via(gg_x, ROW_A - 1.2, "Metal1", "TopMetal1")
    c_fg.top_lead(d, gg_x, ROW_A - 1.2)
    rh1 = vertical_resistor(d, "xgain.xrh1", cha_x - 0.25 - 3.0, ROW_A + 1.5)
    d.box("Metal1", rh1[1][0], rh1[1][1], cha_x + 0.35, rh1[1][3])
    d.via(cha_x, (rh1[1][1] + rh1[1][3]) / 2, "Metal1", "Metal2")
    d.wire("Metal2", 0.8, (cha_x, (gct.bar[1] + gct.bar[3]) / 2), (cha_x, (rh1[1][1] + rh1[1][3]) / 2))
    d.box("Metal1", rh1[0][0], RAIL[1] - 0.1, rh1[0][2], rh1[0][3])
    rs = horizontal_resistor(d, "xgain.xrs", gct.right + 1.0, chb_bar[3] + 1.0)
    d.box("Metal1", chb_bar[2] - 0.3, chb_bar[1], rs[0][2], rs[0][3])
    d.box("Metal1", rs[0][0], chb_bar[1], chb_bar[2], rs[0][3])
    rh2 = vertical_resistor(d, "xgain.xrh2", gct.right + 1.0, chb_bar[1] - 1.95)
    d.box("Metal1", chb_bar[2] - 0.2, rh2[1][1], rh2[1][2], rh2[1][3])
    d.box("Metal1", rh2[0][0], RAIL[1] - 0.1, rh2[0][2], rh2[0][3])
    chc_x = c_f2.x0 + 2.0
    d.box("Metal1", rs[1][0], rs[1][1], chc_x + 0.35, rs[1][3])
    d.via(chc_x, (rs[1][1] + rs[1][3]) / 2, "Metal1", "TopMetal1")
    c_f2.top_lead(d, chc_x, (rs[1][1] + rs[1][3]) / 2)
    # gg: the filter resistor from vctrl lies above, the GCT's gate climbs to it on Metal3
    rf = horizontal_resistor(d, "xgain.xrf", gct.left - 30.0, ROW_A + 12.5)
    rf_y = (rf[1][1] + rf[1][3]) / 2
    d.box("Metal1", rf[1][0], rf[1][1], gg_x + 0.35, rf[1][3])
    d.via(gg_x, rf_y, "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (gg_x, ROW_A - 1.2), (gg_x, rf_y))
    pins = {"vctrl": (rf[0][0] + 0.25, rf_y, "Metal1")}

    # d2: M4's drains (Metal2) on Metal5 over the branch, down onto Cf2's bottom plate and on
    # to rg at the follower; its coil pad rises from M4 and rq2 stands above M4
    d2_y = ROW_A + 9.5
    d2_x = m4.right - 1.0
    d2_drop = c_f2.x0 + 14.0
    d.via(d2_x, (m4.bar[1] + m4.bar[3]) / 2, "Metal2", "Metal5")
    m5_left = 292.0
    rg_x = m5_left - 3.0
    d.wire("Metal5", 1.0, (d2_x, (m4.bar[1] + m4.bar[3]) / 2), (d2_x, d2_y), (rg_x + 0.25, d2_y))
    d.box("Metal5", d2_drop - 0.5, c_f2.bottom_plate[3] - 0.3, d2_drop + 0.5, d2_y)
    pads = {"src1": 50.0, "d1": m2.left + 2.0, "d2": m4.left + 6.0}
    rq2 = vertical_resistor(d, "xgain.xrq", m4.left + 10.0, ROW_A + 11.5)
    d.wire("Metal2", 0.5, (m4.left + 10.5 + 0.5, m4.bar[3]), (m4.left + 11.0, ROW_A + 11.2))
    d.box("Metal1", rq2[0][0], ROW_A + 10.9, rq2[0][2], rq2[0][3])
    d.box("Metal1", rq2[0][0], ROW_A + 10.9, m4.left + 11.35, ROW_A + 11.5)
    d.via(m4.left + 11.0, ROW_A + 11.1, "Metal1", "Metal2", 1, 1)

    # ---- buffer: M5, rg at its gate, then the sink stack (M6 under M6c) with its replicas
    m5 = Row(d, "xbuf.xm5", m5_left, ROW_A, "bottom", "even")
    m5_vdd = m5.out_bar(d)
    rg = vertical_resistor(d, "xbuf.xrg", rg_x, ROW_A - 0.5)
    d.via(rg_x + 0.25, rg[1][3] + 0.2, "Metal1", "Metal5")
    d.box("Metal1", rg[1][0], rg[1][1], rg[1][2], rg[1][3] + 0.5)
    d.box("Metal5", rg_x - 0.25, rg[1][3] + 0.2, rg_x + 0.75, d2_y)
    d.box("Metal1", rg[0][0], m5.gate_bar[1], m5.gate_bar[0] + 0.3, m5.gate_bar[3])
    d.box("Metal1", rg[0][0], rg[0][1], rg[0][2], m5.gate_bar[3])
    sink_x = 322.0
    m6r = Row(d, "xbuf.xm6r", sink_x, ROW_A, "bottom", "even")
    m6_dummy = dummy(d, grid(m6r.right + 1.0), ROW_A, 2.0, 0.5, "bottom", "Metal1")
    m6 = Row(d, "xbuf.xm6", grid(m6_dummy.right + 1.0), ROW_A, "bottom", "even", parts=2)
    m6rc = Row(d, "xbuf.xm6rc", sink_x, row_b, "top", "odd")
    dummy(d, m6_dummy.left, row_b, 2.0, 0.3, "top", "Metal4")
    m6c = Row(d, "xbuf.xm6c", m6.left, row_b, "top", "odd", parts=2)
    stack_bar(d, m6, m6c)
    stack_bar(d, m6r, m6rc)
    for x in [m6.left + 1.0 + 12.0 * k for k in range(17)]:
        if x < m6.right - 0.5:
            to_rail(d, x, m6.bar[3], 1.0)
    to_rail(d, m6r.left + 0.5, m6r.bar[3], 0.8)
    # src: M5's sources and M6c's drains meet the output caps' top plates on a TopMetal1 bus
    src_bus = 80.0
    d.via(m5.left + 3.0, (m5.bar[1] + m5.bar[3]) / 2, "Metal2", "TopMetal1")
    d.wire("TopMetal1", 1.64, (m5.left + 3.0, (m5.bar[1] + m5.bar[3]) / 2), (m5.left + 3.0, src_bus),
           (c_o2.x1 - 10.0, src_bus))
    for x in (m6c.left + 10.0, m6c.left + 60.0, m6c.right - 10.0):
        d.via(x, (m6c.bar[1] + m6c.bar[3]) / 2, "Metal2", "TopMetal1")
        d.wire("TopMetal1", 1.64, (x, (m6c.bar[1] + m6c.bar[3]) / 2), (x, src_bus))
    c_o1.top_lead(d, c_o1.x0 + 20.0, src_bus)
    c_o2.top_lead(d, c_o2.x1 - 10.0, src_bus)
    # sink_gate: M6rc's drains, M6r's and M6's gate bars and rsink's left end, on Metal3
    sg_y = ROW_A - 1.2
    sg_x = sink_x - 1.2
    d.box("Metal2", sg_x - 0.35, m6rc.bar[1], m6rc.bar[0] + 0.3, m6rc.bar[3])
    d.via(sg_x, (m6rc.bar[1] + m6rc.bar[3]) / 2, "Metal2", "Metal3")
    for x in ((m6r.left + m6r.right) / 2, m6.left + 3.0, m6.right - 3.0):
        d.box("Metal1", x - 0.35, sg_y - 0.31, x + 0.35, m6.gate_bar[3])
        d.via(x, sg_y, "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (sg_x, ROW_A + 8.9), (sg_x, sg_y), (m6.right - 3.0, sg_y))
    rsink = horizontal_resistor(d, "xbuf.xrsink", sg_x + 0.5, ROW_A + 8.5)
    d.box("Metal1", sg_x - 0.35, rsink[0][1], rsink[0][2], rsink[0][3])
    d.via(sg_x, (rsink[0][1] + rsink[0][3]) / 2, "Metal1", "Metal3")
    # ibuf: M6rc's and M6c's gate bars, joined over the dummy on Metal2, and rsink's right end
    ib_y = m6c.gate_bar[3] + 1.35
    for x in (m6rc.left + 0.6, m6c.left + 1.0, rsink[1][0] + 0.2):
        if x == rsink[1][0] + 0.2:
            d.box("Metal1", x - 0.2, ib_y - 0.2, rsink[1][2], rsink[1][3])
        else:
            d.box("Metal1", x - 0.2, m6c.gate_bar[1], x + 0.2, ib_y + 0.2)
        d.via(x, ib_y, "Metal1", "Metal2", 1, 1)
    d.wire("Metal2", 0.4, (m6rc.left + 0.6, ib_y), (max(m6c.left + 1.0, rsink[1][0] + 0.2), ib_y))
    pins["ibuf"] = (m6c.left + 1.0, ib_y, "Metal2")
    # M5's drains to the VDD line
    d.via(m5.left + 12.0, m5_vdd[3] + 0.1, "Metal1", "Metal3")
    d.wire("Metal3", 1.0, (m5.left + 12.0, m5_vdd[3] + 0.1), (m5.left + 12.0, VDD_LINE[0] + 0.5))

    # ---- the power-down pull-up and its inverter, right of the branch
    inv_x = 254.0
    inv_a, inv_y, inv_vdd = inverter(d, "xgain.xinv", inv_x)
    d.box("Metal1", inv_x - 1.35, inv_a[1] - 0.165, inv_x + 0.625, inv_a[1] + 0.165)
    d.via(inv_x - 1.0, inv_a[1], "Metal1", "Metal2", 1, 1)
    pins["pd"] = (inv_x - 1.0, inv_a[1], "Metal2")
    d.box("Metal1", inv_x + 0.855, RAIL[1] + 1.52, inv_x + 2.75, RAIL[1] + 1.85)
    d.via(inv_x + 2.4, RAIL[1] + 1.685, "Metal1", "Metal3")
    d.box("Metal1", inv_x + 0.57, RAIL[1] + 3.78, inv_x + 0.87, RAIL[1] + 5.3)
    d.via(inv_x + 0.72, RAIL[1] + 5.3, "Metal1", "Metal3")
    d.wire("Metal3", 1.0, (inv_x + 0.72, RAIL[1] + 5.3), (inv_x + 0.72, VDD_LINE[0] + 0.5))
    pu, pu_tap = pmos(d, "xgain.xpu", inv_x + 1.0, ROW_A + 8.5, "bottom")
    d.box("Metal1", inv_x + 2.4 - 0.35, pu.gate_bar[1] - 0.5, pu.gate_bar[2], pu.gate_bar[3])
    d.via(inv_x + 2.4, pu.gate_bar[1] - 0.2, "Metal1", "Metal3")
    d.wire("Metal3", 0.6, (inv_x + 2.4, RAIL[1] + 1.685), (inv_x + 2.4, pu.gate_bar[1] - 0.2))
    pu_out = pu.out_bar(d)
    d.box("Metal1", gg_x - 0.35, pu_out[1], pu_out[2], pu_out[3] + 0.3)
    d.via(gg_x, pu_out[3] + 0.1, "Metal1", "Metal3")
    d.via(pu_tap[0], pu_tap[1], "Metal1", "Metal3")
    d.wire("Metal3", 0.8, pu_tap, (pu_tap[0], VDD_LINE[0] + 0.5))
    d.box("Metal2", pu_tap[0] - 0.3, pu.bar[1], pu.bar[2], pu.bar[3])

    # ---- vcas: one Metal4 line over both stacks, down to each cascode's gate bar and cap
    vcas_y = ROW_A + 7.5
    vcas_taps = [m2.left + 10.0, (m2r.left + m2r.right) / 2, m4.left + 15.0, (m4r.left + m4r.right) / 2]
    for x, row in zip(vcas_taps, (m2, m2r, m4, m4r)):
        d.box("Metal1", x - 0.2, row.gate_bar[1], x + 0.2, vcas_y)
        d.via(x, vcas_y, "Metal1", "Metal4")
    vcas_left, vcas_right = c_vcas1.x0 + 18.0, c_vcas2.x0 + 18.0
    d.wire("Metal4", 0.6, (vcas_left, vcas_y), (vcas_right, vcas_y))
    for x in (vcas_left, vcas_right):
        d.wire("Metal4", 0.6, (x, vcas_y), (x, 75.4))
        d.via(x, 75.4, "Metal4", "TopMetal1")
    c_vcas1.top_lead(d, vcas_left, 75.4)
    c_vcas2.top_lead(d, vcas_right, 75.4)
    d.via(c_c.x0 + 5.0, vcas_y, "Metal2", "Metal4")
    pins["vcas"] = (c_c.x0 + 5.0, vcas_y, "Metal2")
    pins["ib1"] = (ib1_x, (rb1[1][1] + rb1[1][3]) / 2, "Metal3")
    pins["ib3"] = (ib3_x, rb3[1][3] + 0.8, "Metal3")

    # ---- supply: the Metal3 VDD line, rq1 and rq2 on it, the decoupling at its right end
    d.box("Metal3", 0.0, VDD_LINE[0], right_edge, VDD_LINE[1])
    for pad in (rq1[1], rq2[1]):
        x = (pad[0] + pad[2]) / 2
        d.box("Metal1", pad[0], pad[1], pad[2], pad[3] + 0.6)
        d.via(x, pad[3] + 0.3, "Metal1", "Metal3")
        d.wire("Metal3", 0.7, (x, pad[3] + 0.3), (x, VDD_LINE[0] + 0.5))
    for cap in decaps:
        x = (cap.x0 + cap.x1) / 2
        cap.top_lead(d, x, VDD_LINE[1] - 0.5, 4.0)
        for dx in (-1.0, 1.0):
            d.via(x + dx, (VDD_LINE[0] + VDD_LINE[1]) / 2, "Metal3", "TopMetal1")
    for cap in decaps[:2]:
        for x in (cap.x0 + 10.0, cap.x1 - 10.0):
            cap.bottom_lead(d, x, (RAIL[0] + RAIL[1]) / 2, 2.0)
            d.via(x, (RAIL[0] + RAIL[1]) / 2, "Metal2", "Metal5")
    for left, right in zip(decaps[2:], decaps[3:]):
        d.box("Metal5", left.bottom_plate[2] - 0.1, left.y0 + 5.0, right.bottom_plate[0] + 0.1, left.y1 - 5.0)
    rd_x = decaps[3].x0 + 20.0
    rd = vertical_resistor(d, "xdecap.xrd", rd_x, ROW_A)
    d.box("Metal1", rd[0][0], RAIL[1] - 0.1, rd[0][2], rd[0][3])
    d.box("Metal1", rd[1][0], rd[1][1], rd[1][2], rd[1][3] + 1.0)
    for dx in (2.0, 5.0, 8.0):
        d.via(rd_x + dx, rd[1][3] + 0.6, "Metal1", "Metal5", 4, 2)
    d.box("Metal5", rd_x + 0.5, rd[1][3] + 1.0, rd_x + 9.5, rd[1][3] + 0.2)
    d.box("Metal5", rd_x + 11.0, decaps[3].bottom_plate[3] - 0.3, rd_x + 14.0, rd[1][3] + 1.0)
    d.box("Metal5", rd_x + 0.5, rd[1][3] + 0.2, rd_x + 14.0, rd[1][3] + 1.0)
    pins["vdd"] = (right_edge - 2.0, (VDD_LINE[0] + VDD_LINE[1]) / 2, "Metal3")

    # ---- coil pads on the top edge (gate's on the bottom edge under Cb), and rfout
    pad_boxes = {}
    for net, x in pads.items():
        row = {"src1": m1, "d1": m2, "d2": m4}[net]
        y = (row.bar[1] + row.bar[3]) / 2
        d.via(x, y, "Metal2", "TopMetal2")
        d.box("TopMetal2", x - 1.0, y, x + 1.0, PAD_Y[0])
        pad_boxes[net] = (x - 2.0, PAD_Y[0], x + 2.0, PAD_Y[1])
        d.box("TopMetal2", *pad_boxes[net])
        pins[net] = (x, y, "Metal2")
    gate_x = c_b.x0 + 10.0
    d.box("TopMetal1", gate_x - 1.0, -2.0, gate_x + 1.0, c_b.top_plate[1] + 2.0)
    d.via(gate_x, -2.0, "Metal2", "TopMetal2")
    pad_boxes["gate"] = (gate_x - 2.0, -6.0, gate_x + 2.0, -2.0)
    d.box("TopMetal2", *pad_boxes["gate"])
    pins["gate"] = (gate_x, -2.0, "Metal2")
    out_x = c_o1.x1 + 1.5
    d.box("Metal5", c_o1.bottom_plate[2] - 0.1, c_o1.y0 + 2.0, c_o2.bottom_plate[0] + 0.1, c_o1.y1 - 2.0)
    d.box("Metal5", out_x - 0.5, -2.0, out_x + 0.5, c_o1.y0 + 2.0)
    d.via(out_x, -2.0, "Metal2", "Metal5")
    pins["rfout"] = (out_x, -2.0, "Metal2")
    # the bottom plates on ground: the cascode caps and the GCT gate's filter cap
    for cap in (c_vcas1, c_vcas2, c_fg):
        for x in (cap.x0 + 4.0, cap.x1 - 4.0):
            cap.bottom_lead(d, x, (RAIL[0] + RAIL[1]) / 2, 2.0)
            d.via(x, (RAIL[0] + RAIL[1]) / 2, "Metal2", "Metal5")
    # the bias, control and power-down pins climb on Metal2 to the top edge, over the VDD line
    for net in ("vctrl", "ib1", "ib3", "ibuf", "vcas", "pd"):
        x, y, layer = pins[net]
        if layer == "Metal1":
            d.via(x, y, "Metal1", "Metal2", 1, 1)
        elif layer != "Metal2":
            d.via(x, y, "Metal2", layer)
        d.box("Metal2", x - 0.25, y, x + 0.25, PAD_Y[1])
        pins[net] = (x, PAD_Y[1] - 0.3, "Metal2")
    pins["vss"] = (1.0, (RAIL[0] + RAIL[1]) / 2, "Metal2")

    rail(d, right_edge)
    extra = {net: [("TopMetal2", pad)] for net, pad in pad_boxes.items()}
    extra["vss"] = [("Metal2", (0.0, RAIL[0], right_edge, RAIL[1]))]
    extra["vdd"] = [("Metal3", (0.0, VDD_LINE[0], right_edge, VDD_LINE[1]))]
    finish(d, pins, extra)


run(main)


