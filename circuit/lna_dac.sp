* Gain-control DAC: 32-tap string, switch tree, Miller buffer and GCT replica
.subckt lna_dac b4 b3 b2 b1 b0 pd vctrl idac_string idac_rep idac_amp idac_low vdd vss

* bit and power-down complements
xinv4 b4_n b4 vdd vss sg13g2_inv_1
xinv3 b3_n b3 vdd vss sg13g2_inv_1
xinv2 b2_n b2 vdd vss sg13g2_inv_1
xinv1 b1_n b1 vdd vss sg13g2_inv_1
xinv0 b0_n b0 vdd vss sg13g2_inv_1
xinvpd pd_n pd vdd vss sg13g2_inv_1

* string, fed at the top (tap 31) by idac_string
* 550 ohm a segment on average: 13 mV an LSB on vctrl at tt and code 0 near 0.75 V, which
* keeps code 0 under 0.9 V at the ss corners, where the wcs rsil widens the span by 14 %.
* Each segment is mostly rsil, whose +3100 ppm/K widens the span when hot, where the GCT
* needs more overdrive. The short rppd piece trims that coefficient.
* The segments are spaced for equal gain steps at tt (about 0.83 dB) from the gain against
* vctrl of a uniform string: 0.7 of the average in the middle, where the GCT turns on, and up
* to 2.2 times it at the two ends. Segment 1 and tap 0 serve code 31 only, which the low
* level overrides, so they keep the uniform size.
xrs31 idac_string xrs31_mid vss rsil w=0.5u l=63.07u
xrs31p xrs31_mid tap30 vss rppd w=2u l=2.1u
xrs30 tap30 xrs30_mid vss rsil w=0.5u l=49.21u
xrs30p xrs30_mid tap29 vss rppd w=2u l=1.64u
xrs29 tap29 xrs29_mid vss rsil w=0.5u l=41.93u
xrs29p xrs29_mid tap28 vss rppd w=2u l=1.4u
xrs28 tap28 xrs28_mid vss rsil w=0.5u l=36.89u
xrs28p xrs28_mid tap27 vss rppd w=2u l=1.23u
xrs27 tap27 xrs27_mid vss rsil w=0.5u l=33.7u
xrs27p xrs27_mid tap26 vss rppd w=2u l=1.12u
xrs26 tap26 xrs26_mid vss rsil w=0.5u l=31.28u
xrs26p xrs26_mid tap25 vss rppd w=2u l=1.04u
xrs25 tap25 xrs25_mid vss rsil w=0.5u l=29.4u
xrs25p xrs25_mid tap24 vss rppd w=2u l=0.98u
xrs24 tap24 xrs24_mid vss rsil w=0.5u l=27.9u
xrs24p xrs24_mid tap23 vss rppd w=2u l=0.93u
xrs23 tap23 xrs23_mid vss rsil w=0.5u l=26.69u
xrs23p xrs23_mid tap22 vss rppd w=2u l=0.89u
xrs22 tap22 xrs22_mid vss rsil w=0.5u l=25.68u
xrs22p xrs22_mid tap21 vss rppd w=2u l=0.86u
xrs21 tap21 xrs21_mid vss rsil w=0.5u l=24.83u
xrs21p xrs21_mid tap20 vss rppd w=2u l=0.83u
xrs20 tap20 xrs20_mid vss rsil w=0.5u l=23.92u
xrs20p xrs20_mid tap19 vss rppd w=2u l=0.8u
xrs19 tap19 xrs19_mid vss rsil w=0.5u l=23.31u
xrs19p xrs19_mid tap18 vss rppd w=2u l=0.78u
xrs18 tap18 xrs18_mid vss rsil w=0.5u l=22.79u
xrs18p xrs18_mid tap17 vss rppd w=2u l=0.76u
xrs17 tap17 xrs17_mid vss rsil w=0.5u l=22.35u
xrs17p xrs17_mid tap16 vss rppd w=2u l=0.74u
xrs16 tap16 xrs16_mid vss rsil w=0.5u l=21.85u
xrs16p xrs16_mid tap15 vss rppd w=2u l=0.73u
xrs15 tap15 xrs15_mid vss rsil w=0.5u l=21.53u
xrs15p xrs15_mid tap14 vss rppd w=2u l=0.72u
xrs14 tap14 xrs14_mid vss rsil w=0.5u l=21.33u
xrs14p xrs14_mid tap13 vss rppd w=2u l=0.71u
xrs13 tap13 xrs13_mid vss rsil w=0.5u l=21.16u
xrs13p xrs13_mid tap12 vss rppd w=2u l=0.71u
xrs12 tap12 xrs12_mid vss rsil w=0.5u l=21.12u
xrs12p xrs12_mid tap11 vss rppd w=2u l=0.7u
xrs11 tap11 xrs11_mid vss rsil w=0.5u l=21.24u
xrs11p xrs11_mid tap10 vss rppd w=2u l=0.71u
xrs10 tap10 xrs10_mid vss rsil w=0.5u l=21.42u
xrs10p xrs10_mid tap9 vss rppd w=2u l=0.71u
xrs9 tap9 xrs9_mid vss rsil w=0.5u l=21.99u
xrs9p xrs9_mid tap8 vss rppd w=2u l=0.73u
xrs8 tap8 xrs8_mid vss rsil w=0.5u l=22.85u
xrs8p xrs8_mid tap7 vss rppd w=2u l=0.76u
xrs7 tap7 xrs7_mid vss rsil w=0.5u l=24.0u
xrs7p xrs7_mid tap6 vss rppd w=2u l=0.8u
xrs6 tap6 xrs6_mid vss rsil w=0.5u l=25.8u
xrs6p xrs6_mid tap5 vss rppd w=2u l=0.86u
xrs5 tap5 xrs5_mid vss rsil w=0.5u l=28.8u
xrs5p xrs5_mid tap4 vss rppd w=2u l=0.96u
xrs4 tap4 xrs4_mid vss rsil w=0.5u l=34.08u
xrs4p xrs4_mid tap3 vss rppd w=2u l=1.14u
xrs3 tap3 xrs3_mid vss rsil w=0.5u l=43.49u
xrs3p xrs3_mid tap2 vss rppd w=2u l=1.45u
xrs2 tap2 xrs2_mid vss rsil w=0.5u l=67.27u
xrs2p xrs2_mid tap1 vss rppd w=2u l=2.24u
xrs1 tap1 xrs1_mid vss rsil w=0.5u l=30u
xrs1p xrs1_mid tap0 vss rppd w=2u l=1.0u
* tap 0 near 27 mV, so the buffer output sits at 50 to 63 mV at code 31, where its output stage
* in triode still keeps the loop gain above 14 at ss with bcs passives, 1.08 V and 85 C
xrsbot tap0 string_leg vss rppd w=2u l=17.9u
xmsleg string_leg pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ opens the string in power-down

