rectifier into a fixed level over one PEG cycle, for the model's conduction drop
vdd vdd 0 {vdd}
xb vdd 0 pbias nbias bias
xr pega pegb rect peak vdd 0 nbias rectifier

* piezo generator
ipeg pegb pega sin(0 {6.2832*80*0.2u*@VOC@} 80)
cpeg pega pegb 0.2u

* lead and pad capacitance, so that the floating piezo has a common mode
cla pega 0 10p
clb pegb 0 10p

* rectified node held at the level
crect rect 0 0.2u
rload rect load 1
vload load 0 @LEVEL@

* sequencer input
xlp sync peak vdd vdd sg13_lv_pmos w=1u l=0.13u
xln sync peak 0 0 sg13_lv_nmos w=0.5u l=0.13u

.ic v(pega)=0 v(pegb)=0
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 trtol=3
.save v(load) i(vload)
.control
tran 0.5u 25m 0 2u
let power = v(load)*i(vload)
meas tran pload avg power from=12.5m to=25m
let rectifier_power_uw = 1e6*pload
echo "rectifier_power_uw = $&rectifier_power_uw"
.endc
.end
