.subckt divider src tap4 tap8 trim0 trim1 trim2 trim3 vhigh vdd vss stretch=1
* string of 375 kohm units
xr0 vss a vss rhigh w=2u l={529.3u*stretch} $ unit, 2 um wide for matching
* The taps sit 2 % above /8, because the loop's untrimmed midpoint at code 8 read 2 % low.
xr1 a t0 vss rhigh w=2u l={486.94u*stretch} $ 0.92 unit, tap t0 at 0.96 of /8
xs0 t0 t1 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs1 t1 t2 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs2 t2 t3 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs3 t3 t4 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs4 t4 t5 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs5 t5 t6 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs6 t6 t7 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs7 t7 t8 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs8 t8 t9 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs9 t9 t10 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs10 t10 t11 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs11 t11 t12 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs12 t12 t13 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs13 t13 t14 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xs14 t14 t15 vss rhigh w=2u l={7.83u*stretch} $ trim step, 0.75% of /8
xr2 t15 b vss rhigh w=2u l={452.54u*stretch} $ 0.855 unit, b at 3 units
xr3 b tap4 vss rhigh w=2u l={529.3u*stretch} $ unit
xu0 tap4 u0 vss rhigh w=2u l={529.3u*stretch} $ unit
xu1 u0 u1 vss rhigh w=2u l={529.3u*stretch} $ unit
xu2 u1 u2 vss rhigh w=2u l={529.3u*stretch} $ unit
xu3 u2 u3 vss rhigh w=2u l={529.3u*stretch} $ unit
xu4 u3 u4 vss rhigh w=2u l={529.3u*stretch} $ unit
xu5 u4 u5 vss rhigh w=2u l={529.3u*stretch} $ unit
xu6 u5 u6 vss rhigh w=2u l={529.3u*stretch} $ unit
xu7 u6 u7 vss rhigh w=2u l={529.3u*stretch} $ unit
xu8 u7 u8 vss rhigh w=2u l={529.3u*stretch} $ unit
xu9 u8 u9 vss rhigh w=2u l={529.3u*stretch} $ unit
xu10 u9 u10 vss rhigh w=2u l={529.3u*stretch} $ unit
xu11 u10 src vss rhigh w=2u l={529.3u*stretch} $ unit

* trim tree, 16 taps to tap8
xm1_0 n1_0 g0n t0 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_1 n1_0 g0 t1 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_2 n1_1 g0n t2 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_3 n1_1 g0 t3 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_4 n1_2 g0n t4 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_5 n1_2 g0 t5 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_6 n1_3 g0n t6 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_7 n1_3 g0 t7 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_8 n1_4 g0n t8 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_9 n1_4 g0 t9 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_10 n1_5 g0n t10 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_11 n1_5 g0 t11 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_12 n1_6 g0n t12 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_13 n1_6 g0 t13 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_14 n1_7 g0n t14 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm1_15 n1_7 g0 t15 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_0 n2_0 g1n n1_0 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_1 n2_0 g1 n1_1 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_2 n2_1 g1n n1_2 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_3 n2_1 g1 n1_3 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_4 n2_2 g1n n1_4 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_5 n2_2 g1 n1_5 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_6 n2_3 g1n n1_6 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm2_7 n2_3 g1 n1_7 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm3_0 n3_0 g2n n2_0 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm3_1 n3_0 g2 n2_1 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm3_2 n3_1 g2n n2_2 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm3_3 n3_1 g2 n2_3 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm4_0 tap8 g3n n3_0 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current
xm4_1 tap8 g3 n3_1 vss sg13_hv_nmos w=1u l=0.45u $ carries no dc current

* level shifters to vhigh
xi0p trim0n trim0 vdd vdd sg13_lv_pmos w=0.3u l=1u $ static, low leakage
xi0n trim0n trim0 vss vss sg13_lv_nmos w=0.3u l=1u $ static, low leakage
xd0a g0n trim0 vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xd0b g0 trim0n vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xp0a g0n g0 vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xp0b g0 g0n vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xi1p trim1n trim1 vdd vdd sg13_lv_pmos w=0.3u l=1u $ static, low leakage
xi1n trim1n trim1 vss vss sg13_lv_nmos w=0.3u l=1u $ static, low leakage
xd1a g1n trim1 vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xd1b g1 trim1n vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xp1a g1n g1 vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xp1b g1 g1n vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xi2p trim2n trim2 vdd vdd sg13_lv_pmos w=0.3u l=1u $ static, low leakage
xi2n trim2n trim2 vss vss sg13_lv_nmos w=0.3u l=1u $ static, low leakage
xd2a g2n trim2 vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xd2b g2 trim2n vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xp2a g2n g2 vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xp2b g2 g2n vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xi3p trim3n trim3 vdd vdd sg13_lv_pmos w=0.3u l=1u $ static, low leakage
xi3n trim3n trim3 vss vss sg13_lv_nmos w=0.3u l=1u $ static, low leakage
xd3a g3n trim3 vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xd3b g3 trim3n vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xp3a g3n g3 vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xp3b g3 g3n vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up

* wire loads
xcw1 tap4 vss cparasitic c=5f
xcw2 tap8 vss cparasitic c=5f
xcw3 g0 vss cparasitic c=2f
xcw4 g0n vss cparasitic c=2f
xcw5 g1 vss cparasitic c=2f
xcw6 g1n vss cparasitic c=2f
xcw7 g2 vss cparasitic c=2f
xcw8 g2n vss cparasitic c=2f
xcw9 g3 vss cparasitic c=2f
xcw10 g3n vss cparasitic c=2f
.ends
