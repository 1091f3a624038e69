Gabtep datasheet
================

Gabtep is a dual-source energy-harvesting front end for the always-on domain of a battery-less
microcontroller. It connects a thermoelectric generator (TEG) or a piezoelectric generator (PEG),
whichever has the higher open-circuit voltage, to a 47 uF store, and holds that source at half its
open-circuit voltage by fractional-open-circuit MPPT. No inductor is used. PMOS power switches charge
the store directly from the source, and the store (1.1 to 1.3 V) supplies the control.

The process is IHP SG13G2. Power switches, rectifier, dividers and every device on a hold capacitor
are sg13_hv, and the control runs on sg13_lv from the store. Every block is a hand-written SPICE
subcircuit. The sequencer is SystemVerilog and is simulated through d_cosim and Icarus Verilog. The
sample-and-hold and the enable comparator are drawn in Magic.

Operation
---------

A 10 kHz clock drives the sequencer. Every 2048 cycles (204.8 ms) it opens both power switches for
an interval of 64 cycles. The TEG settles to its open-circuit voltage (6.8 time constants of its
0.94 ms), and the rectified PEG node ``rect`` charges to its peak. The last two cycles of the
interval choose the source and sample it.

.. list-table::
   :header-rows: 1

   * - Interval count
     - Sequencer output
     - Action
   * - 0 to 61
     - ``open``
     - both power switches open, the sources settle
   * - 62
     - ``strobe``
     - the select comparator compares the two /8 taps, ``sel`` is loaded from ``cmp`` at the end
       of the count
   * - 63, first half
     - ``sample1``, ``sample2``
     - both hold switches closed on the chosen source's trimmed /8 tap
   * - 63, second half
     - ``sample2``
     - the first switch is open, C1 and C2 stay joined and equal
   * - end of 63
     -
     - the second switch opens and the interval ends

Because C1 and C2 start the hold at the same voltage, the final switch sees only the difference of
their later drift, and it holds with almost no drain-source voltage. Both hold switches are sg13_hv
NMOS with their gates shifted up to ``vhigh``, so no thin gate oxide touches a hold node. C1 and C2
are 2 pF each, as common-centroid arrays of cap_cmim units.

While tracking, the threshold buffer copies the held level (VOC/8) onto the middle tap of its 21-unit
resistor ladder, whose ends sit at 1.05 and 0.95 of the held level. Two PMOS-input comparators watch
the chosen source's /4 tap against these thresholds and drive an SR latch. The latch closes the power
switch when the source rises above 1.05 VOC/2 and opens it below 0.95 VOC/2, so the source oscillates
around VOC/2 and draws 99.75 % of its maximum power at the edges of the band. A power switch closes
only while its source is above the store, so a weak or absent source never drains the store. The
switch dissipates the difference between source and store, so the power delivered to the store is
about Vstore/VMPP of the power drawn. Every power figure below is power drawn from the source.

When the rectifier conducted during the previous period, the next interval starts at the next rising
edge of ``peak`` (the end of a conduction phase), after a wait of at most 63 cycles. One whole PEG
half-cycle then lies inside the interval, and ``rect`` reaches its peak before the strobe at any PEG
phase. Without a PEG the interval starts at once.

The first interval after reset starts at once at any PEG phase, and a PEG's crest can fall
anywhere inside it. Count 61 is held while a conduction phase is under way, and, when the last
rising edge of ``peak`` came more than 47 cycles before, until the next one. With no conduction
since reset it is held for two cycles, because a conduction phase that began in the last two
cycles has not yet passed the flag's synchroniser. The hold never exceeds 15 cycles. With an 80 Hz
PEG the strobe therefore comes within 51 cycles of the end of a conduction phase, and the interval
ends within 79 cycles of reset at any phase.

Rectifier
~~~~~~~~~

The PEG is rectified by two cross-coupled sg13_hv NMOS switches to ground and two sg13_hv PMOS diodes
to ``rect``. Each diode is driven by a common-gate comparator supplied from ``rect``, which compares
its PEG terminal with ``rect`` through a sensing device against a shared reference device. An armed
comparator that is idle sinks a second 50 nA unit, so its diode turns on about 38 mV above ``rect``.
The diode gate is pulled down through a 100 nA sink, so the turn-on takes about 2 us and the
comparator has committed before the drop collapses. The diode wells sit on ``rect``, so the body
diodes charge an empty ``rect`` until the comparators run. The ``peak`` flag is a store-level signal
that is high while neither diode conducts.

