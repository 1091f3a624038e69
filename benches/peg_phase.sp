PEG phase against the peak-aligned open interval, one case from reset
.include cells/gabtep.spice
.include benches/generators.spice
.param phase=135 peg_voc=3.0 teg_voc=2.9
xdut teg pega pegb rect sto vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* generators and store
xteg teg teg_source voc={teg_voc}
xpeg pega pegb peg_source voc={peg_voc} phase={phase}
crect rect 0 0.2u
xstore sto vddpin store_supply
* stated start, TEG settled and rect empty
.ic v(teg)={teg_voc} v(xstore.charge)={vdd} v(sto)={vdd} v(rect)=0

* clock and reset
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 100u 0 100.05u {vdd})

* carries the order of the case into the control block
vorder order 0 {teg_voc - peg_voc}

.save v(order) v(rect) v(teg) v(xdut.strobe) v(xdut.sel) v(xdut.peak) v(xdut.xanalog.teg8) v(xdut.xanalog.peg8)
.control
* The first strobe comes 6.3 ms after reset and the second at least 25.6 ms later, so the run
* pauses at the second and continues only until its decision has reached sel.
stop when time gt 20m when v(xdut.strobe) gt 0.6
tran 10n 45m 0 2u uic
let run_end = time[length(time)-1] + 200u
delete all
stop when time gt $&run_end
resume

* second decision
meas tran second_strobe when v(xdut.strobe)=0.6 rise=2
let strobe_end = second_strobe + 90u
let decided = second_strobe + 190u
let interval_start = second_strobe - 62*100u
meas tran teg8 find v(xdut.xanalog.teg8) at=$&strobe_end
meas tran peg8 find v(xdut.xanalog.peg8) at=$&strobe_end
meas tran sel_level find v(xdut.sel) at=$&decided
meas tran rect_peak max v(rect) from=$&interval_start to=$&strobe_end
meas tran rect_strobe find v(rect) at=$&strobe_end
meas tran last_peak when v(xdut.peak)=0.6 rise=last from=20m to=$&interval_start

* The margin is signed toward the higher source, so a reversed input shows as negative.
let teg_higher = v(order)[0] gt 0
let correct = (sel_level gt 0.6) eq teg_higher
let margin_mv = (peg8 - teg8)*1e3
if teg_higher
  let margin_mv = -margin_mv
end
let teg8_mv = teg8*1e3
let peg8_mv = peg8*1e3
let decision_ms = strobe_end*1e3
let peak_lead_us = (interval_start - last_peak)*1e6
let rect_sag_mv = (rect_peak - rect_strobe)*1e3
echo "sel = $&sel_level"
echo "correct = $&correct"
echo "margin_mv = $&margin_mv"
echo "teg8_mv = $&teg8_mv"
echo "peg8_mv = $&peg8_mv"
echo "decision_ms = $&decision_ms"
echo "peak_lead_us = $&peak_lead_us"
echo "rect_sag_mv = $&rect_sag_mv"
.endc
.end
