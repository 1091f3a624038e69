start-up from reset, TEG 2.4 V alone, store at the corner's low supply
.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect sto vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* TEG alone, the PEG terminals idle
xteg teg teg_source voc=2.4
xpeg pega pegb peg_source voc=0
crect rect 0 0.2u
xstore sto vddpin store_supply
* stated start, TEG connected at reset
.ic v(teg)=0 v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* clock and reset
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 100u 0 100.05u {vdd})

.option method=gear reltol=1e-4 chgtol=1e-17
.save v(teg) v(sto) v(xdut.sw_teg) v(xdut.sample2) v(xdut.sel)
.save v(xdut.xanalog.vhigh) v(xdut.xanalog.xswteg.gate)
.control
tran 10n 9m 0 1u uic
meas tran first_closure when v(xdut.sw_teg)=0.55 rise=1
let switch_start_ms = (first_closure - 100u)*1e3
meas tran teg_at_sample find v(teg) at=6.4m

* TEG switch closures over the last 2 ms, and those that the tracking loop commanded
* Where the corner's store lies above the TEG's tracked level the TEG parks on the store, and
* the switch must then stay closed.
let points = length(time)
let later = time[1,points-1]
let window = (later ge 7m) & (later le 9m)
let closed = v(xdut.xanalog.xswteg.gate) lt 0.5*v(xdut.xanalog.vhigh)
let closures = nint(mean(window & (closed[1,points-1] gt closed[0,points-2]))*(points-1))
let closures_per_ms = closures/2
let commanded = v(xdut.sw_teg) gt 0.55
let command_closures = nint(mean(window & (commanded[1,points-1] gt commanded[0,points-2]))*(points-1))
let command_closures_per_ms = command_closures/2

echo "switch_start_ms = $&switch_start_ms"
echo "closures_per_ms = $&closures_per_ms"
echo "command_closures_per_ms = $&command_closures_per_ms"
.endc
.end
