# lna_core layout

The drawn core is built by layout/lna_core.py from the three stage netlists, so a resized stage is redrawn with `make layout` (a few seconds) and nothing in the script names a device. Every device is one of the kit's PCells (sg13_lv_nmos and sg13_lv_pmos as nmos and pmos, rppd, rsil, rhigh, cap_cmim as cmim, ptap1, ntap1, via_stack), and the power-down inverter is the kit's sg13g2_inv_1 placed as an instance. The picture is doc/lna_core_layout.png, made by layout/lna_core_png.py (`make layout-png`).

![lna_core](../lna_core_layout.png)

## Placement

The devices sit in one row on a 6 um ground rail of Metal1 and Metal2, with a p-tap every 6 um along it, so every N+ area is within a few um of a tie (LU.b asks 20 um). Stage 1 is on the left and the buffer on the right. Within a stage the order comes from a walk along the signal from the stage's input: a transistor is entered at any pin but left only through its drain or source, and the walk stops at the stage's other ports. For stage 2 this gives the coupling cap, M3, its gate resistor, Cf1, the GCT with one rhigh, the rsil with the other rhigh, Cf2, and then the load resistor and the gate-control parts. A transistor named after another with an r (xm1r after xm1) is its replica, and it is drawn at the end of that device's finger row, in the same orientation, after a one-finger dummy of the same finger width and length with every terminal on ground. The replica shares the rail's ties with its device.

Each transistor's gates are joined by a poly bar above the Activ, its drains by Metal2 over the fingers, and its sources by a Metal1 bar below or straight into the rail. The PMOS has an n-tap in its own well. A MIM's top plate leaves on TopMetal1 and its bottom plate on Metal5.

## Wiring

Every pin that is not on ground goes up on a vertical strap (Metal3, or the MIM's own plate layer) to a channel of horizontal Metal2 tracks, one net a track, packed by the left-edge rule. VDD is a 4 um line parallel to the rail above the channel. All tracks keep 0.6 um apart, the kit's wide-metal spacing. The coil pins (gate, src1, d1, d2) are brought up to 4 um TopMetal2 pads on the top edge. The ports carry Metal2 labels with the schematic's names, gate at the left edge and rfout at the right.

## Results

| figure | value | run |
|---|---|---|
| size | 1537.3 by 102.2 um, 157,181 um2 of cell area | `make layout` |
| drc, lvs | clean | `signoff run signoff/lna_core.toml` in the clean-clone CI run of commit ca4e19c |
| extracted wiring | 1,870 fF, capacitance only | same run |
| core_s21 | 14.68 (tt), 13.96 (ss_hot), 16.89 (ss_cold), 12.32 (ff_hot), 15.15 (ff_cold) dB, limit 11 dB | same run |

The figures are for the second release's core: the cascodes on vcas with a 2 pF MIM beside each,
the 216-finger buffer sink and the supply decoupling (six 5 pF plates and the 5 ohm rsil), which
the script places after the buffer as a fourth group. The first release's strip was 865.9 um long
and gave 14.38 dB or more of core_s21 (clean-clone CI run of commit 3e098fb). A first drawing of
the earlier sizes gave 17.10 dB of core_s21 at tt against 14.79 dB on its schematic, where the
whole circuit lost 2.5 dB of S21 to extraction (see the note on the extracted core's gain).

The layout fault (tests/faults/vdd_line_on_signal_track.patch) draws the VDD line over the top signal track, and LVS reports the short.

## Not drawn

The script refuses, rather than draws wrongly, an NMOS whose body is not ground, a PMOS with a replica, a bent resistor, a MIM with its top plate on ground and any element other than the kit's devices and sg13g2_inv_1. The core is long and low because it is one row, and the RF net d2 runs across both Cf plates on its track.
