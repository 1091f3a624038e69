.subckt enable_comparator inp inn out vdd vss pbias
* tail, 200 nA
xt1 tail pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt2 tail pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt3 tail pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xt4 tail pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit

* input pair and mirror load
xm1 d1 inp tail tail sg13_lv_pmos w=10u l=1u ng=2 $ weak inversion, 0.7 mV sigma
xm2 x inn tail tail sg13_lv_pmos w=10u l=1u ng=2 $ weak inversion, 0.7 mV sigma
xm3 d1 d1 vss vss sg13_lv_nmos w=1u l=10u ng=2 $ low gm against the pair, matching
xm4 x d1 vss vss sg13_lv_nmos w=1u l=10u ng=2 $ low gm against the pair, matching

* second stage, 100 nA
xo1 o2 pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xo2 o2 pbias vdd vdd sg13_lv_pmos w=1u l=4u $ bias unit
xo3 o2 x vss vss sg13_lv_nmos w=0.3u l=3u $ mirror density, small load on x

* output
xn1 out o2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ logic
xn2 out o2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic
.ends
