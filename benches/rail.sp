rail select while the TEG is tracked
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias bias

* case a: TEG alone, tracked between 1.425 and 1.575 V
vtri_a tri_a 0 pwl(0 1.425 90u 1.575 100u 1.425) r=0
rtri_a tri_a teg_a 1k
xrail_a teg_a rect_a vdd vhigh_a 0 nbias rail_select
vrect_a rect_a 0 0
vhold_a hold_a 0 0.375
vsupply_a vhigh_a supply_a 0
xbuffer_a hold_a vm_a vh_a vm_a vl_a supply_a vdd 0 nbias threshold_buffer
xgate_a1 vdd vh_a vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xgate_a2 vdd vl_a vdd vdd sg13_lv_pmos w=10u l=1u ng=2

* case b: the same TEG with the rectified PEG node at 1.6 V
vtri_b tri_b 0 pwl(0 1.425 90u 1.575 100u 1.425) r=0
rtri_b tri_b teg_b 1k
xrail_b teg_b rect_b vdd vhigh_b 0 nbias rail_select
vpeg peg 0 1.6
rpeg peg rect_b 1k
crect rect_b 0 0.2u
vhold_b hold_b 0 0.375
xbuffer_b hold_b vm_b vh_b vm_b vl_b vhigh_b vdd 0 nbias threshold_buffer
xgate_b1 vdd vh_b vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xgate_b2 vdd vl_b vdd vdd sg13_lv_pmos w=10u l=1u ng=2

.save v(teg_a) v(vhigh_a) v(vhigh_b) v(rect_b) i(vtri_a) i(vsupply_a)
.control
tran 0.2u 1m
meas tran vhigh_min_v min v(vhigh_a) from=0.3m to=1m
meas tran teg_min min v(teg_a) from=0.3m to=1m
meas tran vhigh_rect_min_v min v(vhigh_b) from=0.3m to=1m
meas tran rect_min min v(rect_b) from=0.3m to=1m
meas tran teg_current avg i(vtri_a) from=0.3m to=1m
meas tran buffer_current avg i(vsupply_a) from=0.3m to=1m
let vhigh_margin_mv = 1000*(vhigh_min_v - teg_min)
let vhigh_rect_margin_mv = 1000*(vhigh_rect_min_v - rect_min)
let teg_draw_na = -1e9*teg_current
let rail_draw_na = -1e9*teg_current - 1e9*buffer_current
echo "vhigh_min_v = $&vhigh_min_v"
echo "vhigh_margin_mv = $&vhigh_margin_mv"
echo "vhigh_rect_min_v = $&vhigh_rect_min_v"
echo "vhigh_rect_margin_mv = $&vhigh_rect_margin_mv"
echo "teg_draw_na = $&teg_draw_na"
echo "rail_draw_na = $&rail_draw_na"
.endc
.end