* switch tree, b0 at the taps and b4 at the output
* A tap whose index has bit k set passes when code bit k is low, so code 0 selects tap 31.
xt0a sel0_0 b0 tap0 vss sg13_lv_nmos w=1u l=0.13u
xt0b sel0_0 b0_n tap1 vss sg13_lv_nmos w=1u l=0.13u
xt1a sel0_1 b0 tap2 vss sg13_lv_nmos w=1u l=0.13u
xt1b sel0_1 b0_n tap3 vss sg13_lv_nmos w=1u l=0.13u
xt2a sel0_2 b0 tap4 vss sg13_lv_nmos w=1u l=0.13u
xt2b sel0_2 b0_n tap5 vss sg13_lv_nmos w=1u l=0.13u
xt3a sel0_3 b0 tap6 vss sg13_lv_nmos w=1u l=0.13u
xt3b sel0_3 b0_n tap7 vss sg13_lv_nmos w=1u l=0.13u
xt4a sel0_4 b0 tap8 vss sg13_lv_nmos w=1u l=0.13u
xt4b sel0_4 b0_n tap9 vss sg13_lv_nmos w=1u l=0.13u
xt5a sel0_5 b0 tap10 vss sg13_lv_nmos w=1u l=0.13u
xt5b sel0_5 b0_n tap11 vss sg13_lv_nmos w=1u l=0.13u
xt6a sel0_6 b0 tap12 vss sg13_lv_nmos w=1u l=0.13u
xt6b sel0_6 b0_n tap13 vss sg13_lv_nmos w=1u l=0.13u
xt7a sel0_7 b0 tap14 vss sg13_lv_nmos w=1u l=0.13u
xt7b sel0_7 b0_n tap15 vss sg13_lv_nmos w=1u l=0.13u
xt8a sel0_8 b0 tap16 vss sg13_lv_nmos w=1u l=0.13u
xt8b sel0_8 b0_n tap17 vss sg13_lv_nmos w=1u l=0.13u
xt9a sel0_9 b0 tap18 vss sg13_lv_nmos w=1u l=0.13u
xt9b sel0_9 b0_n tap19 vss sg13_lv_nmos w=1u l=0.13u
xt10a sel0_10 b0 tap20 vss sg13_lv_nmos w=1u l=0.13u
xt10b sel0_10 b0_n tap21 vss sg13_lv_nmos w=1u l=0.13u
xt11a sel0_11 b0 tap22 vss sg13_lv_nmos w=1u l=0.13u
xt11b sel0_11 b0_n tap23 vss sg13_lv_nmos w=1u l=0.13u
xt12a sel0_12 b0 tap24 vss sg13_lv_nmos w=1u l=0.13u
xt12b sel0_12 b0_n tap25 vss sg13_lv_nmos w=1u l=0.13u
xt13a sel0_13 b0 tap26 vss sg13_lv_nmos w=1u l=0.13u
xt13b sel0_13 b0_n tap27 vss sg13_lv_nmos w=1u l=0.13u
xt14a sel0_14 b0 tap28 vss sg13_lv_nmos w=1u l=0.13u
xt14b sel0_14 b0_n tap29 vss sg13_lv_nmos w=1u l=0.13u
xt15a sel0_15 b0 tap30 vss sg13_lv_nmos w=1u l=0.13u
xt15b sel0_15 b0_n idac_string vss sg13_lv_nmos w=1u l=0.13u

