enable comparator delay at 10 mV overdrive and supply
.param vcm=0.28

vdd vdd 0 {vdd}
vcomparator vdd_cmp 0 {vdd}
xbias vdd 0 pbias nbias bias

* threshold and tap, each through 100 kOhm
vref ref 0 {vcm}
rref ref inn 100k
vtap tap 0 pwl(0 {vcm-0.05} 20u {vcm-0.05} 20.05u {vcm+0.01} 40u {vcm+0.01} 40.05u {vcm+0.05}
+ 60u {vcm+0.05} 60.05u {vcm-0.01})
rtap tap inp 100k

xdut inp inn out vdd_cmp 0 pbias enable_comparator

* next stage is the enable latch
xlatch out 0 en vdd 0 enable_latch
xcw1 out 0 cparasitic c=10f

.option method=gear reltol=1e-4
.save v(inp) v(inn) v(out) v(vdd) i(vcomparator)

.control
let delays = vector(4)
let supplies = vector(4)
let k = 0
foreach common 0.28 0.45
  alterparam vcm = $common
  reset
  tran 20n 80u

  let half = v(vdd)[0]/2
  let input = v(inp) - v(inn)
  let current = -i(vcomparator)
  let rise = 1
  let fall = 1
  meas tran rise trig input val=0 rise=1 targ v(out) val=half rise=1
  meas tran fall trig input val=0 fall=1 targ v(out) val=half fall=1
  let low = 1
  let high = 1
  meas tran low avg current from=10u to=20u
  meas tran high avg current from=50u to=60u
  set rise = "$&rise"
  set fall = "$&fall"
  set low = "$&low"
  set high = "$&high"

  setplot const
  let delays[k] = $rise
  let delays[k+1] = $fall
  let supplies[k] = $low
  let supplies[k+1] = $high
  let k = k + 2
end

let delay_us = vecmax(delays)*1e6
let supply_ua = vecmax(supplies)*1e6
echo "delay_us = $&delay_us"
echo "supply_ua = $&supply_ua"
.endc
.end
