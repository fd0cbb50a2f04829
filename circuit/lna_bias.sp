* Bias generator: IREF mirror with 4-bit trim
.subckt lna_bias iref pd t3 t2 t1 t0 ib1 ib3 ibuf idac_string idac_rep idac_amp idac_low vcas vdd vss

* power-down complement
xinv pd_n pd vdd vss sg13g2_inv_1

* reference switch
* The pin sits at the master gate plus this drop, and the chip's reference needs that
* pin low at 1.08 V. Long channel because it has the lower threshold in this kit. Its
* leakage into the pin is most of the block's power-down current at ff_hot.
xref_switch iref pd_n master vss sg13_lv_nmos w=20u l=1u ng=4 $ 11 to 22 mV drop

* NMOS units of 1 uA: a 1/2 device under a 12/0.75 device on the same gate
* The wide upper device holds the lower drain at 0.12 to 0.17 V (self-cascode), so a leg
* moves about 2.5 to 3 %/V with its drain, against 60 %/V for a plain 4/2 device. Wide devices
* have the lower threshold here, which keeps the master gate at 0.26 to 0.41 V and leaves
* the chip's reference its compliance at 1.08 V.
xmaster master master master_mid vss sg13_lv_nmos w=600u l=0.75u ng=50 $ 50 units for IREF
xmaster_low master_mid master vss vss sg13_lv_nmos w=50u l=2u ng=50 $ 100 um2, sets NMOS matching
xmaster_off master pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* trim legs, trim 8 is nominal
xfixed fixed_drain master fixed_mid vss sg13_lv_nmos w=504u l=0.75u ng=42 $ 84 %
xfixed_low fixed_mid master vss vss sg13_lv_nmos w=42u l=2u ng=42
xleg0 leg0_drain master leg0_mid vss sg13_lv_nmos w=12u l=0.75u ng=1 $ 2 %
xleg0_low leg0_mid master vss vss sg13_lv_nmos w=1u l=2u ng=1
xleg1 leg1_drain master leg1_mid vss sg13_lv_nmos w=24u l=0.75u ng=2 $ 4 %
xleg1_low leg1_mid master vss vss sg13_lv_nmos w=2u l=2u ng=2
xleg2 leg2_drain master leg2_mid vss sg13_lv_nmos w=48u l=0.75u ng=4 $ 8 %
xleg2_low leg2_mid master vss vss sg13_lv_nmos w=4u l=2u ng=4
xleg3 leg3_drain master leg3_mid vss sg13_lv_nmos w=96u l=0.75u ng=8 $ 16 %
xleg3_low leg3_mid master vss vss sg13_lv_nmos w=8u l=2u ng=8

* leg switches
* The fixed leg has an always-on switch as well, so that every leg drops the same.
xswitch_fixed legs_top vdd fixed_drain vss sg13_lv_nmos w=21u l=0.13u ng=6 $ 0.5 um per unit
xswitch0 legs_top t0 leg0_drain vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xswitch1 legs_top t1 leg1_drain vss sg13_lv_nmos w=1u l=0.13u ng=1
xswitch2 legs_top t2 leg2_drain vss sg13_lv_nmos w=2u l=0.13u ng=1
xswitch3 legs_top t3 leg3_drain vss sg13_lv_nmos w=4u l=0.13u ng=2

* DAC copy, 20 units
xdac_copy dac_top master dac_mid vss sg13_lv_nmos w=240u l=0.75u ng=20 $ 20 uA keeps the DAC gate near 8 ns
xdac_copy_low dac_mid master vss vss sg13_lv_nmos w=20u l=2u ng=20

* power-down enables
* The legs and the DAC copy are opened in power-down too, because their long
* devices leak tens of nA each at ff_hot with the gate at VSS.
xlegs_enable trim_gate pd_n legs_top vss sg13_lv_nmos w=8u l=0.13u ng=2 $ short L leaks least
xdac_enable dac_gate pd_n dac_top vss sg13_lv_nmos w=4u l=0.13u ng=1

