Records
=======

The CSV files in this folder are written by the project's make targets and are not edited by hand.
``make datasheet_plots`` (``tools/datasheet_plots.py``) draws the datasheet's curves in ``doc/img``
from them, and stops with an error when a record is missing or cannot be read.

.. list-table::
   :header-rows: 1

   * - Record
     - Columns
     - Written by
     - Origin
   * - ``hold_droop.csv``
     - ``time_ms``, ``hold_v``
     - ``make hold_curve`` (``tools/hold_curve.py``)
     - transistors, sample-and-hold extracted, fast corner
   * - ``voc_sweep.csv``
     - ``corner``, ``voc_v``, ``midpoint_error_pct``, ``window_power_pct``, ``period_power_pct``,
       ``parked``
     - ``make model_records`` (``tools/records.py``)
     - model
   * - ``peg_amplitude.csv``
     - ``corner``, ``peg_voc_v``, ``rect_power_uw``, ``efficiency_pct``
     - ``make model_records`` (``tools/records.py``)
     - model
   * - ``store_charging.csv``
     - ``corner``, ``time_s``, ``store_v``
     - ``make model_records`` (``tools/records.py``)
     - model

Lines that begin with ``#`` are comments. The first line of ``hold_droop.csv`` names its generator,
corner and commit.

Hold droop
----------

``make hold_curve`` runs the ``hold`` bench at the fast corner through ``signoff sim``, with the
sample-and-hold simulated from its capacitance extraction, and reads the waveform that the deck
writes (``hold_wave.txt`` in the run folder). The curve covers the deck's own hold window, from
0.2 ms after the second sample ends to 0.1 ms before the third begins, and gives the held level
every 0.5 ms from the start of that window. Its first and last points are the two levels from which
the deck computes ``droop_pct``.

The committed record comes from the two steps of ``make hold_curve``, run on 2026-12-24 on the tree
of commit 6b1d575 (321 s of wall time for the simulation).

Model records
-------------

``make model_records`` runs the model bench in its records mode at the typical, slow and fast
corners and writes the three model tables with ``model_records.rst``, which names the run and the
condition of each table. The model itself is described in the datasheet's companion page on the
tracker model.
