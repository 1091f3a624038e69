.subckt rectifier pega pegb rect peak vdd vss nbias
* lower switches
xna pega pegb vss vss sg13_hv_nmos w=80u l=0.45u ng=8 $ about 40 ohm at 1.5 v gate drive
xnb pegb pega vss vss sg13_hv_nmos w=80u l=0.45u ng=8 $ about 40 ohm at 1.5 v gate drive

* upper diodes
* The wells sit on rect, so the body diodes charge an empty rect before the comparators run.
xpa pega gatea rect rect sg13_hv_pmos w=160u l=0.4u ng=16 $ about 65 ohm, 20 mv at 0.3 ma
xpb pegb gateb rect rect sg13_hv_pmos w=160u l=0.4u ng=16 $ about 65 ohm, 20 mv at 0.3 ma

* comparator bias
* Only the reference branch takes its current from nbias. A cascoded sink on a node that
* swings to vss stalled the transient solver at every trip, so the swinging nodes get plain
* sg13_hv sinks mirrored from a copy of the reference.
xs1 s1 nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 na
xc1 ref vdd s1 vss sg13_hv_nmos w=1u l=1u $ cascode keeps the sink below vdd
xcopy sink ref rect rect sg13_hv_pmos w=20u l=4u ng=10 $ matched to the reference, 50 na
xsd sink sink vss vss sg13_hv_nmos w=4u l=40u $ mirror diode, large for 0.5 mv of offset
xs2 cmpa sink vss vss sg13_hv_nmos w=4u l=40u $ comparator sink, 50 na
xs3 cmpb sink vss vss sg13_hv_nmos w=4u l=40u $ comparator sink, 50 na

* hysteresis
* An armed comparator that is idle sinks a second unit, so it turns on near 38 mV above rect,
* because the hv devices' slope is about 48 mV for each factor of e. Half a unit put the turn-on
* at 25 mV, but the first driver stage then crossed so slowly at a turn-on that the solver
* stopped there with rect held at 1.32 and 1.49 V.
xs5 ha sink vss vss sg13_hv_nmos w=4u l=40u $ hysteresis unit, 50 na
xha cmpa nota ha vss sg13_hv_nmos w=1u l=0.45u $ switch, open while conducting
xs6 hb sink vss vss sg13_hv_nmos w=4u l=40u $ hysteresis unit, 50 na
xhb cmpb notb hb vss sg13_hv_nmos w=1u l=0.45u $ switch, open while conducting

* one conduction per half-cycle
* A diode that has conducted is held off until the other terminal swings high. Without this,
* a diode that turns off with current left (offset, or rect pulled down by the power switch)
* turns on again within microseconds and chatters to the end of the half-cycle.
* The clamp sinks at most forty units, so a forward drop of about 0.18 V outruns it, well short
* of the drain junction into the well, however slowly rect falls. Ten units were outrun at the
* fast corner by the rise of a terminal after an early turn-off near its crest (135 mV with
* the sensing devices 3% narrow), and the diode turned on twice in that half-cycle.
xda cmpa nota da vss sg13_hv_nmos w=1u l=0.45u $ clamp, only while off
xdb da heldas db vss sg13_hv_nmos w=1u l=0.45u $ clamp, only once spent
xdk db sink vss vss sg13_hv_nmos w=4u l=1u $ clamp limit, about forty units
xdc cmpb notb dc vss sg13_hv_nmos w=1u l=0.45u $ clamp, only while off
xdd dc heldbs dd vss sg13_hv_nmos w=1u l=0.45u $ clamp, only once spent
xdl dd sink vss vss sg13_hv_nmos w=4u l=1u $ clamp limit, about forty units

* spent latches, set once the diode gate is low, cleared by the other terminal
* Set from the gate itself, spent rises microseconds after nota has settled low and opened the
* clamp's series switch. A set taken from the driver input clamped the comparator in the middle
* of a slow turn-on and left the half-cycle to the body diode.
xca1 cona gatea rect rect sg13_hv_pmos w=0.5u l=1u $ gate sense, minimum hv
xca2 cona gatea vss vss sg13_hv_nmos w=0.5u l=1u $ gate sense, minimum hv
xcb1 conb gateb rect rect sg13_hv_pmos w=0.5u l=1u $ gate sense, minimum hv
xcb2 conb gateb vss vss sg13_hv_nmos w=0.5u l=1u $ gate sense, minimum hv
xla1 la1 pegb rect rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xla2 spenta armeda la1 rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xla3 spenta pegb vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xla4 spenta armeda vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xla5 la5 cona rect rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xla6 armeda heldas la5 rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xla7 armeda cona vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xla8 armeda heldas vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xlb1 lb1 pega rect rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xlb2 spentb armedb lb1 rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xlb3 spentb pega vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xlb4 spentb armedb vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xlb5 lb5 conb rect rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xlb6 armedb heldbs lb5 rect sg13_hv_pmos w=0.5u l=1u $ nor, minimum hv
xlb7 armedb conb vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv
xlb8 armedb heldbs vss vss sg13_hv_nmos w=0.5u l=1u $ nor, minimum hv

