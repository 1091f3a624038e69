TEG switch parked on the store, TEG 2.4 V, store 1.3 V
.include cells/gabtep_analog.spice
.include benches/generators.spice
.param store=1.3
xdut teg pega pegb rect sto vddpin 0 0 0 0 vddpin
+ 0 0 0 vddpin sw_teg 0 cmp en peak gabtep_analog

* generators and store
xteg teg teg_source voc=2.4
xpeg pega pegb peg_source voc=0
crect rect 0 0.2u
xstore sto vddpin store_supply

* sequencer outputs while the TEG is chosen and tracked
* With open, sample1 and sample2 low and sel high, the sequencer passes en to sw_teg.
xsw en sw_teg vddpin 0 logic_buffer

* stated start
* The hold carries VOC/8 of the 2.4 V TEG and the enable latch is set, so the switch closes once
* the bias has started. The tracked level (1.2 V) is below the store, so the TEG parks on it.
* The operating point of the analog top does not converge, so the run starts with uic and every
* node not stated starts empty.
.ic v(teg)=2.4 v(xstore.charge)={store} v(sto)={store} v(rect)=0
.ic v(xdut.hold)=0.3 v(xdut.xhold.first)=0.3 v(en)={store} v(xdut.xlatch.enn)=0

.option method=gear reltol=1e-4 chgtol=1e-17
.save v(teg) v(sto) v(en) v(xdut.vhigh) v(xdut.xswteg.gate)
.control
tran 10n 1.6m 0 1u uic

* closures in the window
let points = length(time)
let later = time[1,points-1]
let window = (later ge 0.6m) & (later le 1.6m)
let closed = v(xdut.xswteg.gate) lt 0.5*v(xdut.vhigh)
let closures = nint(mean(window & (closed[1,points-1] gt closed[0,points-2]))*(points-1))
let closures_per_ms = closures/1

* parked current and drop
let current = (2.4 - v(teg))/20k
meas tran current_min min current from=0.6m to=1.6m
let drop = v(teg) - v(sto)
meas tran drop_min min drop from=0.6m to=1.6m
meas tran drop_mean avg drop from=0.6m to=1.6m
meas tran drop_max max drop from=0.6m to=1.6m
meas tran en_min min v(en) from=0.6m to=1.6m
let switch_current_ua = 1e6*current_min
let switch_drop_mv = 1e3*drop_mean
let switch_drop_min_mv = 1e3*drop_min
* a switch that opened, or never closed, leaves the TEG over 1 V above the store
let switch_drop_max_mv = 1e3*drop_max

echo "closures_per_ms = $&closures_per_ms"
echo "switch_current_ua = $&switch_current_ua"
echo "switch_drop_mv = $&switch_drop_mv"
echo "switch_drop_min_mv = $&switch_drop_min_mv"
echo "switch_drop_max_mv = $&switch_drop_max_mv"
echo "en_min = $&en_min"
.endc
.end
