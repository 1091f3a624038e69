whole front end tracking the PEG over four cycles, PEG 3.0 V and TEG 2.6 V
.param peg_voc=3.0 teg_voc=2.6
.include benches/peg_body.spice

* The window from 12.5 to 62.5 ms holds the open interval from 25.7 to 32.1 ms.
.control
tran 10n 62.5m 0 2u uic
let window_end = 62.5m
.endc
.include benches/peg_power.ctl
.end
