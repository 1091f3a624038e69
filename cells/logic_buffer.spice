.subckt logic_buffer in out vdd vss
xm1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter
xm2 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
xm3 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives level shifters and wire
xm4 out mid vss vss sg13_lv_nmos w=1u l=0.13u $ drives level shifters and wire
xcw1 out vss cparasitic c=10f
.ends
