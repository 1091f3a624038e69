divider and source mux at the nominal trim code and one code up
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias
vteg teg 0 @VOC@
crect rect 0 0.2u
rleak rect 0 1g
xrail teg rect vdd vhigh 0 nbias rail_select

* code 8 through the mux, codes 8 and 9 alone
* The step is taken between two unloaded strings. At 70 C the mux's open PEG gates leak enough to
* pull the loaded taps down by about 2 %, which would read as part of the step.
xnominal teg teg4 teg8 0 0 0 vdd vhigh vdd 0 divider
xmux vdd teg4 teg8 0 0 tap4 tap8 vdd 0 source_mux
xplain teg plain4 plain8 0 0 0 vdd vhigh vdd 0 divider
xup teg up4 up8 vdd 0 0 vdd vhigh vdd 0 divider

.option method=gear reltol=1e-4
.save v(teg) v(tap4) v(tap8) v(plain8) v(up8)
.control
* The operating point of the rhigh strings fails at the slow corner, so the run starts empty.
tran 100n 200u 0 1u uic
meas tran teg_level avg v(teg) from=180u to=200u
meas tran tap4_level avg v(tap4) from=180u to=200u
meas tran tap8_level avg v(tap8) from=180u to=200u
meas tran plain8 avg v(plain8) from=180u to=200u
meas tran up8 avg v(up8) from=180u to=200u
let tap4_ratio = tap4_level/teg_level
let ratio = tap8_level/tap4_level
let trim_step = up8/plain8 - 1
echo "tap4_ratio = $&tap4_ratio"
echo "ratio = $&ratio"
echo "trim_step = $&trim_step"
.endc
.end
