enable comparator offset, input noise and delay on the tracking slopes
.param vcm=@VCM@ vdiff=0
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias

* threshold through 100 kOhm, tap through the divider's 1.1 MOhm at /4
vref ref 0 {vcm}
rref ref inn 100k
vdiff tap ref dc {vdiff} ac 1 pwl(0 -20m 20u -20m @UP_END@ 20m 150u 20m 150.1u -20m 170u -20m
+ @DOWN_END@ 20m @STOP@ 20m)
rtap tap inp 1.1meg

xdut inp inn out vdd 0 pbias enable_comparator
xlatch out 0 en vdd 0 enable_latch
xcw1 out 0 cparasitic c=10f

.option method=gear reltol=1e-4
.control
* offset, coarse then fine
dc vdiff -20m 20m 0.1m
let half = v(vdd)[0]/2
set half = "$&half"
meas dc coarse when v(out)=$half rise=1
let fine_from = coarse - 0.2m
let fine_to = coarse + 0.2m
dc vdiff $&fine_from $&fine_to 1u
meas dc offset when v(out)=$half rise=1
set offset = "$&offset"

* input noise at the trip point, output noise over the low-frequency gain
* ngspice has no periodic noise analysis, so this .noise at the trip point is an estimate.
alterparam vdiff = $offset
reset
op
let trip_out_fraction = v(out)/v(vdd)
set trip_out_fraction = "$&trip_out_fraction"
ac lin 1 100 100
let gain = mag(v(out))
set gain = "$&gain"
noise v(out) vdiff dec 10 100 100meg
let noise_uv = 1e6*onoise_total/$gain
set noise_uv = "$&noise_uv"

* delays on a rising tap and a falling tap
alterparam vdiff = 0
reset
save v(tap) v(ref) v(out) v(vdd)
tran 20n @STOP@
let input = v(tap) - v(ref)
meas tran cross_up when input=$offset rise=1
meas tran out_up when v(out)=$half rise=1
meas tran cross_down when input=$offset rise=2
meas tran out_down when v(out)=$half rise=2
let delay_up_us = 1e6*(out_up - cross_up)
let delay_down_us = 1e6*(out_down - cross_down)
let offset_mv = 1000*$offset
echo "offset_mv = $&offset_mv"
echo "trip_out_fraction = $trip_out_fraction"
echo "comparator_gain = $gain"
echo "noise_uv = $noise_uv"
echo "delay_up_us = $&delay_up_us"
echo "delay_down_us = $&delay_down_us"
.endc
.end
