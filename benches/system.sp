whole front end from reset, TEG 3.0 V and PEG 2.6 V
.param peg_voc=2.6 teg_voc=3.0
* The rectifier's slow turn-ons near the PEG's crest need the block benches' tolerance.
.option method=gear reltol=1e-4 chgtol=1e-17
.include benches/system_body.spice
.end
