.include cells/gabtep.spice
.include benches/generators.spice
xdut teg pega pegb rect stopin vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* generators and store
xteg teg teg_source voc={teg_voc}
vvoc voc 0 {teg_voc}
xpeg pega pegb peg_source voc={peg_voc}
crect rect 0 0.2u
xstore sto vddpin store_supply
vstopin sto stopin 0

* The operating point of the whole circuit does not converge, so the run starts from a stated
* state with uic: TEG settled at open circuit, store at the corner's supply, everything else empty.
.ic v(teg)={teg_voc} v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* clock and reset, 10 ns edges through the pads
vclk clkdrive 0 pulse(0 {vdd} 50u 10n 10n 49.99u 100u)
xclkpad clkdrive clk pad
vrst rstdrive 0 pwl(0 0 100u 0 100.01u {vdd})
xrstpad rstdrive rst_n pad

.save v(voc) v(teg) v(sto) i(v.xstore.vcontrol) v(xdut.sel) v(xdut.sw_teg) v(xdut.sw_peg)
.save v(xdut.strobe) v(xdut.sample2)
.save v(xdut.en) v(xdut.xanalog.set) v(xdut.xanalog.reset)
.control
* The switch's third closure comes at 6.74 ms at the typical corner and 6.86 ms at the slow one,
* so tracking has settled by the window's start.
tran 10n 9.1m 0 1u uic
let window_start = 7.0m
let window_end = 9.0m

* tracking window
* Power is taken in the TEG's resistance, not at its pin, so that the 47 nF inside the
* generator, whose energy swings by up to 5% of a 2 ms window, does not enter the figure.
let voc = v(voc)[0]
let pteg = v(teg)*(voc - v(teg))/20k
meas tran teg_power avg pteg from=$&window_start to=$&window_end
meas tran teg_mean avg v(teg) from=$&window_start to=$&window_end
meas tran teg_low min v(teg) from=$&window_start to=$&window_end
meas tran teg_high max v(teg) from=$&window_start to=$&window_end
let pvdd = v(sto)*i(v.xstore.vcontrol)
meas tran control_power avg pvdd from=$&window_start to=$&window_end
let teg_window_power_pct = 100*teg_power/(voc*voc/80k)
let midpoint_error_pct = 100*(teg_mean/(voc/2) - 1)
let control_power_uw = control_power*1e6

* source choice
meas tran sel_end find v(xdut.sel) at=9.05m
meas tran peg_on max v(xdut.sw_peg) from=6.5m to=9.1m
let teg_third_closure = -1
meas tran teg_third_closure when v(xdut.sw_teg)=0.6 rise=3 from=$&window_start to=$&window_end
let source_ok = (sel_end gt 0.6) & (peg_on lt 0.6) & (teg_third_closure gt 0)

* latch edge count start
* enable latch edges in the window
let points = length(time)
let later = time[1,points-1]
let window = (later ge window_start) & (later le window_end)
* The closing switch cuts the set pulse short near 0.65 V, so set and reset are taken at 0.4 V.
let en_high = v(xdut.en) gt 0.6
let set_high = v(xdut.xanalog.set) gt 0.4
let reset_high = v(xdut.xanalog.reset) gt 0.4
let latch_en_rises = nint(mean(window & (en_high[1,points-1] gt en_high[0,points-2]))*(points-1))
let latch_set_rises = nint(mean(window & (set_high[1,points-1] gt set_high[0,points-2]))*(points-1))
let latch_reset_rises = nint(mean(window & (reset_high[1,points-1] gt reset_high[0,points-2]))*(points-1))

* en edges with no set or reset edge in the 5 us before
* Each pass takes the earliest edge left. Every other point is pushed 1 s later, instead of
* taking time + 1 - pending, whose rounding missed the sample and never cleared the edge.
let cause = (set_high[1,points-1] ne set_high[0,points-2]) | (reset_high[1,points-1] ne reset_high[0,points-2])
let pending = window & (en_high[1,points-1] ne en_high[0,points-2])
* empty, not zero, when a node is missing
let latch_flips_uncaused = 0*vecmax(pending | cause)
while vecmax(pending) gt 0
  let edge_time = vecmin(later + (1 - pending))
  if vecmax(cause & (later ge edge_time - 5u) & (later le edge_time)) lt 1
    let latch_flips_uncaused = latch_flips_uncaused + 1
  end
  let pending = pending & (later gt edge_time)
end
* latch edge count end

* first interval: the strobe after reset and the samples taken in the run
let strobing = v(xdut.strobe) gt 0.6
let strobed_at = vecmin(strobing*time + (1 - strobing)*1)
let first_strobe_ms = (strobed_at - 100u)*1e3
let sampling = v(xdut.sample2) gt 0.6
let samples = nint(mean(sampling[1,points-1] gt sampling[0,points-2])*(points-1))

echo "teg_window_power_pct = $&teg_window_power_pct"
echo "midpoint_error_pct = $&midpoint_error_pct"
echo "control_power_uw = $&control_power_uw"
echo "source_ok = $&source_ok"
echo "latch_en_rises = $&latch_en_rises"
echo "latch_set_rises = $&latch_set_rises"
echo "latch_reset_rises = $&latch_reset_rises"
echo "latch_flips_uncaused = $&latch_flips_uncaused"
if strobed_at lt 1
  echo "first_strobe_ms = $&first_strobe_ms"
end
echo "samples = $&samples"
.endc
