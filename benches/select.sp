select comparator on two trimmed dividers, both orders 100 mV apart
.param vteg=3.0 vpeg=2.9

vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias

* teg, settled open circuit
vteg tegsrc 0 {vteg}
rteg tegsrc teg 20k
cteg teg 0 47n
* stated, as rect is: the operating point of the two rhigh strings can land away from the source
* (teg at 2.995 V against 2.9 V in a fast mismatch sample), and 20k into 47n takes 1 ms to correct it
.ic v(teg)={vteg}
xdteg teg teg4 teg8 0 0 0 vdd vhigh vdd 0 divider

* rectified peg node at its peak
crect rect 0 0.2u
.ic v(rect)={vpeg}
xdpeg rect peg4 peg8 0 0 0 vdd vhigh vdd 0 divider stretch=2

* rail selector gives vhigh at the higher source
xrail teg rect vdd vhigh 0 nbias rail_select

xmux vdd teg4 teg8 peg4 peg8 tap4 tap8 vdd 0 source_mux

* strobe for one clock cycle through a logic inverter
vstrobe strobe_n 0 pwl(0 {vdd} 10u {vdd} 10.05u 0 110u 0 110.05u {vdd})
xsp strobe strobe_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic
xsn strobe strobe_n 0 0 sg13_lv_nmos w=0.5u l=0.13u $ logic

xcmp teg8 peg8 strobe cmp vdd 0 pbias select_comparator

* register input standing in for the sequencer
xlp cmp_n cmp vdd vdd sg13_lv_pmos w=1u l=0.13u $ register input size
xln cmp_n cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u $ register input size

.option method=gear reltol=1e-4
.save v(cmp) v(teg8) v(peg8) v(vdd)

.control
set tegs = ( 2.4 2.3 3.0 2.9 3.3 3.2 )
set pegs = ( 2.3 2.4 2.9 3.0 3.2 3.3 )
let gaps = vector(6)
let verdicts = vector(6)*0
let k = 0

while k < 6
  let n = k + 1
  set kk = $&n
  alterparam vteg = $tegs[$kk]
  alterparam vpeg = $pegs[$kk]
  reset
  tran 0.2u 112u

* cmp must hold its level from 20 us after the strobe rises to the decision
  let half = v(vdd)[0]/2
  let window = (time ge 30u) & (time le 109.9u)
  let lowest = vecmin(v(cmp) + 10*(1 - window))
  let highest = vecmax(v(cmp) - 10*(1 - window))
  let difference = v(teg8) - v(peg8)
  let sampled = 1e3
  meas tran sampled find difference at=109.9u

  let teg_higher = $tegs[$kk] gt $pegs[$kk]
  let finished = time[length(time) - 1] ge 111.9u
  let right = finished & ((teg_higher & (lowest gt half)) | (not(teg_higher) & (highest lt half) & (sampled lt 1)))
  let gap = abs(sampled)*1e3
  echo "case $kk teg $tegs[$kk] peg $pegs[$kk] gap_mv $&gap cmp_min $&lowest cmp_max $&highest right $&right"
  set gap = "$&gap"
  set right = "$&right"

  setplot const
  let gaps[k] = $gap
  let verdicts[k] = $right
  let k = k + 1
end

let decisions = length(verdicts)
let correct_pct = 100*mean(verdicts)
let margin_mv = vecmin(gaps)
echo "correct_pct = $&correct_pct"
echo "margin_mv = $&margin_mv"
echo "decisions = $&decisions"
.endc
.end
