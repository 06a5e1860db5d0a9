Loop model
==========

The loop model is a sampled charge-pump loop in ``model/loop.py``. The ``model`` bench fits it at
each corner to the blocks that it measures on transistors, and runs the controller's RTL around the
plant of ``model/plant.py`` for the lock time. Rows 5, 6 and 7 of the specification come from this
bench, so every figure that it prints is a model figure, fitted to the schematic netlists and to the
Miller core's layout extraction, which every deck that holds the core simulates.

Loop
----

The open loop, feedback phase over phase error, is

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N s} Z(s) e^{-sT/2}, \qquad
   Z(s) = \frac{1 + s R_1 C_1}{s \left(a_0 + a_1 s + a_2 s^2\right)}

with :math:`a_0 = C_1 + C_2 + C_3`, :math:`a_1 = R_1 C_1 C_2 + R_3 C_3 (C_1 + C_2) + R_1 C_1 C_3`
and :math:`a_2 = R_1 R_3 C_1 C_2 C_3`. :math:`I_{cp}` is the mean of the up and down currents,
:math:`K_{vco}` is in Hz/V, :math:`N` is 32 and :math:`T` is the reference period. C3 is the whole
capacitance on vtune, which in this design is the oscillator's own (the filter cell has no C3).

The bandwidth is the open-loop unity-gain frequency, and the phase margin is taken there with the
half-period delay. The closed-loop -3 dB frequency of :math:`G/(1+G)` is printed beside it.

``step_response()`` is the sampled loop in the time domain. At each reference edge the pump
delivers the charge of that edge's phase error at once, and the filter and oscillator then run free
to the next edge through the exact matrix exponential. The up and down currents and the PFD's
reset overlap enter separately, so a mismatched pump settles at its own static phase error. For
the nominal loop the sampled response runs up to 5 ps ahead of a continuous linear model of the
same elements during the first 80 ns of a 100 ps step, because the charge arrives at the edge
rather than spread over the period.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``open_loop(p, f_hz)``
     - complex G at each frequency
   * - ``bandwidth_and_margin(p)``
     - unity-gain frequency (Hz) and phase margin (deg)
   * - ``closed_loop_bandwidth(p)``
     - -3 dB frequency of G/(1+G) (Hz)
   * - ``step_response(p, step_s, cycles)``
     - phase error (fb edge minus ref edge, s) at each reference edge after the reference moves
       late by ``step_s``, starting in lock
   * - ``static_error(p)``
     - phase error at which the pump's net charge per cycle is zero (s)

``LoopParameters`` refuses a missing, unknown, non-finite or non-positive value, so you get an
error instead of a silent loop.

Model bench
-----------

You run it at one corner with ``signoff sim signoff/wiska.toml model --corner tt``. It measures,
in one run and on the corner's own netlists:

.. list-table::
   :header-rows: 1

   * - Measurement
     - How
   * - Every band at mid-rail
     - 14 ns at a fixed vtune of vdd/2, the last 6 ns counted
   * - Frequency and vtune capacitance over the rail
     - the vco bench's ramp deck at 50 mV points, 6 ps steps and 6 cycles a point, for every band
       whose window range meets 4.7008 to 4.8992 GHz (32 times the reference range)
   * - Up and down currents over the control window
     - DC sweep of two ``cp`` cells, each fed by its own ``bias`` cell
   * - Preset voltage (``preset_v``)
     - vcp held by preset, from an operating point of the ``cp`` cell with the pump off and the
       filter as load
   * - PFD reset overlap
     - aligned reference and feedback through 200 ohm, the time both up and dn are high
   * - R1, C1, C2 and R3
     - AC admittance of the ``loop_filter`` cell, fitted
   * - Start-up
     - the loop bench's closed-loop deck with the pump off, from pd release to a steady feedback
       clock, at 10 ps steps
   * - Miller division range of each code in use
     - the miller bench's probe, driven with the least swing of the code's bands, checked 3 %
       beyond the span of its bands over the rail and searched inward to 1 % only where it fails
   * - Noise sources (tt only)
     - ``benches/noise.py`` at the nominal lock point, jitter from ``model/noise.py``

The bandwidth rows are judged where the loop settles after a calibration. Every cold start of the
lock-time sweep ends on a band, and the loop then settles where that band's curve meets 32 times
the reference. The sweep covers the reference range in 0.1 MHz steps and both sides of every band
decision and trim-code edge at three counter phases, so the vtune span that the cold starts give
each band is the span where it can settle. Each band is evaluated at 50 mV steps over that span,
with Kvco from the measured curve (least squares over +-50 mV), the pump currents at that voltage
scaled to the near-lock gain, and C3 from the ramp's charge.

The loop gain is the PFD and pump's charge per unit phase error near lock, not the static pump
current. The bench runs the PFD, pump and filter with the bias cell at feedback skews of 0 and
+10 ps, which bracket the pump's lock offset, at five vtune points over the control window, and
takes the slope of the net charge of one cycle with a 2 ps step. The static currents are scaled by
that slope over their mean, interpolated in vtune. The cold starts keep the static currents, because
acquisition runs on errors far beyond the reset overlap. A cold start that settles outside the control window, or on a band
that was not swept, stops the bench.