The sensing devices are 1.5 % narrower than the reference. A conducting diode therefore turns off
at a forward drop of about 0.7 mV, shortly before its current ends, and the rest of the charge stays
on the generator instead of flowing back out of ``rect``. A spent latch for each diode is set from the
diode's own gate once it has turned on and is cleared when the other PEG terminal swings high. While
it is set, the comparator is clamped off, so a diode that turned off before its current ended does
not turn on again in the same half-cycle. The latch holds its state through a
current-starved stage that slews its 20 fF at most 2.5 V/us, so a comparator trip cannot flip it
within one solver step.

A terminal must not be left far above ``rect`` with its diode off, because the diode's drain
junction into the well on ``rect`` would then conduct, and in silicon that junction is the emitter of
a vertical PNP into the substrate. A fall of ``rect`` faster than about 2.5 V/ms clears both spent
latches through a 2 pF capacitor and a current mirror on ``vdd``, and the comparator then turns a
diode whose terminal is above ``rect`` on at its own threshold. The power switch pulls ``rect`` down
at about 4 V/ms while tracking and at up to 30 V/ms at its first closure after the open interval.
The clamp itself sinks at most about forty 50 nA units, so a forward drop of about 0.18 V outruns
it however slowly ``rect`` falls. It sits above the rise of a terminal after its turn-off near the
crest, which is largest with ``rect`` unloaded close to the peak.

The rectifier's static load on ``rect`` is 0.12 uA at 3.3 V, and its largest conduction drop into a
1.5 V load is 35 mV. With ``rect`` held at 1.5 V a terminal rises at most 38 mV above ``rect`` with
its gate off, and with ``rect`` pulled from 2.9 to 1.4 V at 30 V/ms just after a crest at most
94 mV (``rectifier`` bench, typical corner, ``signoff sim`` on commit b1147e7).

Power switch
~~~~~~~~~~~~

Each source reaches the store through an sg13_hv PMOS of 0.45 um length, 60 um wide for the TEG and
40 um for the PEG, the narrowest that still pulls ``rect`` under the lower threshold against the
PEG's peak current with the store at 1.3 V. The gate driver and its level shifter run from ``vhigh``, so the gate swings
between ground and the highest rail. While source and store are more than a threshold apart, two
cross-coupled PMOS take the pass device's well to the higher of the two. While the switch is closed,
a third PMOS driven from the pass gate ties the well to the source, which is then the higher side. A
1 pF cap_cmim holds the well through the gate edges, when none of the three conducts.

The switch closes only while the sequencer commands it and the source is above the store. The
forward detector is a common-gate comparator. A diode-connected PMOS on the store carries a 50 nA
reference, and a matched PMOS on the source, with the same gate voltage, works against mirrored
50 nA sink units. Each device of the pair sits in its own well on its own source, so the gate edges,
which move the pass device's well, do not reach the detector. While the switch is open the sensing
branch sinks two units, and the switch closes once the source leads the store by about 44 mV. Once
it is closed one unit is disconnected, and the switch opens only as its current runs out. The
hysteresis is therefore wider than the drop of a closed switch at the smallest current it must hold,
which is 11 to 14 mV for a 2.4 V TEG parked on a 1.3 V store. Each power switch's forward detector
draws a further 100 nA from ``sto`` (its 50 nA reference and its copy), which the row
``control_power`` does not include.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - closing threshold, forward drop, TEG and PEG switch
     - 44.3, 44.3 mV
     - 39.9, 39.9 mV
     - 47.9, 47.9 mV
   * - opening threshold, forward drop
     - -1.4, -1.7 mV
     - -1.5, -1.7 mV
     - -1.5, -1.9 mV
   * - forward current as the switch opens
     - -5.3, -4.3 uA
     - -3.9, -3.0 uA
     - -7.4, -6.0 uA
   * - TEG parked on a 1.3 V store, current and drop
     - 54.3 uA, 12.1 mV
     - 54.2 uA, 13.7 mV
     - 54.3 uA, 11.0 mV

The thresholds come from the ``switch_levels`` bench, with the PEG switch at its 40 um, and the
parked figures from the ``parked`` bench, both in run "CI e4a8036" and described under the results
(schematic). Read on a source that falls at 1 mV/us, the opening threshold lies about 1.5 mV below
zero. Over 10 mismatch samples at the typical corner the opening threshold spreads from -3.3 to +0.9
mV and the hysteresis from 43.7 to 47.4 mV. At the fast corner, outside the rows, 7 of 10 mismatch
samples (``signoff sim`` of the same bench with 10 samples) gave a switch that opened once at +27 to
+33 mV and closed again, which is listed as open. The earlier detector, which had no hysteresis,
turned a parked switch over every 220 to 270 ns.

