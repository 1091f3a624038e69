.subckt teg_source out voc=3.0
vopen open 0 {voc}
rsource open out 20k
csource out 0 47n
.ends

* The capacitor starts at the voltage of a generator already in steady state. Started empty,
* a sinusoidal current leaves VOC*cos(phase) of offset on it, and the rectifier collects that too.
.subckt peg_source a b voc=3.0 phase=0
isource b a sin(0 {6.2832*80*0.2u*voc} 80 0 0 {phase})
csource a b 0.2u ic={-voc*cos(phase*3.14159265/180)}
rleak_a a 0 1g
rleak_b b 0 1g

* lead and pad capacitance, as in the rectifier bench
clead_a a 0 10p
clead_b b 0 10p
.ends

* The series resistance keeps ammeters off the 47 uF node, where the branch current takes the
* capacitor's rounding noise at short steps and ends the run with "timestep too small".
.subckt store_supply sto vddpin
cstore charge 0 47u
resr charge sto 0.1
vcontrol sto vddpin 0
.ends

* A clock or reset pin driven through 1 kOhm of driver into 1 pF of pad.
.subckt pad drive pin
rdrive drive pin 1k
cpad pin 0 1p
.ends
