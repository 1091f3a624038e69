.subckt gabtep_analog teg pega pegb rect sto vdd vss trim0 trim1 trim2 trim3
+ strobe sample1 sample2 sel sw_teg sw_peg cmp en peak
xbias vdd vss pbias nbias bias
xrail teg rect vdd vhigh vss nbias rail_select

* generators
xrect pega pegb rect peak vdd vss nbias rectifier
xdivteg teg teg4 teg8 trim0 trim1 trim2 trim3 vhigh vdd vss divider
* The PEG divider has twice the TEG's resistance, because rect must hold its crest on 0.2 uF
* until the strobe. Its /8 tap, about 1.3 Mohm, settles onto C1 with a 2.5 us time constant.
xdivpeg rect peg4 peg8 trim0 trim1 trim2 trim3 vhigh vdd vss divider stretch=2

* selection and sampling
xselect teg8 peg8 strobe cmp vdd vss pbias select_comparator
xmux sel teg4 teg8 peg4 peg8 tap4 tap8 vdd vss source_mux
xhold tap8 hold sample1 sample2 vhigh vdd vss sample_hold
xbuffer hold vm vh vm vl vhigh vdd vss nbias threshold_buffer

* hysteretic enable
xhigh tap4 vh set vdd vss pbias enable_comparator
xlow vl tap4 reset vdd vss pbias enable_comparator
xlatch set reset en vdd vss enable_latch

* power switches
xswteg teg sto sw_teg vhigh vdd vss nbias pbias power_switch wp=60u
* The PEG switch is the narrowest that still pulls rect below the lower threshold against the
* PEG's peak current with the store at 1.3 V. A wider one drains the PEG's own 0.2 uF through the
* conducting diode at every closure, and the diode's drop wastes that charge.
xswpeg rect sto sw_peg vhigh vdd vss nbias pbias power_switch wp=40u
.ends
