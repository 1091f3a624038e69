start-up from reset, TEG 2.4 V, store at the corner's low supply
.param peg_voc=0 phase=0
.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect sto vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* TEG, and the PEG idle unless peg_voc is set
xteg teg teg_source voc=2.4
xpeg pega pegb peg_source voc={peg_voc} phase={phase}
crect rect 0 0.2u
xstore sto vddpin store_supply
* stated start, TEG connected at reset, rect empty
.ic v(teg)=0 v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* clock and reset, 10 ns edges through the pads
vclk clkdrive 0 pulse(0 {vdd} 50u 10n 10n 49.99u 100u)
xclkpad clkdrive clk pad
vrst rstdrive 0 pwl(0 0 100u 0 100.01u {vdd})
xrstpad rstdrive rst_n pad

* carry the case into the control block
vorder order 0 {peg_voc - 2.4}

* The largest step is 0.5 us with a PEG attached, because a 1 us step across a rectifier
* comparator's regenerative edge sent Newton to NaN and the run stopped with "timestep too small".
.csparam largest_step={peg_voc > 0 ? 0.5u : 1u}

* A run with the PEG ends at 8.1 ms, past the latest first closure that meets the row, to save
* tracking time at the short step. With the PEG idle it goes on to 9.1 ms for the closure count.
.csparam run_end={peg_voc > 0 ? 8.1m : 9.1m}

.option method=gear reltol=1e-4 chgtol=1e-17
.save v(teg) v(sto) v(order) v(xdut.sw_teg) v(xdut.sw_peg) v(xdut.strobe) v(xdut.sample2)
.save v(xdut.sel) v(xdut.xanalog.vhigh) v(xdut.xanalog.xswteg.gate)
.control
tran 10n $&run_end 0 $&largest_step uic

* first closure of either switch, and whether it belongs to the higher source
let teg_closing = v(xdut.sw_teg) gt 0.55
let peg_closing = v(xdut.sw_peg) gt 0.55
let closing = teg_closing | peg_closing
let closed_at = vecmin(closing*time + (1 - closing)*1)
let closed = closed_at lt 1
let switch_start_ms = (closed_at - 100u)*1e3
let peg_higher = v(order)[0] gt 0
let peg_first = vecmax(peg_closing*(time le closed_at))
let teg_first = vecmax(teg_closing*(time le closed_at))
let peg_right = peg_higher*peg_first*(1 - vecmax(teg_closing))
let teg_right = (1 - peg_higher)*teg_first*(1 - vecmax(peg_closing))
let source_ok = closed*(peg_right + teg_right)
let strobing = v(xdut.strobe) gt 0.6
let strobed_at = vecmin(strobing*time + (1 - strobing)*1)
let first_strobe_ms = (strobed_at - 100u)*1e3

* TEG switch closures from 7 ms to 0.1 ms before the end, and those that the tracking loop
* commanded
* Where the corner's store lies above the TEG's tracked level the TEG parks on the store, and
* the switch must then stay closed.
let points = length(time)
let later = time[1,points-1]
let window_ms = (run_end - 7.1m)*1e3
let window = (later ge 7m) & (later le run_end - 0.1m)
let gate_closed = v(xdut.xanalog.xswteg.gate) lt 0.5*v(xdut.xanalog.vhigh)
let closures = nint(mean(window & (gate_closed[1,points-1] gt gate_closed[0,points-2]))*(points-1))
let closures_per_ms = closures/window_ms
let command_closures = nint(mean(window & (teg_closing[1,points-1] gt teg_closing[0,points-2]))*(points-1))
let command_closures_per_ms = command_closures/window_ms

* With no closure in the run the start-up figure is left out, and its row fails.
if closed
  echo "switch_start_ms = $&switch_start_ms"
end
echo "source_ok = $&source_ok"
if strobed_at lt 1
  echo "first_strobe_ms = $&first_strobe_ms"
end
echo "closures_per_ms = $&closures_per_ms"
echo "command_closures_per_ms = $&command_closures_per_ms"
.endc
.end
