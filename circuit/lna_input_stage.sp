* Cascode input stage with inductive degeneration
.subckt lna_input_stage gate src out ib1 vcas vdd vss

* gain device, 77 fingers of 2 um: about 3.1 mA at gm/Id near 10, 12.8 times the 6-finger replica and its 255 uA
xm1 drain1 g1 src vss sg13_lv_nmos w=154u l=0.13u ng=77
* cascode, half the width of M1: its source node stays low-capacitance
xm2 out vcas drain1 vss sg13_lv_nmos w=78u l=0.13u ng=39
* cascode gate held at RF beside the device, 2 pF (35 ohm at 2.3 GHz)
xcvcas vcas vss cap_cmim w=36.5u l=36.5u

* gate bias: replica of M1 and its cascode (same L and finger), drawn beside them
* Both cascodes sit on vcas, so the replica's drain follows M1's at every supply and corner.
* Six fingers (255 uA) rather than one cut the replica's mismatch, which sets most of the
* supply spread before trim.
xm1r r1mid ib1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
* four fingers, a lower density than M2: its VGS drops about 30 mV, which lifts r1mid to
* M1's drain and keeps the replica saturated at ff_hot and ss_hot
xm2r ib1 vcas r1mid vss sg13_lv_nmos w=8u l=0.13u ng=4
* 22 kohm puts the gate node near 80 ns: M1 then wakes after M3, so the GCT never passes
* stage 1 straight to the output above the code-0 gain, and it still settles well inside 1 us
xrb ib1 g1 vss rppd w=0.5u l=42u b=0

* stage-1 load de-Q, 270 ohm across Ld1: 2.6 dB less gain to node A than 600 ohm, for stage 2's swing
xrq vdd out vss rppd w=2u l=2.08u b=0

* DC block: 3 pF is 23 ohm at 2.3 GHz, small beside the 50 ohm match
xcb gate g1 cap_cmim w=44.7u l=44.7u
* 600 fF across gate-source: Lg comes down to 7 nH and the input Q to about 1.2, so S11 holds over the band
xcx g1 src cap_cmim w=20u l=20u
.ends lna_input_stage
