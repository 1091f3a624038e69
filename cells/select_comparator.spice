.subckt select_comparator inp inn strobe cmp vdd vss pbias
* strobe
xs1p stroben strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ logic
xs1n stroben strobe vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic

* tail, 200 nA while strobed
* The switch sits below the bias units, so their drains rest at vdd when idle. A switch above
* them left their sources floating on pbias, and ngspice stalled on that node.
xt1 tsw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt2 tsw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt3 tsw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt4 tsw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt0 tail stroben tsw vdd sg13_lv_pmos w=2u l=0.13u $ switch, small drop

* input pair and mirror load
xm1 d1 inp tail tail sg13_lv_pmos w=16u l=2u ng=4 $ weak inversion, 0.4 mV sigma
xm2 x inn tail tail sg13_lv_pmos w=16u l=2u ng=4 $ weak inversion, 0.4 mV sigma
xm3 d1 d1 vss vss sg13_lv_nmos w=1u l=40u $ low gm against the pair, matching
xm4 x d1 vss vss sg13_lv_nmos w=1u l=40u $ low gm against the pair, matching

* second stage, 200 nA while strobed
xo1 osw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xo2 osw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xo3 osw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xo4 osw pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xo0 o2 stroben osw vdd sg13_lv_pmos w=2u l=0.13u $ switch, small drop
xo5 o2 x vss vss sg13_lv_nmos w=1u l=40u $ matches the mirror
xo6 o2 x vss vss sg13_lv_nmos w=1u l=40u $ matches the mirror
xo7 o2 stroben vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds o2 low while idle

* output, low while idle
xn1 c1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ logic
xn2 cmp stroben c1 vdd sg13_lv_pmos w=1u l=0.13u $ logic
xn3 cmp o2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic
xn4 cmp stroben vss vss sg13_lv_nmos w=0.5u l=0.13u $ logic

* wire loads
xcw1 x vss cparasitic c=5f
xcw2 d1 vss cparasitic c=5f
xcw3 o2 vss cparasitic c=5f
xcw4 tail vss cparasitic c=5f
xcw5 cmp vss cparasitic c=5f
.ends
