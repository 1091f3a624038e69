whole front end from reset, TEG 3.0 V alone
.param peg_voc=0 teg_voc=3.0
.option method=gear reltol=1e-3 chgtol=1e-17
.include benches/system_body.spice
.end
