whole front end from reset, TEG 3.0 V alone
.param peg_voc=0
.include benches/system_body.spice
.end
