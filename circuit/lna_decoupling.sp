* Supply decoupling of the RF core
.subckt lna_decoupling vdd vss

* undamped part, 10 pF: 7 ohm at 2.3 GHz, which holds the loads' supply under 10 ohm behind 1 nH
xcu1 vdd vss cap_cmim w=57.7u l=57.7u
xcu2 vdd vss cap_cmim w=57.7u l=57.7u

* damped part, 20 pF behind 5 ohm of rsil
* With the undamped 10 pF alone the bond wire rings near 1.6 GHz at a Q near 20. The series
* resistance sits near sqrt(L/C) of the wire against the whole 30 pF, which damps it.
xcd1 vdd decap_mid cap_cmim w=57.7u l=57.7u
xcd2 vdd decap_mid cap_cmim w=57.7u l=57.7u
xcd3 vdd decap_mid cap_cmim w=57.7u l=57.7u
xcd4 vdd decap_mid cap_cmim w=57.7u l=57.7u
xrd decap_mid vss vss rsil w=10u l=7.1u b=0 $ 5 ohm
.ends lna_decoupling
