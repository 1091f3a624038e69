whole front end tracking the PEG over four cycles, PEG 3.0 V and TEG 2.6 V
.param peg_voc=3.0 teg_voc=2.6
.include benches/peg_body.spice

* The window from 12.5 to 62.5 ms holds the open interval from 25.7 to 32.1 ms.
.control
* The largest step is 1 us: at 2 us the typical run stopped at 21.8 ms with "timestep too small"
* and NaN in every device, a Newton runaway.
tran 10n 62.5m 0 1u uic
let window_end = 62.5m
.endc
.include benches/peg_power.ctl
.end