* slow latch feedback
* The latch holds through a current-starved stage that moves its 20 fF at most 2.5 V/us. A
* latch of minimum devices could flip within one solver step at a comparator trip, with no
* set input, and the diode then missed its half-cycle.
xfa1 spentan spenta vss vss sg13_hv_nmos w=0.5u l=1u $ minimum hv
xfa2 spentan spenta rect rect sg13_hv_pmos w=0.5u l=1u $ minimum hv
xfa3 heldas spentan fa3 vss sg13_hv_nmos w=0.5u l=1u $ switch
xfa4 fa3 sink vss vss sg13_hv_nmos w=4u l=40u $ 50 na
xfa5 heldas spentan fa5 rect sg13_hv_pmos w=0.5u l=1u $ switch
xfa6 fa5 ref rect rect sg13_hv_pmos w=4u l=4u $ about 10 na from the reference
xcfa heldas vss cap_cmim w=3.65u l=3.65u $ 20 ff
xfb1 spentbn spentb vss vss sg13_hv_nmos w=0.5u l=1u $ minimum hv
xfb2 spentbn spentb rect rect sg13_hv_pmos w=0.5u l=1u $ minimum hv
xfb3 heldbs spentbn fb3 vss sg13_hv_nmos w=0.5u l=1u $ switch
xfb4 fb3 sink vss vss sg13_hv_nmos w=4u l=40u $ 50 na
xfb5 heldbs spentbn fb5 rect sg13_hv_pmos w=0.5u l=1u $ switch
xfb6 fb5 ref rect rect sg13_hv_pmos w=4u l=4u $ about 10 na from the reference
xcfb heldbs vss cap_cmim w=3.65u l=3.65u $ 20 ff

* fast fall of rect
* A fall of rect faster than about 2.5 V/ms clears both spent latches, so a terminal left at
* its crest turns its diode on at the comparator's own threshold. The power switch pulls rect
* down at 4 V/ms while tracking and at up to 30 V/ms at its first closure after the open
* interval, and nothing else moves rect that fast.
xcd rect fall cap_cmim w=36.5u l=36.5u $ 2 pf, 5 na at 2.5 v/ms
xfd fall fall vdd vdd sg13_lv_pmos w=1u l=4u $ mirror diode
xfs fall nbias vss vss sg13_lv_nmos w=1u l=40u $ rest current, 5 na
xfm kick fall vdd vdd sg13_lv_pmos w=1u l=4u $ mirror, 5 na at rest
xft kick nbias vss vss sg13_lv_nmos w=1u l=20u $ trip current, 10 na
xka heldas kick vss vss sg13_hv_nmos w=1u l=0.45u $ clears latch a
xkb heldbs kick vss vss sg13_hv_nmos w=1u l=0.45u $ clears latch b

* common-gate comparators
* The sensing devices are slightly narrower than the reference, so a conducting diode turns off
* at a small forward drop, before its current ends. The spent latch keeps it off, and the rest
* of the charge stays on the generator. A turn-off on a reverse drop let rect discharge into the
* generator for hundreds of microseconds after every crest, because the current passes zero at
* only 0.15 uA/us, and the sampled peak fell by tens of millivolts. With 3% the turn-off came at
* about 1.5 mV, which is over 100 uA in a diode driven from a 3.3 V rect at the fast corner, and
* the terminal then rose almost 0.2 V above rect after the turn-off near the crest.
xref ref ref rect rect sg13_hv_pmos w=20u l=4u ng=10 $ shared reference, 0.7 mv sigma against each sense device
xsa cmpa ref pega pega sg13_hv_pmos w=19.7u l=4u ng=10 $ 1.5% narrow, turns off near +0.7 mv
xsb cmpb ref pegb pegb sg13_hv_pmos w=19.7u l=4u ng=10 $ 1.5% narrow, turns off near +0.7 mv

