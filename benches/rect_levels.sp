rectifier alone with rect held at one level, at the whole-circuit benches' tolerances
.param level=1.5
.include benches/generators.spice

vdd vdd 0 {vdd}
xb vdd 0 pbias nbias bias
xr pega pegb rect peak vdd 0 nbias rectifier
xpeg pega pegb peg_source voc=3.0

* rect held near the level, as the tracking switch holds it
crect rect 0 0.2u
rload rect load 1k
vload load 0 {level}
.ic v(rect)={level}

* The xspice bridges of the whole-circuit benches force a transient tolerance of 1.
.option method=gear reltol=1e-4 chgtol=1e-17 trtol=1
.save v(rect) v(xr.gatea) v(xr.gateb)
.control
tran 10n 22m 0 2u uic
let gate_a = v(xr.gatea)
let gate_b = v(xr.gateb)
let rail = v(rect)
let first_window = 2.6m
let windows = 3
.endc
.include benches/turn_ons.ctl
.control
echo "turn_ons_max = $&turn_ons_max"
echo "turn_ons_min = $&turn_ons_min"
.endc
.end
