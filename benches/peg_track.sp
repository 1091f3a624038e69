whole front end tracking the PEG over one cycle, PEG 3.0 V and TEG 2.6 V
.param peg_voc=3.0 teg_voc=2.6
.include benches/peg_body.spice

.control
tran 10n 25m 0 2u uic
let window_end = 25m
.endc
.include benches/peg_power.ctl
.end
