Design failures
===============

Each entry is a failure met while building and repairing the transistor-level circuit, with its
cause and the fix that was taken.

Whole-circuit operating point
-----------------------------

The operating point of the whole front end did not converge (gmin and source stepping both failed).
ngspice then went on from an all-zero state without saying so, the store started empty instead of at
the supply, and the transient stopped at 0.9 ms with "timestep too small". The whole-circuit benches
now start from a stated state with ``uic``: the generator node, the store and ``rect`` are set by
``.ic`` and every other node starts empty. With ``uic``, a printing step of 1 us or 0.1 us
made ngspice stop at the first time point ("timestep too small; initial timepoint") on some cells,
so the benches give 10 ns, which sets a small enough first step.

Even so, whole-circuit runs stopped with "timestep too small" at scattered events (an enable
comparator tripping, the first closure of a power switch against the 1.8 V between a settled TEG and
the store, a rectifier diode turning off). Each stall moved or went away with the solver settings, so
they are numerical. The whole-circuit benches then ran with Gear integration, a relative tolerance of
1e-3, an absolute current tolerance of 100 pA, a voltage tolerance of 10 uV and a 1 us maximum step,
which ran every case that had stalled. That tolerance later proved too coarse for the enable latch
(Uncaused latch flips at 1e-3). The block benches keep a relative tolerance of 1e-4.

TEG power at the pin
--------------------

The first window-power figure was taken at the TEG's pin, as the mean of v times i over 2 ms. The
TEG's own 47 nF swings between 1.425 and 1.575 V while tracking, and its stored energy changes by up to
10 nJ between the two ends of a window that is not a whole number of switching cycles. That is 5% of
the figure, and two runs of the same circuit read 95.8% and 103%. The figure now comes from the
current in the TEG's 20 kOhm, v (VOC - v) / R, which the capacitor does not enter. The pin figure is
still printed beside it.

Power-switch driver rail
------------------------

At the slow corner the start-up run stopped with "timestep too small" at 0.59 ms, while the rising TEG
crossed the store voltage. The power switch's bulk-select pair leaves its well floating when source and
store are within a threshold of each other, and that well also supplies the forward detector's inverters
and the gate driver. The inverters switched on a rail held by 20 fF of wire. A 1 pF cap_cmim now holds
the well, and the run reaches its first closure at 6.35 ms.

The same stall came back in the whole-circuit run at 3.0 ms, when the PEG's ``rect`` rose through the
store voltage and the forward detector's slow output crossed the inverter on the well. The reverse flag
is now made on ``vdd`` by a thick-gate NMOS against a 50 nA pull-up, and the closing command (``sw``
and not reverse) is formed in lv logic before the level shifter. The level shifter and the gate driver then
still ran from the well, and the same stall came back at the first turn-off of a conducting switch,
when the driver charged the pass gate from that weak rail. The driver now runs from ``vhigh``, the
rail selector's actively held highest rail, the 1 pF on the well was removed, and the sink of the
forward detector is a plain sg13_hv mirror of a copy of its reference, because a cascoded lv sink on
a node that rests at ground stalled the solver in the rectifier too.

Rail selector margin
--------------------

The first ``rail_select`` left ``vhigh`` 3.8 mV (typical) to 6.2 mV (fast) below the TEG's lowest
tracking voltage. The 10 pF on ``vhigh`` had been expected to hold the rail at the TEG's peak, but the
buffer's 0.6 uA drains it at 60 mV per microsecond, so ``vhigh`` follows the input less the switch's
drop. Longer sense devices (l = 4 um) for more comparator gain and a 16 um switch brought the margin to
-0.6 to -1.7 mV.

Hold droop and the MIM series resistance
----------------------------------------

The first hold run read 49% droop, because its operating point failed with both hold nodes floating
and the bench's TEG load switch wired as a source follower. Once fixed, the droop still moved from
0.02% to 0.24% with the time step. The kit's cap_cmim puts 55 mOhm in series with the top plate, and
at femtoampere currents the solver's error in that branch swamped the leakage. The hold capacitors now
have their bottom plates on the hold nodes and their top plates on ground, and the droop (0.014% at the
fast corner) no longer depends on the step.

Threshold buffer current and margin
-----------------------------------

The buffer drew 0.72 uA at the fast corner against its 0.6 uA budget, because the bias unit gives
about twice its nominal current there. Its reference is now split into 25 nA copies (50 nA tail,
100 nA output stage), which gives 0.41 uA. Once the comparator input stand-ins grew to the real
10 um x 1 um pair, the phase margin fell to 70 degrees, and raising the compensation resistor from 240
to 470 kOhm restored 79 to 83 degrees.

Bias reference ringing
----------------------

At the slow corner and at 0 C the bias reference fell into a 3.9 MHz limit cycle (42 mV on ``pbias``),
and the threshold buffer then took 60 us to settle against its 20 us budget. The start-up pull-up was
stronger than its pull-down at that corner, so the start-up node sat at 0.17 to 0.29 V, half turned on
the device that pulls ``pbias`` down, and closed a second loop around the reference. A first fix with
0.5 pF cap_cmim on ``nbias`` and ``pbias`` stopped the ringing but made ngspice stall at the next strobe
edge in one mismatch sample, because the MIM model's 55 mOhm series resistance puts a femtosecond pole
on every such node. The pull-up is now 100 um long and the pull-down four times wider, the start-up
node sits at 2 mV, and the reference needs no capacitor. The resistor was shortened to 330 um to bring
the unit current back to 50 nA at the typical corner (32 nA slow, 99 nA fast).

Bias resistor and the solver
----------------------------

Whole-circuit runs and 5 of 90 mismatch samples of the select bench still stopped with "timestep too
small, trouble with node nbias". In the shortest such case (the select bench at the fast corner,
sample 13, 18 ns after the strobe edge) an ideal resistor in place of the reference's 0.9 MOhm rhigh
removed the stall, and so did no other change that was tried (tolerances, integration order, wire
loads, resistor width, segmentation or terminal order). The reference now degenerates its ratio
devices with an sg13_lv NMOS of 0.15 um x 52 um in triode, gate at ``vdd``. It tracks the NMOS over
the corners, so the unit current is 43, 49 and 42 nA at the slow, typical and fast corners instead of
32, 50 and 99 nA, and the select case runs through.

