* Source-follower output buffer into 50 ohm
.subckt lna_output_buffer in out ibuf vdd vss

* follower, 3.5 mA: about 40 mS so the output sits near 25 ohm before the match
xm5 vdd gf src vss sg13_lv_nmos w=100u l=0.13u ng=50
* series gate resistor against follower peaking, 100 ohm
xrg in gf vss rppd w=2u l=0.7u b=0

* current sink, 145 fingers against the replica's 2, cascoded
* A plain L = 0.5 um copy moves about 40 %/V with its drain, and the follower's source
* swings from 0.31 V (ss_cold) to 0.67 V (ff_hot) while a diode sits near 0.5 V: -10 % to
* +9 %. The cascode holds the lower drain at 0.15 to 0.2 V, and the replica is stacked the
* same way, so the copy stays within 2.5 % of the width ratio at every corner. The
* upper device is no wider than the old sink, so the output node sees no more drain area.
xm6c src ibuf sink_mid vss sg13_lv_nmos w=290u l=0.3u ng=145
xm6 sink_mid sink_gate vss vss sg13_lv_nmos w=290u l=0.5u ng=145
* replica: rsink lifts the cascode gates above the lower gates by about 0.19 V at 50 uA
* It is sized for the 50 uA of ibuf, so its length scales with 1/ibuf if ibuf moves.
xrsink ibuf sink_gate vss rppd w=0.5u l=7u b=0
xm6rc sink_gate ibuf sink_rep_mid vss sg13_lv_nmos w=4u l=0.3u ng=2
xm6r sink_rep_mid sink_gate vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* output DC block, 5 pF
xco src out cap_cmim w=57.7u l=57.7u

* wire loads
xpf gf vss cparasitic c=10f
xps src vss cparasitic c=30f
xpo out vss cparasitic c=20f
xpb ibuf vss cparasitic c=10f
xpsg sink_gate vss cparasitic c=10f
.ends lna_output_buffer
