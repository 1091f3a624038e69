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
* stated start, both generators connected and rect empty
.ic v(teg)=2.6 v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* reset held while the PEG charges rect
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 25m 0 25.00005m {vdd})

.option method=gear reltol=1e-3
.save v(rect) v(sto) v(teg) i(vstopin) v(xdut.sel) v(xdut.sw_peg) v(xdut.sw_teg)
.control
tran 10n 115m 0 5u uic

* the switch's draw from rect plus the change of energy on the rect capacitor
let pswitch = -v(rect)*i(vstopin)
meas tran switch_power avg pswitch from=65m to=115m
meas tran rect_first find v(rect) at=65m
meas tran rect_last find v(rect) at=115m
let rect_power = switch_power + 0.5*0.2u*(rect_last*rect_last - rect_first*rect_first)/50m
let peg_power_pct = 100*rect_power/(0.2u*3.0*3.0*80)
meas tran rect_mean avg v(rect) from=65m to=115m
let peg_midpoint_error_pct = 100*(rect_mean/1.5 - 1)
meas tran sel_end find v(xdut.sel) at=114m
meas tran teg_on max v(xdut.sw_teg) from=31.5m to=115m
let source_ok = (sel_end lt 0.3) & (teg_on lt 0.6)
echo "peg_power_pct = $&peg_power_pct"
echo "peg_midpoint_error_pct = $&peg_midpoint_error_pct"
echo "source_ok = $&source_ok"
.endc
.end
