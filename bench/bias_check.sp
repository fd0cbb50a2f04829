Bias generator check: trim, wake-up settling, output compliance and power-down current

* supplies
vsupply vdd 0 {vdd}
vblock vdd vdd_bias 0
vref_supply ref_supply 0 {vdd}

* chip reference stand-in without mismatch, so that a sample's spread is the generator's own
.include chip_reference.inc
xreference ref_out ref_supply chip_reference mismatch=0
viref ref_out iref 0

* power-down, high until 1 us
vpd_source pd_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
xpd_buffer pd pd_source vdd 0 sg13g2_buf_1

* trim, code 8 until 3 us, then codes 0 to 15 for 0.4 us each
vt3_source t3_source 0 pulse({vdd} 0 3u 0.2n 0.2n 3.2u 6.4u)
vt2_source t2_source 0 pulse(0 {vdd} 4.6u 0.2n 0.2n 1.6u 3.2u)
vt1_source t1_source 0 pulse(0 {vdd} 3.8u 0.2n 0.2n 0.8u 1.6u)
vt0_source t0_source 0 pulse(0 {vdd} 3.4u 0.2n 0.2n 0.4u 0.8u)
xt3_buffer t3 t3_source vdd 0 sg13g2_buf_1
xt2_buffer t2 t2_source vdd 0 sg13g2_buf_1
xt1_buffer t1 t1_source vdd 0 sg13g2_buf_1
xt0_buffer t0 t0_source vdd 0 sg13g2_buf_1

xdut iref pd t3 t2 t1 t0 ib1 ib3 ibuf idac_string idac_rep idac_amp idac_low vcas vdd_bias 0 lna_bias

* receiving replicas, as in the stages and the buffer
* Each replica's source and body sit on a bench source that reads the line current
* and lifts the replica for the compliance runs.
xload_ib1 ib1_mid ib1 ib1_foot ib1_foot sg13_lv_nmos w=8u l=0.13u ng=4
xload_ib1_cascode ib1 vdd ib1_mid ib1_foot sg13_lv_nmos w=4u l=0.13u ng=2
vib1 ib1_foot 0 0
xload_ib3 ib3 ib3 ib3_foot ib3_foot sg13_lv_nmos w=2u l=0.13u ng=1
vib3 ib3_foot 0 0
xload_ibuf_resistor ibuf ibuf_gate ibuf_foot rppd w=0.5u l=7u b=0
xload_ibuf_cascode ibuf_gate ibuf ibuf_mid ibuf_foot sg13_lv_nmos w=4u l=0.3u ng=2
xload_ibuf ibuf_mid ibuf_gate ibuf_foot ibuf_foot sg13_lv_nmos w=4u l=0.5u ng=2
vibuf ibuf_foot 0 0
xload_amp idac_amp idac_amp amp_foot 0 sg13_lv_nmos w=2u l=1u ng=1
vidac_amp amp_foot 0 0

* code-31 level resistor and the cascodes' decoupling
xload_low idac_low 0 0 rppd w=0.5u l=125u b=0
xload_vcas vcas 0 cap_cmim w=51.6u l=51.6u

* DAC string, about 13 kohm
xstring1 idac_string string1 0 rppd w=1u l=6u
xstring2 string1 string2 0 rppd w=1u l=6u
xstring3 string2 string3 0 rppd w=1u l=6u
xstring4 string3 string4 0 rppd w=1u l=6u
xstring5 string4 string5 0 rppd w=1u l=6u
xstring6 string5 string6 0 rppd w=1u l=6u
xstring7 string6 string7 0 rppd w=1u l=6u
xstring8 string7 string_foot 0 rppd w=1u l=6u
vidac_string string_foot 0 0

