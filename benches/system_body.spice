.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect stopin vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* generators and store
xteg teg teg_source voc=3.0
xpeg pega pegb peg_source voc={peg_voc}
crect rect 0 0.2u
xstore sto vddpin store_supply
vstopin sto stopin 0

* The operating point of the whole circuit does not converge, so the run starts from a stated
* state with uic: TEG settled at open circuit, store at the corner's supply, everything else empty.
.ic v(teg)=3.0 v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* clock and reset
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 100u 0 100.05u {vdd})

.option method=gear reltol=1e-3 chgtol=1e-17
.save v(teg) v(sto) i(v.xstore.vcontrol) v(xdut.sel) v(xdut.sw_teg) v(xdut.sw_peg)
.control
tran 10n 10m 0 1u uic

* tracking window
* Power is taken in the TEG's resistance, not at its pin, so that the 47 nF inside the
* generator, whose energy swings by up to 5% of a 2 ms window, does not enter the figure.
let pteg = v(teg)*(3.0 - v(teg))/20k
meas tran teg_power avg pteg from=7.5m to=9.5m
meas tran teg_mean avg v(teg) from=7.5m to=9.5m
meas tran teg_low min v(teg) from=7.5m to=9.5m
meas tran teg_high max v(teg) from=7.5m to=9.5m
let pvdd = v(sto)*i(v.xstore.vcontrol)
meas tran control_power avg pvdd from=7.5m to=9.5m
let teg_window_power_pct = 100*teg_power/(3.0*3.0/80k)
let midpoint_error_pct = 100*(teg_mean/1.5 - 1)
let control_power_uw = control_power*1e6

* source choice
meas tran sel_end find v(xdut.sel) at=9.9m
meas tran peg_on max v(xdut.sw_peg) from=6.5m to=10m
let teg_third_closure = -1
meas tran teg_third_closure when v(xdut.sw_teg)=0.6 rise=3 from=7.5m to=9.5m
let source_ok = (sel_end gt 0.6) & (peg_on lt 0.6) & (teg_third_closure gt 0)

echo "teg_window_power_pct = $&teg_window_power_pct"
echo "midpoint_error_pct = $&midpoint_error_pct"
echo "control_power_uw = $&control_power_uw"
echo "source_ok = $&source_ok"
.endc
