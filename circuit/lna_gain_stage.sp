* Common-source second stage with the gain-control branch
.subckt lna_gain_stage in out vctrl ib3 pd vdd vss

* gain device, 42 fingers of 2 um: 1.45 mA and gm near 16 mS from 25 uA in the replica, about
* 40 % above the width ratio because M3's drain sits at VDD and the replica's at its gate
xm3 out g3 vss vss sg13_lv_nmos w=84u l=0.13u ng=42

* gate bias: replica of M3 (same L and finger), drawn beside it
xm3r ib3 ib3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* 2 kohm against about 6 pF at the gate keeps the node near 12 ns, well ahead of M1's
xrb ib3 g3 vss rppd w=0.5u l=3.7u b=0

* stage-2 load de-Q, 65 ohm across Ld2: sets the peak gain near 16 dB
xrq vdd out vss rppd w=4u l=1u b=0

* interstage coupling, 2 pF
xcc in g3 cap_cmim w=36.5u l=36.5u

* gain-control branch: Cf1, GCT channel, rsil, Cf2 (4 pF each, 17 ohm at 2.3 GHz)
xcf1 g3 cha cap_cmim w=51.6u l=51.6u
* GCT, 12 fingers of 2 um: Rch near 60 ohm at 0.85 V on the gate, tens of kohm below threshold
xgct cha gg chb vss sg13_lv_nmos w=24u l=0.13u ng=12
* 20 ohm series (2.85 squares of rsil) limits the branch at full turn-on, below the turnover
xrs chb chc vss rsil w=2u l=5.7u b=0
xcf2 chc out cap_cmim w=51.6u l=51.6u

* channel held at ground: 10 kohm against 4 pF keeps both nodes near 40 ns
xrh1 cha vss vss rhigh w=0.5u l=3.5u b=0
xrh2 chb vss vss rhigh w=0.5u l=3.5u b=0

* GCT gate filter from vctrl, 20 kohm and 1 pF: 20 ns
xrf vctrl gg vss rppd w=0.5u l=38u b=0
xcfg gg vss cap_cmim w=25.8u l=25.8u

* power-down: GCT gate to VDD along with vctrl
xinv pd_n pd vdd vss sg13g2_inv_1
xpu gg pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends lna_gain_stage
