# lna_core layout

The drawn core is built by layout/lna_core.py, a hand placement: every device group sits at coordinates chosen for it in the script, and every net is a wire drawn there by name. Only the sizes (width, length, fingers) come from the stage netlists, so a resized device is redrawn at its place, and a netlist device that the script does not place stops it. The drawing helpers that the three drawn blocks share (the kit's PCells placed at given coordinates, transistor rows with their gate bars and straps, via stacks, the GDS and LEF written at the end) are in layout/draw.py. The picture is doc/lna_core_layout.png, drawn by layout/picture.py from the GDS (`make layout-png`).

![lna_core](../lna_core_layout.png)

## Floorplan

The core is 862 by 116 um in three bands, with the signal running left to right.

The MIMs hang from one line along the bottom band, so each plate's upper edge is a few um from the devices: Cvcas1, Cb and Cx of stage 1, then Cc, Cf1, Cfg and Cf2 of stage 2 (the GCT gate's filter cap sits in the gap between the two branch caps), Cvcas2, Co1 and Co2 of the buffer, and the six decoupling plates at the right end, where the VDD pin is. The ground rail, Metal1 and Metal2 with a p-tap every 6 um, runs above them. The devices stand in two rows above the rail: M1 under M2, M3 under M4 and the buffer's sink (M6 under M6c) are stacks whose middle node is one short Metal1 bar between the rows, each with its replica pair at the end of its stack past a grounded dummy finger. The GCT stands beside M3 over the gap between Cf1 and Cf2, with rsil and the two rhigh at its ends, and the follower M5 with its gate resistor beside it. Above the rows run the vcas line (Metal4) and the VDD line (Metal3), and the coil pads (TopMetal2) sit on the top edge over their devices. RFIN's pad is under Cb on the bottom edge, and RFOUT's label under the output caps.

The RF nets are short direct wires down to the plates: M1's gate, M3's gate, stage 2's output and the bottom plates on Metal5, the top plates (cha, chc, node A, the follower's source) on TopMetal1. Cf1's top plate is on cha and its bottom plate on M3's gate (the schematic lists the top plate first).

## Extraction against the schematic

In the run of the first drawing at tt (core_sparam, the core alone between its coils), removing the extracted wiring capacitance net by net gave these shares of the loss of S21 against the schematic (ngspice on copies of signoff's deck, one net's capacitors removed per copy):

| net | capacitance to all, fF | S21 regained, dB |
|---|---|---|
| M3's gate (g3) | 97 (81 to ground) | 0.87 |
| cha | 32 | 0.42 |
| M1's gate (g1) | 52 | 0.27 (and 1.26 dB of S11) |
| chb | 10 | 0.26 |
| node A (d1) | 35 | 0.24 |
| under M3's cascode (drain3) | 48 | 0.14 |
| all wiring | 1,230 | 1.47 |

With all the wiring removed the extracted core reads 0.2 dB under its schematic, the difference between the finger-by-finger devices and one multi-finger instance. Of M3's gate's 81 fF to ground about 70 fF are the bottom plates of Cf1 (5,330 um2) and Cc (1,330 um2), Metal5 at 7.1 aF/um2 plus its edges, which any drawing of 8 pF and 2 pF MIMs carries. On cha the GCT's own strips, interleaved drain and source, hold about 5 fF of its coupling to chb.

Three attempts to bring the loss under 1 dB are recorded. The figures are S21 of core_sparam at tt on the extracted core (`signoff sim signoff/lna_core.toml core_sparam --corner tt` on each version, and 17.41 dB with `--schematic`):

1. The hand placement above, against the netlist-driven strip: 15.73 dB (the strip gave 14.68 dB).
2. The GCT's drain bar on Metal2 cut to a 0.4 um band at the gate end, so that it no longer covers the source strips: 15.78 dB.
3. M3's source bar cut to a 1 um band for the same reason under the cascode's node: 15.79 dB.

The whole circuit's loss is in the README's extraction table. It stays above 1 dB (1.4 to 1.8 dB), and signoff/pending says so with the best figure. The NF loss is under 0.5 dB at every corner.

## Checks

DRC (the kit's whole KLayout deck), LVS, extraction and the LEF abstract pass in signoff/lna_core.toml. The LEF (build/layout/lna_core.lef, written by the script with the GDS) gives the block's size, each pin on its own net's metal (the Metal2 label squares, the coil pads on TopMetal2, the ground rail, the VDD line) and every other metal shape as OBS. The layout fault (tests/faults/replica_bar_on_cascode.patch) draws M3's replica's middle bar out to M4's strips, which joins the replica's middle node to the node under M3's cascode, and LVS reports it.

## Not drawn

The script draws no bent resistor and no NMOS off the ground body, and the core's grounds are one net: VSSIN, the degeneration coil's own return, is split outside the drawn core, in semper_gain.