* gate drivers on rect
* The first stage is a plain inverter. The comparator's switched hysteresis unit and the
* spent clamp already make cmpa decisive, and a Schmitt stage on these femtofarad nodes stopped
* the transient solver at the flip of a slow turn-on near the crest. Its output carries 20 fF,
* because with 3 fF the clamp loop through nota flipped faster than the solver could follow
* at a turn-off with rect at 1.3 V.
* Each side is one long device. A stack of two left a femtofarad node between them, and the
* solver stopped there while a slow turn-on or turn-off crossed the stage.
xta1 nota cmpa vss vss sg13_hv_nmos w=0.5u l=2u $ long, low crowbar current
xta4 nota cmpa rect rect sg13_hv_pmos w=0.5u l=2u $ long, low crowbar current
* The diode gate falls through a 100 nA sink and rises through a plain pmos. Once the diode
* conducts the drop collapses and weakens the comparator, so a fast turn-on reached the diode
* before cmpa had committed and gave a runt pulse on the gate.
xia2p ona nota rect rect sg13_hv_pmos w=1u l=0.4u $ small
xia2n ona nota vss vss sg13_hv_nmos w=0.5u l=0.45u $ small
xia3p gatea ona rect rect sg13_hv_pmos w=4u l=0.4u $ drives the diode gate
xia3n gatea ona ia3 vss sg13_hv_nmos w=2u l=0.45u $ switch of the slow pull-down
xia3s ia3 sink vss vss sg13_hv_nmos w=8u l=40u $ two units, the diode turns on over about 2 us
xtb1 notb cmpb vss vss sg13_hv_nmos w=0.5u l=2u $ long, low crowbar current
xtb4 notb cmpb rect rect sg13_hv_pmos w=0.5u l=2u $ long, low crowbar current
xib2p onb notb rect rect sg13_hv_pmos w=1u l=0.4u $ small
xib2n onb notb vss vss sg13_hv_nmos w=0.5u l=0.45u $ small
xib3p gateb onb rect rect sg13_hv_pmos w=4u l=0.4u $ drives the diode gate
xib3n gateb onb ib3 vss sg13_hv_nmos w=2u l=0.45u $ switch of the slow pull-down
xib3s ib3 sink vss vss sg13_hv_nmos w=8u l=40u $ two units, the diode turns on over about 2 us

* peak flag on vdd
xs4 pm nbias vss vss sg13_lv_nmos w=1u l=4u $ unit sink, 50 na
xpm pm pm vdd vdd sg13_lv_pmos w=1u l=4u $ mirror diode
xpu idle pm vdd vdd sg13_lv_pmos w=1u l=4u $ 50 na pull-up
xla idle ona vss vss sg13_hv_nmos w=1u l=0.45u $ level shift, rect gate swing
xlb idle onb vss vss sg13_hv_nmos w=1u l=0.45u $ level shift, rect gate swing
xf1p idleb idle vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ slow input, kept small
xf1n idleb idle vss vss sg13_lv_nmos w=0.3u l=0.5u $ slow input, kept small
xf2p peak idleb vdd vdd sg13_lv_pmos w=1u l=0.13u $ output
xf2n peak idleb vss vss sg13_lv_nmos w=0.5u l=0.13u $ output

xw1 ref vss cparasitic c=5f
xw8 sink vss cparasitic c=5f
xw2 cmpa vss cparasitic c=5f
xw3 cmpb vss cparasitic c=5f
xw4 gatea vss cparasitic c=20f
xw5 gateb vss cparasitic c=20f
xw6 idle vss cparasitic c=5f
xw7 peak vss cparasitic c=5f
xw11 nota vss cparasitic c=3f
xcna nota vss cap_cmim w=3.65u l=3.65u $ 20 ff, slows the clamp and hysteresis loop
xw12 ona vss cparasitic c=3f
xw15 notb vss cparasitic c=3f
xcnb notb vss cap_cmim w=3.65u l=3.65u $ 20 ff, slows the clamp and hysteresis loop
xw16 onb vss cparasitic c=3f
xw17 spenta vss cparasitic c=3f
xw18 armeda vss cparasitic c=3f
xw19 spentb vss cparasitic c=3f
xw20 armedb vss cparasitic c=3f
xw21 da vss cparasitic c=1f
xw22 dc vss cparasitic c=1f
xw37 db vss cparasitic c=1f
xw38 dd vss cparasitic c=1f
xw39 fall vss cparasitic c=3f
xw40 kick vss cparasitic c=3f
xw23 cona vss cparasitic c=2f
xw24 conb vss cparasitic c=2f
xw25 ha vss cparasitic c=1f
xw26 hb vss cparasitic c=1f
xw27 la1 vss cparasitic c=1f
xw28 la5 vss cparasitic c=1f
xw29 lb1 vss cparasitic c=1f
xw30 lb5 vss cparasitic c=1f
xw31 spentan vss cparasitic c=2f
xw32 spentbn vss cparasitic c=2f
xw33 fa3 vss cparasitic c=1f
xw34 fa5 vss cparasitic c=1f
xw35 fb3 vss cparasitic c=1f
xw36 fb5 vss cparasitic c=1f
.ends
