# Gabtep

Gabtep is a dual-source energy-harvesting front end on IHP SG13G2 for the always-on domain of a
battery-less microcontroller. It connects a thermoelectric generator (TEG) or a piezoelectric
generator (PEG), whichever shows the higher open-circuit voltage, to a 47 uF store and holds that
source at half its open-circuit voltage by fractional-open-circuit MPPT. It uses no inductor. The
store (1.1 to 1.3 V) supplies the control, and PMOS power switches charge it directly from the
source.

Every 204.8 ms the sequencer opens both switches for 64 cycles of the 10 kHz clock. The TEG settles
to its open-circuit voltage, the rectified PEG node reaches its peak, and in the last two cycles the
select comparator picks the higher source and a two-stage sample-and-hold takes a trimmed eighth of
its voltage. A threshold buffer copies the held level onto a resistor ladder, and two comparators
watching a quarter of the source drive an SR latch that closes the switch above 1.05 VOC/2 and opens
it below 0.95 VOC/2.

```
          +-----------+      +---------+   tap8   +-------------+ hold +-----------+ vh vm vl
 teg -----+  divider  +------+         +---------->  sample_hold +----->  threshold +---------+
   |      +-----------+      | source  |          +-------------+      |  buffer   |         |
   |      +-----------+      |  mux    |   tap4                        +-----------+         |
 rect ----+  divider  +------+         +---------------------------+                         |
   |      +-----------+      +----^----+                           |  +------------------+   |
   |           | teg8, peg8       | sel                            +-->  enable          <---+
   |      +----v-------------+    |                                   |  comparators x2  |
   |      | select_comparator+--cmp--> sequencer (rtl/sequencer.sv)   |  enable_latch    |
   |      +------------------+    ^  strobe sample1 sample2 sw_*   <--+--------en--------+
   |                              |
 pega, pegb --> rectifier --peak--+        rail_select: vhigh = max(teg, rect, vdd)
   |                                       bias: nbias, pbias for every block
 teg, rect --> power_switch x2 --> sto (47 uF)  <-- vdd (control supply)
```

Each block is a hand-written SPICE subcircuit in `cells/`, the analog top is
`cells/gabtep_analog.spice`, and `cells/gabtep.spice` joins it to the sequencer, which ngspice runs
through d_cosim and Icarus Verilog. The datasheet is `doc/datasheet.rst`, the design review
`doc/design_review.rst`, and the design failures met so far are in `doc/failures.rst`.

## Results

All figures come from one `signoff run signoff/gabtep.toml` of 2026-12-25, made by `.ci/run` on a
clean clone of commit b798cc6 with an empty HOME (run "CI b798cc6"). The sample-and-hold and the
enable comparators are simulated from their layouts' capacitance extraction ("core extracted"), and
every other block is schematic with estimated wire loads. Each whole-circuit figure is a run from
reset with the sequencer in Icarus through d_cosim. Model figures come from the tracker model with
parameters simulated at the same corner in the same run. The datasheet gives every row.

| Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| TEG window power, PEG at 2.6 V | >= 95 % | 99.85 % | 99.82 % | 99.89 % | core extracted |
| TEG power over whole sample periods | >= 92 % | 97.52 % | 97.50 % | 97.55 % | model |
| model against the transistors' window power | <= 3 % | 0.028 % | 0.054 % | 0.018 % | model |
| source choice, PEG at 2.6 V | 1 | 1 | 1 | 1 | core extracted |
| control power at the `vdd` pin | < 6 uW | 1.03 uW | | | core extracted |
| TEG window power, PEG absent | >= 95 % | 99.85 % | 99.83 % | 99.88 % | core extracted |
| enable latch flips with no cause, with and without the PEG | 0 | 0 | 0 | 0 | core extracted |
| PEG harvest over four cycles, of C VOC^2 f | >= 85 % | 104.6 %, above 100 % (see below) | | | core extracted |
| PEG harvest over one cycle, of C VOC^2 f | >= 85 % | 102.5 % | 100.6 % | 94.37 % | core extracted |
| PEG terminal above `rect` with its gate off | <= 0.2 V | 0.094 V | 0.091 V | 0.110 V | core extracted |
| PEG phase, right first decisions over 26 phases | 100 % | 100 % | | | core extracted |
| PEG phase, select margin at the worst phase | >= 5.6 mV | 6.51 mV | | | core extracted |
| PEG phase, rect load while the rectifier idles | <= 1 uA | 1.16 uA, not met | | | core extracted |
| rectifier into 1.5 V, of C VOC^2 f | >= 85 % | 99.81 % | 99.86 % | 99.77 % | schematic |
| rectified node after ten cycles, of VOC | >= 90 % | 98.59 % | 99.18 % | 97.37 % | schematic |
| rectifier terminal above `rect` with its gate off | <= 0.2 V | 0.094 V | 0.098 V | 0.106 V | schematic |
| diode turn-ons in any half-cycle, rectifier benches | 1 | 1 | 1 | 1 | schematic |
| source selection, 100 mV apart | 100 % | 100 % | 100 % | 100 % | schematic |
| source selection, 30 mismatch samples | 100 % | 100 % | 100 % | 100 % | schematic |
| hold droop over 204.8 ms | < 1 % | | | 0.012 % | core extracted |
| enable comparator delay, 10 mV overdrive | <= 1 us tt, 1.5 us | 0.43 us | 0.44 us | 0.56 us | extracted |
| untrimmed midpoint error | reported | 0.20 % | 0.09 % | 0.13 % | core extracted |
| trimmed midpoint error, 3.0 and 3.3 V | <= 3 % | 0.79 % | 1.04 % | 0.29 % | core extracted |
| trimmed midpoint error, 10 mismatch samples | <= 3 % | 0.79 % | | | core extracted |
| trim steps left at either end, 10 mismatch samples | >= 2 | 2 | | | core extracted |
| first closure after reset, TEG 2.4 V | <= 8 ms | | 6.55 ms | | core extracted |
| the same with the PEG at 3.0 V, at 20 and 148 deg | <= 8 ms | | 7.55 ms | | core extracted |
| the same with the PEG at 2.0 V, at 90 and 148 deg | <= 8 ms | | 7.55 ms | | core extracted |
| the higher source's switch closes first, PEG attached | 1 | | 1 | | core extracted |
| first strobe after reset, clock through 1 kOhm into 1 pF | 6.1 to 7.7 ms | 6.15 ms | 6.25 ms | 6.15 ms | core extracted |
| samples in the first interval | 1 | 1 | 1 | 1 | core extracted |
| TEG switch closures per ms, parked on a 1.3 V store | <= 10 | 0 | 0 | 0 | schematic |
| power switch hysteresis | >= 20 mV | 45.8 mV | 41.4 mV | 49.4 mV | schematic |
| largest drop across the parked TEG switch | <= 30 mV | 12.1 mV | 13.7 mV | 11.0 mV | schematic |
| threshold buffer phase margin | >= 60 deg | 79.82 deg | 83.19 deg | 72.05 deg | schematic |
| rail selector rebound after a load step | <= 25 % | 0 % | 0 % | 0 % | schematic |
| bias settling after the store ramp | <= 500 us | 94.15 us | 97.19 us | 73.1 us | schematic |
| sequencer bench failures | 0 | 0 | | | RTL |
| unknown outputs after reset | 0 | 0 | | | RTL |
| routed sequencer, violations | 0 | 0 | | | flow |
| routed sequencer, worst slack with 5 % derate | >= 0 ns | | 0.292 ns | 0.123 ns | flow |

Mismatch figures give the worst sample; the rectifier's turn-on rows also held over 10 mismatch
samples. Every row is met but the idle load on `rect` in the PEG phase sweep. The PEG power
figures of the whole circuit read above C VOC^2 f at the typical and slow corners, which a full
bridge into a held level cannot take from the PEG; where the excess in the benches' count comes
from is not yet found, so these figures pass their rows but do not yet show the harvest. Start-up
holds the 8 ms with the PEG attached above or below the TEG, at the phases where the first strobe
waits longest. The planted faults were
caught, four in the front end's sign-off: the crossed select inputs (`source_select`), the crossed
mux taps (the model row `teg_period_power`), the power switch's lost hysteresis
(`switch_off_threshold`) and the sequencer's peak wait one cycle long (`logic_bench`); and one in
the sample-and-hold's own sign-off, an open C2 unit in its layout (LVS). The test command took 76
minutes (549 CPU-minutes) on 8 cores, over the 30 minutes aimed at. Rows that are not met, and parts
not yet built, are listed in `signoff/pending`, which the test command prints.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Magic, Python 3, GNU make, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The sequencer's flow needs
Yosys, OpenROAD, KLayout and the OpenROAD flow scripts under `$FLOW_HOME`. The layout pictures need
KLayout's Python module, and the datasheet's curves need matplotlib for `python3`
(`python3 -m pip install matplotlib`). Only a run of `signoff` whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list.

## Use

Run the whole circuit at the typical corner and print its figures:

    make system

Run the tests (the project's unit tests, then `signoff run` on every configuration in `signoff/`,
side by side, with each log printed once its run is over):

    make test

`make system CORNER=slow` runs the same bench at another locked corner.

