# lna_dac layout

layout/lna_dac.py draws the DAC by hand placement into build/layout/lna_dac.gds and its LEF abstract (`make layout`), with the helpers of layout/draw.py. The picture is doc/lna_dac_layout.png.

![lna_dac](../lna_dac_layout.png)

## Floorplan

The block is 354 by 105 um.

The string stands as a row of columns, one segment a column: the rsil bar from its tap at the foot, the rppd trim piece above it, and a Metal2 return from the piece's top down to the next column's foot, so every tap is at the foot of its column. The bars' lengths follow the gain law's tap spacing, which gives the row its U shape. A dummy rsil bar of 40 um stands at each end with both ends on ground. The segments differ in length, so they are not interdigitated unit by unit, and their order along the row is the string's own.

The switch tree sits under the taps: level 0 at the columns' feet, and each later level in its own row under the pair that it selects between, with each bit and its complement on a Metal3 line over the row and the pair's drains bridged on Metal1 and dropped on Metal4 to the next row. A tap strip with p-taps runs between the tree and the string, tied to the ground rail at both ends. The code inverters, the power-down inverter and the code-31 decoder stand on the ground rail at the left, the bits' lines run left to the pins at the edge, and pd, pd_n, sel_low, sel_low_n and VDD run to the analog part on Metal5 lines over the rail.

The analog part is at the right. Its NMOS row holds the amplifier's bias mirror (diode, mirror, diode) and load mirror (diode, mirror, mirror, diode), each common-centroid with grounded dummies, then the stage-1 clamp, the output device, the divider's leg, the code-31 transmission gate's NMOS, the low level's switch and the 64-finger GCT replica. Its PMOS row, to the right of the NMOS row so that no vertical of one row meets the other's, holds the PMOS bias mirror (output source, tail, diode, diode, tail, output source) and the input pair in the order N, P, P, N, each with VDD-tied dummies, then the two pull-ups and the transmission gate's PMOS. Ten Metal3 tracks run between the rows. The NMOS row reaches them on Metal4 and the PMOS row on Metal5. Over the VDD rail lie the feedback divider (its two 100 um units ending together at fb), the loop test resistor, the 125 um low-level resistor, the zero, the replica's feed stub, the 0.8 pF Miller cap and vlevel's 10 pF, drawn as two 5 pF plates because one MIM may not pass 5,625 um2 (the schematic lists the two plates).

## Design failures met while drawing

The first vlevel cap was one 81.6 um square MIM, 6,660 um2, which the kit does not allow in one plate. The DAC had never been drawn, so nothing had checked it. It is now two plates of 57.7 um, 6,659 um2 together.

Several shorts that LVS reported came from vias and pads of one net touching a wire of another that ran close by: a gate's tower on a bar beside a source's strap to the rail, two stacked vias at nearly the same place on adjacent tracks, a PMOS source strap across the tower of an out bar placed at the bar's middle, and a Metal4 run of tree_out crossing a Metal4 drop of pd_n. Each was moved apart: the gates of the single devices now leave past their left ends, the drains past their right ends, out towers sit on an out strip, the two rows use different metals for their verticals, and tree_out runs on Metal5 over the bus.

The Metal5 lines to the analog part first began at the VDD tap, right of the logic cells, so the cells' pd, pd_n and code-31 outputs reached nothing. They now begin at the block's left edge.

## Checks

DRC, LVS, extraction and the LEF pass in signoff/lna_dac.toml, and its row dac_block_stability is met on the extracted block at every corner. The DAC's fault in the whole circuit (tests/faults/dac_feedback_short_unit.patch) shortens the divider's upper unit in the schematic. The layout script draws each resistor at its netlist length, so the drawn block still matches and the model's range row catches it.
