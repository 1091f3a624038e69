Design review
=============

The plan was read against the specification by reviewers who had no part in it, each working
concrete cases by hand at the worst corner. No circuit was simulated for the first reading. A second
reading of the plan added two cases (numbers 8 and 9). Every case below was taken as true of the plan
and is closed by the fix shown, unless the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - PEG 3.0 V tracked at 1.5 V and TEG 2.9 V. An interval that opens 95 to 165 degrees into a
       PEG half-cycle leaves ``rect`` at 2.2 to 2.9 V at count 62, so the TEG is chosen and the
       PEG sample is up to 22% low. From reset with an empty ``rect`` the TEG is latched for good.
     - high
     - The interval starts at the end of a conduction phase (rising edge of ``peak``), waiting at
       most 63 cycles, so one whole half-cycle lies inside it. ``rect`` carries 0.2 uF. The first
       period after reset lasts 256 cycles.
     - ``peg_system`` and the ``peg_phase`` sweep (``make peg_phase``), which is built but costs about
       27 CPU-minutes a case and is listed as not yet run in the pending file
   * - 2
     - TEG tracked at 2.9 V with the PEG at 3.0 V unselected. A resistor-biased rectifier and the
       divider load ``rect`` by 2.5 to 6 uA, so the select comparator sees 0.8 to 8.8 mV instead
       of 12.5 mV.
     - high
     - The rectifier's comparators take a fixed current from the bias block, and the static load
       on ``rect`` is held to about 1 uA. The strobe falls within 0.15 ms of a peak because of
       fix 1.
     - ``rectifier`` (``rect_load_ua``), ``select`` (``margin_mv`` beside the count), and the
       project's rows ``peg_phase``, ``peg_phase_margin`` and ``peg_phase_rect_idle_load``. At the
       first decision from reset with the PEG higher the margin is 4.8 mV and ``rect`` carries
       1.3 uA while idle, both listed as open
   * - 3
     - Fast corner, 70 C, TEG 3.0 V. With ``sample1`` still closed in count 64 the switch pulls
       the node to 1.56 V, C1 ends at 0.19 V and the final switch sees 180 mV for the whole hold.
     - high
     - ``sample1`` opens at the falling edge in the middle of count 63, ``sample2`` at the end of
       count 63 with the interval, and the switch commands are gated by ``!sample1``.
     - ``hold``, driven by the sequencer through d_cosim (``c1_c2_mv``); the sequencer's
       self-checking bench is not built yet
   * - 4
     - Fast corner, 70 C. A thin-oxide buffer input draws picoamperes from C2 against a 37 fA
       budget, and a hold bench without the buffer cannot see it.
     - high
     - No thin oxide touches C1 or C2. The hold switches are sg13_hv NMOS with gates shifted to
       ``vhigh``, and the buffer has an sg13_hv PMOS input pair supplied from ``vhigh``.
     - ``hold`` loaded by the buffer at the fast corner, ``buffer`` (``range_error_mv``)
   * - 5
     - Slow corner, store 1.1 V, Ron 2 kOhm, TEG 2.6 V. The switch cannot pull the node below the
       lower threshold, so the source parks 4.9% below its maximum-power voltage.
     - medium
     - Ron is at most 0.6 kOhm for the TEG switch. The PEG switch is 0.3 to 0.5 kOhm, the
       narrowest that still pulls ``rect`` under the lower threshold against the PEG's 0.3 mA peak
       with the store at 1.3 V (review of the drawn core, finding 3). The enable comparators take at
       most 1.5 us, and the tracked range is stated as VL >= Vstore + 50 mV.
     - ``trim`` at 3.0 and 3.3 V, and ``make midpoint_sweep`` over 2.4 to 3.3 V (every tracked
       case ran to its end; the parked cases are listed as open)
   * - 6
     - A closed-loop midpoint from reset costs minutes, so a binary trim search under mismatch
       costs hundreds of CPU-minutes.
     - medium
     - The trim code comes from one untrimmed run and is confirmed by one more. ``peg_system``
       holds reset while the PEG charges ``rect``.
     - CI's log of each bench's wall time
   * - 7
     - TEG 3.0 V with the load asleep. The store climbs past the lower threshold, the switch stays
       closed and the store follows the source, overstressing the sg13_lv control.
     - medium
     - None in this release. The store range is an operating condition held by the system load.
     - ``make midpoint_sweep`` runs ``system`` with the store at 1.31 V (ran to its end at the
       typical corner, 99.86%)
   * - 8
     - TEG 3.0 V alone, slow corner, 0 C, store 1.1 V. A cross-coupled rail selector gives the
       PMOS from ``teg`` only 0.325 to 0.475 V of drive, so ``vhigh`` sits a junction drop below
       the source and the threshold buffer loses headroom. Both system benches keep the other
       source high and hide it.
     - high
     - ``rail_select`` drives its PMOS switches from comparators supplied from ``vhigh``, so the
       higher input connects at differences down to 0.1 V.
     - ``rail`` (TEG alone tracking, and with ``rect`` just above it) as the project's row
       ``rail_tracking``, and ``system_alone`` with the PEG absent
   * - 9
     - A ``peak`` pulse about 1 us wide is missed by the 10 kHz sequencer, which then opens at any
       PEG phase and can choose the lower source.
     - high
     - ``peak`` is a level that is high whenever no rectifier diode conducts, so it stays high for
       milliseconds after each conduction phase. The sequencer synchronises it in two registers
       and takes its rising edge.
     - ``rect_start`` (``peak_edges``) and ``make peg_phase``, whose 18 cases that reached a
       decision all decided correctly; 6 cases do not start, listed as open

