threshold buffer loop gain, settling and input range
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias
vrail vhigh 0 1.5

* held sample on C2
vlevel level 0 0.375
vstep sample level pwl(0 0 100u 0 100.05u 10m)
rsample sample hold 1k
chold hold 0 2p

* loop broken between vm and fb
vinject fb vm dc 0 ac 1
xbuffer hold fb vh vm vl vhigh vdd 0 nbias threshold_buffer

* enable comparator input gates, sized as the comparator pair
xgate1 vdd vh vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xgate2 vdd vl vdd vdd sg13_lv_pmos w=10u l=1u ng=2

.save v(vm) v(fb) v(hold) i(vrail)
.control
op
let supply_ua = -1e6*i(vrail)
echo "supply_ua = $&supply_ua"

ac dec 40 10 100meg
let loop = -v(vm)/v(fb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_khz = unity/1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_khz = $&unity_gain_khz"

tran 20n 160u
meas tran final avg v(vm) from=150u to=160u
let error = abs(v(vm) - final)
meas tran settled when error=0.1m cross=last
let settle_us = 1e6*(settled - 100u)
echo "settle_us = $&settle_us"

* input range at the two ends of the tracked span
alter vlevel dc=0.30
alter vrail dc=1.14
op
let error_low = abs(v(vm) - v(hold))
set error_low = $&error_low
alter vlevel dc=0.4125
alter vrail dc=1.57
op
let error_high = abs(v(vm) - v(hold))
let range_error_mv = 1000*$error_low
if error_high > $error_low
  let range_error_mv = 1000*error_high
end

echo "range_error_mv = $&range_error_mv"
.endc
.end
