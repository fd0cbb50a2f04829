SEMPER-GAIN gain against code: S21 at 2.3 GHz and S11 over the band for codes 0 to 31
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=0

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let s21_all = vector(32)*0
let s11_all = vector(32)*0
let vctrl_all = vector(32)*0

* 2.3 GHz is point 4 of the nine
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let const.vctrl_all[const.k] = v(xdut.vctrl)
  sp lin 9 2.1e9 2.5e9
  let s21_mid = db(s_2_1[4])
  let s11_band = vecmax(db(s_1_1))
  let const.s21_all[const.k] = s21_mid
  let const.s11_all[const.k] = s11_band
  let vctrl_code = const.vctrl_all[const.k]
  echo "code $&k vctrl $&vctrl_code s21_db $&s21_mid s11_max_db $&s11_band"

  * band curves at the two ends of the range, printed without an equals sign
  if (k eq 0) or (k eq 31)
    let point = 0
    while point < 9
      let f_ghz = real(frequency[point])/1e9
      let s11_point = db(s_1_1[point])
      let s21_point = db(s_2_1[point])
      echo "band code $&k f_ghz $&f_ghz s11_db $&s11_point s21_db $&s21_point"
      let point = point + 1
    end
  end
  setplot const
  let k = k + 1
end

* range, least step and where the gain is lowest
let range_db = s21_all[31] - s21_all[0]
let steps = s21_all[1,31] - s21_all[0,30]
let least_step_db = vecmin(steps)
let s11_max_db = vecmax(s11_all)
let lowest = vecmin(s21_all)
let gain_min_code = 0
let k = 0
while k < 32
  if s21_all[k] = lowest
    let gain_min_code = k
  end
  let k = k + 1
end
echo "range_db = $&range_db"
echo "least_step_db = $&least_step_db"
echo "s11_max_db = $&s11_max_db"
echo "gain_min_code = $&gain_min_code"
.endc
.end