Review of the first transistor cut
----------------------------------

The first transistor-level cut was read as committed and run from a clean clone, with waveforms
taken from the decks that the sign-off writes. Its findings and their state are below. Figures are
schematic and typical unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A rectifier diode turned off at a forward drop of 2.5 mV while 40 uA still flowed, turned on
       again at 36 mV, and chattered every 78 us to the end of each conduction phase. Every
       whole-circuit run with a PEG stopped at one of these edges.
     - critical
     - A spent latch for each diode clamps its comparator from its turn-off until the other
       terminal swings high, so a diode conducts once per half-cycle whatever its offset. The
       sensing devices are 3% narrower than the reference, so a diode turns off at about 1 mV of
       forward drop and ``rect`` never discharges into the generator (finding 8). The Schmitt
       stage that stalled the solver at a slow turn-on is a plain inverter.
     - the project's rows ``rectifier_turn_ons``, ``rectifier_turn_ons_missed``,
       ``rect_start_turn_ons`` and ``rect_start_turn_ons_missed`` at every corner, the first two
       also over 10 mismatch samples, and ``peg_turn_ons`` and ``peg_turn_ons_missed`` in the
       whole circuit at every corner
   * - 2
     - ``make system`` stopped at 5.57 ms on a clean clone, and the results table did not say so.
     - high
     - Finding 1. The results table shows what a clean clone gives.
     - ``system`` at the typical corner
   * - 3
     - Whole-circuit runs stopped away from the rectifier: ``peg_system`` at a slow turn-on near the
       crest, and runs with the PEG absent within microseconds of a TEG switch event.
     - high
     - The rectifier's first driver stage is no longer regenerative. The runs with the PEG absent
       are run at every corner, and any stop is listed with its time.
     - ``system``, ``system_alone`` and ``startup`` at their corners; ``make midpoint_sweep``
       runs ``system_alone`` over VOC from 2.4 to 3.3 V and at both ends of the store range
   * - 4
     - ``peg_system`` simulated 115 ms, and a PEG case cost tens of CPU-minutes.
     - medium
     - ``peg_system`` starts from ``rect`` stated near its peak, runs 25 ms from reset, and measures
       one whole PEG cycle of tracking in the first period after reset.
     - ``peg_system``, whose wall time the sign-off log shows
   * - 5
     - The ``peg_phase`` cases had not run, and the one that ran saw ``rect`` sag 76 mV before the
       strobe.
     - medium
     - The sag came from reverse current after the crest, up to 33 uA for 0.5 ms (finding 8). The
       PEG bench model's start-up offset (Design failures, PEG generator offset) was another cause
       of false ``rect`` levels and is removed. ``peg_phase`` prints ``rect``'s load while the
       rectifier idles (about 1.2 uA at 2.95 V) and while a diode conducts.
     - ``make peg_phase`` records the whole sweep (18 of 24 cases reach a decision, all correct),
       and the project's row ``peg_phase`` holds the worst phase in each order
   * - 6
     - ``nbias`` and ``pbias`` carried 10 fF each, and switching edges stalled the solver at
       "trouble with node nbias".
     - high
     - A 1 pF cap_cmim on each line at the bias block.
     - ``bias`` at every corner, ``select`` with its mismatch samples, ``rect_start`` at the fast
       corner
   * - 7
     - In ``system`` at the slow corner the enable latch flipped with both inputs low, because the
       default charge tolerance exceeds the charge on its 5 fF nodes.
     - high
     - Every whole-circuit bench runs with chgtol 1e-17 C.
     - ``system`` at the slow corner
   * - 8
     - In the first decision of ``peg_phase`` with the PEG 0.1 V higher, diode A carried reverse
       current for 0.5 ms after the crest, ``rect`` fell 66 mV before the strobe, and the select
       margin fell to 1.3 mV.
     - high
     - The sensing devices are 3% narrower than the reference, so a diode turns off at about
       1 mV of forward drop, some 30 uA before its current ends.
     - ``rectifier`` at every corner, ``peg_phase`` and its sweep
   * - 9
     - Runs with the rectifier working stopped with "timestep too small" at slow turn-ons near
       the crest, and in ``peg_system`` at the slow corner diode B's spent latch flipped within one
       step, so that diode never turned on (73.9%).
     - high
     - The rectifier's first driver stage is one long device on each side in place of a stack of
       two, whose femtofarad inner node stopped the solver at slow crossings. ``system``,
       ``peg_system`` and ``peg_phase`` run at a relative tolerance of 1e-4, as the block benches
       do (Design failures, Slow crossings of the first driver stage). The spent latch holds
       itself through a current-starved stage, so that it cannot change state within one solver
       step (Design failures, Spent latch set within one step).
     - ``peg_system`` at every corner, the project's row ``peg_harvest_every_corner``, and
       ``make rect_levels`` (the rectifier alone with ``rect`` held at 1.20 to 1.65 V)
   * - 10
     - The drawn blocks had estimated wire loads only.
     - medium
     - ``sample_hold`` and ``enable_comparator`` are drawn, pass DRC and LVS, and are simulated
       from their capacitance extraction in every bench of the whole circuit.
     - ``signoff/sample_hold.toml`` and ``signoff/enable_comparator.toml``, with their layout
       fault

