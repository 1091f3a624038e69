two-stage hold and threshold buffer at two tracked levels, sample then droop
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias

* /8 taps through the divider's 0.66 MOhm, falling to half when the interval ends
vlow level_low 0 pwl(0 @LOW@ 200u @LOW@ 205u {@LOW@/2})
vhigh level_high 0 pwl(0 @HIGH@ 200u @HIGH@ 205u {@HIGH@/2})
rlow level_low tap_low 660k
rhigh level_high tap_high 660k

* each buffer on the rail of its own tracked TEG
vteg_low teg_low 0 {4*@LOW@}
vteg_high teg_high 0 {4*@HIGH@}
crect rect 0 0.2u
rleak rect 0 1g
xrail_low teg_low rect vdd rail_low 0 nbias rail_select
xrail_high teg_high rect vdd rail_high 0 nbias rail_select

* sequencer phases through the logic drivers
vsample1 phase1 0 pwl(0 0 100u 0 100.02u {vdd} 150u {vdd} 150.02u 0)
vsample2 phase2 0 pwl(0 0 100u 0 100.02u {vdd} 200u {vdd} 200.02u 0)
xb1 phase1 sample1 vdd 0 logic_buffer
xb2 phase2 sample2 vdd 0 logic_buffer

xhold_low tap_low hold_low sample1 sample2 rail_low vdd 0 sample_hold
xbuffer_low hold_low vm_low vh_low vm_low vl_low rail_low vdd 0 nbias threshold_buffer
xgate1 vdd vh_low vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xgate2 vdd vl_low vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xhold_high tap_high hold_high sample1 sample2 rail_high vdd 0 sample_hold
xbuffer_high hold_high vm_high vh_high vm_high vl_high rail_high vdd 0 nbias threshold_buffer
xgate3 vdd vh_high vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xgate4 vdd vl_high vdd vdd sg13_lv_pmos w=10u l=1u ng=2

.ic v(hold_low)=0 v(hold_high)=0
.option method=gear reltol=1e-4 chgtol=1e-17
.save v(tap_low) v(tap_high) v(hold_low) v(hold_high) v(vh_low) v(vl_low) v(vh_high) v(vl_high)
.control
tran 100n @STOP@ 0 20u
meas tran tap_low_sampled find v(tap_low) at=145u
meas tran tap_high_sampled find v(tap_high) at=145u
meas tran held_low find v(hold_low) at=@HELD_AT@
meas tran held_high find v(hold_high) at=@HELD_AT@
meas tran end_low find v(hold_low) at=@STOP@
meas tran end_high find v(hold_high) at=@STOP@
meas tran vh_low_end find v(vh_low) at=@STOP@
meas tran vl_low_end find v(vl_low) at=@STOP@
meas tran vh_high_end find v(vh_high) at=@STOP@
meas tran vl_high_end find v(vl_high) at=@STOP@
let span = @STOP@ - @HELD_AT@
let droop_low_uv_per_ms = 1e6*(held_low - end_low)/(span*1e3)
let droop_high_uv_per_ms = 1e6*(held_high - end_high)/(span*1e3)
echo "tap_low_v = $&tap_low_sampled"
echo "tap_high_v = $&tap_high_sampled"
echo "held_low_v = $&held_low"
echo "held_high_v = $&held_high"
echo "end_low_v = $&end_low"
echo "end_high_v = $&end_high"
echo "vh_low_v = $&vh_low_end"
echo "vl_low_v = $&vl_low_end"
echo "vh_high_v = $&vh_high_end"
echo "vl_high_v = $&vl_high_end"
echo "droop_low_uv_per_ms = $&droop_low_uv_per_ms"
echo "droop_high_uv_per_ms = $&droop_high_uv_per_ms"
.endc
.end
