* Ringing after the input kick at every code, read at the load
* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu
.control
set noaskquit
let decay_all = vector(32)*0
let k = 0
while k < 32
  alterparam code = $&k
  reset
  tran 5p 12n 0 5p
  let swing = abs(v(load))
  meas tran early max swing from=0.5n to=5.5n
  meas tran late max swing from=7n to=12n
  if early lt 1e-6
    echo "error: the kick does not reach rfout at code $&k"
    quit 1
  end
  let ratio = late/early
  let const.decay_all[const.k] = ratio
  echo "code $&k ringing_ratio $&ratio"
  setplot const
  let k = k + 1
end
let ringing_ratio_max = vecmax(decay_all)
echo "ringing_ratio_max = $&ringing_ratio_max"
.endc
