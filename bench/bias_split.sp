SEMPER-GAIN bias lines against their share of IREF, and stage currents against their replicas
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
rsource rfin 0 50
rload rfout 0 50

.control
set noaskquit
op
let iref_a = abs(i(virefpin))
let idd_op = -i(vsupply)

* bias lines: the current each line delivers against IREF times its finger ratio
* Trim 8 is nominal (50 units, the master's own), and the DAC copy is 20 of the 50 units.
let trim_nf = @n.xdut.xbias.xtrim_diode.nsg13_lv_pmos[nf]
let dac_nf = @n.xdut.xbias.xdac_diode.nsg13_lv_pmos[nf]
let ib1_error_pct = (abs(@n.xdut.xbias.xout_ib1.nsg13_lv_pmos[ids]) / (iref_a * @n.xdut.xbias.xout_ib1.nsg13_lv_pmos[nf] / trim_nf) - 1) * 100
let ib3_error_pct = (abs(@n.xdut.xbias.xout_ib3.nsg13_lv_pmos[ids]) / (iref_a * @n.xdut.xbias.xout_ib3.nsg13_lv_pmos[nf] / trim_nf) - 1) * 100
let ibuf_error_pct = (abs(@n.xdut.xbias.xout_ibuf.nsg13_lv_pmos[ids]) / (iref_a * @n.xdut.xbias.xout_ibuf.nsg13_lv_pmos[nf] / trim_nf) - 1) * 100
let string_error_pct = (abs(@n.xdut.xbias.xout_string.nsg13_lv_pmos[ids]) / (iref_a * 0.4 * @n.xdut.xbias.xout_string.nsg13_lv_pmos[nf] / dac_nf) - 1) * 100
let rep_error_pct = (abs(@n.xdut.xbias.xout_rep.nsg13_lv_pmos[ids]) / (iref_a * 0.4 * @n.xdut.xbias.xout_rep.nsg13_lv_pmos[nf] / dac_nf) - 1) * 100
let amp_error_pct = (abs(@n.xdut.xbias.xout_amp.nsg13_lv_pmos[ids]) / (iref_a * 0.4 * @n.xdut.xbias.xout_amp.nsg13_lv_pmos[nf] / dac_nf) - 1) * 100

* copies: each stage current against its replica times the width ratio
let m1_ma = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[ids] * 1e3
let m3_ma = @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids] * 1e3
let sink_ma = @n.xdut.xcore.xbuf.xm6.nsg13_lv_nmos[ids] * 1e3
let m1_copy_pct = (@n.xdut.xcore.xin.xm1.nsg13_lv_nmos[ids] / @n.xdut.xcore.xin.xm1r.nsg13_lv_nmos[ids] / (@n.xdut.xcore.xin.xm1.nsg13_lv_nmos[w] / @n.xdut.xcore.xin.xm1r.nsg13_lv_nmos[w]) - 1) * 100
let m3_copy_pct = (@n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids] / @n.xdut.xcore.xgain.xm3r.nsg13_lv_nmos[ids] / (@n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[w] / @n.xdut.xcore.xgain.xm3r.nsg13_lv_nmos[w]) - 1) * 100
let sink_copy_pct = (@n.xdut.xcore.xbuf.xm6.nsg13_lv_nmos[ids] / @n.xdut.xcore.xbuf.xm6r.nsg13_lv_nmos[ids] / (@n.xdut.xcore.xbuf.xm6.nsg13_lv_nmos[w] / @n.xdut.xcore.xbuf.xm6r.nsg13_lv_nmos[w]) - 1) * 100

* node levels
let iref_pin_v = v(iref)
let master_v = v(xdut.xbias.master)
let trim_gate_v = v(xdut.xbias.trim_gate)
let ib1_v = v(xdut.ib1)
let ib3_v = v(xdut.ib3)
let ibuf_v = v(xdut.ibuf)
let follower_source_v = v(xdut.xcore.xbuf.src)
let iref_ua = iref_a * 1e6
let idd_ma = idd_op * 1e3

* The operating point is checked by a short transient started from it, as in the trim bench.
tran 0.1n 20n
let idd_tran = -i(vsupply)
let drift = abs(idd_tran[length(idd_tran) - 1] / op1.idd_op - 1)
if drift > 1e-3
  echo "error: the operating point did not hold in transient (drift $&drift)"
  quit 1
end
setplot op1

echo "iref_ua = $&iref_ua"
echo "iref_pin_v = $&iref_pin_v"
echo "idd_ma = $&idd_ma"
echo "ib1_error_pct = $&ib1_error_pct"
echo "ib3_error_pct = $&ib3_error_pct"
echo "ibuf_error_pct = $&ibuf_error_pct"
echo "string_error_pct = $&string_error_pct"
echo "rep_error_pct = $&rep_error_pct"
echo "amp_error_pct = $&amp_error_pct"
echo "m1_ma = $&m1_ma"
echo "m3_ma = $&m3_ma"
echo "sink_ma = $&sink_ma"
echo "m1_copy_pct = $&m1_copy_pct"
echo "m3_copy_pct = $&m3_copy_pct"
echo "sink_copy_pct = $&sink_copy_pct"
echo "master_v = $&master_v"
echo "trim_gate_v = $&trim_gate_v"
echo "ib1_v = $&ib1_v"
echo "ib3_v = $&ib3_v"
echo "ibuf_v = $&ibuf_v"
echo "follower_source_v = $&follower_source_v"
.endc
.end