Enable comparator delay
-----------------------

The first enable comparator took 0.90 us at 10 mV of overdrive (typical), close to its 1 us budget.
Its high-impedance node had to swing 0.46 V into a large second-stage gate behind a slow 1 um x 20 um
mirror. A 1 um x 10 um mirror and a second-stage device at the mirror's W/L (0.3 um x 3 um) gave
0.32 us, and matching that W/L also removed 0.55 mV of systematic offset.

Floating nodes on the bias lines
--------------------------------

Whole-circuit runs still stalled at the first reset of the enable latch ("trouble with node nbias").
Moving each block in turn onto a private copy of the bias cell showed the select comparator as the
cause. Its strobe switches sat above the bias units, so between strobes the units' sources floated
on ``pbias``, held only by leakage, and every disturbance of ``pbias`` moved them. The switches now sit
below the units, whose drains rest at ``vdd`` when idle, and the run goes through.

Ammeters beside large capacitors
--------------------------------

A zero-volt source placed directly on the 47 uF store node or in series with a generator's
capacitance carries that capacitor's rounding noise in its branch current at short steps. The noise
exceeded the current tolerance and ended runs with "timestep too small" on the ammeter's branch. The
store in the benches now has 0.1 Ohm of series resistance between the capacitor and the node that the
ammeter measures, and no ammeter sits on a generator terminal.

Rectifier chatter at the end of conduction
------------------------------------------

Every whole-circuit run with a PEG stopped with "timestep too small" at a rectifier edge. The shared
reference device of the common-gate comparators was 5% wider than the sensing devices, so a diode
turned off at a forward drop of about 2.5 mV while 40 uA still flowed. The comparator and the diode
then formed a loop that held the drop at the threshold, and with ``rect`` pulled down by the power
switch the diode turned on again every 78 us to the end of the half-cycle. The sensing devices are
now 3% wider than the reference, so a diode turns off at a reverse drop of about 1 mV, once its
current has ended. A latch for each diode, set by its own gate command and cleared when the other
terminal swings high, then clamps that comparator, so a diode that turns off early through offset
cannot turn on again in the same half-cycle. The ``rectifier``, ``rect_start`` and ``peg_system``
benches count the turn-ons in each half-cycle.

Reverse drop and the open-interval peak
---------------------------------------

The first repair set the turn-off at a reverse drop of 5 mV (sensing devices 15% wide), then 3 mV
(8% wide). Efficiency into 1.5 V fell to 90.7% and 96.4% at the typical corner, and ``rect_start``
reached only 86.8% of VOC at the fast corner. With the switch open, ``rect`` hangs on the generator's
capacitance through the conducting diode after the crest. Both capacitances then discharge together
while the reverse drop grows at half the rate, so the loss grows with the square of the threshold and
``rect`` ends up to 0.3 V below its peak. The turn-off then sat at about 1 mV of reverse drop, and the
spent latch, not the threshold, guards against a second turn-on.

Schmitt stage at a slow turn-on
-------------------------------

With ``rect`` unloaded near the PEG's crest the forward drop grows at a few microvolts per
microsecond, and the comparator output crosses the first gate-driver stage slowly. That stage was a
Schmitt trigger, and its regenerative flip on femtofarad nodes stopped the transient solver (3.1 ms
into the ``peg_system`` deck with the sequencer idle). The stage is now a plain stacked inverter. The
comparator's switched hysteresis unit gives the regeneration on ``cmpa``, which carries tens of
femtofarads, and the run goes through.

Spent latch and the turn-on
---------------------------

The first spent latch was set from the driver's input and reset the comparator through a clamp
switched by the first stage's output. While tracking the PEG at 1.5 V, a slow turn-on left that
output at mid-rail for a fraction of a microsecond, the latch was already set, and the clamp turned
the comparator off again, so diode A never conducted and its half-cycles went through the body
diode (``peg_system`` at 81.3%). At the fast corner a fast turn-on collapsed the forward drop before
the comparator had committed, and the gate carried a 10 ns runt pulse at every turn-on. The diode
gate now falls through a 100 nA sink, so the diode turns on over about 2 us after the comparator has
committed, and the latch is set from the gate itself. A turn-off from reverse current with ``rect``
at 1.3 V then stopped the solver inside the clamp loop, whose fast node was the 3 fF first-stage
output. That node now carries 20 fF of cap_cmim.

PEG generator offset
--------------------

The PEG bench model started with its 0.2 uF uncharged while its current started at a zero crossing,
which leaves VOC cos(phase) of offset on the capacitor. In ``peg_system`` with ``rect`` stated near
its peak, the rectifier collected that offset, ``rect`` reached 4.44 V from a 3.0 V generator, and the
PEG was sampled and tracked at that level. The generator's capacitor now starts at the voltage it has
in steady state, and ``rect_start`` starts its generator at a zero crossing of its open-circuit
voltage.

Bias lines and latch flips in whole-circuit runs
------------------------------------------------

``nbias`` and ``pbias`` held 10 fF of wire and fed the gates of every switched mirror, so each edge
coupled into the self-biased loop. Select mismatch samples and ``rect_start`` at the fast corner
stopped with "trouble with node nbias". Each line now carries a 1 pF cap_cmim at the bias block. In
``system`` at the slow corner the enable latch flipped and returned within 11 ns with both inputs
low, because the default charge tolerance of 1e-14 C exceeds the charge on its 5 fF nodes and the
truncation-error control could not see them move across a long step. The whole-circuit benches now
run with chgtol 1e-17 C.

Reverse current after the crest
-------------------------------

In the first decision of ``peg_phase`` with the PEG 0.1 V higher and ``rect`` stated near its crest,
diode A stayed on for 0.5 ms past the current zero and carried up to 33 uA of reverse current.
The generator current passes zero at only 0.15 uA/us, and the 1 mV reverse-drop threshold is 33 uA
through the 30 Ohm diode. ``rect`` fell 66 mV before the strobe, and the select margin fell from
12.5 mV to 1.3 mV. The sensing devices are now 3% narrower than the reference, so a diode turns off
at about 1 mV of forward drop, some 30 uA before its current ends. The spent latch holds it off, and
the rest of the charge stays on the generator's capacitance (tens of millivolts, far below the body
diode). Efficiency into 1.5 V rose from 99.22, 99.40 and 98.95% to 99.60, 99.76 and 99.38% (typical,
slow, fast; ``signoff sim`` of the ``rectifier`` bench).