xt16a sel1_0 b1 sel0_0 vss sg13_lv_nmos w=1u l=0.13u
xt16b sel1_0 b1_n sel0_1 vss sg13_lv_nmos w=1u l=0.13u
xt17a sel1_1 b1 sel0_2 vss sg13_lv_nmos w=1u l=0.13u
xt17b sel1_1 b1_n sel0_3 vss sg13_lv_nmos w=1u l=0.13u
xt18a sel1_2 b1 sel0_4 vss sg13_lv_nmos w=1u l=0.13u
xt18b sel1_2 b1_n sel0_5 vss sg13_lv_nmos w=1u l=0.13u
xt19a sel1_3 b1 sel0_6 vss sg13_lv_nmos w=1u l=0.13u
xt19b sel1_3 b1_n sel0_7 vss sg13_lv_nmos w=1u l=0.13u
xt20a sel1_4 b1 sel0_8 vss sg13_lv_nmos w=1u l=0.13u
xt20b sel1_4 b1_n sel0_9 vss sg13_lv_nmos w=1u l=0.13u
xt21a sel1_5 b1 sel0_10 vss sg13_lv_nmos w=1u l=0.13u
xt21b sel1_5 b1_n sel0_11 vss sg13_lv_nmos w=1u l=0.13u
xt22a sel1_6 b1 sel0_12 vss sg13_lv_nmos w=1u l=0.13u
xt22b sel1_6 b1_n sel0_13 vss sg13_lv_nmos w=1u l=0.13u
xt23a sel1_7 b1 sel0_14 vss sg13_lv_nmos w=1u l=0.13u
xt23b sel1_7 b1_n sel0_15 vss sg13_lv_nmos w=1u l=0.13u

xt24a sel2_0 b2 sel1_0 vss sg13_lv_nmos w=1u l=0.13u
xt24b sel2_0 b2_n sel1_1 vss sg13_lv_nmos w=1u l=0.13u
xt25a sel2_1 b2 sel1_2 vss sg13_lv_nmos w=1u l=0.13u
xt25b sel2_1 b2_n sel1_3 vss sg13_lv_nmos w=1u l=0.13u
xt26a sel2_2 b2 sel1_4 vss sg13_lv_nmos w=1u l=0.13u
xt26b sel2_2 b2_n sel1_5 vss sg13_lv_nmos w=1u l=0.13u
xt27a sel2_3 b2 sel1_6 vss sg13_lv_nmos w=1u l=0.13u
xt27b sel2_3 b2_n sel1_7 vss sg13_lv_nmos w=1u l=0.13u

xt28a sel3_0 b3 sel2_0 vss sg13_lv_nmos w=1u l=0.13u
xt28b sel3_0 b3_n sel2_1 vss sg13_lv_nmos w=1u l=0.13u
xt29a sel3_1 b3 sel2_2 vss sg13_lv_nmos w=1u l=0.13u
xt29b sel3_1 b3_n sel2_3 vss sg13_lv_nmos w=1u l=0.13u

xt30a tree_out b4 sel3_0 vss sg13_lv_nmos w=1u l=0.13u
xt30b tree_out b4_n sel3_1 vss sg13_lv_nmos w=1u l=0.13u