Reset and start-up
~~~~~~~~~~~~~~~~~~

Reset opens both switches and starts an interval at once, so a TEG alone starts switching about
6.5 ms after reset. With a PEG attached the first strobe can be held for up to 15 cycles, so the
first closure comes at most 1.5 ms later, inside the 8 ms of the start-up row at every PEG phase.
Between crests ``rect`` sags by its idle load, so where the strobe comes 5 ms after a crest the
select margin is 6.51 mV, against 9.36 mV right after one (``make peg_phase`` on 9abcef6, PEG
0.1 V above the TEG, typical corner). The PEG's divider is therefore
twice as long as the TEG's (11.6 MOhm), so that it draws 0.25 uA from ``rect`` and not 0.5 uA. The
first period after reset lasts 256 cycles, so that a PEG whose ``rect`` is still charging at the
first decision is seen again 25.6 ms later.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Direction
     - Description
   * - ``teg``
     - hv
     - in
     - TEG terminal
   * - ``pega``, ``pegb``
     - hv
     - in
     - PEG terminals
   * - ``rect``
     - hv
     - inout
     - rectified PEG node, 0.2 uF external
   * - ``sto``
     - store
     - inout
     - store, 47 uF external
   * - ``vdd``
     - store
     - in
     - control supply, tied to ``sto`` on the board
   * - ``vss``
     -
     -
     - ground
   * - ``clk``
     - store
     - in
     - 10 kHz clock
   * - ``rst_n``
     - store
     - in
     - reset, active low
   * - ``trim0`` to ``trim3``
     - store
     - in
     - static sampling-ratio trim, code 8 nominal, 0.75 % of the /8 tap a step

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - store and control supply (``sto``, ``vdd``)
     - 1.1 to 1.3 V, held there by the system load
   * - die temperature
     - 0 to 70 C
   * - TEG
     - 20 kOhm with 47 nF, open circuit 2.4 to 3.3 V
   * - PEG
     - 80 Hz sinusoidal current beside 0.2 uF, sized for 3 V open-circuit peak (144 uW ideal
       full-wave)
   * - clock
     - 10 kHz

The source is tracked at its midpoint while the lower threshold (0.95 VOC/2) is at least 50 mV above
the store. That is VOC of at least 2.42 V with the store at 1.1 V, 2.63 V at 1.2 V and 2.84 V at
1.3 V. Below that the source parks (see the limits at the end of this datasheet).

Results
-------

