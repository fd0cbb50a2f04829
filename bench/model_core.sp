SEMPER-GAIN model block: the RF core four-port with the GCT off, and vctrl at every code
* tools/model_bench.py runs this deck. It writes semper_gain_split.sp into the run folder: the
* top with the DAC's output and the core's vctrl pin apart and the GCT channel's ends as ports.
.include semper_gain_split.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31
.param vc_off=0
.param freq_points=9 freq_start=2.1e9 freq_stop=2.5e9
.param codes=32
.csparam vdd_value={vdd}
.csparam freq_points={freq_points}
.csparam freq_start={freq_start}
.csparam freq_stop={freq_stop}
.csparam codes={codes}

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 vctrl_dac vctrl_core cha chb semper_gain_split
vcontrol vctrl_core 0 {vc_off}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vport3 cha 0 dc 0 ac 0 portnum 3 z0 50
vport4 chb 0 dc 0 ac 0 portnum 4 z0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
op
let idd = -i(vsupply)*1e3
echo "idd_on $&idd"

* the four-port over the band
sp lin $&freq_points $&freq_start $&freq_stop
let f = 0
while f < freq_points
  let hz = real(frequency[f])
  echo "freq $&f $&hz"
  let re = real(s_1_1[f])
  let im = imag(s_1_1[f])
  echo "s $&f 0 0 $&re $&im"
  let re = real(s_1_2[f])
  let im = imag(s_1_2[f])
  echo "s $&f 0 1 $&re $&im"
  let re = real(s_1_3[f])
  let im = imag(s_1_3[f])
  echo "s $&f 0 2 $&re $&im"
  let re = real(s_1_4[f])
  let im = imag(s_1_4[f])
  echo "s $&f 0 3 $&re $&im"
  let re = real(s_2_1[f])
  let im = imag(s_2_1[f])
  echo "s $&f 1 0 $&re $&im"
  let re = real(s_2_2[f])
  let im = imag(s_2_2[f])
  echo "s $&f 1 1 $&re $&im"
  let re = real(s_2_3[f])
  let im = imag(s_2_3[f])
  echo "s $&f 1 2 $&re $&im"
  let re = real(s_2_4[f])
  let im = imag(s_2_4[f])
  echo "s $&f 1 3 $&re $&im"
  let re = real(s_3_1[f])
  let im = imag(s_3_1[f])
  echo "s $&f 2 0 $&re $&im"
  let re = real(s_3_2[f])
  let im = imag(s_3_2[f])
  echo "s $&f 2 1 $&re $&im"
  let re = real(s_3_3[f])
  let im = imag(s_3_3[f])
  echo "s $&f 2 2 $&re $&im"
  let re = real(s_3_4[f])
  let im = imag(s_3_4[f])
  echo "s $&f 2 3 $&re $&im"
  let re = real(s_4_1[f])
  let im = imag(s_4_1[f])
  echo "s $&f 3 0 $&re $&im"
  let re = real(s_4_2[f])
  let im = imag(s_4_2[f])
  echo "s $&f 3 1 $&re $&im"
  let re = real(s_4_3[f])
  let im = imag(s_4_3[f])
  echo "s $&f 3 2 $&re $&im"
  let re = real(s_4_4[f])
  let im = imag(s_4_4[f])
  echo "s $&f 3 3 $&re $&im"
  let f = f + 1
end

* vctrl from the DAC at every code, its output unloaded as at the core's pin
setplot const
let k = 0
while k < codes
  let v4 = vdd_value*(floor(k/16) - 2*floor(k/32))
  let v3 = vdd_value*(floor(k/8) - 2*floor(k/16))
  let v2 = vdd_value*(floor(k/4) - 2*floor(k/8))
  let v1 = vdd_value*(floor(k/2) - 2*floor(k/4))
  let v0 = vdd_value*(k - 2*floor(k/2))
  alter vc4 dc = $&v4
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  op
  let vc = v(vctrl_dac)
  echo "vctrl $&k $&vc"
  setplot const
  let k = k + 1
end

* power-down current, with vctrl at VDD as the DAC leaves it
alter vpd dc = $&vdd_value
alter vcontrol dc = $&vdd_value
op
let idd = -i(vsupply)*1e3
echo "idd_off $&idd"
.endc
.end