* GCT replica on vctrl, source held at 0.05 V through about 1 kohm
* The DAC pulls vctrl to VDD in power-down, so the bench does the same.
xload_rep idac_rep idac_rep rep_source rep_source sg13_lv_nmos w=2u l=0.13u ng=1
xrep_resistor rep_source rep_foot 0 rppd w=1u l=3.6u
vidac_rep rep_foot 0 0.05
xrep_wire idac_rep 0 cparasitic c=40f
xpd_bench pd_bench_n pd vdd 0 sg13g2_inv_1
xrep_pullup idac_rep pd_bench_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.option method=gear reltol=1e-4

.control
save vdd pd iref ib1 ib3 ibuf idac_string idac_rep idac_amp i(vib1) i(vib3) i(vibuf) i(vidac_string) i(vidac_rep) i(vidac_amp) i(vblock) i(viref)
tran 0.5n 9.4u 0 1n
let reached = vecmax(time)
if reached < 9.39e-6
  echo Error: the transient stopped early
  let stopped_early = no_such_vector
end
linearize
let supply = mean(v(vdd))

* power-down current, VDD plus the iref pin
let window = (time ge 0.8u) * (time le 0.95u)
let pd_vdd_ua = abs(mean(i(vblock) * window) / mean(window)) * 1e6
let pd_iref_ua = abs(mean(i(viref) * window) / mean(window)) * 1e6
let pd_total_ua = pd_vdd_ua + pd_iref_ua
echo pd_vdd_ua = $&pd_vdd_ua
echo pd_iref_ua = $&pd_iref_ua
echo pd_total_ua = $&pd_total_ua

* wake time, pd pin at half supply
let wake_mask = (v(pd) gt (supply / 2)) * (time lt 2u) * time
let wake_time = vecmax(wake_mask)

* settled values at trim 8
let final_window = (time ge 2.8u) * (time le 2.95u)
let settle_range = (time gt wake_time) * (time lt 2.95u)
let after_150 = (time ge (wake_time + 150n)) * (time lt (wake_time + 151n))
let iref_ua = mean(i(viref) * final_window) / mean(final_window) * 1e6
let iref_pin_v = mean(v(iref) * final_window) / mean(final_window)
let idd_ua = mean(i(vblock) * final_window) / mean(final_window) * 1e6
echo iref_ua = $&iref_ua
echo iref_pin_v = $&iref_pin_v
echo idd_bias_ua = $&idd_ua

foreach line ib1 ib3 ibuf idac_string idac_rep idac_amp
  let current = i(v$line)
  let final = mean(current * final_window) / mean(final_window)
  let final_ua = final * 1e6
  let ratio_pct = final / (iref_ua * 1e-6) * 100
  let outside = (abs(current / final - 1) gt 0.003) * settle_range * time
  let settle_ns = (vecmax(outside) - wake_time) * 1e9
  let error_150 = abs(mean(current * after_150) / mean(after_150) / final - 1) * 100
  let node_v = mean(v($line) * final_window) / mean(final_window)
  echo {$line}_ua = $&final_ua
  echo {$line}_ratio_pct = $&ratio_pct
  echo {$line}_settle_ns = $&settle_ns
  echo {$line}_error_150ns_pct = $&error_150
  echo {$line}_node_v = $&node_v
  set {$line}_node = "$&node_v"
  set {$line}_final = "$&final"
end

* trim codes 0 to 15
foreach line ib1 ib3 ibuf idac_string idac_rep idac_amp
  let current = i(v$line)
  let codes = vector(16)
  let k = 0
  while k < 16
    let code_window = (time ge (3.25u + 0.4u * k)) * (time le (3.38u + 0.4u * k))
    let codes[k] = mean(current * code_window) / mean(code_window)
    let k = k + 1
  end
  let nominal = codes[8]
  let steps = vector(15)
  let k = 0
  while k < 15
    let steps[k] = (codes[k + 1] - codes[k]) / nominal * 100
    let k = k + 1
  end
  let code0_ua = codes[0] * 1e6
  let code8_ua = nominal * 1e6
  let code15_ua = codes[15] * 1e6
  let code0_pct = codes[0] / nominal * 100
  let code15_pct = codes[15] / nominal * 100
  let step_mean = (code15_pct - code0_pct) / 15
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  echo {$line}_code0_ua = $&code0_ua
  echo {$line}_code8_ua = $&code8_ua
  echo {$line}_code15_ua = $&code15_ua
  echo {$line}_code0_pct = $&code0_pct
  echo {$line}_code15_pct = $&code15_pct
  echo {$line}_step_pct = $&step_mean
  echo {$line}_step_min_pct = $&step_min
  echo {$line}_step_max_pct = $&step_max