The table gives every row of the specification's limits and every row that the project adds. Each
figure comes from one ``signoff run signoff/gabtep.toml`` of 2026-12-25, made by ``.ci/run`` on a
clean clone of commit b798cc6 with an empty HOME (run "CI b798cc6"). The whole test command took 76
minutes and 549 CPU-minutes on 8 cores, with nothing else running. The corner cells give the worst
value at each corner, over the mismatch samples where the row has them, and were filled from the
run's ``values.csv`` and ``report.json`` by ``tools/results_table.py``. A run cell marked "not met"
is a row that the sign-off failed; every such row stands in the pending list. The PEG power figures
of ``peg_harvest`` and ``peg_harvest_every_corner`` read above C VOC^2 f at the typical and slow
corners, which a full bridge into a held level cannot take from the PEG; where the excess in the
benches' count comes from is not yet found (open items).

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.1 V, 0 C, worst-case passives) and fast (ff,
1.3 V, 70 C, best-case passives). The origin "core extracted" means that the sample-and-hold and the
enable comparators are simulated from their layouts' capacitance extraction and every other block
from its schematic with estimated wire loads. "Extracted" marks the enable comparator's own bench,
where that comparator is simulated from its extraction. "Schematic" means that the bench contains no
drawn block. Each whole-circuit figure comes from a run from reset with the sequencer in Icarus,
whose clock and reset reach the pins through 1 kOhm into 1 pF with 10 ns edges. The top cell passes
each logic input to the sequencer at one threshold, half of ``vdd``, as a CMOS input switches. Mismatch
rows give the worst sample. A blank cell is a corner that the row does not name. Stretch rows gate
nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow
     - fast
     - Origin
     - Run
   * - ``teg_window_power``
     - TEG window power over 2 ms, PEG at 2.6 V, of VOC^2/4R
     - >= 95 %
     - 99.85 %
     - 99.82 %
     - 99.89 %
     - core extracted
     - CI b798cc6
   * - ``teg_window_power_stretch``
     - the same, stretch
     - >= 97 %
     - 99.85 %
     - 99.82 %
     - 99.89 %
     - core extracted
     - CI b798cc6
   * - ``source_choice``
     - higher source connected, PEG at 2.6 V
     - 1
     - 1
     - 1
     - 1
     - core extracted
     - CI b798cc6
   * - ``teg_alone_window_power``
     - TEG window power, PEG absent
     - >= 95 %
     - 99.85 %
     - 99.83 %
     - 99.88 %
     - core extracted
     - CI b798cc6
   * - ``teg_alone_source_choice``
     - TEG connected, PEG absent
     - 1
     - 1
     - 1
     - 1
     - core extracted
     - CI b798cc6
   * - ``latch_flips_uncaused``
     - enable latch edges with no set or reset edge, PEG at 2.6 V
     - <= 0
     - 0
     - 0
     - 0
     - core extracted
     - CI b798cc6
   * - ``latch_flips_uncaused_alone``
     - the same, PEG absent
     - <= 0
     - 0
     - 0
     - 0
     - core extracted
     - CI b798cc6
   * - ``teg_period_power``
     - TEG power over whole sample periods, of VOC^2/4R
     - >= 92 %
     - 97.52 %
     - 97.5 %
     - 97.55 %
     - model
     - CI b798cc6
   * - ``model_agreement``
     - model window power against the transistors'
     - <= 3 %
     - 0.0275 %
     - 0.0536 %
     - 0.0183 %
     - model
     - CI b798cc6
   * - ``control_power``
     - control power at the ``vdd`` pin while tracking
     - < 6 uW
     - 1.033 uW
     -
     -
     - core extracted
     - CI b798cc6
   * - ``peg_harvest``
     - PEG harvest while tracked, of C VOC^2 f
     - >= 85 %
     - 104.6 %
     -
     -
     - core extracted
     - CI b798cc6
   * - ``peg_harvest_every_corner``
     - the same at every corner
     - >= 85 %
     - 102.5 %
     - 100.6 %
     - 94.37 %
     - core extracted
     - CI b798cc6
   * - ``peg_source_choice``
     - PEG connected and TEG never, PEG higher
     - 1
     - 1
     - 1
     - 1
     - core extracted
     - CI b798cc6
   * - ``peg_source_choice_second_period``
     - PEG still connected and TEG never after the second decision
     - 1
     - 1
     -
     -
     - core extracted
     - CI b798cc6
   * - ``peg_turn_ons``
     - diode turn-ons in any half-cycle, PEG tracked
     - <= 1
     - 1
     - 1
     - 1
     - core extracted
     - CI b798cc6
   * - ``peg_turn_ons_missed``
     - diode turn-ons in the emptiest half-cycle, PEG tracked
     - >= 1
     - 1
     - 1
     - 1
     - core extracted
     - CI b798cc6
   * - ``peg_phase``
     - first decision correct at the phase of least margin
     - 100 %
     - 100 %
     -
     -
     - core extracted
     - CI b798cc6
   * - ``peg_phase_margin``
     - select margin at that decision
     - >= 5.6 mV
     - 6.505 mV
     -
     -
     - core extracted
     - CI b798cc6
   * - ``peg_phase_rect_idle_load``
     - load on ``rect`` while the rectifier idles in the interval
     - <= 1 uA
     - 1.158 uA
     -
     -
     - core extracted
     - CI b798cc6, not met
   * - ``rectifier_efficiency``
     - rectifier into 1.5 V over four cycles, of C VOC^2 f
     - >= 85 %
     - 99.81 %
     - 99.86 %
     - 99.77 %
     - schematic
     - CI b798cc6
   * - ``rectifier_start``
     - ``rect`` after ten cycles from empty, of VOC
     - >= 90 %
     - 98.59 %
     - 99.18 %
     - 97.37 %
     - schematic
     - CI b798cc6
   * - ``rectifier_turn_ons``
     - diode turn-ons in any half-cycle into 1.5 V
     - <= 1
     - 1
     - 1
     - 1
     - schematic
     - CI b798cc6
   * - ``rectifier_turn_ons_missed``
     - diode turn-ons in the emptiest half-cycle into 1.5 V
     - >= 1
     - 1
     - 1
     - 1
     - schematic
     - CI b798cc6
   * - ``rectifier_turn_ons_mismatch``
     - diode turn-ons in any half-cycle, 10 mismatch samples
     - <= 1
     - 1
     -
     -
     - schematic
     - CI b798cc6
   * - ``rectifier_turn_ons_missed_mismatch``
     - diode turn-ons in the emptiest half-cycle, 10 mismatch samples
     - >= 1
     - 1
     -
     -
     - schematic
     - CI b798cc6
   * - ``rect_start_turn_ons``
     - diode turn-ons in any of the last three half-cycles from empty
     - <= 1
     - 1
     - 1
     - 1
     - schematic
     - CI b798cc6
   * - ``rect_start_turn_ons_missed``
     - diode turn-ons in the emptiest of those half-cycles
     - >= 1
     - 1
     - 1
     - 1
     - schematic
     - CI b798cc6
   * - ``rectifier_forward_off``
     - terminal above ``rect`` with its gate off, into 1.5 V and with ``rect`` pulled down at 30 V/ms
     - <= 0.2 V
     - 0.09443 V
     - 0.09752 V
     - 0.1056 V
     - schematic
     - CI b798cc6
   * - ``rect_start_forward_off``
     - terminal above ``rect`` with its gate off, start from empty after 5 ms
     - <= 0.2 V
     - 0.03837 V
     - 0.03603 V
     - 0.06218 V
     - schematic
     - CI b798cc6
   * - ``peg_forward_off``
     - largest forward voltage of a PEG terminal above ``rect`` with its gate off, whole circuit
     - <= 0.2 V
     - 0.09431 V
     - 0.09096 V
     - 0.1096 V
     - core extracted
     - CI b798cc6
   * - ``source_select``
     - selection correct, sources 100 mV apart
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - schematic
     - CI b798cc6
   * - ``source_select_mismatch``
     - the same, 30 mismatch samples at each corner
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - schematic
     - CI b798cc6
   * - ``hold_droop``
     - hold droop over 204.8 ms
     - < 1 %
     -
     -
     - 0.01194 %
     - core extracted
     - CI b798cc6
   * - ``hold_droop_stretch``
     - the same, stretch
     - < 0.5 %
     -
     -
     - 0.01194 %
     - core extracted
     - CI b798cc6
   * - ``trimmed_midpoint``
     - trimmed midpoint error, 3.0 and 3.3 V
     - <= 3 %
     - 0.7887 %
     - 1.039 %
     - 0.2894 %
     - core extracted
     - CI b798cc6
   * - ``trimmed_midpoint_mismatch``
     - the same, 10 mismatch samples
     - <= 3 %
     - 0.785 %
     -
     -
     - core extracted
     - CI b798cc6
   * - ``untrimmed_midpoint``
     - midpoint error at trim code 8, reported (stretch)
     - <= 3 %
     - 0.2019 %
     - 0.0881 %
     - 0.1335 %
     - core extracted
     - CI b798cc6
   * - ``trim_headroom``
     - trim steps left at either end of the 4-bit range after the search, 10 mismatch samples
     - >= 2
     - 2
     -
     -
     - core extracted
     - CI b798cc6
   * - ``startup``
     - first closure after reset, TEG 2.4 V, store 1.1 V
     - <= 8 ms
     -
     - 6.55 ms
     -
     - core extracted
     - CI b798cc6
   * - ``first_strobe``
     - first strobe after reset, clock through 1 kOhm into 1 pF
     - 6.1 to 7.7 ms
     - 6.15 ms
     - 6.25 ms
     - 6.15 ms
     - core extracted
     - CI b798cc6
   * - ``first_interval_samples``
     - samples in the 9.1 ms from reset, the same clock
     - 1
     - 1
     - 1
     - 1
     - core extracted
     - CI b798cc6
   * - ``startup_peg_higher``
     - the same with the PEG at 3.0 V, above the TEG, at 20 and 148 deg
     - <= 8 ms
     -
     - 7.55 ms
     -
     - core extracted
     - CI b798cc6
   * - ``startup_peg_higher_source``
     - in that start, the PEG's switch closes first and the TEG's never
     - 1
     -
     - 1
     -
     - core extracted
     - CI b798cc6
   * - ``startup_peg_lower``
     - the same with the PEG at 2.0 V, below the TEG, at 90 and 148 deg
     - <= 8 ms
     -
     - 7.55 ms
     -
     - core extracted
     - CI b798cc6
   * - ``startup_peg_lower_source``
     - in that start, the TEG's switch closes first and the PEG's never
     - 1
     -
     - 1
     -
     - core extracted
     - CI b798cc6
   * - ``enable_delay``
     - enable comparator delay, 10 mV overdrive
     - <= 1.5 us
     - 0.4261 us
     - 0.4376 us
     - 0.5557 us
     - extracted
     - CI b798cc6
   * - ``enable_delay_typical``
     - the same at the typical corner
     - <= 1 us
     - 0.4261 us
     -
     -
     - extracted
     - CI b798cc6
   * - ``buffer_stability``
     - threshold buffer phase margin
     - >= 60 deg
     - 79.82 deg
     - 83.19 deg
     - 72.05 deg
     - schematic
     - CI b798cc6
   * - ``buffer_settling``
     - threshold buffer settling to 1 % after a 10 mV step
     - <= 20 us
     - 4.938 us
     - 6.705 us
     - 7.258 us
     - schematic
     - CI b798cc6
   * - ``rail_tracking``
     - ``vhigh`` against the lowest tracked TEG voltage
     - >= -10 mV
     - -0.841 mV
     - -0.603 mV
     - -0.978 mV
     - schematic
     - CI b798cc6
   * - ``rail_loop_overshoot``
     - rail selector rebound after a 1 uA load step
     - <= 25 %
     - 0 %
     - 0 %
     - 0 %
     - schematic
     - CI b798cc6
   * - ``bias_startup``
     - bias settling after the store ramp
     - <= 500 us
     - 94.15 us
     - 97.19 us
     - 73.1 us
     - schematic
     - CI b798cc6
   * - ``parked_closures``
     - TEG switch closures, TEG 2.4 V parked on a 1.3 V store
     - <= 10 /ms
     - 0 per ms
     - 0 per ms
     - 0 per ms
     - schematic
     - CI b798cc6
   * - ``parked_drop``
     - largest drop across the parked TEG switch, 2.4 V TEG on a 1.3 V store
     - <= 30 mV
     - 12.09 mV
     - 13.68 mV
     - 11.05 mV
     - schematic
     - CI b798cc6
   * - ``switch_ramp_closures``
     - closures of each switch over one slow crossing of the store
     - 1
     - 1
     - 1
     - 1
     - schematic
     - CI b798cc6
   * - ``switch_hysteresis``
     - closing less opening threshold of each switch
     - >= 20 mV
     - 45.75 mV
     - 41.37 mV
     - 49.42 mV
     - schematic
     - CI b798cc6
   * - ``switch_hysteresis_mismatch``
     - the same, 10 mismatch samples
     - >= 20 mV
     - 43.69 mV
     -
     -
     - schematic
     - CI b798cc6
   * - ``switch_off_threshold``
     - forward drop at which each closed switch opens
     - -10 to 5 mV
     - -1.661 to -1.414 mV
     - -1.72 to -1.489 mV
     - -1.853 to -1.525 mV
     - schematic
     - CI b798cc6
   * - ``switch_off_threshold_mismatch``
     - the same, 10 mismatch samples
     - -10 to 5 mV
     - -3.272 to 0.8624 mV
     -
     -
     - schematic
     - CI b798cc6
   * - ``logic_bench``
     - sequencer self-checking bench, failed checks
     - 0
     - 0
     -
     -
     - logic
     - CI b798cc6
   * - ``logic_reset``
     - sequencer outputs unknown after reset, Icarus
     - 0
     - 0
     -
     -
     - logic
     - CI b798cc6
   * - ``flow_violations``
     - routing and DRC violations of the OpenROAD flow
     - 0
     - 0
     -
     -
     - flow
     - CI b798cc6
   * - ``flow_slack_slow``
     - worst slack at the slow Liberty corner, 5 % derate
     - >= 0 ns
     - 0.2918 ns
     -
     -
     - flow
     - CI b798cc6
   * - ``flow_slack_fast``
     - worst slack at the fast Liberty corner, 5 % derate
     - >= 0 ns
     - 0.1233 ns
     -
     -
     - flow
     - CI b798cc6

