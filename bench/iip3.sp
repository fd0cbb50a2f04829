SEMPER-GAIN input 1 dB compression point and two-tone IIP3 at code 31
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31
* available power of each tone at the input, dBm, and the second tone on or off
.param pin_dbm=-40
.param two_tone=1
.param vtone={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain

* tones at 2.30 and 2.40 GHz: every product lies on the 100 MHz grid, so 10 ns of record holds whole periods
vtone1 s1 0 dc 0 ac 1 sin(0 {vtone} 2.30e9)
vtone2 s2 s1 dc 0 sin(0 {vtone*two_tone} 2.40e9)
rsource s2 rfin 50
rload rfout 0 50

* KLU in place of ngspice's default sparse solver, which spent about half of the ramp and
* codes runs at tt factorising the extracted netlists' matrix (note on CI time)
.option klu

.control
set noaskquit

* Each level is a 30 ns transient whose last 10 ns are analysed, started from an operating
* point of its own: a tran straight after reset gave a gain 0.18 dB off. The slow bias nodes
* (M1's gate near 80 ns) have not followed the rectified signal by then, which is
* small at the two-tone levels, where the fundamental is checked against .ac.
let drop_limit = 0.2
let slope_low = 2.7
let slope_high = 3.3

* A vector is only written into another plot if it already exists there.
let g1_ss = 0
let g2_ss = 0
let drop = 0
let level_all = vector(5)
let p3_all = vector(5)
let drop_all = vector(5)
let p1_all = vector(5)

* small-signal transducer gain at both tones, 1 V of EMF behind 50 ohm
ac lin 11 2.30e9 2.40e9
let gain_ss = db(2*v(rfout))
let const.g1_ss = gain_ss[0]
let const.g2_ss = gain_ss[10]
setplot const
if g1_ss lt -20
  echo "error: no signal reaches rfout (small-signal gain $&g1_ss dB)"
  quit 1
end

* single tone: 4 dB steps up from -40 dBm until the gain has dropped by 1 dB
alterparam two_tone = 0
let level = -40
let prev_level = 0
let prev_drop = 0
let bracketed = 0
let first = 1
while level le 0
  alterparam pin_dbm = $&level
  reset
  destroy all
  op
  tran 5p 30n 20n 5p
  linearize v(rfout)
  let t = time
  let v = v(rfout)
  let whole = t lt 29.999n
  let share = mean(whole)
  let w1 = 2*pi*2.30e9
  let a1 = sqrt((2*mean(v*cos(w1*t)*whole)/share)^2 + (2*mean(v*sin(w1*t)*whole)/share)^2)
  let const.drop = const.g1_ss - (10*log10(a1^2/100/1e-3) - const.level)
  setplot const
  echo "single tone $&level dBm gain drop $&drop dB"
  if drop ge 1
    if first eq 1
      echo "error: the gain has already dropped by 1 dB at the lowest level, $&level dBm"
      quit 1
    end
    let bracketed = 1
    break
  end
  let first = 0
  let prev_level = level
  let prev_drop = drop
  let level = level + 4
end
if bracketed eq 0
  echo "error: the gain never dropped by 1 dB up to 0 dBm"
  quit 1
end

* three secant steps from the bracket, each on the two latest levels
let last_level = level
let last_drop = drop
let step = 0
while step lt 3
  let guess = last_level + (1 - last_drop)*(last_level - prev_level)/(last_drop - prev_drop)
  alterparam pin_dbm = $&guess
  reset
  destroy all
  op
  tran 5p 30n 20n 5p
  linearize v(rfout)
  let t = time
  let v = v(rfout)
  let whole = t lt 29.999n
  let share = mean(whole)
  let w1 = 2*pi*2.30e9
  let a1 = sqrt((2*mean(v*cos(w1*t)*whole)/share)^2 + (2*mean(v*sin(w1*t)*whole)/share)^2)
  let const.drop = const.g1_ss - (10*log10(a1^2/100/1e-3) - const.guess)
  setplot const
  echo "single tone $&guess dBm gain drop $&drop dB"
  let prev_level = last_level
  let prev_drop = last_drop
  let last_level = guess
  let last_drop = drop
  let step = step + 1
end
if abs(last_drop - 1) gt 0.02
  echo "error: the search for the 1 dB compression point ended $&last_drop dB down"
  quit 1
end
let p1db_dbm = last_level + (1 - last_drop)*(last_level - prev_level)/(last_drop - prev_drop)

* two tones at 12 to 24 dB below the compression point, in 3 dB steps
alterparam two_tone = 1
let k = 0
while k lt 5
  let tone_level = p1db_dbm - 12 - 3*k
  alterparam pin_dbm = $&tone_level
  reset
  destroy all
  op
  tran 5p 30n 20n 5p
  linearize v(rfout)
  let t = time
  let v = v(rfout)
  let whole = t lt 29.999n
  let share = mean(whole)
  let w1 = 2*pi*2.30e9
  let w2 = 2*pi*2.40e9
  let w3l = 2*w1 - w2
  let w3h = 2*w2 - w1
  let a1 = sqrt((2*mean(v*cos(w1*t)*whole)/share)^2 + (2*mean(v*sin(w1*t)*whole)/share)^2)
  let a2 = sqrt((2*mean(v*cos(w2*t)*whole)/share)^2 + (2*mean(v*sin(w2*t)*whole)/share)^2)
  let a3l = sqrt((2*mean(v*cos(w3l*t)*whole)/share)^2 + (2*mean(v*sin(w3l*t)*whole)/share)^2)
  let a3h = sqrt((2*mean(v*cos(w3h*t)*whole)/share)^2 + (2*mean(v*sin(w3h*t)*whole)/share)^2)
  let p1 = 10*log10(a1^2/100/1e-3)
  let p2 = 10*log10(a2^2/100/1e-3)
  let p3 = 10*log10(max(a3l, a3h)^2/100/1e-3)
  let drop1 = abs(const.g1_ss - (p1 - const.tone_level))
  let drop2 = abs(const.g2_ss - (p2 - const.tone_level))
  let const.level_all[const.k] = const.tone_level
  let const.p3_all[const.k] = p3
  let const.drop_all[const.k] = max(drop1, drop2)
  let const.p1_all[const.k] = min(p1, p2)
  setplot const
  let p3_now = p3_all[k]
  let drop_now = drop_all[k]
  echo "two tones $&tone_level dBm each: gain off small-signal by $&drop_now dB, im3 $&p3_now dBm"
  let k = k + 1
end

* IIP3 stands only where the fundamental is unsquashed and IM3 moves 3 dB per dB,
* so the highest pair of levels 6 dB apart that meets both is taken
let chosen = -1
let k = 2
while k ge 0
  let slope_now = (p3_all[k] - p3_all[k + 2])/6
  let drop_now = max(drop_all[k], drop_all[k + 2])
  let upper = level_all[k]
  echo "pair from $&upper dBm: gain off by $&drop_now dB, im3 slope $&slope_now"
  if (drop_now le drop_limit) and (slope_now ge slope_low) and (slope_now le slope_high)
    let chosen = k
  end
  let k = k - 1
end
if chosen lt 0
  echo "error: no pair of levels 6 dB apart has the fundamental within $&drop_limit dB and IM3 moving 3 dB per dB"
  quit 1
end
let pin_two_tone_dbm = level_all[chosen]
let gain_drop_db = max(drop_all[chosen], drop_all[chosen + 2])
let im3_slope = (p3_all[chosen] - p3_all[chosen + 2])/6
let ss_gain_db = g1_ss
let tone_gain_db = p1_all[chosen] - pin_two_tone_dbm
let im3_dbm = p3_all[chosen]
let iip3_dbm = pin_two_tone_dbm + (p1_all[chosen] - p3_all[chosen])/2
echo "ss_gain_db = $&ss_gain_db"
echo "p1db_dbm = $&p1db_dbm"
echo "pin_two_tone_dbm = $&pin_two_tone_dbm"
echo "tone_gain_db = $&tone_gain_db"
echo "gain_drop_db = $&gain_drop_db"
echo "im3_dbm = $&im3_dbm"
echo "im3_slope = $&im3_slope"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
