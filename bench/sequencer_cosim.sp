Sequencer co-simulation: wake-up to code 31, then power-down with the clock stopped

vsupply vdd 0 {vdd}

.include $ROOT/bench/sequencer_harness.inc

* Drop enable at 2.5 us after the clock has stopped, to show that pd rises
* with no clock.
.param t_disable=2.5u
.param t_clock_stop=2.45u

* DAC inverter and switch gates on each output, beside the harness wires
xpd_load pd 0 cparasitic c=20f
xb4_load b4 0 cparasitic c=20f
xb3_load b3 0 cparasitic c=20f
xb2_load b2 0 cparasitic c=20f
xb1_load b1 0 cparasitic c=20f
xb0_load b0 0 cparasitic c=20f

.option method=gear reltol=1e-4
.tran 0.2n 2.7u

.save v(clk) v(enable) v(pd) v(b4) v(b3) v(b2) v(b1) v(b0)

* wake-up
.meas tran pd_before_enable min v(pd) from=0 to={t_enable}
.meas tran t_enable_rise when v(enable)={vdd/2} rise=1
.meas tran t_pd_fall when v(pd)={vdd/2} fall=1 td={t_enable}
.meas tran t_code_start when v(b0)={vdd/2} rise=1
* A ramp of single steps raises b0 for the 16th time on the step to 31.
.meas tran t_ramp_end when v(b0)={vdd/2} rise=16
.meas tran pd_release_ns param='(t_pd_fall - t_enable_rise)*1e9'
.meas tran pd_release_cycles param='(t_pd_fall - t_enable_rise)/clock_period'
.meas tran code_start_ns param='(t_code_start - t_enable_rise)*1e9'
.meas tran hold_cycles param='(t_code_start - t_pd_fall)/clock_period'
.meas tran ramp_cycles param='(t_ramp_end - t_code_start)/clock_period'
.meas tran ramp_end_ns param='(t_ramp_end - t_enable_rise)*1e9'

* code at the end of the ramp
.meas tran b4_end find v(b4) at=2.4u
.meas tran b3_end find v(b3) at=2.4u
.meas tran b2_end find v(b2) at=2.4u
.meas tran b1_end find v(b1) at=2.4u
.meas tran b0_end find v(b0) at=2.4u
.meas tran code_end param='16*(b4_end > vdd/2) + 8*(b3_end > vdd/2) + 4*(b2_end > vdd/2) + 2*(b1_end > vdd/2) + (b0_end > vdd/2)'

* power-down with the clock stopped
.meas tran clock_late_max max v(clk) from={t_clock_stop} to=2.7u
.meas tran t_enable_fall when v(enable)={vdd/2} fall=1
.meas tran t_pd_rise when v(pd)={vdd/2} rise=1 td={t_clock_stop}
.meas tran pd_async_ns param='(t_pd_rise - t_enable_fall)*1e9'
.meas tran b4_off find v(b4) at=2.6u
.meas tran b3_off find v(b3) at=2.6u
.meas tran b2_off find v(b2) at=2.6u
.meas tran b1_off find v(b1) at=2.6u
.meas tran b0_off find v(b0) at=2.6u
.meas tran code_off param='16*(b4_off > vdd/2) + 8*(b3_off > vdd/2) + 4*(b2_off > vdd/2) + 2*(b1_off > vdd/2) + (b0_off > vdd/2)'
.meas tran pd_async_ok param='(pd_before_enable > 0.9*vdd) * (clock_late_max < 0.1*vdd) * (pd_async_ns > 0) * (pd_async_ns < 5) * (code_off == 0)'

.end
