* Bias generator: IREF mirror with 4-bit trim
.subckt lna_bias iref pd t3 t2 t1 t0 ib1 ib3 ibuf idac_string idac_rep idac_amp vdd vss

* power-down complement
xinv pd_n pd vdd vss sg13g2_inv_1

* reference switch
* Long channel because it has the lower threshold in this kit: the switch's gate
* overdrive is only VDD less the master gate, with its source off the substrate.
* The width is held to 10 um since its leakage into the pin sets the power-down
* current at ff_hot.
xref_switch iref pd_n master vss sg13_lv_nmos w=10u l=1u ng=2 $ 82 mV drop at ss_hot

* NMOS units of 1 uA: a 0.5/4 device under a 4/0.5 device on the same gate
* The upper device holds the lower drain at 0.14 to 0.23 V in every unit, whatever
* the leg's drain sits at (self-cascode). A plain L = 4 um mirror moved 15 %/V.
xmaster master master master_mid vss sg13_lv_nmos w=200u l=0.5u ng=50 $ 50 units for IREF
xmaster_low master_mid master vss vss sg13_lv_nmos w=25u l=4u ng=50 $ 100 um2, sets NMOS matching
xmaster_off master pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* trim legs
* 44 units rather than 42: trim 15 must still reach 8.5 mA at the ss corners
xfixed fixed_drain master fixed_mid vss sg13_lv_nmos w=176u l=0.5u ng=44 $ 88 %
xfixed_low fixed_mid master vss vss sg13_lv_nmos w=22u l=4u ng=44
xleg0 leg0_drain master leg0_mid vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 2 %
xleg0_low leg0_mid master vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xleg1 leg1_drain master leg1_mid vss sg13_lv_nmos w=8u l=0.5u ng=2 $ 4 %
xleg1_low leg1_mid master vss vss sg13_lv_nmos w=1u l=4u ng=2
xleg2 leg2_drain master leg2_mid vss sg13_lv_nmos w=16u l=0.5u ng=4 $ 8 %
xleg2_low leg2_mid master vss vss sg13_lv_nmos w=2u l=4u ng=4
xleg3 leg3_drain master leg3_mid vss sg13_lv_nmos w=32u l=0.5u ng=8 $ 16 %
xleg3_low leg3_mid master vss vss sg13_lv_nmos w=4u l=4u ng=8

* leg switches
* The fixed leg has an always-on switch as well, so that every leg drops the same.
xswitch_fixed legs_top vdd fixed_drain vss sg13_lv_nmos w=22u l=0.13u ng=6 $ 0.5 um per unit
xswitch0 legs_top t0 leg0_drain vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xswitch1 legs_top t1 leg1_drain vss sg13_lv_nmos w=1u l=0.13u ng=1
xswitch2 legs_top t2 leg2_drain vss sg13_lv_nmos w=2u l=0.13u ng=1
xswitch3 legs_top t3 leg3_drain vss sg13_lv_nmos w=4u l=0.13u ng=2

* DAC copy, 20 units
xdac_copy dac_top master dac_mid vss sg13_lv_nmos w=80u l=0.5u ng=20 $ 20 uA keeps the DAC gate near 8 ns
xdac_copy_low dac_mid master vss vss sg13_lv_nmos w=10u l=4u ng=20

* power-down enables
* The legs and the DAC copy are opened in power-down too, because their long
* devices leak tens of nA each at ff_hot with the gate at VSS.
xlegs_enable trim_gate pd_n legs_top vss sg13_lv_nmos w=8u l=0.13u ng=2 $ short L leaks least
xdac_enable dac_gate pd_n dac_top vss sg13_lv_nmos w=4u l=0.13u ng=1

* trimmed distribution, 5 uA a finger
xtrim_diode trim_gate trim_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=10 $ 0.19 V saturation at ss_cold, 80 um2
xout_ib1 ib1 trim_gate vdd vdd sg13_lv_pmos w=204u l=2u ng=51 $ 255 uA into the 6-finger M1 replica
xout_ib3 ib3 trim_gate vdd vdd sg13_lv_pmos w=84u l=2u ng=21 $ 105 uA into the 4-finger M3 replica
xout_ibuf ibuf trim_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=10

* DAC distribution, 2 uA a finger
xdac_diode dac_gate dac_gate vdd vdd sg13_lv_pmos w=80u l=2u ng=10 $ low overdrive for vctrl up to 0.9 V at 1.08 V
xout_string idac_string dac_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=5
xout_rep idac_rep dac_gate vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xout_amp idac_amp dac_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=5

* power-down pull-ups and clamps
* idac_rep is vctrl itself and is left to the DAC, which pulls it to VDD.
xtrim_off trim_gate pd_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xdac_off dac_gate pd_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xclamp_ib1 ib1 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_ib3 ib3 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_ibuf ibuf pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_string idac_string pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_amp idac_amp pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* wire loads
xwire_master master vss cparasitic c=20f
xwire_trim trim_gate vss cparasitic c=20f
xwire_dac dac_gate vss cparasitic c=20f
xwire_pd_n pd_n vss cparasitic c=10f
xwire_ib1 ib1 vss cparasitic c=80f
xwire_ib3 ib3 vss cparasitic c=80f
xwire_ibuf ibuf vss cparasitic c=80f
xwire_string idac_string vss cparasitic c=30f
xwire_rep idac_rep vss cparasitic c=30f
xwire_amp idac_amp vss cparasitic c=30f
.ends lna_bias
