SEMPER-GAIN in its package: impedance of the core's supply behind its bond wire, code 31
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include package.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin semper_gain
+ lg=6n ls=1.1n
rsource rfin_port 0 50
rload rfout_port 0 50

* 1 A of AC current into the macro's VDD against its VSS, so V(vdd, vss) is the impedance
iprobe vss vdd dc 0 ac 1

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit
let z_band_max_ohm = 0
let z_peak_ohm = 0
let z_peak_ghz = 0
ac lin 41 2.1e9 2.5e9
let z_band = mag(v(vdd) - v(vss))
let const.z_band_max_ohm = vecmax(z_band)

* the wire against the decoupling, 0.1 to 5 GHz: the resonance must stay damped
ac dec 100 1e8 5e9
let z = mag(v(vdd) - v(vss))
let const.z_peak_ohm = vecmax(z)
let point = 0
while point < length(z)
  if z[point] = const.z_peak_ohm
    let const.z_peak_ghz = real(frequency[point])/1e9
  end
  let point = point + 1
end
setplot const
echo "z_band_max_ohm = $&z_band_max_ohm"
echo "z_peak_ohm = $&z_peak_ohm"
echo "z_peak_ghz = $&z_peak_ghz"
.endc
.end