The window power is taken from the current in the TEG's 20 kOhm, as v (VOC - v) / R over a 2 ms
window, because the TEG's own 47 nF would otherwise enter the figure. The trimmed midpoint is the
mean of the source over three whole switching cycles from the second closure after the interval. The
TEG starts at its open-circuit voltage less the drop of the circuit's load in its 20 kOhm, which a 40
us run at trim code 8 finds first. A deck that repeats within one corner's or sample's trim run is
simulated once, as the trimmed 3.0 V run with code 8 is the untrimmed run at the typical corner. The
PEG harvest is measured over one whole PEG cycle of tracking in the first period after reset, with
``rect`` stated near its peak at the start, where the specification names four cycles. The PEG phase
rows hold the first decision after reset over the whole phase sweep (26 cases, sources 100 mV apart),
each run from the PEG's crest before reset with ``rect`` stated 50 mV below it.

The ``parked`` bench starts from a stated state with the analog top alone. The hold carries VOC/8
of a 2.4 V TEG, the enable latch is set, the TEG is at open circuit and the store at 1.3 V behind
its 47 uF. The bench holds ``sel`` high and the other sequencer outputs low, and a logic buffer
passes ``en`` to ``sw_teg`` as the sequencer would. Closures are counted from 0.6 to 1.6 ms, after
the bias has started and the TEG has settled on the store. The ``switch_levels`` bench ramps a
source through 1 kOhm from 50 mV below the store to 100 mV above it and back to 100 mV below, at
1 mV/us, and reads the forward drop at the first closing and opening edges of each switch.

