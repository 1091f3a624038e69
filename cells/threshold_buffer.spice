.subckt threshold_buffer hold fb vh vm vl vhigh vdd vss nbias

* bias
xm1 sink nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm2 pref vdd sink vss sg13_hv_nmos w=2u l=1u $ cascode, lv sink stays below vdd
xm3 pref pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ half the reference, long l for matching
xm4 pref pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ half the reference, each copy gives 25 nA

* tail
xm5 tail pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ tail, 25 nA
xm6 tail pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ tail, 25 nA

* input pair, wells on the tail
xm7 mirror fb tail tail sg13_hv_pmos w=10u l=2u $ wide for low vsg at a 1.14 V rail
xm8 stage1 hold tail tail sg13_hv_pmos w=10u l=2u $ wide for low vsg at a 1.14 V rail

* mirror load
xm9 mirror mirror vss vss sg13_hv_nmos w=2u l=2u $ weak inversion, low drain voltage
xm10 stage1 mirror vss vss sg13_hv_nmos w=2u l=2u $ matches xm9

* output stage
xm11 vh stage1 vss vss sg13_hv_nmos w=2u l=2u $ near the load density
xm12 vh stage1 vss vss sg13_hv_nmos w=2u l=2u $ near the load density
xm13 vh stage1 vss vss sg13_hv_nmos w=2u l=2u $ near the load density
xm14 vh stage1 vss vss sg13_hv_nmos w=2u l=2u $ near the load density
xm15 vh pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ output source, 25 nA
xm16 vh pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ output source, 25 nA
xm17 vh pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ output source, 25 nA
xm18 vh pref vhigh vhigh sg13_hv_pmos w=2u l=4u $ output source, 25 nA

* miller compensation
xr1 stage1 zero vss rhigh w=0.5u l=160u $ about 470 kohm, zero into the left half plane
xc1 zero vh cap_cmim w=26u l=26u $ 1 pF, unity gain near 100 kHz

* threshold string, 21 units of about 1 Mohm, vm at 20 and vl at 19
xr2 vh vm vss rhigh w=0.5u l=330u $ unit
xr3 vm vl vss rhigh w=0.5u l=330u $ unit
xr4 vl n1 vss rhigh w=0.5u l=330u $ unit
xr5 n1 n2 vss rhigh w=0.5u l=330u $ unit
xr6 n2 n3 vss rhigh w=0.5u l=330u $ unit
xr7 n3 n4 vss rhigh w=0.5u l=330u $ unit
xr8 n4 n5 vss rhigh w=0.5u l=330u $ unit
xr9 n5 n6 vss rhigh w=0.5u l=330u $ unit
xr10 n6 n7 vss rhigh w=0.5u l=330u $ unit
xr11 n7 n8 vss rhigh w=0.5u l=330u $ unit
xr12 n8 n9 vss rhigh w=0.5u l=330u $ unit
xr13 n9 n10 vss rhigh w=0.5u l=330u $ unit
xr14 n10 n11 vss rhigh w=0.5u l=330u $ unit
xr15 n11 n12 vss rhigh w=0.5u l=330u $ unit
xr16 n12 n13 vss rhigh w=0.5u l=330u $ unit
xr17 n13 n14 vss rhigh w=0.5u l=330u $ unit
xr18 n14 n15 vss rhigh w=0.5u l=330u $ unit
xr19 n15 n16 vss rhigh w=0.5u l=330u $ unit
xr20 n16 n17 vss rhigh w=0.5u l=330u $ unit
xr21 n17 n18 vss rhigh w=0.5u l=330u $ unit
xr22 n18 vss vss rhigh w=0.5u l=330u $ unit

* wire loads
xcw1 vh vss cparasitic c=10f
xcw2 vm vss cparasitic c=5f
xcw3 vl vss cparasitic c=10f
xcw4 stage1 vss cparasitic c=3f
xcw5 tail vss cparasitic c=3f
xcw6 fb vss cparasitic c=3f
.ends
