Gabtep datasheet
================

Gabtep connects a thermoelectric generator (TEG) or a piezoelectric generator (PEG), whichever has
the higher open-circuit voltage, to a 47 uF store and holds that source at half its open-circuit
voltage. The process is IHP SG13G2. Power switches, rectifier, dividers and every device on a hold
capacitor are sg13_hv, and the control runs on sg13_lv from the store.

Operation
---------

A 10 kHz clock drives the sequencer. Every 2048 cycles (204.8 ms) it opens both power switches for 64
cycles. The TEG settles to its open-circuit voltage and the rectified PEG node ``rect`` charges to
its peak. When the rectifier conducted during the previous period, the interval starts at the next
rising edge of ``peak`` (the end of a conduction phase), waiting at most 63 cycles, so one whole PEG
half-cycle lies inside it.

In count 62 the select comparator compares the two /8 taps, and the sequencer latches ``sel`` at the
end of that count. In count 63 both hold switches close on the chosen source's trimmed /8 tap. The
first switch opens at the falling clock edge in the middle of count 63, the second at the end of the
count, when the interval ends. The final switch therefore holds with only the later drift between C1
and C2 across it.

While tracking, the threshold buffer copies the held level onto the middle tap of its resistor string,
whose outer taps sit at 1.05 and 0.95 of it. Two comparators watch the chosen source's /4 tap against
these thresholds and set or reset the enable latch, which closes the switch above 1.05 VOC/2 and opens
it below 0.95 VOC/2. The power switch closes only while its source is above the store.

The PEG is rectified by two cross-coupled NMOS switches and two PMOS diodes, each diode driven by
a common-gate comparator supplied from ``rect``. A diode turns on about 20 mV above ``rect``, over
about 2 us, and turns off at about 1 mV of reverse drop once its current has ended. A latch for
each diode then holds its comparator off until the other terminal swings high, so each diode
conducts exactly once per half-cycle even when the switch pulls ``rect`` down during the tail of a
conduction phase. The rectifier's static load on ``rect`` is about 0.12 uA at 3.3 V (``rectifier``
bench, typical corner, same sign-off run as the table below).

Reset opens both switches and starts an interval at once. The first period after reset lasts 256
cycles, so that a PEG still charging ``rect`` at the first decision is seen again 25.6 ms later.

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
     - piezo terminals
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
     - static sampling-ratio trim, code 8 nominal, 0.75% a step

Operating conditions
--------------------

The store must stay between 1.1 and 1.3 V, held there by the system load, and the die between 0 and
70 C. If the store rises past the lower threshold the switch stays closed and the store follows the
source, which would overstress the sg13_lv control. A store-high stop is not part of this release.
Tracking holds the source at its midpoint while the lower threshold is at least 50 mV above the store.
Below that the source parks at the store voltage plus the switch drop.

Performance
-----------

The figures below predate the drawn blocks and the rectifier's turn-off change, and the README's
results table holds those of the later run of commit 689aa41. The figures come from one sign-off run (``signoff run signoff/gabtep.toml`` of 2026-12-23, made by
``.ci/run`` on a clean clone of commit c119671) on the transistor netlists with estimated wire
loads. Mismatch figures give the worst sample. A blank cell is a corner that the row does not name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - TEG window power, PEG at 2.6 V
     - >= 95 %
     - 99.82 %
     - 99.77 %
     - 99.87 %
     - schematic
   * - source choice, PEG at 2.6 V
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - control power from the store
     - < 6 uW
     - 0.99 uW
     -
     -
     - schematic
   * - TEG window power, PEG absent
     - >= 95 %
     - 99.82 %
     - 99.78 %
     - 99.88 %
     - schematic
   * - PEG harvest while tracked, of C VOC^2 f
     - >= 85 %
     - 92.54 %
     -
     -
     - schematic
   * - rectifier into 1.5 V, of C VOC^2 f
     - >= 85 %
     - 99.22 %
     - 99.4 %
     - 98.95 %
     - schematic
   * - rectified node after ten cycles, of VOC
     - >= 90 %
     - 95.73 %
     - 97.08 %
     - 94.13 %
     - schematic
   * - diode turn-ons in any half-cycle
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - source selection, 100 mV apart
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - schematic
   * - source selection, 30 mismatch samples
     - 100 %
     - 100 %
     - 100 %
     - 29 ran, 100 %; sample 30 stopped
     - schematic
   * - hold droop over 204.8 ms
     - < 1 %
     -
     -
     - 0.011 %
     - schematic
   * - untrimmed midpoint error
     - reported
     - 1.99 %
     - 1.92 %
     - 1.99 %
     - schematic
   * - trimmed midpoint error, 3.0 and 3.3 V
     - <= 3 %
     - 0.36 %
     - 0.6 %
     - 0.62 %
     - schematic
   * - trimmed midpoint error, 10 mismatch samples
     - <= 3 %
     - 0.99 %
     -
     -
     - schematic
   * - first closure after reset, TEG 2.4 V
     - <= 8 ms
     -
     - 6.35 ms
     -
     - schematic
   * - threshold buffer phase margin
     - >= 60 deg
     - 79.82 deg
     - 83.19 deg
     - 72.05 deg
     - schematic
   * - bias settling after the store ramp
     - <= 500 us
     - 94.15 us
     - 97.19 us
     - 73.1 us
     - schematic

The PEG harvest is measured over one whole PEG cycle of tracking in the first period after reset,
with ``rect`` stated near its peak at the start. The trimmed midpoint is the mean of the source over
three whole switching cycles from the second closure after the interval. At the fast corner and
3.0 V that closure still comes early, and the mean reads about 0.13% high.

Known limits of this release
----------------------------

The figures above come from transistor netlists with estimated wire loads. No block is drawn yet, so no
figure is extracted, and the model is not built. Rows that are not met or not built are listed in the
project's pending file, which the test command prints. The enable latch can change state in a
whole-circuit run with neither input asserted, after a rejected time step whose trial tripped a
comparator. The benches print these flips (``latch_flips_uncaused``), and the window power is not
moved by them.
