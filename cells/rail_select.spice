.subckt rail_select teg rect vdd vhigh vss nbias

* Each switch is closed by a common-gate comparator while its input is above
* vhigh. A cross-coupled pair would need a threshold voltage of difference.

* teg comparator
xm1 gteg gteg teg teg sg13_hv_pmos w=2u l=4u $ senses teg, matched to xm2
xm2 oteg gteg vhigh vhigh sg13_hv_pmos w=2u l=4u $ senses vhigh
xm3 gteg vdd cteg1 vss sg13_hv_nmos w=1u l=1u $ cascode, lv sink stays below vdd
xm4 cteg1 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm5 oteg vdd cteg2 vss sg13_hv_nmos w=1u l=1u $ cascode, lv sink stays below vdd
xm6 cteg2 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm7 teg oteg vhigh vhigh sg13_hv_pmos w=16u l=0.5u $ switch, wide so its gate sits near the turn-off point

* rect comparator
xm11 grect grect rect rect sg13_hv_pmos w=2u l=4u $ senses rect, matched to xm12
xm12 orect grect vhigh vhigh sg13_hv_pmos w=2u l=4u $ senses vhigh
xm13 grect vdd crect1 vss sg13_hv_nmos w=1u l=1u $ cascode, lv sink stays below vdd
xm14 crect1 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm15 orect vdd crect2 vss sg13_hv_nmos w=1u l=1u $ cascode, lv sink stays below vdd
xm16 crect2 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm17 rect orect vhigh vhigh sg13_hv_pmos w=16u l=0.5u $ switch, wide so its gate sits near the turn-off point

* store comparator
xm21 gvdd gvdd vdd vdd sg13_hv_pmos w=2u l=4u $ senses vdd, matched to xm22
xm22 ovdd gvdd vhigh vhigh sg13_hv_pmos w=2u l=4u $ senses vhigh
xm23 gvdd vdd cvdd1 vss sg13_hv_nmos w=1u l=1u $ cascode, lv sink stays below vdd
xm24 cvdd1 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm25 ovdd vdd cvdd2 vss sg13_hv_nmos w=1u l=1u $ cascode, lv sink stays below vdd
xm26 cvdd2 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 nA
xm27 vdd ovdd vhigh vhigh sg13_hv_pmos w=16u l=0.5u $ switch, wide so its gate sits near the turn-off point

* reservoir
xc1 vhigh vss cap_cmim w=57.7u l=57.7u $ 5 pF, half of the reservoir
xc2 vhigh vss cap_cmim w=57.7u l=57.7u $ 5 pF, kit limit is 8 pF a unit

* wire loads
xcw1 vhigh vss cparasitic c=20f
xcw2 oteg vss cparasitic c=3f
xcw3 orect vss cparasitic c=3f
xcw4 ovdd vss cparasitic c=3f
xcw5 gteg vss cparasitic c=5f
xcw6 grect vss cparasitic c=5f
xcw7 gvdd vss cparasitic c=5f
.ends