DRC, LVS and one row on the block alone are checked for the sample-and-hold and the enable
comparator in their own configurations (``signoff/sample_hold.toml``,
``signoff/enable_comparator.toml``), and neither has an open item.

Curves
------

The curves are drawn by ``make datasheet_plots`` from the records in ``doc/records``. The model's
records come from ``make model_records``, which simulates the model's block parameters at each
corner and runs the model over seconds, and ``doc/records/model_records.rst`` names the run that
made them.

.. figure:: img/midpoint_voc.png

   TEG window power and midpoint error against VOC. The lines are the model at each corner, with its
   parked points open. The crosses are the transistor runs of the recorded midpoint sweep (``make
   midpoint_sweep`` on commit 3e17bad, core extracted) that reached their end with the TEG connected.
   In the parked region the model's midpoint follows the switch and the store, not the trim.

.. figure:: img/period_power.png

   TEG power averaged over whole sample periods, including the open interval, against VOC (model).
   The charge that the TEG puts into its own 47 nF during the open interval is counted, because the
   switch passes it to the store when tracking resumes.

.. figure:: img/peg_amplitude.png

   Rectifier output and its share of C VOC^2 f against PEG amplitude (model). The model's PEG
   switch is ideal and its rectifier a fixed drop, so it reads up to 4 % above C VOC^2 f and scatters
   by several points between neighbouring amplitudes. The PEG rows are held by the transistor benches.