Slow crossings of the first driver stage
----------------------------------------

With ``rect`` 20 to 70 mV below the crest, the forward drop grows at a fraction of a millivolt per
microsecond and the comparator output crosses the first driver stage over tens of microseconds.
The solver then stopped with "timestep too small": in ``peg_phase`` at 2.84 ms, in a deck of the
rectifier alone at 3 of 52 crest levels at the typical corner (relative tolerance 1e-3 with the
transient tolerance of 1 that the xspice bridges force), and in ``system`` at the slow corner at
0.11 ms, at a slow turn-off, even at 1e-4. More capacitance on the comparator output, or an ideal
bias line, only moved the stops to other levels. The first stage was a stacked inverter, whose
inner nodes carried a femtofarad each. Each side is now one device of twice the length, the same
crowbar current without the inner node, and the rectifier deck ran at all 52 levels at 1e-3 and
the ``system`` case past 1 ms. ``system`` then ran to its end at every corner, but ``peg_system``
stopped at 9.67 ms at the typical corner (Spent latch set within one step).

In ``peg_system`` at the slow corner and 1e-3, the spent latch of diode B flipped within one step
at its comparator's rise, without its gate having moved, so that diode never turned on and its
half-cycles went through the body diode (73.9%). At 1e-4 the same run gave one turn-on per
half-cycle and 99.07%. The whole-circuit benches in which the rectifier works (``system``,
``peg_system``, ``peg_phase``) run at 1e-4, as the block benches do, and those without a PEG
stay at 1e-3.

Spent latch set within one step
-------------------------------

``peg_system`` stopped at 9.67 ms at the typical corner with "timestep too small" and no node
named. The nodes saved around the stop showed diode B's comparator output rising through 0.48 V
into the first driver stage, with the spent latch armed and its set node at 1.6 uV. A deck of the
rectifier alone with ``rect`` held at one level and the whole-circuit benches' tolerances
(``make rect_levels``, 1.20 to 1.65 V) showed the same edge without a stop. At 11 of 46 levels at
the typical corner the spent latch went from armed to spent within one step of 40 to 100 ns as the
comparator output passed about 0.45 V, while its set input stayed low, and that diode missed its
half-cycle. The latch of minimum devices changes state in a few nanoseconds, so a step of 100 ns
admits a solution in either state, and the solver took the other one. In a first version of the
deck (default transient tolerance, 33 levels) 20 fF on each latch node left 31 levels with a missed
half-cycle and 20 fF on the comparator outputs 32, as many as without them. An absolute current
tolerance of 0.01 pA removed the misses in that deck and the stop in ``peg_system``, but stopped
``peg_phase`` at clock edges on the generator's 0.2 uF node, so it was not kept.

The latch now holds itself through a current-starved stage that moves 20 fF at no more than
2.5 V/us, so it cannot change state within one step, and it is still set and cleared within a few
microseconds of its inputs.

TEG switch chatter while the TEG is parked
------------------------------------------

Where the lower threshold lies within 50 mV of the store, the switch cannot pull the TEG down to
it, and the TEG parks on the store. The switch then carries about 58 uA and drops 26 to 30 mV,
which is the forward detector's threshold. The reverse flag has no hysteresis and holds the gate
that forms ``on`` mid-rail, and each edge of the pass device's gate kicks its floating well, which is
also the body of the detector pair, by 0.25 to 0.3 V. The switch then turns over every 220 to
270 ns at the fast corner, and at the typical and slow corners the run stops at the first turn-off.
This is why ``startup`` stops at the slow_cold crossing and does not finish at fast_hot_low and
ff_wcs, and why 7 of the 8 parked cases of the midpoint sweep failed. The detector now sinks two
units while the switch is open and one while it is closed, so the switch closes at a forward drop of
about 44 mV and opens near 0 mV, well under the 11 to 14 mV of a parked TEG. The detector pair and
its reference copy sit on their own sources instead of the pass device's well, and a device tied to
the pass gate holds the well on the source while the switch is closed, with 1 pF on the well through
the gate edges. The ``parked`` bench then counts no closure per millisecond at any corner, and
``startup`` ends at every crossing (``signoff sim`` on e160535 and 1390cd5).

Hysteresis unit cut at its source
---------------------------------

With the second sink unit cut by a switch at its source, the 2 by 32 um unit went on sinking into its
own gate capacitance for about 1 us after each closing, and the falling forward drop opened the switch
again within 0.16 us. The threshold bench counted 5 to 23 closures per ramp and opening thresholds of
17 to 26 mV over its mismatch samples. The unit is now cut at its drain by a thick-oxide NMOS.

Detector offset near the parked drop
------------------------------------

With 4 by 4 um detector devices and 2 by 8 um sinks, the opening threshold spread from -6.3 to
+6.8 mV over 10 mismatch samples (sigma 3.8 mV), against the 11 mV drop of a parked TEG. The detector
devices are 6 by 6 um and the sinks 2 by 32 um, which gives -3.1 to +0.9 mV.

Floating well flattered the on-resistance
-----------------------------------------

Before the well was held, each closing kicked the floating well about 0.26 V below the source at the
slow corner (1.088 V with the source at 1.35 V), which forward-biased the body and made the switch's
on-resistance read 17 % low. With the well held it reads 216 ohm for the PEG switch and 351 ohm for
the TEG switch at the slow corner, under the 0.4 and 0.6 kohm of the plan.

Parked bench from an operating point
------------------------------------

The parked bench first started from an operating point with the stated nodes held. It failed, and
ngspice's transient operating point left the store at 0.45 V. The bench now starts with ``uic`` from
its stated nodes.

Trim step read through the mux
------------------------------

