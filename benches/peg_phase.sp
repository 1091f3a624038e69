PEG phase against the first open interval after reset
.include cells/gabtep.spice
.include benches/generators.spice
.param phase=135 peg_voc=3.0 teg_voc=2.9
xdut teg pega pegb rect sto vddpin 0 clk rst_n 0 0 0 vddpin
+ gabtep

* generators and store
xteg teg teg_source voc={teg_voc}
xpeg pega pegb peg_source voc={peg_voc} phase=0
crect rect 0 0.2u
xstore sto vddpin store_supply

* The PEG has run before reset. Every case starts at the crest with terminal b high and the PEG's
* current zero, where the operating point holds at any phase, and reset ends once the PEG has
* turned through the case's phase and a further 100 us. Below 10 deg the strobe would follow the
* first conduction after the stated start, so such a phase runs half a PEG cycle later, which
* only exchanges the roles of the rectifier's two alike halves. The same operating point with
* terminal a high failed.
.param turn={phase < 10 ? phase + 180 : phase}
.param release={100u + turn/(360*80)}
* The first strobe comes within 77 cycles of reset, and its decision 0.2 ms later, so a case
* without a decision ends 8.0 ms after reset.
.csparam case_end={release + 8.0m}
.ic v(teg)={teg_voc} v(xstore.charge)={vdd} v(sto)={vdd}
.ic v(pega)=0 v(pegb)={peg_voc}

* rect starts 50 mV below the crest, lower than the running rectifier leaves it, so the
* conduction phases before the strobe set the sampled level.
.ic v(rect)={peg_voc-0.05}

* Both dividers' taps are stated too, and every node has 1 TOhm to ground (rshunt). Without
* them the operating point failed, gmin and source stepping both, with the PEG divider twice as
* long or with the clock's stop below, and the supplies started near zero.
.ic v(xdut.xanalog.teg4)={teg_voc/4} v(xdut.xanalog.teg8)={teg_voc/8}
.ic v(xdut.xanalog.peg4)={peg_voc/4} v(xdut.xanalog.peg8)={peg_voc/8}

* Diode b has just conducted and is spent, diode a is armed, as a running rectifier holds them
* at this crest.
.ic v(xdut.xanalog.xrect.armeda)={peg_voc-0.05} v(xdut.xanalog.xrect.spenta)=0
+ v(xdut.xanalog.xrect.heldas)=0
.ic v(xdut.xanalog.xrect.armedb)=0 v(xdut.xanalog.xrect.spentb)={peg_voc-0.05}
+ v(xdut.xanalog.xrect.heldbs)={peg_voc-0.05}

* clock and reset
* The clock stops within about 1 us of sample2's rise, so the sequencer stays at count 63 with
* both switches open and sel loaded, and no tracking follows the decision. The node late then
* rises at 10 mV/us, and the run stops when it passes 1 V, about 100 us after sample2's rise and
* 10 us after the decision is read.
vclkpulse clkpulse 0 pulse(0 {vdd} 50u 10n 10n 49.99u 100u)
bdone 0 done i={v(xdut.sample2) > 0.6 && v(done) < 1.5 ? 1u : 0}
cdone done 0 1p
blate 0 late i={v(done) > 1.5 && v(late) < 1.5 ? 10n : 0}
clate late 0 1p
bclk clkdrive 0 v={v(clkpulse)*max(0, 1 - v(done))}
xclkpad clkdrive clk pad
vrst rstdrive 0 pwl(0 0 {release} 0 {release+10n} {vdd})
xrstpad rstdrive rst_n pad

* carry the case into the control block
vorder order 0 {teg_voc - peg_voc}
vrelease release 0 {release}
vpeak peak_current 0 {6.2832*80*0.2u*peg_voc}

.save v(order) v(rect) v(teg) v(xdut.strobe) v(xdut.sel) v(xdut.xanalog.teg8) v(xdut.xanalog.peg8)
+ v(release) v(peak_current) v(pega) v(pegb) v(xdut.xanalog.xrect.gatea) v(xdut.xanalog.xrect.gateb) v(late)
.option method=gear reltol=1e-4 chgtol=1e-17 rshunt=1e12
.control
* The run starts from an operating point with the stated nodes held, not from uic. Under uic no
* diode conducted in the interval with the PEG higher from 105 deg on. It ends at its stop and is
* never resumed, because runs paused at the strobe or at a quiet time failed to resume (timestep
* too small with no NaN).
stop when v(late) > 1
tran 10n $&case_end 0 2u

