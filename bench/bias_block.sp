lna_bias alone: output currents 1 us after power-down is released, each into a replica-diode load, trim 8

* supply
vsupply vdd 0 {vdd}

* chip reference stand-in
.include chip_reference.inc
xreference ref_out vdd chip_reference
viref ref_out iref 0

* power-down released at 0.5 us through a kit buffer
vpd_source pd_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
xpd_buffer pd pd_source vdd 0 sg13g2_buf_1

* trim 8
rt3 vdd t3 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

xdut iref pd t3 t2 t1 t0 ib1 ib3 ibuf idac_string idac_rep idac_amp idac_low vcas vdd 0 lna_bias

* loads, as the stages and the DAC present them (the same replicas as in their netlists), each
* foot through an ammeter
* stage 1 and stage 2: stacked replicas under vcas, with the cascodes' 4 pF of decoupling on vcas
xload_ib1 ib1_mid ib1 ib1_foot 0 sg13_lv_nmos w=12u l=0.13u ng=6
xload_ib1_cascode ib1 vcas ib1_mid 0 sg13_lv_nmos w=8u l=0.13u ng=4
vib1 ib1_foot 0 0
xload_ib3 ib3_mid ib3 ib3_foot 0 sg13_lv_nmos w=8u l=0.13u ng=4
xload_ib3_cascode ib3 vcas ib3_mid 0 sg13_lv_nmos w=4u l=0.13u ng=2
vib3 ib3_foot 0 0
xload_vcas vcas 0 cap_cmim w=51.6u l=51.6u
* buffer sink replica
xload_ibuf_resistor ibuf ibuf_gate 0 rppd w=0.5u l=8u b=0
xload_ibuf_cascode ibuf_gate ibuf ibuf_mid 0 sg13_lv_nmos w=10u l=0.3u ng=5
xload_ibuf ibuf_mid ibuf_gate ibuf_foot 0 sg13_lv_nmos w=10u l=0.5u ng=5
vibuf ibuf_foot 0 0
* DAC: the string (about 17 kohm), the GCT replica over the amplifier's output, the amplifier's
* bias diode and the code-31 level resistor
xload_string idac_string string_foot 0 rppd w=0.5u l=33u b=0
vidac_string string_foot 0 0
xload_rep idac_rep idac_rep rep_foot 0 sg13_lv_nmos w=128u l=0.13u ng=64
vidac_rep rep_foot 0 0.05
xload_amp idac_amp idac_amp amp_foot 0 sg13_lv_nmos w=4u l=2u ng=2
vidac_amp amp_foot 0 0
xload_low idac_low low_foot 0 rppd w=0.5u l=125u b=0
vidac_low low_foot 0 0

.csparam vdd_value={vdd}
.option method=gear reltol=1e-4

.control
set noaskquit
save pd i(vib1) i(vib3) i(vibuf) i(vidac_string) i(vidac_rep) i(vidac_amp) i(vidac_low)
tran 0.5n 4.5u 0 1n
if vecmax(time) lt 4.49e-6
  echo "error: the transient stopped early"
  quit 1
end
linearize

* 1 us after the pd pin falls through half the supply, against the mean of 4.0 to 4.5 us
let half = vdd_value/2
meas tran t_release when v(pd)=$&half fall=1
let check = t_release + 1u
let error_max_pct = 0
foreach line ib1 ib3 ibuf idac_string idac_rep idac_amp idac_low
  let current = abs(i(v$line))
  let near_check = (time ge (check - 1n)) * (time le (check + 1n))
  let final_window = (time ge 4.0u) * (time le 4.5u)
  let at_check = mean(current * near_check) / mean(near_check)
  let settled = mean(current * final_window) / mean(final_window)
  if settled lt 1e-7
    echo "error: no current in $line"
    quit 1
  end
  let error_pct = abs(at_check/settled - 1)*100
  let settled_ua = settled*1e6
  echo "line $line settled_ua $&settled_ua error_pct $&error_pct"
  if error_pct gt error_max_pct
    let error_max_pct = error_pct
  end
end
echo "settle_error_pct = $&error_max_pct"
.endc
.end
