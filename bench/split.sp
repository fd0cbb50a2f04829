SEMPER-GAIN gain split at 2.3 GHz: source EMF to node A and node A to RFOUT, codes 0 and 31
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

* 50 ohm source and load, 1 V EMF
vemf emf 0 dc 0 ac 1
rsource emf rfin 50
rload rfout 0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let gain_a = vector(2)*0 - 1e3
let gain_out = vector(2)*0 - 1e3
let k = 0

foreach c 0 31
  alterparam code = $c
  reset
  ac lin 1 2.3e9 2.3e9
  let a_db = db(v(xdut.d1)/v(emf))
  let out_db = db(v(rfout)/v(xdut.d1))
  echo "code $c gain_a_db $&a_db gain_out_db $&out_db"
  let const.gain_a[const.k] = a_db
  let const.gain_out[const.k] = out_db
  setplot const
  let k = k + 1
end

* a measure that did not run leaves its sentinel and prints nothing
if (gain_a[0] gt -900) and (gain_a[1] gt -900) and (gain_out[0] gt -900) and (gain_out[1] gt -900)
  let gain_a_code0_db = gain_a[0]
  let gain_a_code31_db = gain_a[1]
  let gain_out_code0_db = gain_out[0]
  let gain_out_code31_db = gain_out[1]
  let node_a_share_db = gain_a[1] - gain_a[0]
  let stage2_share_db = gain_out[1] - gain_out[0]
  echo "gain_a_code0_db = $&gain_a_code0_db"
  echo "gain_a_code31_db = $&gain_a_code31_db"
  echo "gain_out_code0_db = $&gain_out_code0_db"
  echo "gain_out_code31_db = $&gain_out_code31_db"
  echo "node_a_share_db = $&node_a_share_db"
  echo "stage2_share_db = $&stage2_share_db"
else
  echo "split: a gain did not run, no figures printed"
end
.endc
.end
