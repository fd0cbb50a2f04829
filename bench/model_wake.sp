SEMPER-GAIN model block: stage currents after pd falls, and vctrl after a one-code step
* tools/model_bench.py runs this deck with semper_gain_split.sp in the run folder.
.include semper_gain_split.sp
.include fixture.inc
.param trim=8
.param t_pd=20n t_code_step=900n t_stop=1300n
.csparam t_pd={t_pd}
.csparam t_step={t_code_step}
.csparam t_stop={t_stop}

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 vctrl vctrl cha chb semper_gain_split
rsource rfin 0 50
rload rfout 0 50

* pd falls, code 30 then 31, through 1 kohm with 0.5 ns edges
vpd pds 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + 0.5n} 0)
rpd pds pd 1k
vc4 cs4 0 {vdd}
vc3 cs3 0 {vdd}
vc2 cs2 0 {vdd}
vc1 cs1 0 {vdd}
vc0 cs0 0 pwl(0 0 {t_code_step} 0 {t_code_step + 0.5n} {vdd})
rc4 cs4 code4 1k
rc3 cs3 code3 1k
rc2 cs2 code2 1k
rc1 cs1 code1 1k
rc0 cs0 code0 1k
.save v(vctrl) i(l.xdut.xls.lcoil) i(l.xdut.xld2.lcoil) i(vsupply)

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
tran 1n $&t_stop 0 2n
let i1 = i(l.xdut.xls.lcoil)
let i3 = i(l.xdut.xld2.lcoil)
let t_settled_from = t_step - 100n
meas tran i1_final avg i1 from=$&t_settled_from to=$&t_step
meas tran i3_final avg i3 from=$&t_settled_from to=$&t_step
let i1_mark = 0.632*i1_final
let i3_mark = 0.632*i3_final
meas tran t1 when i1=$&i1_mark rise=1
meas tran t3 when i3=$&i3_mark rise=1

* vctrl's time constant on the one-code step
let t_before = t_step - 1n
let t_after_from = t_stop - 50n
meas tran v_before find v(vctrl) at=$&t_before
meas tran v_after avg v(vctrl) from=$&t_after_from to=$&t_stop
let v_mark = v_before + 0.632*(v_after - v_before)
meas tran t_dac when v(vctrl)=$&v_mark cross=last
let tau1 = (t1 - t_pd)*1e9
let tau3 = (t3 - t_pd)*1e9
let tau_dac = (t_dac - t_step)*1e9
echo "tau_stage1 $&tau1"
echo "tau_stage2 $&tau3"
echo "tau_dac $&tau_dac"
.endc
.end
