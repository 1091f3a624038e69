bias start-up on a store ramp
xbias vdd 0 pbias nbias bias

* mirrored unit loads
xsink dsink nbias 0 0 sg13_lv_nmos w=1u l=4u
vsink vdd dsink 0
xsource dsource pbias vdd vdd sg13_lv_pmos w=1u l=4u
vsource dsource 0 0.3

* store ramp
vdd vdd 0 pwl(0 0 10u 0 110u {vdd})

.option method=gear reltol=1e-4
.control
tran 0.2u 1000u
let isink = i(vsink)
meas tran ifinal avg isink from=900u to=1000u
let ilow = 0.9*ifinal
let ihigh = 1.1*ifinal
let outside = (isink lt ilow) | (isink gt ihigh)
let tlast = vecmax(time * outside)
let settle = (tlast - 10u)*1e6
let isource = -i(vsource)
meas tran isource_final avg isource from=900u to=1000u
let sink_na = ifinal*1e9
let source_na = isource_final*1e9
echo "settle_us = $&settle"
echo "sink_na = $&sink_na"
echo "source_na = $&source_na"
.endc
.end
