* Source-follower output buffer into 50 ohm
.subckt lna_output_buffer in out ibuf vdd vss

* follower, 2.2 mA: gm near 21 mS, so the output sits near 40 ohm before the match
xm5 vdd gf src vss sg13_lv_nmos w=100u l=0.13u ng=50
* series gate resistor against follower peaking, 100 ohm
xrg in gf vss rppd w=2u l=0.7u b=0

* current sink, 86 fingers against the diode's 2 (L = 0.5 um): 2.2 mA at tt, about 4 % over
* the width ratio because the follower's source sits above the diode's gate
xm6 src ibuf vss vss sg13_lv_nmos w=172u l=0.5u ng=86
xm6r ibuf ibuf vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* output DC block, 5 pF
xco src out cap_cmim w=57.7u l=57.7u
.ends lna_output_buffer
