.subckt bias vdd vss pbias nbias
* beta multiplier, 50 nA branches
xm1 nbias nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink that every block mirrors
xm2a pbias nbias src vss sg13_lv_nmos w=1u l=4u $ four units in parallel, ratio 4
xm2b pbias nbias src vss sg13_lv_nmos w=1u l=4u $ ratio unit
xm2c pbias nbias src vss sg13_lv_nmos w=1u l=4u $ ratio unit
xm2d pbias nbias src vss sg13_lv_nmos w=1u l=4u $ ratio unit
xr1 src vdd vss vss sg13_lv_nmos w=0.15u l=52u $ triode degeneration, about 1 MOhm, tracks the nmos over corners
xm3 pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u $ unit source that every block mirrors
xm4 nbias pbias vdd vdd sg13_lv_pmos w=1u l=4u $ unit, closes the loop

* start-up
xs1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=100u $ weak pull-up, a few nA
xs2 kick nbias vss vss sg13_lv_nmos w=8u l=1u $ strong, holds kick near vss once running
xs3 pbias kick vss vss sg13_lv_nmos w=0.5u l=1u $ pulls pbias down while the loop is dead

* decoupling
* Every switched mirror kicks these lines at its edges, and with only wire capacitance the
* kick reached the self-biased loop and stalled the solver at the edge.
xcn nbias vss cap_cmim w=26u l=26u $ 1 pf, far above the edge charge of any mirror gate
xcp vdd pbias cap_cmim w=26u l=26u $ 1 pf, holds vsg of every pmos unit through an edge
xcw1 nbias vss cparasitic c=10f
xcw2 pbias vss cparasitic c=10f
xcw3 kick vss cparasitic c=2f
.ends
