SEMPER-GAIN supply current against trim code, one mismatch sample
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
rsource rfin 0 50
rload rfout 0 50
.csparam vdd_value={vdd}

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let idd_all = vector(16)*0
let target = 8.5e-3

* Operating point at every trim code. The pins are set with alter rather than alterparam,
* so no reset is needed between codes, which halves the run on the extracted core.
let t = 0
while t < 16
  let bit3 = vdd_value*floor(t/8)
  let bit2 = vdd_value*(floor(t/4) - 2*floor(t/8))
  let bit1 = vdd_value*(floor(t/2) - 2*floor(t/4))
  let bit0 = vdd_value*(t - 2*floor(t/2))
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  destroy all
  op
  let const.idd_all[const.t] = -i(vsupply)
  setplot const
  let idd_ma_t = idd_all[t]*1e3
  echo "trim $&t idd_ma $&idd_ma_t"
  let t = t + 1
end

* nearest to 8.5 mA
let best = 0
let t = 1
while t < 16
  if abs(idd_all[t] - target) < abs(idd_all[best] - target)
    let best = t
  end
  let t = t + 1
end
* The two operating points that are reported are each checked by a short transient started
* from them: a false solution moves there, so a supply current that drifts by more than 0.1 %
* fails the run.
let checked = vector(2)
let checked[0] = best
let checked[1] = 8
let k = 0
while k < 2
  let t = checked[k]
  let bit3 = vdd_value*floor(t/8)
  let bit2 = vdd_value*(floor(t/4) - 2*floor(t/8))
  let bit1 = vdd_value*(floor(t/2) - 2*floor(t/4))
  let bit0 = vdd_value*(t - 2*floor(t/2))
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  destroy all
  tran 0.1n 20n
  let idd_tran = -i(vsupply)
  let drift = abs(idd_tran[length(idd_tran)-1]/const.idd_all[const.t] - 1)
  if drift > 1e-3
    echo "error: the operating point at trim $&t did not hold in transient (drift $&drift)"
    quit 1
  end
  setplot const
  let k = k + 1
end

let idd_ma = idd_all[best]*1e3
let idd_untrimmed_ma = idd_all[8]*1e3
let trim_code = best
echo "idd_ma = $&idd_ma"
echo "idd_untrimmed_ma = $&idd_untrimmed_ma"
echo "trim_code = $&trim_code"
.endc
.end
