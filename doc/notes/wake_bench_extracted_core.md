# Wake bench on the extracted core

Once lna_core took its layout key in signoff/semper_gain.toml, the wake bench stopped measuring: `signoff sim signoff/semper_gain.toml wake --corner tt` ended with "no such vector as i1" and left wake_bias, function, function_typical and wake_hold without a value. The bench read the drain currents of M1, M3 and M5 as `@n.xdut.xcore.xin.xm1.nsg13_lv_nmos[ids]` and the like, and the extracted core has no such instances: its transistors are renumbered and split finger by finger. The planted fault bias_pd_polarity, which must fail function_typical, would then meet a crash rather than a catch.

The currents are now taken outside the core, where the coils are still schematic subcircuits with their own names. bench/wake.sp saves `i(l.xdut.xls.lcoil)`, `i(l.xdut.xld1.lcoil)` and `i(l.xdut.xld2.lcoil)`, and reads M1's current in Ls, stage 2's in Ld2, and the buffer's as the supply current less both drain coils (which also carries the 0.3 mA of the bias generator and the DAC). On the extracted core of the landed sizes at tt (`signoff sim ... wake --corner tt`) it gave bias_error_pct = 0.020 %, gain_db = 16.44 dB, power_mw = 10.60 mW and hold_margin_mv = -0.0083 mV. Ld2 carries stage 2's current less the share of its de-Q resistor, which settles in proportion, so the relative error is unchanged.

The wake stand-ins in tests/cases now draw their stage currents through coils of those names, and tests/cases/wake_no_coil.sp, whose stage-2 coil has another name, must fail.
