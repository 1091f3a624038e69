power switch thresholds, source ramped slowly across the store
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias
vcommand command 0 {vdd}
xdrive command sw vdd 0 logic_buffer

* TEG switch
* The source rises 1 mV/us from 50 mV below the store to 100 mV above it and falls to 100 mV below,
* so the switch closes at its forward threshold and opens as its current runs out. The 1 kOhm source
* can drive about 20 mV of reverse drop across a closed switch.
vopen_t open_t 0 pwl(0 {vdd-0.05} 20u {vdd-0.05} 170u {vdd+0.1} 370u {vdd-0.1})
rsource_t open_t src_t 1k
csource_t src_t 0 1n
xstore_t sto_t vddpin_t store_supply
vmeter_t sto_t out_t 0
xrail_t src_t 0 vdd vhigh_t 0 nbias rail_select
xsw_t src_t out_t sw vhigh_t vdd 0 nbias pbias power_switch wp=60u

* PEG switch, at its width in the front end
vopen_p open_p 0 pwl(0 {vdd-0.05} 20u {vdd-0.05} 170u {vdd+0.1} 370u {vdd-0.1})
rsource_p open_p src_p 1k
csource_p src_p 0 1n
xstore_p sto_p vddpin_p store_supply
vmeter_p sto_p out_p 0
xrail_p 0 src_p vdd vhigh_p 0 nbias rail_select
xsw_p src_p out_p sw vhigh_p vdd 0 nbias pbias power_switch wp=40u

.ic v(xstore_t.charge)={vdd} v(sto_t)={vdd} v(xstore_p.charge)={vdd} v(sto_p)={vdd}
.ic v(src_t)={vdd-0.05} v(src_p)={vdd-0.05}

.include benches/generators.spice
.option method=gear reltol=1e-4 chgtol=1e-17
.save v(vdd) v(src_t) v(sto_t) v(vhigh_t) v(xsw_t.gate) i(vmeter_t)
.save v(src_p) v(sto_p) v(vhigh_p) v(xsw_p.gate) i(vmeter_p)
.control
tran 20n 380u 0 0.1u uic

* Each figure is printed for the TEG switch and then for the PEG switch, and a row judges both.

let points = length(time)
let half = 0.5*v(vdd)[0]
set half = "$&half"

* TEG switch
let drop = v(src_t) - v(sto_t)
let closed = v(xsw_t.gate) lt 0.5*v(vhigh_t)
let closures = nint(mean((time[1,points-1] ge 20u) & (closed[1,points-1] gt closed[0,points-2]))*(points-1))
* a failed measure keeps its last value, so each is cleared first
let close_time = -1
let open_time = -1
let on_level = -1
let off_level = -1
let off_current = -1
meas tran close_time when v(xsw_t.gate)=$half fall=1 td=20u
meas tran open_time when v(xsw_t.gate)=$half rise=1 td=20u
let before_open = open_time - 0.2u
meas tran on_level find drop at=$&close_time
meas tran off_level find drop at=$&open_time
meas tran off_current find i(vmeter_t) at=$&before_open
let on_threshold_mv = 1e3*on_level
let off_threshold_mv = 1e3*off_level
let off_current_ua = -1e6*off_current
let hysteresis_mv = on_threshold_mv - off_threshold_mv
echo "closures = $&closures"
echo "on_threshold_mv = $&on_threshold_mv"
echo "off_threshold_mv = $&off_threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "off_current_ua = $&off_current_ua"

* PEG switch
let drop = v(src_p) - v(sto_p)
let closed = v(xsw_p.gate) lt 0.5*v(vhigh_p)
let closures = nint(mean((time[1,points-1] ge 20u) & (closed[1,points-1] gt closed[0,points-2]))*(points-1))
* a failed measure keeps its last value, so each is cleared first
let close_time = -1
let open_time = -1
let on_level = -1
let off_level = -1
let off_current = -1
meas tran close_time when v(xsw_p.gate)=$half fall=1 td=20u
meas tran open_time when v(xsw_p.gate)=$half rise=1 td=20u
let before_open = open_time - 0.2u
meas tran on_level find drop at=$&close_time
meas tran off_level find drop at=$&open_time
meas tran off_current find i(vmeter_p) at=$&before_open
let on_threshold_mv = 1e3*on_level
let off_threshold_mv = 1e3*off_level
let off_current_ua = -1e6*off_current
let hysteresis_mv = on_threshold_mv - off_threshold_mv
echo "closures = $&closures"
echo "on_threshold_mv = $&on_threshold_mv"
echo "off_threshold_mv = $&off_threshold_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "off_current_ua = $&off_current_ua"
.endc
.end
