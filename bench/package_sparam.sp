SEMPER-GAIN in its package: S21 at code 31, S11 at every code and mu at every code to 40 GHz
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include package.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin semper_gain
+ lg=6n ls=1.1n
vport1 rfin_port 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_port 0 dc 0 ac 0 portnum 2 z0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let s11_all = vector(32)*0 - 1e9
let mu_low_all = vector(32)*0 + 1e9
let mu_high_all = vector(32)*0 + 1e9
let f_low_all = vector(32)*0
let f_high_all = vector(32)*0
let s21_min_db = -1e9

let k = 0
while k < 32
  alterparam code = $&k
  reset

  * band
  sp lin 41 2.1e9 2.5e9
  let s11_band = vecmax(db(s_1_1))
  let const.s11_all[const.k] = s11_band
  if k eq 31
    let s21_code31 = vecmin(db(s_2_1))
    let const.s21_min_db = s21_code31
  end

  * mu below 0.5 GHz, where the output's DC block holds it near 1/|S22|, and above
  sp dec 50 1e7 5e8
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
  let mu_least = vecmin(mu)
  let point = 0
  while point < length(mu)
    if mu[point] = mu_least
      let const.f_low_all[const.k] = real(frequency[point])
    end
    let point = point + 1
  end
  let const.mu_low_all[const.k] = mu_least

  sp dec 50 5e8 4e10
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
  let mu_least = vecmin(mu)
  let point = 0
  while point < length(mu)
    if mu[point] = mu_least
      let const.f_high_all[const.k] = real(frequency[point])
    end
    let point = point + 1
  end
  let const.mu_high_all[const.k] = mu_least

  setplot const
  let s11_k = s11_all[k]
  let mu_low_k = mu_low_all[k]
  let mu_high_k = mu_high_all[k]
  let f_low_k = f_low_all[k]/1e9
  let f_high_k = f_high_all[k]/1e9
  echo "code $&k s11_max_db $&s11_k mu_low $&mu_low_k at_ghz $&f_low_k mu_high $&mu_high_k at_ghz $&f_high_k"
  let k = k + 1
end

* worst over the codes, with where it falls
let s11_max_db = vecmax(s11_all)
let mu_low_min = vecmin(mu_low_all)
let mu_high_min = vecmin(mu_high_all)
let k = 0
while k < 32
  if mu_low_all[k] = mu_low_min
    let mu_low_ghz = f_low_all[k]/1e9
    let mu_low_code = k
  end
  if mu_high_all[k] = mu_high_min
    let mu_high_ghz = f_high_all[k]/1e9
    let mu_high_code = k
  end
  let k = k + 1
end
echo "s21_min_db = $&s21_min_db"
echo "s11_max_db = $&s11_max_db"
echo "mu_low_min = $&mu_low_min"
echo "mu_low_ghz = $&mu_low_ghz"
echo "mu_low_code = $&mu_low_code"
echo "mu_high_min = $&mu_high_min"
echo "mu_high_ghz = $&mu_high_ghz"
echo "mu_high_code = $&mu_high_code"
.endc
.end