end

* compliance, low end of each receiving range
* Each diode is lifted or lowered so that its line sits at the level named.
let move_ib1 = 0.35 - $ib1_node
let move_ib3 = 0.35 - $ib3_node
let move_ibuf = 0.35 - $ibuf_node
let move_rep = 0.05 + 0.1 - $idac_rep_node
alter vib1 dc = $&move_ib1
alter vib3 dc = $&move_ib3
alter vibuf dc = $&move_ibuf
alter vidac_rep dc = $&move_rep
tran 0.5n 2.2u 0 2n
let reached = vecmax(time)
if reached < 2.19e-6
  echo Error: the low-end transient stopped early
  let stopped_early = no_such_vector
end
linearize
let final_window = (time ge 2.0u) * (time le 2.15u)
let low_ib1 = (mean(i(vib1) * final_window) / mean(final_window) / $ib1_final - 1) * 100
let low_ib3 = (mean(i(vib3) * final_window) / mean(final_window) / $ib3_final - 1) * 100
let low_ibuf = (mean(i(vibuf) * final_window) / mean(final_window) / $ibuf_final - 1) * 100
let low_rep = (mean(i(vidac_rep) * final_window) / mean(final_window) / $idac_rep_final - 1) * 100
let low_rep_v = mean(v(idac_rep) * final_window) / mean(final_window)
echo ib1_at_0v35_pct = $&low_ib1
echo ib3_at_0v35_pct = $&low_ib3
echo ibuf_at_0v35_pct = $&low_ibuf
echo idac_rep_at_0v1_pct = $&low_rep
echo idac_rep_low_v = $&low_rep_v

* compliance, high end of each receiving range
* 0.7 V covers the M1 replica's own level at ss_cold, and 0.8 V the buffer sink's
* stacked replica.
let move_ib1 = 0.7 - $ib1_node
let move_ib3 = 0.7 - $ib3_node
let move_ibuf = 0.8 - $ibuf_node
let move_string = 0.2 - $idac_string_node
let move_rep = 0.05 + 0.9 - $idac_rep_node
alter vib1 dc = $&move_ib1
alter vib3 dc = $&move_ib3
alter vibuf dc = $&move_ibuf
alter vidac_string dc = $&move_string
alter vidac_rep dc = $&move_rep
tran 0.5n 2.2u 0 2n
let reached = vecmax(time)
if reached < 2.19e-6
  echo Error: the high-end transient stopped early
  let stopped_early = no_such_vector
end
linearize
let final_window = (time ge 2.0u) * (time le 2.15u)
let high_ib1 = (mean(i(vib1) * final_window) / mean(final_window) / $ib1_final - 1) * 100
let high_ib3 = (mean(i(vib3) * final_window) / mean(final_window) / $ib3_final - 1) * 100
let high_ibuf = (mean(i(vibuf) * final_window) / mean(final_window) / $ibuf_final - 1) * 100
let high_string = (mean(i(vidac_string) * final_window) / mean(final_window) / $idac_string_final - 1) * 100
let high_rep = (mean(i(vidac_rep) * final_window) / mean(final_window) / $idac_rep_final - 1) * 100
let high_rep_v = mean(v(idac_rep) * final_window) / mean(final_window)
echo ib1_at_0v7_pct = $&high_ib1
echo ib3_at_0v7_pct = $&high_ib3
echo ibuf_at_0v8_pct = $&high_ibuf
echo idac_string_at_0v2_pct = $&high_string
echo idac_rep_at_0v9_pct = $&high_rep
echo idac_rep_high_v = $&high_rep_v
.endc

.end
