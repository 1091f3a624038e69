whole front end from reset, TEG 3.0 V and PEG 2.6 V
.param peg_voc=2.6
.include benches/system_body.spice
.end