* trimmed distribution, 5 uA a finger
* Each finger is a 3/1 device under a 12/0.5 device on the same gate (self-cascode). The
* upper device holds the lower drain 0.12 to 0.15 V below VDD, so a line stays within
* about 1 % of its share from 0.3 to 0.75 V at ss_hot and ss_cold. An output is a pair of
* lines with the same finger count, xout_NAME and xout_NAME_top.
xtrim_diode trim_mid trim_gate vdd vdd sg13_lv_pmos w=30u l=1u ng=10 $ 30 um2, sets PMOS matching
xtrim_diode_top trim_gate trim_gate trim_mid vdd sg13_lv_pmos w=120u l=0.5u ng=10
xout_ib1 ib1_mid trim_gate vdd vdd sg13_lv_pmos w=153u l=1u ng=51 $ 255 uA into the 6-finger M1 replica
xout_ib1_top ib1 trim_gate ib1_mid vdd sg13_lv_pmos w=612u l=0.5u ng=51
xout_ib3 ib3_mid trim_gate vdd vdd sg13_lv_pmos w=63u l=1u ng=21 $ 105 uA into the 4-finger M3 replica
xout_ib3_top ib3 trim_gate ib3_mid vdd sg13_lv_pmos w=252u l=0.5u ng=21
xout_ibuf ibuf_mid trim_gate vdd vdd sg13_lv_pmos w=30u l=1u ng=10
xout_ibuf_top ibuf trim_gate ibuf_mid vdd sg13_lv_pmos w=120u l=0.5u ng=10

* DAC distribution, 2 uA a finger
* The same self-cascode, 2/1 under 12/0.5, kept small so that the DAC feeds settle
* ahead of the DAC amplifier after a wake. With 8/2 under 32/0.5 they settled in 190 ns
* at ss_hot and vctrl dipped 125 mV under its code-0 level. idac_rep is vctrl itself
* and loses about 3 % at 0.9 V at ss_hot, where the pair has 0.18 V left.
xdac_diode dac_mid_p dac_gate vdd vdd sg13_lv_pmos w=20u l=1u ng=10
xdac_diode_top dac_gate dac_gate dac_mid_p vdd sg13_lv_pmos w=120u l=0.5u ng=10
xout_string string_mid dac_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xout_string_top idac_string dac_gate string_mid vdd sg13_lv_pmos w=60u l=0.5u ng=5
xout_rep rep_mid dac_gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xout_rep_top idac_rep dac_gate rep_mid vdd sg13_lv_pmos w=24u l=0.5u ng=2
xout_amp amp_mid dac_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xout_amp_top idac_amp dac_gate amp_mid vdd sg13_lv_pmos w=60u l=0.5u ng=5
xout_low low_mid dac_gate vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 2 uA for the DAC's code-31 level
xout_low_top idac_low dac_gate low_mid vdd sg13_lv_pmos w=12u l=0.5u ng=1

* cascode gate bias, one M1 VGS plus about 0.3 V
* A diode at M1's current density under an rppd drop, so vcas follows M1's VGS over process
* and temperature but not VDD. At ss_cold it sits within about 80 mV of 1.08 V, where the
* plain feed leaves saturation and gives up a little current, which only lowers vcas.
xvcas_feed vcas dac_gate vdd vdd sg13_lv_pmos w=40u l=1u ng=20 $ 40 uA at tt
xvcas_drop vcas vcas_diode vss rppd w=1u l=28.8u b=0 $ 7.5 kohm, 0.3 V at 40 uA
xvcas_diode vcas_diode vcas_diode vcas_leg vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one M1 finger
* vcas sits at VDD in power-down, where the cascode gates sat in the first release, and comes
* down to its level after a wake. Rising from 0 V instead, its 4 pF of decoupling took about
* 100 ns to slew, the replica cascodes were off meanwhile, the stage gates ran high, and the
* output passed 1.5 times its code-0 level. The leg opens so that no current flows meanwhile.
xvcas_leg vcas_leg pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ about 10 mV under the diode at 40 uA

* power-down pull-ups and clamps
* idac_rep is vctrl itself and is left to the DAC, which pulls it to VDD.
xtrim_off trim_gate pd_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xdac_off dac_gate pd_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xvcas_off vcas pd_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xclamp_ib1 ib1 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_ib3 ib3 pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_ibuf ibuf pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_string idac_string pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_amp idac_amp pd vss vss sg13_lv_nmos w=1u l=0.5u ng=1

.ends lna_bias
