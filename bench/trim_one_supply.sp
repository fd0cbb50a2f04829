SEMPER-GAIN supply current at 1.08 and 1.32 V with the trim searched once at 1.20 V, one mismatch sample
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include codepins.inc
.param trim=8 code=31

* The chip's reference is not on the macro's supply, so its stand-in stays at 1.20 V.
vsupply vdd_pin 0 1.2
rsupply vdd_pin vdd 0.1
.param vref_level=1.2
.include reference.inc

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
rsource rfin 0 50
rload rfout 0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let idd_all = vector(16)*0
let target = 8.5e-3
let supply = 1.2

* trim search at 1.20 V, the code pins at the same level
alter vc4 dc = 1.2
alter vc3 dc = 1.2
alter vc2 dc = 1.2
alter vc1 dc = 1.2
alter vc0 dc = 1.2
let t = 0
while t < 16
  let bit3 = supply*floor(t/8)
  let bit2 = supply*(floor(t/4) - 2*floor(t/8))
  let bit1 = supply*(floor(t/2) - 2*floor(t/4))
  let bit0 = supply*(t - 2*floor(t/2))
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  destroy all
  op
  let const.idd_all[const.t] = -i(vsupply)
  setplot const
  let t = t + 1
end
let best = 0
let t = 1
while t < 16
  if abs(idd_all[t] - target) < abs(idd_all[best] - target)
    let best = t
  end
  let t = t + 1
end
let idd_search_ma = idd_all[best]*1e3
echo "trim_code = $&best"
echo "idd_search_ma = $&idd_search_ma"

* the same trim code at both ends of the supply, the code and pin levels following VDD
let ends = vector(2)
let ends[0] = 1.08
let ends[1] = 1.32
let idd_ends = vector(2)
let idd_op = 0
let k = 0
while k < 2
  let supply = ends[k]
  let t = best
  let bit3 = supply*floor(t/8)
  let bit2 = supply*(floor(t/4) - 2*floor(t/8))
  let bit1 = supply*(floor(t/2) - 2*floor(t/4))
  let bit0 = supply*(t - 2*floor(t/2))
  alter vt3 dc = $&bit3
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  alter vc4 dc = $&supply
  alter vc3 dc = $&supply
  alter vc2 dc = $&supply
  alter vc1 dc = $&supply
  alter vc0 dc = $&supply
  alter vsupply dc = $&supply
  destroy all
  op
  let const.idd_op = -i(vsupply)

  * a false operating point moves in a short transient, so a drift over 0.1 % fails the run
  tran 0.1n 20n
  let idd_tran = -i(vsupply)
  let drift = abs(idd_tran[length(idd_tran)-1]/const.idd_op - 1)
  if drift > 1e-3
    echo "error: the operating point at $&supply V did not hold in transient (drift $&drift)"
    quit 1
  end
  setplot const
  let idd_ends[k] = idd_op
  let idd_k_ma = idd_op*1e3
  echo "vdd $&supply idd_ma $&idd_k_ma"
  let k = k + 1
end

let idd_low_supply_ma = idd_ends[0]*1e3
let idd_high_supply_ma = idd_ends[1]*1e3
let idd_one_trim_min_ma = vecmin(idd_ends)*1e3
let idd_one_trim_max_ma = vecmax(idd_ends)*1e3
echo "idd_low_supply_ma = $&idd_low_supply_ma"
echo "idd_high_supply_ma = $&idd_high_supply_ma"
echo "idd_one_trim_min_ma = $&idd_one_trim_min_ma"
echo "idd_one_trim_max_ma = $&idd_one_trim_max_ma"
.endc
.end