Note that the cold starts leave the target between about 1.4 % below and 1.2 % above the band's
frequency at the preset voltage, inside the 1.6 % of one count at M = 64. The same figures over every vtune of the control window at which a band meets the output range
are printed as ``bw_window_*`` and ``pm_window_min_deg``, and gate nothing.

The lock time comes from ``python -m model.lock_time`` on the fitted plant, over the reference
sweep. At tt the worst cold start is run again with its trace, and you draw it with

::

   .venv/bin/python scripts/plot_coldstart.py \
       build/signoff/wiska.sim.model/spec/model/tt/coldstart_tt.csv doc/plots/coldstart_tt.png

The fitted parameters, the pump curve, every evaluated point and the plant go to
``model_parameters.json`` in the run folder.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``
     - least and greatest unity-gain frequency and least phase margin where the cold starts settle
   * - ``bw3db_min_mhz``, ``bw3db_max_mhz``
     - closed-loop -3 dB frequency over the same points
   * - ``bw_nominal_mhz``, ``bw3db_nominal_mhz``, ``pm_nominal_deg``
     - at 4.8 GHz on the band whose vtune for it lies nearest the preset voltage (``preset_v``)
   * - ``bw_gain_067_mhz``, ``pm_gain_067_deg``, ``bw_gain_150_mhz``, ``pm_gain_150_deg``
     - the nominal point with 0.67 and 1.5 times its loop gain
   * - ``bw_window_min_mhz``, ``bw_window_max_mhz``, ``pm_window_min_deg``
     - over every vtune of the control window at which a band meets the output range
   * - ``near_lock_gain_min``, ``near_lock_gain_max``, ``icp_near_lock_ua``
     - the near-lock slope over the static pump current at the five points, and the slope at mid-rail
   * - ``lock_offset_max_ps``
     - largest lock offset of the PFD and pump at the five points
   * - ``jitter_rms_ps``
     - integrated 10 kHz to 40 MHz at tt, an estimate from .noise and the ISF, not from a noisy run
   * - ``lock_time_us``
     - worst cold start over the reference sweep
   * - ``cpu_s``
     - CPU time of the bench and its children

Results
-------

These are the model bench's figures in the CI run of commit 8de437d. The rows give the least and
greatest figure over the three corners and the figure at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - tt
     - Greatest
   * - Least unity-gain frequency where the cold starts settle, ``bw_min_mhz`` (MHz)
     - 2.41
     - 2.57
     - 2.57
   * - Greatest unity-gain frequency where the cold starts settle, ``bw_max_mhz`` (MHz)
     - 3.18
     - 3.18
     - 3.23
   * - Closed-loop -3 dB frequency over the same points, ``bw3db_min_mhz`` to ``bw3db_max_mhz`` (MHz)
     - 3.36
     - 3.60 to 4.54
     - 4.67
   * - Least phase margin, ``pm_min_deg`` (deg)
     - 68.9
     - 70.6
     - 70.6
   * - Near-lock slope over the static pump current, ``near_lock_gain_min`` to ``near_lock_gain_max``
     - 0.87
     - 0.89 to 1.07
     - 1.09
   * - Lock time, ``lock_time_us`` (us)
     - 14.36
     - 14.36
     - 14.49
   * - Jitter, 10 kHz to 40 MHz, ``jitter_rms_ps`` (ps rms, estimate)
     -
     - 0.329
     -

The nominal point at each corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Nominal unity-gain bandwidth, closed-loop -3 dB bandwidth and margin
     - 3.04 MHz, 4.29 MHz, 71.0 deg
     - 3.14 MHz, 4.57 MHz, 70.6 deg
     - 3.02 MHz, 4.25 MHz, 69.9 deg
   * - The nominal point at 0.67 and 1.5 times its loop gain (MHz, deg)
     - 2.07, 71.1 and 4.49, 68.1
     - 2.13, 72.3 and 4.63, 66.0
     - 2.07, 68.4 and 4.46, 68.5
   * - Kvco at the nominal point (MHz/V)
     - 251
     - 277
     - 227
   * - Static pump up and down current at mid-rail (uA)
     - 374, 365
     - 304, 295
     - 465, 458
   * - Pump at the nominal point, scaled to the near-lock slope (uA)
     - 386, 378
     - 311, 303
     - 498, 491
   * - PFD reset overlap (ps)
     - 235
     - 280
     - 186
   * - Filter R1, C1, C2, R3
     - 6.49 k, 60.0 p, 0.504 p, 0.997 k
     - 7.63 k, 67.3 p, 0.569 p, 1.156 k
     - 5.44 k, 53.1 p, 0.443 p, 0.848 k
   * - Preset voltage ``preset_v`` (V)
     - 1.047
     - 1.002
     - 1.091

Over the whole control window the least bandwidth is 1.34, 1.46 and 1.21 MHz (``bw_window_min_mhz``),
because Kvco falls and the pump loses headroom towards vtune 0.40 V, and the least margin 67.2,
70.2 and 60.9 degrees. The loop does not settle there after a calibration, so these gate nothing.