Review of the drawn core
------------------------

The circuit with the sample-and-hold and the enable comparators drawn was read as committed and run
from a clean clone, with further whole-circuit cases run through ``signoff sim`` and rerun with more
nodes saved. Its findings and their state are below. A finding marked open stands in the pending
list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - TEG 2.4 V, store 1.3 V. The TEG parks on the store, and the power switch carries 58 uA at a 26
       to 30 mV drop, exactly at its forward detector's threshold. Each gate edge kicks the floating
       well, the detector's body, by 0.25 to 0.3 V, and the switch toggles every 220 to 270 ns or the
       run stops.
     - critical
     - The detector sinks a second unit only while the switch is open, so the switch closes at
       about 44 mV and opens near zero current. The detector pair sits on its own sources, and the
       well is tied to the source while the switch is closed, with 1 pF on it.
     - the project's rows ``parked_closures`` at every corner, ``switch_ramp_closures``,
       ``switch_hysteresis`` and ``switch_off_threshold``, the last two also over 10 mismatch
       samples; ``startup`` at every crossing and ``make midpoint_sweep``
   * - 2
     - ``peg_system`` with the PEG at 3.3 V and the TEG at 2.4 V stops at the slow corner.
     - high
     - Partly open. With the PEG at 3.3 V the one-cycle PEG bench now runs to its end at every
       corner (``make peg_levels`` on 3e17bad). With a 1 us largest step, where 2 us ended in a
       Newton runaway, ``peg_track`` runs to its end at every corner and ``peg_system`` at the
       typical corner, past the earlier stops at 18.461 and 40.644 ms. The PEG at 2.4 V still stops
       at the typical corner (3.947 ms). Swapping the spent clamp's series switches moved a stop to
       the typical corner, and was taken back.
     - ``peg_track`` at every corner with the PEG at 3.0 V, and ``make peg_levels`` at 2.4 and 3.3 V
       at every corner (``doc/peg_levels.rst``)
   * - 3
     - The whole circuit harvests 93.6 % of the PEG's power against 99.4 to 99.8 % for the rectifier
       alone. Each PEG switch closure pulls ``rect`` and the PEG's own 0.2 uF down through the
       conducting diode at 1.7 mA, about 20 times a cycle, and the turn-on sits 35 to 38 mV above
       ``rect``.
     - high
     - The PEG switch is 40 um (about 1 mA per closure). The turn-on threshold stays at 38 mV, because
       a smaller hysteresis unit stopped the solver at slow crossings of the first driver stage.
       Over one PEG cycle the whole circuit reads 97.99 % at the typical corner and 96.75 % at the
       slow one (``peg_track`` logs of CI on 783a800), 1.8 and 3.1 points under the rectifier bench,
       and over four cycles 96.59 % on d23732e; in CI on 783a800 the four-cycle run stopped at
       40.644 ms (finding 2). The gap to the rectifier bench is open.
     - ``peg_system`` over four PEG cycles at the typical corner (locked row ``peg_harvest``) and
       ``peg_track`` at every corner (``peg_harvest_every_corner``)
   * - 4
     - ``make peg_phase`` decides in 18 of 24 cases, and the worst margin is 4.82 mV against 5.6 mV.
     - high
     - Every case starts at the PEG's crest, where the operating point holds, and reset is held until
       the case's phase. The sequencer holds count 61 of the first interval for the end of a
       conduction phase, for at most 15 cycles (finding 10). All 26 cases
       (24 phases and 127 and 172 deg) decide right with at least 6.51 mV of margin
       (``make peg_phase JOBS=6`` on 9abcef6). ``rect``'s idle load is 1.16 uA against 1 uA, with
       the PEG divider twice as long, after the recorded attempts, and is open.
     - ``make peg_phase`` and the rows ``peg_phase``, ``peg_phase_margin`` and
       ``peg_phase_rect_idle_load``, which CI takes over the whole sweep
   * - 5
     - The select comparator's decision stage is not regenerative, and below about 0.25 mV of input
       ``cmp`` rests between levels.
     - medium
     - Open. A D latch after the preamplifier held ``cmp`` at a rail for equal inputs, but stopped or
       decided wrongly in 2 of the 90 mismatch samples after the recorded changes, where the
       comparator without it decides all 90, so it was not taken.
     - ``select`` with its 90 mismatch samples
   * - 6
     - At the middle trim code the midpoint reads 1.7 to 2.0 % low at the corners and down to 3.7 %
       under mismatch, and the trim search picks codes 9 to 13.
     - medium
     - The /8 taps sit 2 % above an exact eighth, so code 8 lies near the middle of the loop's spread.
     - ``trim`` (``untrimmed_midpoint``) and the project's row ``trim_headroom`` over 10 mismatch
       samples
   * - 7
     - CI takes 47 minutes, 76 % of it in whole-circuit runs at three corners, and the longest runs
       start late.
     - high
     - Open. The tracking window moved to 7.0 to 9.0 ms, the trim bench runs a repeated deck once,
       the project's longest benches start first among its rows, and the configurations run side by
       side. With the start-up runs with the PEG attached, the clock through its pad and the PEG runs
       going to their end added, CI on b798cc6 took 76 minutes and 549 CPU-minutes, which no order
       fits into 30 minutes on 8 cores.
     - the README's bench budget, from CI's log of each run's wall time
   * - 8
     - ``system_alone`` runs at a relative tolerance of 1e-3, where the enable latch has flipped with
       no input; the select bench's fast sample 30 stops inside the PEG divider; the datasheet gave
       the rectifier's turn-off on a reverse drop; ``tools/crossings.py`` compares figures with the
       locked limits.
     - medium
     - ``system``, ``system_alone`` and ``startup`` use a relative tolerance of 1e-4, and the rows
       ``latch_flips_uncaused`` and ``latch_flips_uncaused_alone`` hold the uncaused flips at 0 at
       every corner. The trim runs (for their CPU) and the model's window run (which stopped at its
       first step at 1e-4 at the slow corner) stay at 1e-3, and are open.
       The latch-edge count has a known-answer test in ``tests/``. The select bench runs all 90
       mismatch samples to their end (CI on e4a8036). The datasheet gives the turn-off at a forward
       drop of about 0.7 mV. ``make crossings`` runs ``signoff run`` on the crossings
       configuration, and its page gives the sign-off's verdicts.
     - ``system`` and ``system_alone`` at every corner, ``tests/test_latch_edges.py``, ``select``
       with its mismatch samples, ``make crossings``
   * - 9
     - With the PEG chosen, the power switch's first closure after the open interval pulls ``rect``
       from 2.95 to 1.39 V in 140 us while a diode's spent clamp holds it off, and the terminal sits
       up to 0.78 V above ``rect``, forward-biasing the PMOS drain into its well.
     - critical
     - A fall of ``rect`` faster than about 2.5 V/ms clears both spent latches, and the clamp sinks at
       most about forty units, so a forward drop of about 0.18 V outruns it.
     - the project's rows ``rectifier_forward_off`` (with ``rect`` pulled down at 30 V/ms),
       ``rect_start_forward_off`` and ``peg_forward_off``, each at every corner and under 0.2 V
   * - 10
     - A PEG's first strobe waited up to 63 cycles for a crest, so the first closure came 12.05 ms
       after reset.
     - high
     - The hold is at most 15 cycles, and the PEG divider is twice as long.
     - ``startup_peg_higher``, ``startup_peg_lower``
   * - 11
     - Through 1 kOhm into 1 pF the top cell's two-threshold bridges passed x, so clock edges
       counted twice, the first strobe was skipped and the TEG was never tracked.
     - high
     - One threshold at half of ``vdd``, and pads on every whole-circuit bench.
     - ``first_strobe``, ``first_interval_samples``
