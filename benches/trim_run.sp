tracked midpoint after the first sample of a settled open-circuit TEG
.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect sto vddpin 0 clk rst_n trim0 trim1 trim2 trim3
+ gabtep

* TEG and idle PEG
xteg teg teg_source voc=@VOC@
xpeg pega pegb peg_source voc=0
crect rect 0 0.2u
xstore sto vddpin store_supply

* stated start, TEG settled at open circuit, hold capacitors empty
.ic v(teg)=@VOC@ v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* static trim code
vtrim0 trim0 0 @TRIM0@
vtrim1 trim1 0 @TRIM1@
vtrim2 trim2 0 @TRIM2@
vtrim3 trim3 0 @TRIM3@

* clock and reset
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 100u 0 100.05u {vdd})

.option method=gear reltol=1e-3 chgtol=1e-17
.save v(teg) v(xdut.sw_teg)
.control
tran 10n 8.6m 0 1u uic

* mean over eight whole switching cycles
meas tran cycle_start when v(xdut.sw_teg)=0.6 rise=1 td=7m
meas tran cycle_end when v(xdut.sw_teg)=0.6 rise=9 td=7m
meas tran teg_mean avg v(teg) from=$&cycle_start to=$&cycle_end
let midpoint_error_pct = 100*(teg_mean/(@VOC@/2) - 1)
echo "midpoint_error_pct = $&midpoint_error_pct"
.endc
.end