The test command is budgeted at 30 minutes on 8 cores, and does not yet keep it. Every simulation
runs on one thread, except that the phase sweep runs eight cases at a time inside its one command.
`signoff run` starts runs in the order of the rows that read them, so the locked rows' benches start
first, and the project's rows start the phase sweep and the PEG tracking runs before its shorter
benches. The three configurations run side by side. In the clean-clone run of commit b798cc6 the
test command took 76 minutes 1 s of wall time and 549 CPU-minutes (`time` of the whole command),
and the front end's spec check took 4238 s. The table gives the wall time of each bench's runs in
that run, from each run's command file to its log (`tools/bench_times.py`, applied to the run's
folder after it ended, so that the command benches are included). While the phase sweep ran, the
machine's load average reached 15 on its 8 cores, so the runs of that time read up to about twice
their CPU time.

| bench | runs | wall s of its runs | longest run s |
|---|---|---|---|
| trim | 13 | 6277 | 612 |
| peg_track | 3 | 5481 | 1982 |
| startup | 5 (the PEG idle, and attached at two amplitudes and two phases each) | 4300 | 1273 |
| peg_system | 1 | 3450 | 3450 |
| system_alone | 3 | 2454 | 874 |
| system | 3 | 2395 | 818 |
| peg_phase | 1 (26 cases, eight at a time) | 1680 | 1680 |
| select | 93 | 1641 | 30 |
| rectifier | 13 | 1245 | 112 |
| model | 3 | 1166 | 418 |
| rect_start | 3 | 912 | 317 |
| hold | 1 | 445 | 445 |
| flow | 1 (two cores) | 303 | 303 |
| switch_levels | 13 | 151 | 16 |
| parked | 3 | 120 | 48 |
| the rest (rail, rail_loop, comparator, buffer, bias, logic) | 16 | 102 | 23 |
| planted faults | 4 | 663 | 319 |

549 CPU-minutes need 69 minutes on 8 cores however the runs are ordered, so the budget needs
cheaper runs, not a better order. Over the run of 21a4bf7 (298 CPU-minutes) this run adds the four
start-up runs with the PEG attached, at a largest step of 0.5 us, the clock and reset through their
pads in every whole-circuit run (about 30 % more time points), and the PEG runs at a largest step of
1 us, with the four-cycle run now going to its end (3450 s against 818 s when it stopped at
40.6 ms). The phase sweep ends each case about 0.1 ms after its decision, which took it from about
113 to 79 CPU-minutes in `make peg_phase`.

A whole-circuit run costs about 7 ms of CPU per accepted time point, whatever its phase. In one
tracked TEG cycle of 136 us, 2398 points were taken, 869 of them within 100 ns of the switch's
opening command and 908 within 2 us of its closing (measured on a copy of the typical `system` run of commit e4a8036, which took 562 s of
CPU for 79 386 points). The open interval, where nothing switches, costs little, so a faster
clock through it saves under a tenth of a run. The tracking time before and after the 2 ms window
is the part that a stated start can shorten.

`make logic` runs the sequencer's self-checking bench and its reset test in Icarus
(`benches/logic`). The bench compares every output with a reference model of the sequencer
four times a cycle, over random `cmp`, `en` and `peak` from a fixed seed, and the reset test
counts unknown outputs through and after reset with the inputs that may be unknown left at x.
`make flow` takes the sequencer through the kit's stock OpenROAD flow (`flow/config.mk`) into
`build/flow`, then times the routed block in OpenSTA one Liberty corner at a time with a 5 %
derate. Both are the command benches `logic` and `flow`.

The tracker model (`model/`, described in `doc/model.rst`) is run by the command bench `model`
(`make model CORNER=...`). It simulates the blocks at the corner for the model's parameters, runs
the model over whole sample periods, and simulates the whole circuit over the same 2 ms tracking
window to compare the two. `make model_records` runs the model over seconds at each corner (VOC
sweep, PEG amplitude sweep, store charging) and writes the tables into `doc/records`.

The sample-and-hold and the enable comparator are drawn by `layout/sample_hold.tcl` and
`layout/enable_comparator.tcl`. `make layout` writes their GDS under `build/layout`, and
`make layout_png` redraws the pictures in `doc/img`. Each drawn block has a configuration of its
own (`signoff/sample_hold.toml`, `signoff/enable_comparator.toml`) for DRC, LVS, extraction and one
row on the block alone, and every whole-circuit bench simulates both from their extraction.

Sweeps too long for the test command are make targets that write their results into `doc/`:
`make peg_phase` (the PEG phase against the open interval), `make midpoint_sweep` (window power and
midpoint against VOC and the store range), `make crossings` (the benches at crossed corners),
`make rect_levels` (the rectifier alone with `rect` held at 1.20 to 1.65 V, at `CORNER`), `make peg_levels`
(the whole circuit tracking the PEG at 2.4 and 3.3 V at every corner) and
`make hold_curve` (the held level over the hold at the fast corner, into `doc/records`). `JOBS=N`
sets how many runs of the first two, of `rect_levels` and of `peg_levels` go at once. `make datasheet_plots` draws
the datasheet's curves in `doc/img` from the records in `doc/records`.
