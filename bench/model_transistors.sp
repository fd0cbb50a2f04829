SEMPER-GAIN model bench: the whole circuit's S21 at 2.3 GHz and worst S11 over the band at every code
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=0
.param freq_points=9 freq_start=2.1e9 freq_stop=2.5e9
* the model bench runs the codes in two halves side by side
.param code_first=0 code_last=31
.csparam freq_points={freq_points}
.csparam freq_start={freq_start}
.csparam freq_stop={freq_stop}
.csparam code_first={code_first}
.csparam code_last={code_last}

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let mid = floor(freq_points/2)
let k = code_first
while k <= code_last
  alterparam code = $&k
  reset
  op
  sp lin $&freq_points $&freq_start $&freq_stop
  let s21 = db(s_2_1[mid])
  let s11 = vecmax(db(s_1_1))
  echo "transistor $&k $&s21 $&s11"
  setplot const
  let k = k + 1
end
.endc
.end
