whole front end tracking the PEG over one cycle, PEG 3.0 V and TEG 2.6 V
.param peg_voc=3.0 teg_voc=2.6
.include benches/peg_body.spice

.control
* The largest step is 1 us: at 2 us the typical run stopped at 21.8 ms with "timestep too small"
* and NaN in every device, a Newton runaway.
tran 10n 25m 0 1u uic
let window_end = 25m
.endc
.include benches/peg_power.ctl
.end
