* Source-follower output buffer into 50 ohm
.subckt lna_output_buffer in out ibuf vdd vss

* follower, 2.2 mA: gm near 21 mS, so the output sits near 40 ohm before the match
xm5 vdd gf src vss sg13_lv_nmos w=100u l=0.13u ng=50
* series gate resistor against follower peaking, 100 ohm
xrg in gf vss rppd w=2u l=0.7u b=0

* current sink, 216 fingers against the replica's 5, cascoded: 2.2 mA at tt
* A plain L = 0.5 um copy moves about 40 %/V with its drain, and the follower's source
* swings from 0.31 V (ss_cold) to 0.67 V (ff_hot) while a diode sits near 0.5 V: -10 % to
* +9 %. The cascode holds the lower drain near 0.17 V, and the replica is stacked the
* same way, so the copy stays within 2.5 % of the width ratio at every corner.
* The width is 2.5 times what the current needs, so both devices keep VDS above VDSAT with
* the follower's source near 0.38 V at 1.08 V (86 fingers left them 17 and 56 mV short at ss_hot).
xm6c src ibuf sink_mid vss sg13_lv_nmos w=432u l=0.3u ng=216
xm6 sink_mid sink_gate vss vss sg13_lv_nmos w=432u l=0.5u ng=216
* replica: rsink lifts the cascode gates above the lower gates by about 0.21 V at 50 uA
* It is sized for the 50 uA of ibuf, so its length scales with 1/ibuf if ibuf moves.
xrsink ibuf sink_gate vss rppd w=0.5u l=8u b=0
xm6rc sink_gate ibuf sink_rep_mid vss sg13_lv_nmos w=10u l=0.3u ng=5
xm6r sink_rep_mid sink_gate vss vss sg13_lv_nmos w=10u l=0.5u ng=5

* Output DC block, 10 pF as two 5 pF plates, since one MIM may not pass 5625 um2. Below
* 1 GHz a 5 pF block's reactance set abs(S22), and mu there fell to 1.03.
xco1 src out cap_cmim w=57.7u l=57.7u
xco2 src out cap_cmim w=57.7u l=57.7u
.ends lna_output_buffer