The model bench first took the trim step as the /8 tap at code 9 of a bare string over the /8 tap
at code 8 seen through the source mux. At 70 C and the fast corner it read 3.0 % against 0.86 % at
typical and 0.75 % at slow. A 2 ms run showed that the taps had settled, and the difference came
from the mux's open PEG gates, which leak enough at 70 C to pull the loaded /8 tap about 2 % low.
The step is now taken between two bare strings and reads 0.75 % at every corner. The leakage itself
moves the /8 over /4 ratio by only 0.6 %, because it loads both taps alike.


Untrimmed midpoint off centre
-----------------------------

With the /8 taps placed for an exact eighth at code 8, the tracked midpoint at that code read 2.03 %
low at the typical corner, 1.99 % slow and 1.73 % fast (``trim``, CI run of 9930d45), and down to
3.7 % low under mismatch. The trim search then chose codes 9 to 13, and a sample beyond the ten drawn
could run out of range. The offsets of the hold, the buffer and the enable comparators all pull the
same way, so the taps now sit 2 % above /8 (the lower end of the string is 0.92 unit, the upper end
0.855 unit, with the string's total unchanged) and code 8 lies near the middle of the loop's spread.
The project's row ``trim_headroom`` holds at least two steps to either end over the ten mismatch
samples.

Spent clamp held a diode off under a falling rect
-------------------------------------------------

With the PEG chosen, the power switch's first closure after the open interval pulled ``rect`` from
2.95 to 1.39 V in 140 us while a terminal was near its crest. The spent latch of that terminal's
diode was set and its clamp held the comparator's output at ground, so the diode stayed off and the
terminal rose up to 0.78 V above ``rect``, forward-biasing the PMOS drain into its well. The
reference branch followed ``rect`` within about 30 mV, so the clamp and not the reference was the
cause. A rectifier deck that pulls ``rect`` from 2.9 to 1.4 V at 30 V/ms just after a crest read
0.911 V at the typical corner on e0a0a18. A 2 pF capacitor from ``rect`` into a current mirror on
``vdd`` now clears both spent latches when ``rect`` falls faster than about 2.5 V/ms, and the clamp
sinks at most about forty 50 nA units, so a forward drop of about 0.18 V outruns it however slowly
``rect`` falls. The same deck reads 0.094 V (``signoff sim`` on b1147e7).

Clamp limit outrun at the fast corner
-------------------------------------

A clamp limited to ten units was outrun in ``rect_start`` at the fast corner (two turn-ons in a
half-cycle and 0.135 V of forward voltage), because with the sensing devices 3 % narrow a diode
driven from 3.3 V turned off with over 100 uA left, and the terminal then rose up to 0.2 V near the
crest. The limit is forty units and the sensing devices are 1.5 % narrow, which gives one turn-on and
0.062 V there.

Half-unit hysteresis in the rectifier
-------------------------------------

Halving the rectifier comparator's hysteresis unit brought the turn-on from 38 to 25 mV above
``rect``, but ``make rect_levels CORNER=tt`` then stopped at 1.32 and 1.49 V at a slow crossing of the
first driver stage, and the unit went back to a whole one. Three quarters of a unit ran only in a
start-up deck. The turn-on stays at 38 mV and is listed as open.

Floating node in the spent clamp
--------------------------------

Whole-circuit PEG runs stopped with "timestep too small" at a diode's slow turn-on, while the three
repaired blocks were being merged: ``peg_track`` at the slow corner at 15.643 ms with the PEG at
3.0 V, the same case with 3.3 V at 15.683 ms, and ``peg_system`` at the typical corner at 28.133 ms.
The saved nodes showed the terminal 31 to 35 mV above ``rect`` and ``cmpa`` rising through 0.47 to
0.55 V at 0.2 to 0.3 V/us, while the 1 fF node between the clamp's two series switches followed it,
because the lower switch was near cut-off and the upper one was held off. Swapping the clamp's
series order, so that the spent switch sits at the comparator and holds the node below it at
ground, let ``rect_levels`` at the slow corner at 1.53 V and ``peg_track`` at the slow corner run to
their end, but ``peg_track`` at the typical corner then stopped at 9.37 ms at diode B's slow turn-on,
with ``cmpb`` passing 0.47 V and no fast node among the saved ones (``signoff sim`` on cab31e8). The
order went back to that of b1147e7. The loop at a slow turn-on is not found, and the stops that
remain are listed as open.

Stop at the lower enable comparator's trip
------------------------------------------

``peg_track`` at the fast corner stopped with "timestep too small" at 18.461 ms (``signoff sim`` on
fb1c394). The deck rerun with every node saved from 18.35 ms shows the PEG switch closed and pulling
``rect`` down from 1.51 to 1.415 V with diode A conducting, ``tap4`` reaching the lower threshold,
and the drawn lower enable comparator tripping: its mirror output ``x`` rising from 0.04 to 0.15 V
and its second stage's output ``o2`` falling from 1.33 to 1.23 V, faster at every step, when a 2 us
step is followed by a failed one. No node outside that comparator moves by more than 1.5 mV in that
step. With every block simulated from its schematic (``signoff sim --schematic``) the same case runs
to its end, with 97.04 % PEG power, 0.111 V of forward voltage and one turn-on in every half-cycle,
so the stop follows the drawn comparator's extraction. That extraction gives every net some
femtofarads, and its devices match the schematic's, beside two dummies tied to the tail. Rerun with
a largest step of 0.2 us instead of the bench's 2 us, the same deck passes that edge: ``reset``
crosses 0.6 V at 18.46341 ms, the enable latch's output crosses the sequencer's input threshold 30
ns later, and the sequencer opens the PEG switch 11 ns after that, through its logic bridges. ``o2``
rests near 0.67 V for about 0.5 us there, held by its 1.2 fF of extracted coupling to the output,
and no node of that chain swings back by more than 18 mV. The failed 2 us step spans that chain,
whose latch edge is an event of the sequencer's co-simulation, and the bench's log warns twice, at
6.76 and 10.04 ms, that the XSPICE time is behind the co-simulation's, while the finer run gives no
such warning. No loop of the circuit is found at that edge, and no cause in the solver is shown
either. With the bench's largest step at 1 us (PEG tracking stop at 21.8 ms) the case runs to its
end.

PEG closures drained the PEG's own capacitance
----------------------------------------------

With a 100 um PEG switch, each closure pulled ``rect`` and, through the conducting diode, the PEG's own
0.2 uF down together at 1.7 mA, and the whole circuit harvested 93.6 % against 99.4 to 99.8 % for the
rectifier alone. A 20 um switch (Ron 730 to 980 ohm) cut the closures from 20 to 4 per cycle but
parked at the PEG's peak current with the store at 1.3 V, with fewer than three closures per cycle,
and 10 um was worse. The switch is 40 um (375, 503 and 300 ohm at the typical, slow and fast corners),
the narrowest that still pulls ``rect`` under the lower threshold against the PEG's 0.3 mA peak with
the store at 1.3 V. A closure draws about 1 mA against 1.9 mA before, and ``peg_system`` reads
96.59 % over four cycles at the typical corner (``signoff sim`` on d23732e).

Select bench's operating point away from its sources
----------------------------------------------------

In CI on 783a800, two fast mismatch samples of the ``select`` bench decided wrongly: sample 9 with the
TEG at 2.9 V and the PEG at 3.0 V read 0.17 mV between the taps, and sample 19 with 3.2 and 3.3 V read
26 mV the wrong way. Their logs show singular-matrix warnings at the internal nodes of the dividers'
rhigh units and an operating point found by gmin stepping with ``teg`` at 2.995 V against its 2.9 V
source, and in the second case ``teg`` at 1.18 V and ``rect`` at 1.20 V in spite of its stated 3.3
V. Behind 20 kOhm into 47 nF, ``teg`` takes about 1 ms to correct such a start, and the decision
comes at 110 us. The bench now states ``teg`` at its source, as it states ``rect``, and all 90
samples decide correctly with at least 11.3 mV between the taps (``signoff sim ... select --samples
30`` at each corner on 3e17bad with that change); fast sample 30, which stopped inside the PEG
divider before, runs to its end.

Stop at a diode's slow turn-on in the four-cycle PEG run
--------------------------------------------------------

In CI on 783a800, ``peg_system`` at the typical corner stopped with "timestep too small" at 40.644
ms, in its third PEG cycle, so the locked row ``peg_harvest`` and the second period's source choice
got no figure. The deck rerun with every node saved from 40.5 ms shows the PEG switch open between
two closures, ``rect`` at 1.432 V and ``pega`` rising 36 mV above it, and ``cmpa`` rising from 0.07
to 0.44 V over the last 10 us, faster at every step, with ``ha`` and ``da`` following it through
their closed switches and ``nota`` not yet moved: the comparator's regenerative turn-on, just before
the first driver stage flips and removes the hysteresis unit. ``make rect_levels`` at the typical
corner stops the same way at 1.40 V (15.547 ms, ``cmpa`` at 0.45 V, ``pega`` 36 mV above ``rect``),
in 14 s of CPU. On that case, each of four small changes on a scratch copy ran to the end with one
turn-on in every half-cycle: the clamp's first switch held off, 20 fF on ``da``, 20 fF on ``ha``,
and 20 fF more on ``cmpa``; so did the same deck with its saved nodes starting at 15.54 ms. The
``peg_system`` deck itself, rerun with a largest step of 0.2 us instead of the bench's 2 us, ran
past 40.7 ms: there the turn-on came at 40.673 ms, ``cmpa`` passed 0.5 V, ``nota`` fell within 50
ns, and the diode's gate fell below half of ``rect`` within 1 us, while ``da`` was left floating at
0.46 V for about 1.5 us until the spent latch set. The stop therefore follows the exact step
sequence through that edge. No change was taken into the design on one case, and the finer step took
30 minutes of CPU against 16 for the same 40.7 ms. The four-cycle run's best figure is 96.59 % on
d23732e, before the rectifier of b1147e7 was merged.

Screening the turn-on stop over the level sweep
-----------------------------------------------

``make rect_levels`` at all three corners (46 levels each, about 14 s of CPU a level) counts the
stops of that kind. On 2d0871b it gives four: 1.40 and 1.55 V at the typical corner and 1.42 and 1.49
V at the slow one, each "trouble with node nbias" at a turn-on; the fast corner runs every level.
Two changes were screened on a scratch copy. A clamp of one switch, driven by a nor of ``ona`` and
the complement of ``heldas`` so that no node hangs between two open switches on the comparator's
output, gave five stops (1.38 V at the typical corner and 1.23, 1.58, 1.59 and 1.61 V at the slow
one), so the floating middle node is not the cause. A bench with an ideal 50 nA into a diode and 1 pF
in place of the bias cell still stopped twice over the typical and slow corners (1.51 and 1.47 V),
again naming ``nbias``, so the bias loop is not the cause either. Neither change was taken into the
design, and the stops stay listed as open.

Phase sweep start at the generator's phase
------------------------------------------

The phase sweep started each case from an operating point with the PEG's terminals stated at the
levels of the case's phase and both diodes armed. On aa207b7 that operating point failed (gmin and
source stepping) with the PEG higher at 15, 30 and 45 deg and the TEG higher at 135 deg, and the
transient operating point that followed left the supplies near zero, so no strobe came. The source's
current is far from zero at most phases, and it has no path at dc but through the rectifier. Every
case now starts at the PEG's crest, where its current is zero, with diode b spent and diode a armed
as a running rectifier holds them there, and reset is held until the PEG has turned through the
case's phase. That operating point is the same for every phase. The mirrored start, at the crest
with terminal a high, failed the same way.