* amplifier bias: idac_amp diode, halved into a PMOS diode of two 2.5 uA fingers
xbias_diode idac_amp idac_amp vss vss sg13_lv_nmos w=4u l=2u ng=2 $ receives 10 uA
xbias_mirror pbias idac_amp vss vss sg13_lv_nmos w=2u l=2u $ 5 uA
xpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xpbias_off pbias pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input stage
* The pair's body is on VDD. Its Vgs of 0.49 to 0.59 V then leaves at least 0.17 V
* across each input device with the taps near 20 mV. With the body on the tail it
* sat at the edge of triode at code 31.
xtail tail pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 $ 10 uA
xinput_n load inn tail vdd sg13_lv_pmos w=20u l=2u ng=4 $ weak inversion for gm
xinput_p stage1 tree_out tail vdd sg13_lv_pmos w=20u l=2u ng=4
xload_diode load load vss vss sg13_lv_nmos w=8u l=4u ng=2 $ long for gain, short enough to keep the mirror pole clear
xload_mirror stage1 load vss vss sg13_lv_nmos w=8u l=4u ng=2
xstage1_off stage1 pd vss vss sg13_lv_nmos w=0.5u l=0.5u

* output stage
* The output device runs in triode at code 31 (50 to 63 mV). At 0.2 um its threshold keeps
* its gate within reach of the load mirror's drain at every corner, while the width
* keeps it in weak inversion, where its gain in triode stays above 1.2.
xoutput out stage1 vss vss sg13_lv_nmos w=24u l=0.2u ng=8
* 20 uA, so the output node stays fast at code 0 and vctrl settles from above after a wake
xoutput_source out pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xrz stage1 comp vss rppd w=0.5u l=40u $ 20 kohm puts the zero under the output pole
xcc comp out cap_cmim w=23u l=23u $ 0.8 pF, loop crossover 3.5 to 9 MHz

* feedback divider, gain 2 from two 50 kohm units
* Gain 2 rather than 3, so the loop keeps a gain of 14 at code 31 with the output stage in triode.
xrf1 out fb vss rppd w=0.5u l=100u
xrf2 fb divider_leg vss rppd w=0.5u l=100u
xmdleg divider_leg pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ opens the divider in power-down

* loop test point
* The loop-gain bench places its injection source across this resistor.
xrloop fb inn vss rppd w=0.5u l=1u

* GCT replica, which lifts the level above the buffer output by the GCT threshold
xrrep idac_rep vlevel vss rsil w=2u l=2u $ the stub joins the replica's feed to vlevel
* 64 fingers of the GCT's L and finger width: at 0.03 uA/um the replica sits about 0.11 V
* under the GCT's threshold at tt, so code 31 leaves the GCT nearly off at every corner
xreplica vlevel vlevel out vss sg13_lv_nmos w=128u l=0.13u ng=64
xlevel_off vlevel pd_n vdd vdd sg13_lv_pmos w=1u l=0.3u $ vlevel, vctrl and the GCT filter to VDD in power-down
* 10 pF on vlevel: with the replica's 1/gm (about 9 kohm) a pole near 85 ns, slower than the
* amplifier's and the bias feeds' last settling from below, so after a wake vctrl comes down
* to its code-0 level from above and is still falling at the end of the hold. vlevel is
* outside the amplifier's loop, so the loop keeps its margin. 4 pF (34 ns) was too fast.
* Two plates of 5 pF, since one MIM may not pass 5625 um2.
xcvlevel1 vlevel vss cap_cmim w=57.7u l=57.7u
xcvlevel2 vlevel vss cap_cmim w=57.7u l=57.7u

* code-31 level, 2 uA from the bias generator into 65 kohm: near 0.13 V
* The replica alone drops 0.18 to 0.43 V, so no tap reaches this. At 0.13 V the GCT stays
* off through the channel's negative swings, which set the compression at code 31.
xrlow idac_low vss vss rppd w=0.5u l=125u b=0

* code 31 selects the low level, unless powered down
xdecode_high decode_n b4 b3 b2 b1 vdd vss sg13g2_nand4_1
xdecode sel_low decode_n b0_n pd vdd vss sg13g2_nor3_1
xdecode_inv sel_low_n sel_low vdd vss sg13g2_inv_1
* transmission gate from vlevel
* At mid-span (0.55 V) at ss_cold both devices sit near threshold, and this width still keeps
* the gate near 8 kohm against the GCT filter's 20 kohm. A third of the width gave 24 kohm.
xpass_n vlevel sel_low_n vctrl vss sg13_lv_nmos w=12u l=0.13u ng=6
xpass_p vlevel sel_low vctrl vdd sg13_lv_pmos w=24u l=0.13u ng=12
xpass_low idac_low sel_low vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 $ about 0.6 kohm at 0.13 V, ss_cold

.ends lna_dac
