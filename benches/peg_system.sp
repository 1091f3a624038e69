whole front end tracking the PEG, PEG 3.0 V and TEG 2.6 V
.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect stopin vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* generators and store
xteg teg teg_source voc=2.6
xpeg pega pegb peg_source voc=3.0
crect rect 0 0.2u
xstore sto vddpin store_supply
vstopin sto stopin 0

* The run starts from a stated state: rect settled near the PEG's open-circuit peak, the TEG
* at open circuit, the store at the corner's supply. The PEG crests at 6.25 ms, inside the
* first open interval, and the first period after reset ends at 25.7 ms.
.ic v(teg)=2.6 v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=2.95

* clock and reset
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 100u 0 100.05u {vdd})

.option method=gear reltol=1e-4 chgtol=1e-17
.save v(rect) v(sto) v(teg) i(vstopin) v(xdut.sel) v(xdut.sw_peg) v(xdut.sw_teg)
+ v(xdut.xanalog.xrect.gatea) v(xdut.xanalog.xrect.gateb) v(xdut.en)
.control
tran 10n 25m 0 2u uic

* one whole PEG cycle of tracking
* Power is the switch's draw from rect plus the change of energy on the rect capacitor.
let pswitch = -v(rect)*i(vstopin)
meas tran switch_power avg pswitch from=12.5m to=25m
meas tran rect_first find v(rect) at=12.5m
meas tran rect_last find v(rect) at=25m
let rect_power = switch_power + 0.5*0.2u*(rect_last*rect_last - rect_first*rect_first)/12.5m
let peg_power_pct = 100*rect_power/(0.2u*3.0*3.0*80)
meas tran rect_mean avg v(rect) from=12.5m to=25m
let peg_midpoint_error_pct = 100*(rect_mean/1.5 - 1)
meas tran rect_sampled find v(rect) at=6.3m

* source choice
meas tran sel_end find v(xdut.sel) at=24.9m
meas tran teg_on max v(xdut.sw_teg) from=6.5m to=25m
meas tran peg_closures when v(xdut.sw_peg)=0.6 rise=3 from=12.5m to=25m
let source_ok = (sel_end lt 0.3) & (teg_on lt 0.6) & (peg_closures gt 0)

* diode edges in the half-cycles of the window
let gate_a = v(xdut.xanalog.xrect.gatea)
let gate_b = v(xdut.xanalog.xrect.gateb)
let rail = v(rect)
let first_window = 8.85m
let windows = 2
.endc
.include benches/turn_ons.ctl
.control
echo "peg_power_pct = $&peg_power_pct"
echo "peg_midpoint_error_pct = $&peg_midpoint_error_pct"
echo "rect_sampled_v = $&rect_sampled"
echo "source_ok = $&source_ok"
echo "turn_ons_max = $&turn_ons_max"
echo "turn_ons_min = $&turn_ons_min"
.endc
.end
