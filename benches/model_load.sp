load of the control on the TEG and the store, switches open, hold at the tracked level
.include cells/gabtep_analog.spice
vdd vdd 0 {vdd}
vsto sto 0 {vdd}

* TEG at VOC/2, then at VOC
vsource src 0 pwl(0 @HALF@ 60u @HALF@ 60.1u @VOC@)
vteg src teg 0
crect rect 0 0.2u
rleak rect 0 1g

* static commands, trim code 8, TEG selected
xdut teg 0 0 rect sto vdd 0 0 0 0 vdd
+ 0 0 0 vdd 0 0 cmp en peak gabtep_analog
.ic v(xdut.hold)=@HELD@ v(xdut.xhold.first)=@HELD@

.option method=gear reltol=1e-4
.save v(src) i(vteg) i(vdd)
.control
tran 50n 120u
meas tran load_half avg i(vteg) from=40u to=60u
meas tran load_full avg i(vteg) from=100u to=120u
meas tran level_half avg v(src) from=40u to=60u
meas tran level_full avg v(src) from=100u to=120u
meas tran control avg i(vdd) from=40u to=60u
let load_conductance = (load_full - load_half)/(level_full - level_half)
let load_current = load_half - load_conductance*level_half
let load_conductance_us = 1e6*load_conductance
let load_current_ua = 1e6*load_current
let load_half_ua = 1e6*load_half
let control_current_ua = -1e6*control
echo "load_conductance_us = $&load_conductance_us"
echo "load_current_ua = $&load_current_ua"
echo "load_half_ua = $&load_half_ua"
echo "control_current_ua = $&control_current_ua"
.endc
.end
