Tracker model
=============

The model in ``model/`` describes the TEG tracker by its equations, with every number that comes
from the circuit passed in as a parameter. The ``model`` bench (``tools/model_bench.py``) simulates
the blocks at the run's corner, builds the parameters from their figures, runs the model, and runs
the whole circuit over the same window to compare the two.

TEG node
--------

The TEG is VOC behind R = 20 kOhm with C = 47 nF on its terminal. The control loads the node with
a conductance and a fixed current (divider, rail selector, threshold buffer), and the closed power
switch adds Ron into the store. Between two events the node relaxes exponentially,

   v(t) = v_inf + (v0 - v_inf) exp(-t/tau),  tau = C/G,

where G = 1/R + G_load + s/Ron and v_inf = (VOC/R - I_load + s Vstore/Ron)/G with s = 1 while the
switch is closed. The crossing times, and the integrals of v and v^2 that give the TEG power
v (VOC - v)/R, are solved in closed form, so a record of seconds costs no time step.

Tracking
--------

The hold keeps the /8 tap sampled in the middle of the last count of the open interval,

   V_held = g_hold k8 v(t_sample) + b_hold + n,  k8 = k4 r (1 + step (code - 8)),

where k4 is the /4 tap's share of the source, r the /8 over /4 ratio at code 8, step the measured
trim step and n the sampling noise. V_held then droops at a constant rate until the next sample.
The threshold buffer gives VH = g_H V_held + b_H and VL = g_L V_held + b_L. The switch is told to
close when k4 v rises through VH plus the comparator offset and to open when it falls through VL
less the offset. Each command takes effect after the enable comparator's delay on that edge plus
the power switch's own delay. The switch never closes while the source is below the store. After
an open interval the latch is still set, so the switch closes after its own delay alone.

The sequencer opens the switch for 64 of every 2048 cycles of 10 kHz, and the first period after
reset lasts 256 cycles. With nothing conducted by the rectifier since reset, as in every model run,
the first strobe waits two cycles at count 61, so the model begins the first interval two cycles
after reset.

Noise
-----

The sample carries the kT/C noise of the two-stage hold. When the first switch opens, C1 and C2
together hold kT/(C1 + C2). When the second opens, C2 keeps the share C1/(C1 + C2) of the loop's
noise kT (C1 + C2)/(C1 C2). With C1 = C2 = 2 pF this adds up to kT/2 pF, about 45 uV at 27 C.

Each threshold crossing draws the enable comparator's input noise, taken as the rms output noise
of an ngspice ``.noise`` run at the comparator's trip point from 100 Hz to 100 MHz, divided by the
low-frequency gain there. ngspice has no periodic noise analysis, so this figure is an estimate
from ``.noise`` and not a noise simulation of the clocked circuit. The draws use a fixed seed.

PEG path
--------

The PEG is a sinusoidal current of amplitude 2 pi f C VOC beside C = 0.2 uF at 80 Hz. The active
rectifier is a fixed conduction drop between the PEG's terminals and ``rect``, which carries its
own 0.2 uF and is held between the thresholds of a sample of its peak (VOC less the drop) by the
PEG switch. Into a fixed level Vr the ideal full-wave harvest is 4 f C Vr (VOC - Vr - drop), which
is C VOC^2 f at Vr = VOC/2 with no drop. The drop is not simulated in the model bench. The records
take it as the drop that gives the harvest of a one-cycle rectifier run into 1.5 V at 3.0 V
(``benches/model_rectifier.sp``). The PEG path is integrated in fixed steps of 12.5 us.

The PEG records read up to about 4% above C VOC^2 f. When the switch pulls ``rect`` down while a
diode conducts, the clamped PEG capacitance is discharged with it, so the next half-cycle needs a
smaller swing before its diode conducts. The model's switch and drop are ideal, so it gives this
gain in full, and the rows on the PEG path are held by the transistor benches.

Parameters
----------

Every parameter comes from a block deck in ``benches/`` at the run's corner, simulated through the
corner's models, with the sample-and-hold and the enable comparator extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Condition
   * - k4, r, trim step
     - ``model_divider.sp``
     - TEG divider at 3.0 V, through the source mux at code 8, and alone at codes 8 and 9
   * - comparator offset, noise
     - ``model_comparator.sp``
     - DC sweep and ``.noise`` at a common mode of 0.375 V
   * - comparator delays
     - ``model_comparator.sp``
     - tap ramps of 0.38 mV/us (rising) and 2 mV/us (falling) through 1.1 MOhm
   * - Ron, switch delays
     - ``model_switch.sp``
     - TEG switch at 1.425 and 1.575 V into the corner's store, mean of the two secants
   * - load, control current
     - ``model_load.sp``
     - analog top with the switches open, TEG at 1.5 and 3.0 V
   * - hold gain and shift, droop, buffer gains
     - ``model_hold.sp``
     - hold and buffer at /8 levels of 0.30 and 0.4125 V, 20 ms of hold

k4 and r are read through the source mux, whose open PEG gates load the TEG's taps. At 70 C and
the fast corner that leakage pulls the /4 tap to 0.2460 of the source (0.2498 at typical, 0.2500 at
slow) and the /8 tap by about 2 %, while r moves only to 0.4972, because both taps are loaded alike.
The trim step is taken between two strings without the mux, so the leakage does not enter it. It
reads 0.750 % at typical, 0.748 % at slow and 0.753 % at fast (the divider deck alone, run with
ngspice on the headers of the model bench's runs). The step does not enter the model at code 8.

The droop over 20 ms is a fraction of a microvolt, which is near the transient solver's own
resolution, so the droop parameter is an upper estimate. The ``hold`` bench gives the droop over a
whole period.

Bench figures
-------------

``period_power_pct`` is the TEG power averaged over two whole periods after the first, short one,
of VOC^2/4R, at VOC 3.0 V with the store at the corner's supply. ``agreement_pct`` compares the
model's window power with the whole circuit's (``benches/model_window.sp``): the whole circuit
starts from reset with the TEG at open circuit, the clock runs at 1 MHz through counts 1 to 60 of
the first interval and the first of its two waiting cycles, tracking starts at 0.48 ms, and the
power in the TEG's resistance is averaged from 0.5 to 2.5 ms. The model runs the same window from the same start. The bench also prints
every parameter it used.

Records
-------

``make model_records`` runs the model bench in its records mode at the typical, slow and fast
corners (``sweeps/model_records.toml``) and joins the tables into ``doc/records/``. Its
``model_records.rst`` names the run and the conditions of each table.
