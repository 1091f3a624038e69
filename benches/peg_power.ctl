.control
* needs window_end as a vector, and a transient that reaches it

* power over the window from 12.5 ms
* Power is the switch's draw from rect plus the change of energy on the rect capacitor.
let voc = v(voc)[0]
let window = window_end - 12.5m
let pswitch = -v(rect)*i(vstopin)
meas tran switch_power avg pswitch from=12.5m to=$&window_end
meas tran rect_first find v(rect) at=12.5m
meas tran rect_last find v(rect) at=$&window_end
let rect_power = switch_power + 0.5*0.2u*(rect_last*rect_last - rect_first*rect_first)/window
let peg_power_pct = 100*rect_power/(0.2u*voc*voc*80)

* midpoint over the first tracked cycle
meas tran rect_mean avg v(rect) from=12.5m to=25m
let peg_midpoint_error_pct = 100*(rect_mean/(voc/2) - 1)
meas tran rect_sampled find v(rect) at=6.3m

* source choice
let sel_at = window_end - 0.1m
meas tran sel_end find v(xdut.sel) at=$&sel_at
meas tran teg_on max v(xdut.sw_teg) from=6.5m to=$&window_end
let peg_closures = -1
meas tran peg_closures when v(xdut.sw_peg)=0.6 rise=3 from=12.5m to=$&window_end
let source_ok = (sel_end lt 0.3) & (teg_on lt 0.6) & (peg_closures gt 0)

* diode edges in two tracked half-cycles
let gate_a = v(xdut.xanalog.xrect.gatea)
let gate_b = v(xdut.xanalog.xrect.gateb)
let rail = v(rect)
let first_window = 8.85m
let windows = 2

* terminals above rect with their gates off, from the end of reset
let term_a = v(pega)
let term_b = v(pegb)
let fwd_from = 0.1m
let fwd_to = window_end
.endc
.include benches/turn_ons.ctl
.include benches/forward_off.ctl
.control
echo "peg_power_pct = $&peg_power_pct"
echo "peg_midpoint_error_pct = $&peg_midpoint_error_pct"
echo "rect_sampled_v = $&rect_sampled"
echo "source_ok = $&source_ok"
echo "turn_ons_max = $&turn_ons_max"
echo "turn_ons_min = $&turn_ons_min"
echo "fwd_off_max_v = $&fwd_off_max_v"
.endc
