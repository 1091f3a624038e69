power switches into the store at the two ends of the tracking band, and their delays
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias
vsto sto 0 {vdd}

* sources at the lower and upper threshold, each through an ammeter
vsource src 0 pwl(0 @LOW@ 150u @LOW@ 150.1u @HIGH@)
vteg src teg 0
vrect src rect 0
xrail teg rect vdd vhigh 0 nbias rail_select

* commands through the logic drivers, as from the sequencer
vcommand command 0 pwl(0 0 100u 0 100.02u {vdd} 200u {vdd} 200.02u 0)
xdrive command sw vdd 0 logic_buffer
xswteg teg sto sw vhigh vdd 0 nbias pbias power_switch wp=60u
xswpeg rect sto sw vhigh vdd 0 nbias pbias power_switch wp=100u

.option method=gear reltol=1e-4
.save v(src) v(sw) v(sto) v(vdd) i(vteg) i(vrect)
.control
tran 20n 250u
let half = v(vdd)[0]/2
set half = "$&half"
meas tran teg_low avg i(vteg) from=130u to=145u
meas tran teg_high avg i(vteg) from=180u to=195u
meas tran peg_low avg i(vrect) from=130u to=145u
meas tran peg_high avg i(vrect) from=180u to=195u
meas tran level_low avg v(src) from=130u to=145u
meas tran level_high avg v(src) from=180u to=195u
* secant resistance from the store, mean of the two ends
meas tran store avg v(sto) from=130u to=145u
let teg_ron = ((level_low - store)/teg_low + (level_high - store)/teg_high)/2
let peg_ron = ((level_low - store)/peg_low + (level_high - store)/peg_high)/2

meas tran command_on when v(sw)=$half rise=1
meas tran command_off when v(sw)=$half fall=1
let teg_half_low = teg_low/2
let teg_half_high = teg_high/2
meas tran teg_on when i(vteg)=$&teg_half_low rise=1 td=90u
meas tran teg_off when i(vteg)=$&teg_half_high fall=1 td=190u
let close_delay_us = 1e6*(teg_on - command_on)
let open_delay_us = 1e6*(teg_off - command_off)
let teg_ron_kohm = teg_ron/1000
let peg_ron_kohm = peg_ron/1000
echo "teg_ron_kohm = $&teg_ron_kohm"
echo "peg_ron_kohm = $&peg_ron_kohm"
echo "switch_close_delay_us = $&close_delay_us"
echo "switch_open_delay_us = $&open_delay_us"
.endc
.end
