rectifier efficiency into a 1.5 V load
.param ipeak = 0.3016m
.param phase = 0
.param vload = 1.5
.param tfall = 1

vdd vdd 0 {vdd}
xb vdd 0 pbias nbias bias
xr pega pegb rect peak vdd 0 nbias rectifier

* piezo generator, 3 V open circuit
ipeg pegb pega sin(0 {ipeak} 80 0 0 {phase})
cpeg pega pegb 0.2u

* lead and pad capacitance
* The piezo floats, and without these its common mode has only junction capacitance,
* which stalls the transient solver.
cla pega 0 10p
clb pegb 0 10p

* rectified node held at the load voltage
* From tfall the load falls to 1.4 V at 30 V/ms, as a power switch's first closure after the
* open interval pulls rect down.
crect rect 0 0.2u
rload rect load 1
vload load 0 pwl(0 {vload} {tfall} {vload} {tfall+50u} 1.4)

* sequencer input
xlp sync peak vdd vdd sg13_lv_pmos w=1u l=0.13u
xln sync peak 0 0 sg13_lv_nmos w=0.5u l=0.13u

* The generator starts at rest. Without this the operating point can leave a stopped
* generator's floating terminal parked on rect with its comparator at the trip point.
.ic v(pega)=0 v(pegb)=0

.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 trtol=3
.save v(pega) v(pegb) v(rect) v(load) v(peak) v(xr.gatea) v(xr.gateb) i(vload)
.control
tran 0.5u 62.5m 0 2u

* last four cycles against C*VOC^2*f
let power = v(load)*i(vload)
meas tran pload avg power from=12.5m to=62.5m
let efficiency = 100*pload/144u

* drop across a diode while its gate is driven
let ona = v(xr.gatea) lt 0.5*v(rect)
let onb = v(xr.gateb) lt 0.5*v(rect)
let dropa = (v(pega) - v(rect))*ona
let dropb = (v(pegb) - v(rect))*onb
meas tran da max dropa from=12.5m to=62.5m
meas tran db max dropb from=12.5m to=62.5m
let drop = 1000*max(da, db)

* diode edges in the last seven half-cycles
let gate_a = v(xr.gatea)
let gate_b = v(xr.gateb)
let rail = v(rect)
let first_window = 15.1m
let windows = 7
.endc
.include benches/turn_ons.ctl
.control
let term_a = v(pega)
let term_b = v(pegb)
let fwd_from = 12.5m
let fwd_to = 62.5m
.endc
.include benches/forward_off.ctl
.control
set fwd_held = $&fwd_off_max_v
echo "efficiency_pct = $&efficiency"
echo "conduction_drop_mv = $&drop"
echo "turn_ons_max = $&turn_ons_max"
echo "turn_ons_min = $&turn_ons_min"
echo "turn_offs_max = $&turn_offs_max"
echo "turn_offs_min = $&turn_offs_min"

* rect pulled down at diode A's crest, 9.375 ms, once the diode has turned off
alterparam phase = 270
alterparam vload = 2.9
alterparam tfall = 9.5m
reset
tran 0.5u 12m 0 2u
let term_a = v(pega)
let term_b = v(pegb)
let gate_a = v(xr.gatea)
let gate_b = v(xr.gateb)
let rail = v(rect)
let fwd_from = 1m
let fwd_to = 12m
.endc
.include benches/forward_off.ctl
.control
let fwd_fall = fwd_off_max_v
unlet fwd_off_max_v
let fwd_off_max_v = max($fwd_held, fwd_fall)
echo "fwd_off_held_v = $fwd_held"
echo "fwd_off_fall_v = $&fwd_fall"
echo "fwd_off_max_v = $&fwd_off_max_v"

* static load with the generator stopped
alterparam ipeak = 0
alterparam vload = 3.3
alterparam tfall = 1
reset
tran 1u 200u
meas tran iload avg i(vload) from=100u to=200u
let load = -1e6*iload
echo "rect_load_ua = $&load"
.endc
.end
