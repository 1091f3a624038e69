.subckt sample_hold in hold sample1 sample2 vhigh vdd vss

* The bottom plates face the hold nodes because the kit's 55 mohm series
* resistor on the top plate swamps femtoampere currents in simulation. With
* the top plates on vss, the bottom-plate parasitic adds to C1 and C2 alike.

* first stage
xs1 in gate1 first vss sg13_hv_nmos w=0.3u l=0.45u $ small, low charge injection
xc1a vss first cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C1
xc1b vss first cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C1
xc1c vss first cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C1
xc1d vss first cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C1

* second stage, opened with C1 equal to C2 so it holds with almost no drain-source voltage
xs2 first gate2 hold vss sg13_hv_nmos w=0.3u l=0.45u $ small, low charge injection
xc2a vss hold cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C2
xc2b vss hold cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C2
xc2c vss hold cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C2
xc2d vss hold cap_cmim w=18.2u l=18.2u $ 0.5 pF unit of C2

* level shifter for sample1
xi1p sample1n sample1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ small, static
xi1n sample1n sample1 vss vss sg13_lv_nmos w=0.3u l=0.5u $ small, static
xd1a gate1n sample1 vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xd1b gate1 sample1n vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xp1a gate1n gate1 vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xp1b gate1 gate1n vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up

* level shifter for sample2
xi2p sample2n sample2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ small, static
xi2n sample2n sample2 vss vss sg13_lv_nmos w=0.3u l=0.5u $ small, static
xd2a gate2n sample2 vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xd2b gate2 sample2n vss vss sg13_hv_nmos w=2u l=0.45u $ overpowers the pull-up at vdd drive
xp2a gate2n gate2 vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
xp2b gate2 gate2n vhigh vhigh sg13_hv_pmos w=0.3u l=2u $ weak cross-coupled pull-up
.ends
