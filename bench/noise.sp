SEMPER-GAIN noise figure at code 31 over the band, referred to a 290 K source
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

* Source and load resistors are noiseless: F is formed from the amplifier's own input-referred
* noise over 4kT0R with T0 = 290 K, because the circuit runs at the corner's temperature.
vsource src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set noaskquit
* A dead output would make the input-referred noise huge but finite, so the gain is checked first.
ac lin 41 2.1e9 2.5e9
let gain_min = vecmin(mag(v(rfout)))
if gain_min lt 0.01
  echo "error: no signal reaches rfout (gain $&gain_min)"
  quit 1
end

noise v(rfout) vsource lin 41 2.1e9 2.5e9
setplot noise1
let f = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(f)
let nf_max_db = vecmax(nf)
let nf_low_db = nf[0]
let nf_mid_db = nf[20]
let nf_high_db = nf[40]
echo "nf_max_db = $&nf_max_db"
echo "nf_2g1_db = $&nf_low_db"
echo "nf_2g3_db = $&nf_mid_db"
echo "nf_2g5_db = $&nf_high_db"

* curve over the band, printed without an equals sign
let point = 0
while point < 41
  let f_ghz = real(frequency[point])/1e9
  let nf_point = nf[point]
  echo "nf code 31 f_ghz $&f_ghz nf_db $&nf_point"
  let point = point + 1
end
.endc
.end
