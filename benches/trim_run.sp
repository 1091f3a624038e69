tracked midpoint after the first sample of a settled open-circuit TEG
.include cells/gabtep.spice
.include benches/generators.spice
xdut tegpin pega pegb rect sto vddpin 0 clk rst_n trim0 trim1 trim2 trim3
+ gabtep

* TEG and idle PEG
xteg teg teg_source voc=@VOC@
vload teg tegpin 0
xpeg pega pegb peg_source voc=0
crect rect 0 0.2u
xstore sto vddpin store_supply

* stated start, hold capacitors empty
* The TEG starts at its open-circuit voltage less the drop of the circuit's own load in its
* 20 kOhm, taken from a short run before this one. A TEG started at VOC would still be settling
* at the sample with about 0.4% of error, because the open interval here is much shorter than 6 tau.
.ic v(teg)=@TEG_START@ v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* static trim code
vtrim0 trim0 0 @TRIM0@
vtrim1 trim1 0 @TRIM1@
vtrim2 trim2 0 @TRIM2@
vtrim3 trim3 0 @TRIM3@

* clock and reset
* Counts 1 to 60 of the open interval and the first of the two cycles that the first strobe
* waits at count 61 with no conduction seen run at 1 MHz to save simulated time. From then on the
* clock is the real 10 kHz, so the strobe, both samples and tracking keep their real timing.
* The clock also runs during reset, because the sequencer's registers take a reset asserted
* from time zero only at a clock edge.
vrst rstdrive 0 pwl(0 0 20u 0 20.01u {vdd})
xrstpad rstdrive rst_n pad
vfast clkdrive clk_real pulse(0 {vdd} 10.5u 10n 10n 490n 1u 72)
vreal clk_real 0 pulse(0 {vdd} 179.5u 10n 10n 49.99u 100u)
xclkpad clkdrive clk pad

.option method=gear reltol=1e-3 chgtol=1e-17
.save v(teg) v(xdut.sw_teg) i(vload)
.control
* The run ends at the first closure after the bound, which closes the last measured cycle or a
* later one. Cycles slower than the bound allows leave the measure empty, so the run fails.
stop when time > @STOP_AFTER@ when v(xdut.sw_teg) > 0.9
tran 10n 1.45m 0 1u uic

* drift of the stated start up to the sample
meas tran teg_reset find v(teg) at=20u
meas tran teg_sampled find v(teg) at=429u
let teg_drift_mv = 1000*(teg_sampled - teg_reset)
echo "teg_drift_mv = $&teg_drift_mv"

* mean over whole switching cycles
* Tracking starts at 0.48 ms, so the mean starts at the first closure after 0.6 ms, its second.
* At the fast corner and 3.0 V the cycle after that closure is still 7% short, and the mean
* reads about 0.13% high.
meas tran cycle_start when v(xdut.sw_teg)=0.6 rise=1 td=0.6m
meas tran cycle_end when v(xdut.sw_teg)=0.6 rise=@LAST_CLOSURE@ td=0.6m
meas tran teg_mean avg v(teg) from=$&cycle_start to=$&cycle_end
let midpoint_error_pct = 100*(teg_mean/(@VOC@/2) - 1)
echo "midpoint_error_pct = $&midpoint_error_pct"
.endc
.end
