* lna_sequencer in d_cosim with its bench sources and kit output buffers

.param t_enable=100n
.param code_req=31
.param clock_period=31.25n
.param t_reset_release=50n

* A deck that includes this file may set these again after the .include to
* drop enable or stop the clock. The defaults keep both running.
.param t_disable=1
.param t_clock_stop=1

* bench sources, 50 ohm with 0.5 ns edges
vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n {clock_period/2 - 0.5n} {clock_period} {floor(t_clock_stop/clock_period)})
rclock clock_source clk 50
xclock_pin clk 0 cparasitic c=10f

vreset reset_source 0 pwl(0 0 {t_reset_release} 0 {t_reset_release + 0.5n} {vdd})
rreset reset_source rst_n 50
xreset_pin rst_n 0 cparasitic c=10f

venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd} {t_disable} {vdd} {t_disable + 0.5n} 0)
renable enable_source enable 50
xenable_pin enable 0 cparasitic c=10f

* Requested code, code_start until t_request and code_req after it. The default request
* settles long before enable, and a ramp bench steps it once the hold is over.
.param code_start=0
.param t_request=10n
vreq4 req4 0 pwl(0 {vdd*(floor(code_start/16) - 2*floor(code_start/32))} {t_request} {vdd*(floor(code_start/16) - 2*floor(code_start/32))} {t_request + 0.5n} {vdd*(floor(code_req/16) - 2*floor(code_req/32))})
vreq3 req3 0 pwl(0 {vdd*(floor(code_start/8) - 2*floor(code_start/16))} {t_request} {vdd*(floor(code_start/8) - 2*floor(code_start/16))} {t_request + 0.5n} {vdd*(floor(code_req/8) - 2*floor(code_req/16))})
vreq2 req2 0 pwl(0 {vdd*(floor(code_start/4) - 2*floor(code_start/8))} {t_request} {vdd*(floor(code_start/4) - 2*floor(code_start/8))} {t_request + 0.5n} {vdd*(floor(code_req/4) - 2*floor(code_req/8))})
vreq1 req1 0 pwl(0 {vdd*(floor(code_start/2) - 2*floor(code_start/4))} {t_request} {vdd*(floor(code_start/2) - 2*floor(code_start/4))} {t_request + 0.5n} {vdd*(floor(code_req/2) - 2*floor(code_req/4))})
vreq0 req0 0 pwl(0 {vdd*(floor(code_start/1) - 2*floor(code_start/2))} {t_request} {vdd*(floor(code_start/1) - 2*floor(code_start/2))} {t_request + 0.5n} {vdd*(floor(code_req/1) - 2*floor(code_req/2))})

* ngspice runs a d_cosim instance for one analysis only, so a deck's static reference is a
* second analysis after alterparam sequencer_on=0 and reset, in which fixed sources take the
* bridges' place: pd low and the code pins at static_code. pd_held=1 holds pd low with the
* sequencer running.
.param sequencer_on=1
.param static_code=0
.param pd_held=0
.if (sequencer_on == 1)

* Equal thresholds keep the bridged clock from passing through X, which
* Icarus would count as a second rising edge.
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ainputs [clk rst_n enable req4 req3 req2 req1 req0] [clk_d rst_n_d enable_d req4_d req3_d req2_d req1_d req0_d] sequencer_in

* The first node of each list is bit 7 of in and bit 5 of out. Bit 5
* carries the complement of pd (see the wrapper), so ~ makes pd_d high at the
* operating point. The output delay stands for a clock-to-output time, in
* place of the 1 ns default.
asequencer [clk_d rst_n_d enable_d req4_d req3_d req2_d req1_d req0_d] [~pd_d b4_d b3_d b2_d b1_d b0_d] lna_sequencer_cosim
.model lna_sequencer_cosim d_cosim simulation="ivlng" delay=200p sim_args=["$ROOT/build/rtl/lna_sequencer_cosim.vvp"]

.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
aoutputs [pd_d b4_d b3_d b2_d b1_d b0_d] [pd_bridge b4_logic b3_logic b2_logic b1_logic b0_logic] sequencer_out
bpd_held pd_logic 0 v = (1 - {pd_held})*v(pd_bridge)

.else

vpd_static pd_logic 0 0
vb4_static b4_logic 0 {vdd*(floor(static_code/16) - 2*floor(static_code/32))}
vb3_static b3_logic 0 {vdd*(floor(static_code/8) - 2*floor(static_code/16))}
vb2_static b2_logic 0 {vdd*(floor(static_code/4) - 2*floor(static_code/8))}
vb1_static b1_logic 0 {vdd*(floor(static_code/2) - 2*floor(static_code/4))}
vb0_static b0_logic 0 {vdd*(static_code - 2*floor(static_code/2))}

.endif

* output buffers and their wires
xpd_buffer pd pd_logic vdd 0 sg13g2_buf_2
xb4_buffer b4 b4_logic vdd 0 sg13g2_buf_2
xb3_buffer b3 b3_logic vdd 0 sg13g2_buf_2
xb2_buffer b2 b2_logic vdd 0 sg13g2_buf_2
xb1_buffer b1 b1_logic vdd 0 sg13g2_buf_2
xb0_buffer b0 b0_logic vdd 0 sg13g2_buf_2
xpd_wire pd 0 cparasitic c=10f
xb4_wire b4 0 cparasitic c=10f
xb3_wire b3 0 cparasitic c=10f
xb2_wire b2 0 cparasitic c=10f
xb1_wire b1 0 cparasitic c=10f
xb0_wire b0 0 cparasitic c=10f