.. figure:: img/store_charging.png

   The 47 uF store charging from 1.1 V from a 3.0 V TEG, loaded by 17 kOhm and the control current
   (model). The steps are the open intervals.

.. figure:: img/hold_droop.png

   Held level over the hold at the fast corner and 70 C, core extracted. Drawn by ``python3
   tools/datasheet_plots.py --only hold_droop`` from the record of ``make hold_curve`` (``signoff sim
   signoff/gabtep.toml hold --corner fast``) on commit 6b1d575.

The held level falls by about 6 uV in the first 2 ms, while C1 and C2 settle against each other
(C1 reads 0.22 mV below C2 1 ms into the hold), and then steadily by about 0.23 uV/ms. Its lowest
point, 51 uV below the start (0.014 %), comes where the next interval opens at 198 ms, and the held
level then steps up by about 6 uV. The bench takes its droop 0.1 ms before the third sample, so it
reads 0.0121 % in this run (321 s of wall time on one thread). The hold started at 371.0 mV with the
/8 tap at 371.9 mV, a charge injection of -0.24 %.

Layout
------

.. figure:: img/sample_hold.png

   Sample-and-hold, drawn by ``layout/sample_hold.tcl``. C1 and C2 are common-centroid arrays of
   0.5 pF cap_cmim units with dummies.

.. figure:: img/enable_comparator.png

   Enable comparator, drawn by ``layout/enable_comparator.tcl``, with a common-centroid input pair.

Both pictures are drawn by ``make layout_png`` from the GDS that ``make layout`` writes.

Limits of this release
----------------------

Parked source
~~~~~~~~~~~~~

