SEMPER-GAIN model block: noise of the RF core with the GCT off, referred to a 290 K source
* tools/model_bench.py runs this deck with semper_gain_split.sp in the run folder.
.include semper_gain_split.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31
.param vc_off=0
.param freq_points=9 freq_start=2.1e9 freq_stop=2.5e9
.csparam freq_points={freq_points}
.csparam freq_start={freq_start}
.csparam freq_stop={freq_stop}

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 vctrl_dac vctrl_core cha chb semper_gain_split
vcontrol vctrl_core 0 {vc_off}
vsource src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set noaskquit
noise v(rfout) vsource lin $&freq_points $&freq_start $&freq_stop
setplot noise1
let factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let f = 0
while f < freq_points
  let value = factor[f]
  echo "noise_factor $&f $&value"
  let f = f + 1
end
.endc
.end