From that start the 0 deg case first strobed after the first conduction, at 10.01 mV against 8.79 mV
for every case that strobed after a later one (make peg_phase on 9b1da8f), so the first conduction
after the stated start still carried the start. A phase below 10 deg now runs half a PEG cycle
later, which exchanges the roles of the two diodes, and the 0 deg cases then read 8.79 mV as well.

First decision away from a crest
--------------------------------

The first interval after reset starts at once, so the strobe fell anywhere up to a whole PEG
half-cycle after the last crest. On aa207b7 ``rect`` sagged up to 44 mV in that time at about 1.4 uA,
and the select margin with the PEG higher fell from 10.0 mV at 0 deg to 4.96 mV at 165 deg, against
5.6 mV. The sequencer now holds count 61 of the first interval, once the rectifier has conducted in
it, until the end of the next conduction phase, as later intervals wait for it at their start.
Without conduction the interval is unchanged, so a TEG alone keeps its start-up timing.

Start-up with a PEG attached
----------------------------

The wait of the first interval for the end of a conduction phase (First decision away from a
crest) held the strobe for up to 63 cycles whenever the rectifier had conducted, and a PEG that
charges an empty ``rect`` always conducts there. With the PEG attached in the start-up bench at the
slow corner, the first closure came 12.05 ms after reset with the PEG at 3.0 V and 20 deg and
9.55 ms with it at 2.0 V and 90 deg, against 8 ms (``signoff sim`` of ``startup`` on 623a630 with
the PEG cases). The hold is now at most 15 cycles: while a conduction phase is under way, until the
next end where the last one is over 47 cycles old, and for two cycles where none has been seen
since reset. The strobe can then come 5.1 ms after a crest, where ``rect`` has sagged.

