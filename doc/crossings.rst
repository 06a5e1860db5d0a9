Crossing corners
================

The locked corners pair slow transistors with heat and high passives, and fast transistors with
cold and low passives. The specification's ranges allow other crossings as well, and each block's
shortest bench is run once at each of them before the corners count as closed. The runs use the
netlists of sign-off (the cells' schematics and the Miller core's extraction) with the kit's
models, and every block takes its currents from the bias cell, whose outputs move most at these
corners. They do not run in CI, because the crossing corners are not in the locked list. The
``startup`` row does run in CI at the low supply end and both temperature ends of every corner,
which reaches the slow and cold and the fast and hot crossings at 1.71 V.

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

Benches run: bias, vco, outbuf, pfdlock, miller.

Each bench ran on these commits (``signoff sim`` at each crossing corner):

.. list-table::
   :header-rows: 1

   * - Bench
     - Commit
   * - bias
     - bf68058, e678143
   * - vco
     - bf68058, e678143
   * - outbuf
     - bf68058, e678143
   * - pfdlock
     - bf68058, e678143
   * - miller
     - bf68058, e678143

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
     - 4.29583 GHz (met)
     - 4.26201 GHz (met)
     - 4.31013 GHz (met)
     - 4.24503 GHz (met)
   * - range_high
     - at least 4.9
     - 5.40879 GHz (met)
     - 5.06579 GHz (met)
     - 5.08891 GHz (met)
     - 5.43502 GHz (met)
   * - band_overlap
     - at least 20
     - 67.1304 % (met)
     - 75.9443 % (met)
     - 71.9933 % (met)
     - 75.2612 % (met)
   * - miller_margin
     - at least 3
     - 9 % (met)
     - 8.8125 % (met)
     - 9 % (met)
     - 9 % (met)
   * - divider_silent
     - at most 0
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 0 (met)
   * - output_swing
     - at least 300
     - 490.901 mV pk-pk per side (met)
     - 468.543 mV pk-pk per side (met)
     - 460.368 mV pk-pk per side (met)
     - 512.187 mV pk-pk per side (met)
   * - kvco_one_sign
     - at least 1
     - 1 (met)
     - 1 (met)
     - 1 (met)
     - 1 (met)
   * - rail_monotonic
     - at least 1
     - 1 (met)
     - 1 (met)
     - 1 (met)
     - 1 (met)
   * - lock_sample_quiet
     - at least -0.2, at most 0.2
     - -2.92131e-05 V (met)
     - 0.000580513 V (met)
     - -2.65435e-05 V (met)
     - -1.22662e-05 V (met)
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

The bias cell's outputs at each crossing (bias deck, ``benches/bias.sp``):

.. list-table::
   :header-rows: 1

   * - Output
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - ib_vco and ib_ob, V/R (uA)
     - 17.83
     - 23.93
     - 26.18
     - 16.57
   * - ib_mil, ib_cml, ib_c2c, constant-gm (uA)
     - 12.53
     - 33.09
     - 37.11
     - 11.76
   * - ib_cp, V/R on vdd/2 (uA)
     - 21.2
     - 25.66
     - 26.33
     - 23.11
   * - pchg after pd falls (ns)
     - 280.2
     - 166.6
     - 152.9
     - 273.9
   * - ib_cp within 2 % after pd falls (ns)
     - 23.93
     - 20.19
     - 25.32
     - 13.84

CPU seconds of each run (``cpu_s``, the bench's process and its ngspice runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - bias
     - 1.9
     - 1.8
     - 1.8
     - 2.1
   * - vco
     - 419.3
     - 401.0
     - 399.3
     - 444.2
   * - outbuf
     - 1.2
     - 1.2
     - 1.3
     - 1.3
   * - pfdlock
     - 440.9
     - 412.0
     - 430.9
     - 504.9
   * - miller
     - 728.6
     - 594.0
     - 516.7
     - 721.5

Failures
--------

Every row was met at every crossing corner.