* first decision
meas tran first_strobe when v(xdut.strobe)=0.6 rise=1
let strobe_end = first_strobe + 90u
let decided = first_strobe + 190u
let interval_start = v(release)[0]
meas tran teg8 find v(xdut.xanalog.teg8) at=$&strobe_end
meas tran peg8 find v(xdut.xanalog.peg8) at=$&strobe_end
meas tran sel_level find v(xdut.sel) at=$&decided
meas tran rect_peak max v(rect) from=$&interval_start to=$&strobe_end
meas tran rect_strobe find v(rect) at=$&strobe_end

* rect's load inside the open interval, idle and while a diode conducts
* No ammeter sits on rect or a generator terminal (Design failures, Ammeters beside large
* capacitors), so the pin currents come from the capacitors: rect's 0.2 uF gives the charge
* that leaves the pin, and the generator's charge less its own capacitors gives the diode's.
* Charges are summed from the increments of each time step, because deriv gave spikes of
* tens of amperes at the sub-picosecond steps of a turn-off.
let on_a = v(xdut.xanalog.xrect.gatea) lt 0.5*v(rect)
let on_b = v(xdut.xanalog.xrect.gateb) lt 0.5*v(rect)
let conducting = on_a | on_b
let inside = (time ge interval_start) & (time le strobe_end)
let source = v(peak_current)[0]*sin(2*pi*80*time)
let rail = v(rect)
let across = v(pega) - v(pegb)
let terminal_a = v(pega)
let terminal_b = v(pegb)
let count = length(time)
let step = time[1,count-1] - time[0,count-2]
let pin = -0.2u*(rail[1,count-1] - rail[0,count-2])
let generator = 0.5*(source[1,count-1] + source[0,count-2])*step - 0.2u*(across[1,count-1] - across[0,count-2])
let into_a = generator - 10p*(terminal_a[1,count-1] - terminal_a[0,count-2])
let into_b = -generator - 10p*(terminal_b[1,count-1] - terminal_b[0,count-2])
let both_inside = inside[1,count-1]*inside[0,count-2]
let idle = both_inside*(1 - conducting[1,count-1])*(1 - conducting[0,count-2])
let held_a = both_inside*on_a[1,count-1]*on_a[0,count-2]
let held_b = both_inside*on_b[1,count-1]*on_b[0,count-2]
let held = both_inside*conducting[1,count-1]*conducting[0,count-2]
let steps = length(step)
let idle_time = mean(idle*step)*steps
let conducting_time = mean(held*step)*steps
let idle_charge = mean(idle*pin)*steps
let conducting_charge = mean(held*pin + held_a*into_a + held_b*into_b)*steps
let rect_load_idle_ua = 1e6*idle_charge/idle_time
let rect_load_conducting_ua = 1e6*conducting_charge/max(conducting_time, 1n)
let conducting_us = 1e6*conducting_time

* time from the last conduction in the interval to the strobe, -1 without one
let conducting_end = vecmax(inside*conducting*time)
let crest_lead_ms = -1
if conducting_end gt 0
  let crest_lead_ms = (strobe_end - conducting_end)*1e3
end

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
let rect_sag_mv = (rect_peak - rect_strobe)*1e3
echo "sel = $&sel_level"
echo "correct = $&correct"
echo "margin_mv = $&margin_mv"
echo "teg8_mv = $&teg8_mv"
echo "peg8_mv = $&peg8_mv"
echo "decision_ms = $&decision_ms"
echo "crest_lead_ms = $&crest_lead_ms"
echo "rect_sag_mv = $&rect_sag_mv"
echo "rect_load_idle_ua = $&rect_load_idle_ua"
echo "rect_load_conducting_ua = $&rect_load_conducting_ua"
echo "conducting_us = $&conducting_us"
.endc
.end