- With that sequencer alone, the phase sweep's case with the PEG higher at 135 deg read 5.38 mV
  against the 5.6 mV of ``peg_phase_margin``, with 38 mV of sag (``signoff sim`` of the two cases
  at 127 and 135 deg).
- The spent latches' NOR inputs from the other PEG terminal, minimum devices that conduct both ways
  while that terminal passes mid-rail, drew 0.25 uA on average and up to 13.9 uA (the rectifier
  alone, typical corner). At 20 um long they drew 0.01 uA and the 135 deg case read 6.92 mV, but
  ``rect_start`` then had a half-cycle with no turn-on at the slow corner, ``make rect_levels``
  stopped at 8 of 46 levels against 2, and the phase sweep's case at 45 deg stopped at 9.68 ms
  (not classified, because the change was dropped).
- With only the series pull-up of each NOR 40 um long, the crowbar was 0.008 uA and ``make
  rect_levels`` stopped at 2 levels (NaN, a solver runaway), but the ``rect_start`` half-cycle
  without a turn-on stayed. There ``rect`` sits within 25 mV of the crest, below the turn-on
  threshold, so neither the diode nor its body diode conducts, and the row
  ``rect_start_turn_ons_missed`` still fails. The rectifier was left as it was.
- The PEG's divider twice as long, as tried before for the idle load (PEG divider on rect), draws
  0.25 uA less. Over the phase sweep the least margin is then 6.54 mV at 135 deg. That divider had
  left the cases with the TEG higher without a strobe; the cause was the operating point, which
  failed with those cases' stated nodes and started the supplies near zero. The deck now states
  both dividers' taps as well, and the operating point converges.

The phase sweep's case at 105 deg once stopped at the strobe's rising edge, where the deck paused
the run: the resume failed with "timestep too small" and no NaN, and the same case ran through the
edge without the pause. The deck now runs each case without a pause and ends it at a stop with no
resume, about 0.1 ms after sample2's rise.

With the PEG at 3.0 V and 148 deg, a 1 us largest step stopped the start-up run at 1.068 ms with
"timestep too small", and ``show`` of a diode device after the stop read NaN, a Newton runaway. The
start-up deck runs with a largest step of 0.5 us where a PEG is attached.

Clock edges counted twice through a pad
---------------------------------------

The top cell's input bridges had two thresholds, 0.4 and 0.6 of ``vdd``, and passed an unknown to
the sequencer for a time point between them. Every bench drove ``clk`` from an ideal source with
50 ns edges, and the solver places its points at the corners of such an edge, so none fell inside
the band. Through 1 kOhm into 1 pF with 10 ns edges, points fell inside it, ``posedge clk`` fired on
0 to x and again on x to 1, and the interval count skipped counts. In ``system`` at the typical
corner no strobe came, ``sel`` was loaded from the unpowered comparator as the PEG, and the TEG was
never tracked (2.89 % window power, ``signoff sim`` on c02b1cb with the pads). Each bridge now has
one threshold at half of ``vdd``, and the same run strobes 6.15 ms after reset, samples once and
tracks the TEG at 99.85 %. Every whole-circuit bench, and the hold bench, drives ``clk`` and
``rst_n`` through the same pads. The pads add about 30 % of time points to a whole-circuit run
(46 700 against 35 600 over 7.5 ms of ``system`` at the typical corner).

Fast-clocked decks on the old first-interval schedule
-----------------------------------------------------

The model's window deck and the trim deck clock counts 1 to 60 of the first interval at 1 MHz and
the rest at 10 kHz, and both take the sample at 0.43 ms and tracking from 0.48 ms. With no
conduction seen since reset the first strobe now waits two cycles at count 61, and those came at
10 kHz, so the sample fell at 0.63 ms. In CI on 43e969b ``teg_period_power`` failed, so the planted
fault that crosses the divider's taps could not be judged. In a clean-clone run of the same commit
the model bench failed its schedule check at the typical and slow corners, and at the fast corner
the window run stopped at 0.70 ms with "timestep too small"; ``show`` after that stop read NaN, a
Newton runaway, seen on the shifted schedule only. Both decks now clock 62 counts at 1 MHz, so the
strobe, the samples and tracking keep their times, and the model begins its first interval two
cycles after reset, as the sequencer does.

PEG tracking stop at 21.8 ms
----------------------------

