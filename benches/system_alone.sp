whole front end from reset, TEG 3.0 V alone
.param peg_voc=0 teg_voc=3.0
* The enable latch flipped with no input after rejected steps at a relative tolerance of 1e-3.
.option method=gear reltol=1e-4 chgtol=1e-17
.include benches/system_body.spice
.end
