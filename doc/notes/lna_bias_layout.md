# lna_bias layout

layout/lna_bias.py draws the bias generator by hand placement into build/layout/lna_bias.gds and its LEF abstract (`make layout`), with the helpers of layout/draw.py. The picture is doc/lna_bias_layout.png.

![lna_bias](../lna_bias_layout.png)

## Floorplan

The block is 332 by 83 um. Each mirror is a row of self-cascode units, the long matching device of each unit in one row and the wide device above it on the same gate, with the unit's middle node as one Metal1 bar between the rows, as in the core's stacks.

The NMOS mirror on the ground rail holds the master, the fixed leg, the DAC copy and the four trim legs, split into pieces placed symmetrically about the row's centre: fixed, DAC copy, master, leg 3, leg 2, leg 1, leg 0, leg 1, leg 2, leg 3, master, DAC copy, fixed, with a grounded dummy unit at each end. The trim legs sit beside the master's two halves, and every device's centroid is the row's centre (leg 0, one unit, is the centre). Each device's pieces are joined on Metal3 tracks chosen for it above the row, the drains through Metal2 risers and the middle nodes through Metal4 risers.

Above a second ground rail stand the leg switches, the enables, the reference switch, the power-down clamps and the vcas diode and its leg, each over the mirror piece or the track that it serves, with the pd, pd_n and legs_top lines over them. The PMOS mirrors hang under the VDD rail at the top, in one well with an n-tap every 6 um: the trim distribution (ib1, ib3, ibuf and the trim diode) and the DAC distribution (the vcas feed, the string, amplifier, replica and code-31 feeds and the DAC diode), each in the same mirrored order with a VDD-tied dummy at each end. The outputs and inputs leave on Metal5 to pins on the top edge. Where a device has an odd number of units, its two halves differ by one unit (ib1 26 and 25, ib3 11 and 10, the DAC's string and amplifier feeds 3 and 2), so those centroids sit half a unit off the row's centre.

## Design failures met while drawing

A pull-up's drain was first joined to its mirror's gate bar by a Metal1 run across the mirror's end dummy, whose gate is on VDD, and LVS reported vcas and VDD shorted. The pull-ups now drop on Metal4 to their nets' tracks. The vcas pull-up's gate and drain verticals also ran 0.44 um apart and touched, so the drain now leaves past the device's right end.

The inverter's output first climbed straight over the cell's VDD rail and shorted pd_n to VDD. It now leaves the cell sideways at mid height.

The second ground rail, under the switches and clamps, reached the main rail only through the substrate until it was joined to it with metal at both ends of the mirror. Before that, LVS reported a device reaching its net only through the substrate.

## Checks

DRC, LVS, extraction and the LEF pass in signoff/lna_bias.toml, and its row bias_block_settling is met on the extracted block at every corner (the largest error 1.2e-8 % at ff_cold, clean-clone CI run of commit 6bff540). The layout fault (tests/faults/bias_leg_unit_on_wrong_leg.patch) gives leg 1's right-hand unit to leg 2's tracks, so leg 1 has one finger and leg 2 five, and LVS reports the sizes. The fault on the power-down polarity (tests/faults/bias_pd_polarity.patch) patches the schematic and the layout alike, so the block still matches and the power-down row catches it in the whole circuit.
