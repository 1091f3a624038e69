.subckt power_switch src sto sw vhigh vdd vss nbias pbias wp=60u
* pass device and bulk select
xmp sto gate src well sg13_hv_pmos w={wp} l=0.45u ng=20 $ ron under 0.6 kohm at ss with 1.1 v of drive
xmb1 well sto src well sg13_hv_pmos w=2u l=0.45u $ well to src when src is higher
xmb2 well src sto well sg13_hv_pmos w=2u l=0.45u $ well to sto when sto is higher
xmt well gate src well sg13_hv_pmos w=2u l=0.45u $ well to src while closed, where xmb1 and xmb2 are both off
xcwell well vss cap_cmim w=26u l=26u $ 1 pf, keeps the well within tens of mv through a gate edge of a 100 um switch, above the 60 um used
xcw1 well vss cparasitic c=20f

* forward detector, src against sto
* Each device of the pair sits in its own well on its own source. On a shared well, the pass
* device's bulk, every gate edge moved their thresholds apart and the switch chattered.
xmd1 ref ref sto sto sg13_hv_pmos w=6u l=6u $ common-gate reference at sto, 36 um2 for 0.75 mv of vth sigma
xmd2 fwdx ref src src sg13_hv_pmos w=6u l=6u $ matched, conducts more once src passes sto
xmc1 ref vdd refc vss sg13_hv_nmos w=1u l=1u $ cascode keeps the lv sink under vdd
xms1 refc nbias vss vss sg13_lv_nmos w=1u l=4u $ 50 nA unit sink
xmcopy sink ref sto sto sg13_hv_pmos w=6u l=6u $ copy of the reference, 50 nA
xmsd sink sink vss vss sg13_hv_nmos w=2u l=32u $ mirror diode, 64 um2 near strong inversion for matching
xcw2 fwdx vss cparasitic c=5f
xcw7 sink vss cparasitic c=3f

* sinks with hysteresis
* The switch closes once src leads sto by about 44 mV. While it is closed xmh drops the second
* unit, so the switch opens only as its current runs out, well below the 11 mV of a parked TEG.
* The unit is cut at its drain because, cut at its source, it went on sinking into its own gate
* capacitance for about 1 us and the falling source opened the switch again.
xms2 fwdx sink vss vss sg13_hv_nmos w=2u l=32u $ unit sink
xms3 hyst sink vss vss sg13_hv_nmos w=2u l=32u $ second unit
xmh fwdx onb hyst vss sg13_hv_nmos w=1u l=0.45u $ thick gate, fwdx rises to src
xcw8 hyst vss cparasitic c=2f

* reverse flag on vdd
* The flag is made on vdd, not on the well, because the well is weak exactly while src and sto cross.
xmf1 rev fwdx vss vss sg13_hv_nmos w=0.5u l=0.45u $ thick gate takes fwdx up to src
xmf2 rev pbias vdd vdd sg13_lv_pmos w=1u l=4u $ 50 nA unit pull-up
xcw3 rev vss cparasitic c=3f

* closing command, sw and not rev
xml1 swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum
xml2 swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum
xmn1 norm swb vdd vdd sg13_lv_pmos w=1u l=0.13u $ nor, series pull-up
xmn2 on rev norm vdd sg13_lv_pmos w=1u l=0.13u $ nor, series pull-up
xmn3 on swb vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor pull-down
xmn4 on rev vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor pull-down
xml3 onb on vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum
xml4 onb on vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum

* level shifter to vhigh
* The driver runs from vhigh, the actively held highest rail, and not from the well. The well is
* weak exactly while src and sto cross, and the driver's current on it stalled the solver.
xmx1 lon loff vhigh vhigh sg13_hv_pmos w=0.5u l=1u $ weak cross-coupled load
xmx2 loff lon vhigh vhigh sg13_hv_pmos w=0.5u l=1u $ weak cross-coupled load
xmx3 lon on vss vss sg13_hv_nmos w=4u l=0.45u $ overpowers the load with only vdd on the gate
xmx4 loff onb vss vss sg13_hv_nmos w=4u l=0.45u $ overpowers the load with only vdd on the gate
xcw4 lon vss cparasitic c=3f
xcw5 loff vss cparasitic c=3f

* gate driver on vhigh
xmg1 gdrv lon vhigh vhigh sg13_hv_pmos w=4u l=0.45u $ first stage of the taper
xmg2 gdrv lon vss vss sg13_hv_nmos w=2u l=0.45u $ first stage of the taper
xmg3 gate gdrv vhigh vhigh sg13_hv_pmos w=16u l=0.45u $ drives the pass gate off in tens of ns
xmg4 gate gdrv vss vss sg13_hv_nmos w=8u l=0.45u $ drives the pass gate on in tens of ns
xcw6 gate vss cparasitic c=20f
.ends
