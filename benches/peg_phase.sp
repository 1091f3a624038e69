PEG phase against the peak-aligned open interval, first decision from reset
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
* stated start, the TEG at open circuit and rect near the PEG's crest
.ic v(teg)={teg_voc} v(xstore.charge)={vdd} v(sto)={vdd} v(rect)={peg_voc-0.05}

* clock and reset
vclk clk 0 pulse(0 {vdd} 50u 50n 50n 49.95u 100u)
vrst rst_n 0 pwl(0 0 100u 0 100.05u {vdd})

* carry the case into the control block
vorder order 0 {teg_voc - peg_voc}
vphase phase 0 {phase}
vpeak peak_current 0 {6.2832*80*0.2u*peg_voc}

.save v(order) v(rect) v(teg) v(xdut.strobe) v(xdut.sel) v(xdut.peak) v(xdut.xanalog.teg8) v(xdut.xanalog.peg8)
+ v(phase) v(peak_current) v(pega) v(pegb) v(xdut.xanalog.xrect.gatea) v(xdut.xanalog.xrect.gateb)
.option method=gear reltol=1e-4 chgtol=1e-17
.control
* The first strobe ends an open interval that starts at most 63 cycles after reset, so the
* run pauses there and continues only until its decision has reached sel.
stop when v(xdut.strobe) gt 0.6
tran 10n 16m 0 2u uic
let run_end = time[length(time)-1] + 200u
delete all
stop when time gt $&run_end
resume

* first decision
meas tran first_strobe when v(xdut.strobe)=0.6 rise=1
let strobe_end = first_strobe + 90u
let decided = first_strobe + 190u
let interval_start = first_strobe - 62*100u
meas tran teg8 find v(xdut.xanalog.teg8) at=$&strobe_end
meas tran peg8 find v(xdut.xanalog.peg8) at=$&strobe_end
meas tran sel_level find v(xdut.sel) at=$&decided
meas tran rect_peak max v(rect) from=$&interval_start to=$&strobe_end
meas tran rect_strobe find v(rect) at=$&strobe_end
meas tran last_peak when v(xdut.peak)=0.6 rise=last from=0 to=$&interval_start

* rect's load inside the open interval, idle and while a diode conducts
* No ammeter sits on rect or a generator terminal (Design failures, Ammeters beside large
* capacitors), so the pin currents come from the capacitors: rect's 0.2 uF gives the current
* into the pin, and the generator's current less its own capacitors gives the diode current.
let on_a = v(xdut.xanalog.xrect.gatea) lt 0.5*v(rect)
let on_b = v(xdut.xanalog.xrect.gateb) lt 0.5*v(rect)
let conducting = on_a | on_b
let pin = -0.2u*deriv(v(rect))
let source = v(peak_current)[0]*sin(2*pi*80*time + v(phase)[0]*pi/180)
let into_a = source - 0.2u*deriv(v(pega) - v(pegb)) - 10p*deriv(v(pega))
let into_b = -source + 0.2u*deriv(v(pega) - v(pegb)) - 10p*deriv(v(pegb))
let diode = on_a*into_a + on_b*into_b
let inside = (time ge interval_start) & (time le strobe_end)
let idle_time = integ(inside*(1 - conducting))
let conducting_time = integ(inside*conducting)
let idle_charge = integ(inside*(1 - conducting)*pin)
let conducting_charge = integ(inside*conducting*(pin + diode))
let last = length(time) - 1
let rect_load_idle_ua = 1e6*idle_charge[last]/idle_time[last]
let rect_load_conducting_ua = 1e6*conducting_charge[last]/max(conducting_time[last], 1n)
let conducting_us = 1e6*conducting_time[last]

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
echo "rect_load_idle_ua = $&rect_load_idle_ua"
echo "rect_load_conducting_ua = $&rect_load_conducting_ua"
echo "conducting_us = $&conducting_us"
.endc
.end
