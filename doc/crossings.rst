Crossing corners
================

The locked corners pair slow transistors with heat and high passives, and fast transistors with
cold and low passives. The specification's ranges allow other crossings as well, and each block's
shortest bench is run once at each of them before the corners count as closed. The runs use the
schematic netlists of the cells with the kit's models, as in sign-off. None of them runs in CI,
because the crossing corners are not in the locked list.

Running the crossings
---------------------

You start the run with ``make crossings``. It generates a configuration in ``build/crossings/``
with the corners below and the rows of the chosen benches, runs ``signoff sim`` once for each
bench and corner, and rewrites this page from signoff's own verdicts. Rows that the
specification limits to fewer corners are left out, and every bench runs once at a corner without
mismatch samples. The loop bench is too long for this run and is not included. To run one bench
again, name it (``.venv/bin/python scripts/crossings.py pfdlock``), and the page keeps the last
runs of the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and MIM
     - Crossing
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - slow and cold at low supply
   * - ff_hot
     - ff
     - 1.71
     - 105
     - low
     - fast and hot at low supply
   * - ss_rc_low
     - ss
     - 1.71
     - 105
     - low
     - slow transistors with low resistance and MIM density (ss_hot otherwise)
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high
     - fast transistors with high resistance and MIM density (ff_cold otherwise)

Results
-------

Benches run: vco, outbuf, pfdlock, miller.
Each cell gives the figure and signoff's verdict at that corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - range_low
     - at most 4.7
     - not measured
     - 4.49588 GHz (met)
     - 4.50085 GHz (met)
     - 4.15385 GHz (met)
   * - range_high
     - at least 4.9
     - not measured
     - 5.50127 GHz (met)
     - 5.5141 GHz (met)
     - 5.24272 GHz (met)
   * - band_overlap
     - at least 20
     - not measured
     - 79.4883 % (met)
     - 78.6479 % (met)
     - 74.4485 % (met)
   * - miller_margin
     - at least 3
     - not measured
     - 4.5 % (met)
     - 6 % (met)
     - 9 % (met)
   * - divider_silent
     - at most 0
     - not measured
     - 0 (met)
     - 0 (met)
     - 0 (met)
   * - output_swing
     - at least 300
     - 523.685 mV pk-pk per side (met)
     - 426.842 mV pk-pk per side (met)
     - 405.044 mV pk-pk per side (met)
     - 566.39 mV pk-pk per side (met)
   * - kvco_one_sign
     - at least 1
     - not measured
     - 1 (met)
     - 1 (met)
     - 1 (met)
   * - rail_monotonic
     - at least 1
     - not measured
     - 0 (missed)
     - 1 (met)
     - 1 (met)
   * - lock_sample_quiet
     - at least -0.2, at most 0.2
     - -2.92148e-05 V (met)
     - 0.00058179 V (met)
     - -2.64428e-05 V (met)
     - -1.2267e-05 V (met)
   * - lock_sample_late
     - at least 1.5
     - 1.71 V (met)
     - 1.71004 V (met)
     - 1.71 V (met)
     - 1.89 V (met)
   * - lock_sample_early
     - at least 1.5
     - 1.70998 V (met)
     - 1.71002 V (met)
     - 1.70997 V (met)
     - 1.88999 V (met)

CPU seconds of each run (``cpu_s``, the bench's process and its ngspice runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - vco
     - none
     - 214.3
     - 214.1
     - 323.1
   * - outbuf
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - pfdlock
     - 146.0
     - 146.5
     - 124.8
     - 343.3
   * - miller
     - none
     - 185.6
     - 209.6
     - 94.5

Failures
--------

These cases fail at a crossing corner. Each is either mended, with the case kept as a row, or
listed in the open items with its reason. Their causes, where they are known, are in the
design-failure notes of the block.

- vco at ss_cold, not measured (range_low, range_high, band_overlap, kvco_one_sign, rail_monotonic): 1 of 1 runs gave no value: at ss_cold, the command of bench vco exited with 1: vco bench failed: only 0 cycles between vtune 0.000 and 0.025 V; see build/crossings/ss_cold/vco/spec/vco/ss_cold/command.log
- miller at ss_cold, not measured (miller_margin, divider_silent): 1 of 1 runs gave no value: at ss_cold, the command of bench miller exited with 1: miller bench failed: only 0 cycles from 2e-08 to 2.3e-08 s; see build/crossings/ss_cold/miller/spec/miller/ss_cold/command.log
- vco at ff_hot, missed (rail_monotonic): 0 (at least 1) at ff_hot