After the PEG divider was made twice as long and the clock came through its pad, ``peg_track``
and ``peg_system`` at the typical corner both stopped with "timestep too small" at 21.831 ms
(``signoff sim`` on 43e969b's tree), where ``peg_track`` had run to its end on 623a630 (97.99 %).
``show`` of every device after the stop read NaN, a Newton runaway. The same deck ran to its end
with the pads taken out (102.19 %) and with the divider at its old length (98.10 %), each at the
bench's 2 us largest step, and with a largest step of 0.5 us (102.55 %). Both PEG decks now run
with a largest step of 1 us. ``peg_track`` then runs to its end at the typical, slow and fast
corners, with 102.55, 100.58 and 94.37 % of C VOC^2 f and one turn-on in every half-cycle; the
fast corner's stop at 18.461 ms (Stop at the lower enable comparator's trip) is passed as well.
``peg_system`` at the typical corner then runs its four cycles to the end, past the stop at
40.644 ms (Stop at a diode's slow turn-on in the four-cycle PEG run), with 104.55 % and the
second period's source right, in 39 CPU-minutes.

With the longer divider the PEG's tracked mean sits 2.0 % below VOC/2 at the typical corner,
against 0.13 % above it before. The power reads above C VOC^2 f, which a full bridge into a held
level cannot take from the PEG. The benches count the current into the store's pin times ``rect``
plus the change of energy on ``rect``'s 0.2 uF. Where the excess comes from is not yet found, and
the figures over 100 % are listed as open.

Misses at the corner crossings
------------------------------

``make crossings`` on f87fabb (``signoff run sweeps/crossings.toml --only spec -j 2 -v``) found two
faults at the fast_hot_low crossing, where fast devices run hot with the store at 1.1 V and
best-case passives. The select bench stopped with "timestep too small" at 10.02 us, trouble with
node ``nbias``, so ``source_select`` has no value there. In the switch_levels bench both power
switches opened at a forward drop of -10.07 and -13.72 mV, below the -10 mV of
``switch_off_threshold``, while every other corner and crossing gave -1.36 to -1.91 mV. Neither
cause has been looked for yet, no fix is taken, and both are listed as open.

Uncaused latch flips at 1e-3
----------------------------

With chgtol at 1e-17 C, ``system_alone`` at a relative tolerance of 1e-3 still gave 5 enable latch
edges with no set or reset edge in the 5 us before (make midpoint_sweep on 3e17bad, typical corner,
store at 1.1 V, VOC 2.4 V) and 3 with VOC at 2.7 V, each after rejected steps. ``system`` at 1e-4 gave
none at any corner. ``system_alone`` and ``startup`` now run at 1e-4, and the
rows ``latch_flips_uncaused`` and ``latch_flips_uncaused_alone`` hold the count at 0 in ``system``
and ``system_alone``. The tracking window moved to 7.0 to 9.0 ms, after the third closure at every
corner that was run (6.74 ms at the typical corner and 6.86 ms at the slow one), so the two benches
end at 9.1 ms. ``system_alone`` at the typical corner then took 412 s on a loaded machine against
302 s at 1e-3 over 10 ms in CI on e4a8036 (signoff sim on a copy of dd08d13). The trim runs are still at 1e-3. The model's window run was moved to 1e-4 too, and in CI on
10a6062 it stopped at the slow corner at its first step from ``uic`` (1e-10 s, "trouble with node
xdut.xanalog.nbias"), while the typical corner had run; it was returned to 1e-3, and the stop is
not yet analysed.

Trim load run from an operating point
-------------------------------------

The ``trim`` bench finds the TEG's level under the circuit's load with a 60 us transient from empty
nodes, which costs about 22 s of CPU. An operating point of the same deck was tried in its place at
the typical corner (decks of ``signoff sim`` on eaa354b, rerun by hand). With the store as its 47
uF, which has no path at dc, gmin stepping settled on 0.498 uA of load against the transient's 1.088
uA. With the store held by a source, gmin and source stepping both failed on a singular matrix at
the dividers' internal nodes, and the transient operating point that followed took 21 s and read
1.084 uA (11 s with a 1 TOhm shunt on every node). The load run stays a transient.

Trim run stated from the load run
---------------------------------

A whole-circuit run spends about 13 of its 65 s of CPU in its first 20 us, most of it within the
first microsecond of start-up from empty nodes. The untrimmed run at the typical corner was started
with its 405 circuit nodes stated at the values that the load run held at 59.4 us. ngspice takes no
``.ic`` on the internal nodes of the kit's device models, which therefore start at zero, and the
start-up stayed. The run took 72 s of CPU against 65 s and its midpoint moved from -0.2025 to
-0.1751 %, so that start was not kept.

Two measured cycles in the trim bench
-------------------------------------

To save about 10 s of CPU in each of the trim bench's whole-circuit runs, its mean was taken over two
switching cycles instead of three (``signoff sim`` of ``trim`` on ee01e25 against the same on
eaa354b). At the typical and slow corners and in two typical mismatch samples every figure moved by
at most 0.0005 points. At the fast corner the untrimmed midpoint moved from +0.109 to +0.326 % and
the trimmed one at 3.3 V from +0.189 to +0.062 %, because the cycle after the second closure is not
yet steady there and weighs more in a shorter mean. That move is 30 % of a trim step, and it left the
untrimmed figure 0.05 points from the next code, so the mean keeps three cycles.

Crowbar current in the spent latches
------------------------------------

With the rectifier idle in the open interval, ``rect`` carries 1.31 and 1.45 uA at the typical
corner in the phase sweep's cases with the PEG higher at 165 and 90 deg (eaa354b). Ammeters on each
block's pin in copies of those two cases put 0.25 and 0.36 uA of it in the rectifier's spent
latches. Each latch's set gate is a nor of plain minimum devices with the other PEG terminal on one
input, and that terminal passes slowly through mid-rail twice a PEG cycle, so both halves of the
gate conduct for milliseconds. A pull-up
through a 5 nA copy of the rectifier's reference cut the latch currents to 0.007 uA, moved the clear
to the terminal at 0.52 V and still set the latch 2 us after its diode's gate fell, and the
rectifier bench met its rows with it. In the phase sweep, however, 7 of 26 cases stopped with
"timestep too small" (cause unrecorded) exactly as the clearing terminal passed 0.519 V, where the
latch's output crosses slowly on its 5 nA. The limited pull-up was taken out, and the crowbar
current stays.

PEG divider on rect
-------------------

The PEG's divider is the TEG's 5.8 MOhm string and draws 0.49 uA from ``rect`` between crests, the
largest load there. Stretching its resistors to four times their length at the same 2 um width cut
it to 0.12 uA, but the select bench then stopped with "timestep too small" at the fast corner in
mismatch sample 19, at the strobe's falling edge (110.025 us, "trouble with node nbias"). A string
1 um wide and twice as long had stopped sample 20 at the typical corner at the strobe's rising edge,
and a string 0.5 um wide at its length stopped that sample in another case. In each stop the saved
nodes show only the bench's strobe driver moving over the last accepted points. The same deck with
the unstretched string, or with the strobe's falling edge moved 1 ns later, runs through, so the stop
follows the step sequence and not a loop of the circuit. A string stretched twofold at 2 um ran all
30 mismatch samples of the select bench at each corner. In the phase sweep it ran every case with
the PEG higher (1.04 to 1.22 uA of idle load, 9.39 mV of least margin), but each of the 12 cases with
the TEG higher ended its 24 ms without a strobe, so no decision was read. That is not yet analysed,
and the divider was returned to its unstretched string.

Select comparator feedback without gain
---------------------------------------

The first attempt at a regenerative select decision switched two of the second stage's five bias
units from ``cmp``, so that ``o2`` saw 150 nA with ``cmp`` high and 250 nA with ``cmp`` low. With
ideal sources at the inputs (typical corner), inputs 100 to 110 uV above zero, next to the
preamplifier's own trip point, still left ``cmp`` 4.5 to 72 mV off ground with ``o2`` at 0.66 to 0.78 V.
The switch in series with the bias units passes their full current whenever ``cmp`` is below about
0.7 V, so the feedback has no gain while ``cmp`` is near ground, and ``o2`` found a stable level
above the output gate's threshold. The next attempt was a D latch that follows ``o2`` until a delayed strobe and then closes a loop
of two full inverters, which has gain at every level between the rails.

Select latch edge and the solver
--------------------------------

With the D latch, 26 of the 90 mismatch samples of the ``select`` bench (7 at the typical corner, 19
at the slow one, none at the fast one) stop with "timestep too small, trouble with node nbias". Most
stop as ``late`` rises, about 10 us into the strobe, and six at the strobe's rising edge. In the
stopped run of typical sample 9 the solver was taking its 0.2 us largest step up to the edge, with
``laten`` at 0.78 V and ``late`` just leaving ground, and no node of the comparator was moving fast.
Each of these changes ran that sample through and left other samples stopping: 2 fF on every
internal node of the latch and the ramp, an ideal 0.9 pF or a cap_cmim in place of the ramp's MOS
capacitor, an ideal 50 nA in place of the ramp's bias unit, and a slower ``late`` inverter with 10 fF
on ``late`` and ``laten``. The same stop appears in a deck of the bias cell and the comparator
alone with ideal sources at the inputs (slow corner, +0.2 mV), where ideal 1 pF capacitors in
place of the bias cell's two cap_cmim remove it, but over the stopped mismatch samples they left
stops in 15 of 19 slow samples. With those ideal capacitors, typical sample 19 ran through and
decided wrongly with the PEG 12.5 mV higher: ``o2`` stood at 1.2 V, and ``q`` fell from 1.2 V to
ground as the latch closed, within one step of about 0.2 us.

The node that ngspice names does not locate the stall. With the bias cell's instance moved to the
end of the deck, the stalled case of slow sample 3 ran through, and with the TEG and the PEG driven
through 1 ohm instead of their 20 kohm and 0.2 uF, 16 of the 26 stalled samples still stopped. The
stalls follow the latch's edges, not a loop in the bias. The comparator without the latch
stopped in 1 of the 26 samples (at the strobe's edge), and so did the ramp and the ``late`` inverters
with no latch behind them. The latch alone, driven from ideal sources with 50 ns edges, stopped in 4.

Each of these was run on the 26 stalled samples with the bench's own decks and the cell replaced,
and none was kept:

- Pass gates opened by a second, later pair of enables, so that the feedback closes first: 14 stops.
- Feedback enabled from the ramp and from ``laten``, with no fast ``late`` inverter: 11 stops, at the
  latch's edge and at the strobe's. With 100 fF on ``laten`` as well, 3 stops, all at the strobe's edge.
- The same with a slow strobe inverter (1 um devices and 100 fF on ``stroben``), over 40 of the 93
  runs: one stop, in the equal-input case 2 us into the strobe. The feedback NMOS on the ramp
  conducted below threshold while the pass gate was still on, so ``o2`` regenerated through it.
- The original latch with slow ``late`` and ``laten`` (100 fF each) and the slow strobe, in a sign-off
  run ended once 42 of its 93 runs had started: 4 stops, three as ``late`` rose and one at the
  strobe's end. In the one looked at (typical sample 7), the feedback enable was pulling down a node
  left between two open devices.

The last form of the latch had no node between two open devices. Its feedback inverter is never switched off, and
a transmission gate, opposite the pass gate, joins it to ``q``. The strobe inverter and the ``late``
inverter use 1 um devices, and ``stroben``, ``laten`` and ``late`` each carry 100 fF of MIM
capacitor, so that the block's edges span several time steps. Two steps on the way still stalled:

- Without more, in a sign-off run ended once 32 of its 93 runs had started, typical sample 4 stopped
  1.3 us into the strobe. There ``o2`` first rises while the preamplifier's first stage leaves its
  reset level and then falls through the latch's threshold, and the solver crossed that fall in
  steps of about 70 ns.
- With 100 fF on ``q`` as well, the whole sign-off run (commit 7601b42) stopped in 9 of the 90
  samples, none at the typical corner, 7 at the slow one and 2 at the fast one, and six of them at
  that same fall of ``o2``. One slow sample failed at a case's operating point instead.

Its four inverter devices were then made 1 um long, which slows ``qb`` and ``fb`` as ``o2``
crosses the threshold, and ``q`` has its wire load only. The stalled cases of the run with 100 fF on
``q`` all ran through with that change, and so did both TEG-higher cases of every slow sample (60
runs of the bench's own decks). The sign-off run on db4b5ac (``signoff sim`` of ``select`` at the three
corners with 30 samples each) ran 89 of the 90 samples to their end. Fast sample 1 still stops in
the equal-input case 3.6 us into the strobe, before the latch closes, and slow sample 4 decided wrongly with the PEG 100 mV higher, after its operating point left the
divider's tap 47 mV away from where the source puts it.

The loop behind the stalls was not found. What the runs show is that they follow edges that the
solver crosses in a few steps, on nodes of a few femtofarads behind gain, and that spreading those
edges removed them in the runs listed.

The latch was not taken into the design, because without it the bench's 90 mismatch samples all run
and decide right (CI on e4a8036), and with it ``source_select_mismatch`` would lose one sample and
fail in another. The decision stage stays the strobed two-stage comparator.