The loop toggles only while the switch can pull the source below the lower threshold against the
source current. Where the lower threshold VL comes within 50 mV of the store (VL < Vstore + 50 mV),
the source parks at the store voltage plus the switch drop. By hand analysis it still draws over
97 % of the maximum power, but its midpoint is set by the switch and not by the trim.

A parked switch stays closed, because its forward detector opens it only as its current runs out
(see the power switch). With a 2.4 V TEG parked on a 1.3 V store the ``parked`` bench counts no
closure in its 1 ms window at any corner, and the switch carries 54 uA at 11 to 14 mV of drop. The
start-up bench runs to its end at the three corners and at the four corner crossings, with its first
closure at 6.35 ms (``signoff sim sweeps/crossings.toml startup`` on commit 9a367c2). In ``make
midpoint_sweep`` on commit 3e17bad, 7 of the 8 parked cases ran to their end with 99.05 to 99.98 %
window power; the slow case with the store at 1.1 V and VOC at 2.4 V stopped with "timestep too
small" at 7.23 ms. Where the switch stays closed the sweep reads the source choice as 0, because its
measure waits for a third closure.

Store upper limit
~~~~~~~~~~~~~~~~~

The store's upper limit must be held by the system load. If the store rises past the lower
threshold, the switch stays closed and the store follows the source, which would overstress the
sg13_lv control. No store-high stop is part of this release. A whole-circuit run with the store at
1.31 V, just above the range, tracked the TEG at 99.88 % with a midpoint error of +0.16 % (``make
midpoint_sweep`` on commit 3e17bad).

Open items
~~~~~~~~~~

The items below are not met or not built. Each stands in ``signoff/pending``, with its figures and
the run that gave them, and the test command prints that list.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - PEG power over 100 %
     - ``peg_track`` and ``peg_system`` read above C VOC^2 f at the typical corner (and
       ``peg_track`` at the slow one), which a full bridge into a held level cannot take from the
       PEG. Where the excess in the benches' count comes from is not yet found, so their PEG power
       figures do not yet show the harvest, although ``peg_harvest`` and
       ``peg_harvest_every_corner`` pass.
   * - power switch under mismatch at the fast corner
     - at the fast corner 7 of 10 mismatch samples give a switch that opens once at +27 to +33 mV of
       forward drop and closes again, with 15 to 19 mV of hysteresis; the rows under mismatch hold
       the typical corner.
   * - rectifier turn-on
     - 38 mV above ``rect`` against the plan's 20 mV, after three recorded attempts.
   * - rectifier's stops
     - ``make rect_levels`` on commit 2d0871b stops at 4 of 138 levels (1.40 and 1.55 V at the
       typical corner, 1.42 and 1.49 V at the slow one), at the same kind of turn-on that stopped
       ``peg_system`` at its former 2 us largest step.
   * - PEG at 2.4 V
     - ``make peg_levels``: the typical case stops at 3.947 ms; the slow and fast cases end with the
       source choice read as 0 and the PEG power over 100 %, not yet analysed.
   * - midpoint sweep
     - one parked case of 20 (slow, store 1.1 V, VOC 2.4 V) stops at 7.23 ms.
   * - PEG idle load
     - 1.16 uA against 1 uA at its largest over the 26 cases of ``make peg_phase JOBS=6`` on commit
       9abcef6, where every case decides correctly with at least 6.51 mV of margin.
   * - whole-circuit tolerance
     - the trim runs and the model's window run still run at a relative tolerance of 1e-3 and
       count no latch edges. ``system``, ``system_alone`` and ``startup`` run at 1e-4, and a row
       holds the uncaused latch flips of ``system`` and ``system_alone`` at 0.
   * - select comparator
     - a strobed two-stage comparator rather than a regenerative latch. An input under about 0.25 mV
       can leave ``cmp`` between levels.
   * - rail bench at ss with best-case passives
     - starts ``rect`` at 0.09 V after a failed operating point, so its ``rect`` margin there is
       from an unsettled start.
   * - model's PEG path
     - an ideal PEG switch and a fixed rectifier drop, so its amplitude sweep reads 94 to 104 % and
       is not a faithful record of the transistors.
   * - corner crossings
     - at the fast_hot_low crossing the select bench stops at 10 us and both power switches open
       below -10 mV of forward drop (``make crossings`` on f87fabb, ``doc/crossings.rst``).
   * - CI time
     - the clean-clone CI run takes longer than the 30 minutes aimed at on 8 cores.
