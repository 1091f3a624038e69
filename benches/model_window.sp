tracking window of the whole circuit after the first sample of an open-circuit TEG
.include cells/gabtep.spice
.include benches/generators.spice
xdut tegpin pega pegb rect sto vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* TEG and idle PEG
xteg teg teg_source voc=@VOC@
vvoc voc 0 @VOC@
vload teg tegpin 0
xpeg pega pegb peg_source voc=0
crect rect 0 0.2u
xstore sto vddpin store_supply

* stated start, TEG at open circuit, store at the corner's supply, hold capacitors empty
.ic v(teg)=@VOC@ v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* clock and reset
* Counts 1 to 60 of the open interval and the first of the two cycles that the first strobe
* waits at count 61 with no conduction seen run at 1 MHz to save simulated time. From then on the
* clock is the real 10 kHz, so the strobe, both samples and tracking keep their real timing.
vrst rstdrive 0 pwl(0 0 20u 0 20.01u {vdd})
xrstpad rstdrive rst_n pad
vfast clkdrive clk_real pulse(0 {vdd} 10.5u 10n 10n 490n 1u 72)
vreal clk_real 0 pulse(0 {vdd} 179.5u 10n 10n 49.99u 100u)
xclkpad clkdrive clk pad

.option method=gear reltol=1e-3 chgtol=1e-17
.save v(teg) v(voc) v(sto) v(xdut.sw_teg) v(xdut.sample1) v(xdut.sample2) i(vload)
.control
tran 10n @STOP@ 0 2u uic

* sample instants
let sample_open = -1
let interval_end = -1
meas tran sample_open when v(xdut.sample1)=0.6 fall=1
meas tran interval_end when v(xdut.sample2)=0.6 fall=1
let sample_open_us = 1e6*sample_open
let interval_end_us = 1e6*interval_end
meas tran teg_sampled find v(teg) at=$&sample_open

* power in the TEG's resistance over the window
let voc = v(voc)[0]
let pteg = v(teg)*(voc - v(teg))/20k
meas tran teg_power avg pteg from=@FROM@ to=@TO@
meas tran teg_mean avg v(teg) from=@FROM@ to=@TO@
let window_power_pct = 100*teg_power/(voc*voc/80k)
let window_mean_v = teg_mean
let closures = -1
let points = length(time)
let later = time[1,points-1]
let on = v(xdut.sw_teg) gt 0.6
let closures = nint(mean((later ge @FROM@) & (later le @TO@) & (on[1,points-1] gt on[0,points-2]))*(points-1))

echo "sample_open_us = $&sample_open_us"
echo "interval_end_us = $&interval_end_us"
echo "teg_sampled_v = $&teg_sampled"
echo "window_power_pct = $&window_power_pct"
echo "window_mean_v = $&window_mean_v"
echo "window_closures = $&closures"
.endc
.end
