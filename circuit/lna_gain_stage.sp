* Common-source second stage with the gain-control branch
.subckt lna_gain_stage in out vctrl ib3 vcas pd vdd vss

* gain device, 88 fingers of 2 um: 2.5 mA and gm near 29 mS at tt, which holds the GCT branch
* admittance at code 0 to 0.5 to 0.76 of gm3 over the corners, so the gain has no null in the codes
xm3 drain3 g3 vss vss sg13_lv_nmos w=176u l=0.13u ng=88
* cascode, half the width of M3: takes the drain swing and holds M3's drain near its replica's
xm4 out vcas drain3 vss sg13_lv_nmos w=88u l=0.13u ng=44
* cascode gate held at RF beside the device, 2 pF
xcvcas vcas vss cap_cmim w=36.5u l=36.5u

* gate bias: stacked replica of M3 and its cascode (same L and finger), drawn beside them
* Four fingers with 105 uA rather than one keep the replica's mismatch near M1's.
xm3r r3mid ib3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4r ib3 vcas r3mid vss sg13_lv_nmos w=4u l=0.13u ng=2
* 2 kohm at the gate keeps the node fast, well ahead of M1's
xrb ib3 g3 vss rppd w=0.5u l=3.7u b=0

* stage-2 load de-Q, 80 ohm across Ld2: gate to output near 6 dB at code 31
xrq vdd out vss rppd w=4u l=1.23u b=0

* interstage coupling, 2 pF
xcc in g3 cap_cmim w=36.5u l=36.5u

* gain-control branch: Cf1, GCT channel, rsil, Cf2
* 8 pF each (9 ohm at 2.3 GHz): the channel rather than the caps sets the branch near code 0,
* so the code-0 end keeps its steps and the branch follows the cap corner less
* Each MIM's top plate (its first node) is on the branch node, cha and chc, and the bottom
* plate with its 40 fF to substrate on g3 and the stage-2 output: the removal study in the
* note on the lna_core layout found a fF on cha costlier than one on g3.
xcf1 cha g3 cap_cmim w=73u l=73u
* GCT, 24 fingers of 2 um: Rch near 40 ohm at code 0, tens of kohm below threshold
xgct cha gg chb vss sg13_lv_nmos w=48u l=0.13u ng=24
* 10 ohm series (1.43 squares of rsil) limits the branch at full turn-on
xrs chb chc vss rsil w=2u l=2.86u b=0
xcf2 chc out cap_cmim w=73u l=73u

* channel held at ground: 5 kohm against 8 pF keeps both nodes near 40 ns
xrh1 cha vss vss rhigh w=0.5u l=1.84u b=0
xrh2 chb vss vss rhigh w=0.5u l=1.84u b=0

* GCT gate filter from vctrl, 20 kohm and 1 pF: 20 ns
xrf vctrl gg vss rppd w=0.5u l=38u b=0
xcfg gg vss cap_cmim w=25.8u l=25.8u

* power-down: GCT gate to VDD along with vctrl
xinv pd_n pd vdd vss sg13g2_inv_1
xpu gg pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_gain_stage
