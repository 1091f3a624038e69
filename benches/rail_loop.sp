rail selector loops, vhigh load step with each input highest
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias

* The selected input is driven through 1 kOhm, the others sit 0.3 V below it.
* case teg: the tracked TEG highest
vteg_t in_t 0 1.5
rteg_t in_t teg_t 1k
vrect_t rect_t 0 1.2
xrail_t teg_t rect_t vdd vhigh_t 0 nbias rail_select
iload_t vhigh_t 0 pulse(0.2u 1.2u 100u 1u 1u 200u 1)

* case rect: the rectified PEG node highest
vteg_r teg_r 0 1.2
vrect_r in_r 0 1.5
rrect_r in_r rect_r 1k
xrail_r teg_r rect_r vdd vhigh_r 0 nbias rail_select
iload_r vhigh_r 0 pulse(0.2u 1.2u 100u 1u 1u 200u 1)

* case vdd: both generators below the store
vteg_v teg_v 0 {vdd-0.3}
vrect_v rect_v 0 {vdd-0.3}
xrail_v teg_v rect_v vdd vhigh_v 0 nbias rail_select
iload_v vhigh_v 0 pulse(0.2u 1.2u 100u 1u 1u 200u 1)

.save v(vhigh_t) v(vhigh_r) v(vhigh_v) v(teg_t) v(rect_r) v(vdd)
.control
tran 20n 400u

* The load rises by 1 uA at 100 us. Overshoot is the first rebound past the settled level,
* as a share of the dip, so a loop with little phase margin rings and reads high.
let overshoot_max = 0
let dip_max = 0
foreach name vhigh_t vhigh_r vhigh_v
  meas tran before avg v($name) from=80u to=100u
  meas tran settled avg v($name) from=260u to=300u
  meas tran lowest min v($name) from=100u to=300u
  let halfway = (lowest + settled)/2
  meas tran back when v($name)=halfway rise=1 from=100u to=300u
  meas tran rebound max v($name) from=back to=300u
  let overshoot = 100*(rebound - settled)/(settled - lowest)
  let dip = 1000*(before - lowest)
  echo "$name: before $&before, lowest $&lowest, settled $&settled, overshoot $&overshoot %"
  let overshoot_max = max(overshoot_max, overshoot)
  let dip_max = max(dip_max, dip)
end
echo "rail_overshoot_pct = $&overshoot_max"
echo "rail_dip_mv = $&dip_max"
.endc
.end
