SEMPER-GAIN S-parameters at code 31 over the band, and mu at every code
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let mu_all = vector(32)*0 + 1e9

* band at code 31
alterparam code=31
reset
sp lin 41 2.1e9 2.5e9
let s21_min_db = vecmin(db(s_2_1))
let s22_max_db = vecmax(db(s_2_2))
let s11_max_db = vecmax(db(s_1_1))
echo "s21_min_db = $&s21_min_db"
echo "s22_max_db = $&s22_max_db"
echo "s11_code31_max_db = $&s11_max_db"

* mu from 0.1 to 20 GHz at every code
setplot const
let k = 0
while k < 32
  alterparam code = $&k
  reset
  sp dec 20 1e8 2e10
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
  let mu_code = vecmin(mu)
  let const.mu_all[const.k] = mu_code
  echo "mu_code$&k = $&mu_code"
  setplot const
  let k = k + 1
end
let mu_min = vecmin(mu_all)
echo "mu_min = $&mu_min"
.endc
.end
