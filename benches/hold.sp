two-stage hold of the TEG /8 tap, loaded by the threshold buffer
.option method=gear reltol=1e-4
.include benches/generators.spice

vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias

* TEG, tracked at VOC/2 until the interval opens at 0
vopen open 0 3.0
rsource open teg 20k
csource teg 0 47n
.ic v(teg)=1.5 v(xhold.first)=0.36 v(hold)=0.36

* no PEG
crect rect 0 0.2u
rleak rect 0 1g

xrail teg rect vdd vhigh 0 nbias rail_select
xdivider teg tap4 tap8 0 0 0 vdd vhigh vdd 0 divider

* sequencer phases, through d_cosim and the transistor drivers
vclk clkdrive 0 pulse(0 {vdd} 50u 10n 10n 49.99u 100u)
xclkpad clkdrive clk pad
vrst rstdrive 0 pwl(0 0 100u 0 100.01u {vdd})
xrstpad rstdrive rst_n pad
ain [clk rst_n vdd vdd vdd] [dclk drst_n dcmp den dpeak] to_logic
aseq [dclk drst_n dcmp den dpeak] [dopen dstrobe dsample1 dsample2 dsel dsw_teg dsw_peg] sequencer_logic
aout [dsample1 dsample2 dsw_teg] [bsample1 bsample2 bswitch] from_logic
xb1 bsample1 sample1 vdd 0 logic_buffer
xb2 bsample2 sample2 vdd 0 logic_buffer
xb3 bswitch switch vdd 0 logic_buffer
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)

xhold tap8 hold sample1 sample2 vhigh vdd 0 sample_hold
xbuffer hold vm vh vm vl vhigh vdd 0 nbias threshold_buffer
xgate1 vdd vh vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xgate2 vdd vl vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* the TEG is loaded to about VOC/2 whenever the sequencer closes its switch
rload teg loaded 19k
xload loaded switch 0 0 sg13_hv_nmos w=20u l=0.45u

.save v(tap8) v(hold) v(xhold.first) v(teg) v(vhigh) v(sample2)
.control
tran 10n 237m 0 100u uic
wrdata hold_wave.txt v(hold) v(sample2)

* the second sample starts a whole period of hold, the third ends it
meas tran second_end when v(sample2)=0.5 fall=2
meas tran third_start when v(sample2)=0.5 rise=3
let t_sampled = second_end - 10u
let t_held = second_end + 0.2m
let t_skew = second_end + 1m
let t_end = third_start - 0.1m
meas tran tap_sampled find v(tap8) at=$&t_sampled
meas tran held find v(hold) at=$&t_held
meas tran held_end find v(hold) at=$&t_end
meas tran first_1ms find v(xhold.first) at=$&t_skew
meas tran hold_1ms find v(hold) at=$&t_skew
let hold_ms = (t_end - t_held)*1e3
let droop_pct = 100*abs(held_end - held)/held
let c1_c2_mv = 1000*(first_1ms - hold_1ms)
let injection_pct = 100*(held - tap_sampled)/tap_sampled
echo "hold_ms = $&hold_ms"
echo "droop_pct = $&droop_pct"
echo "c1_c2_mv = $&c1_c2_mv"
echo "injection_pct = $&injection_pct"
.endc
.end
