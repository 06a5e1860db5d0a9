Design review
=============

The plan was reviewed twice before the blocks were designed, by reading the specification and the
plan and by hand arithmetic. No circuit was simulated during either review. The tables below keep
each fault that held, with its failing case, severity, fix and the test or run that covers it. A
test marked *later* belongs to a part that is not built yet, and its case stands in
``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - loop cannot lock
     - With the varactor's source, drain and well on vtune and its gate at the tank's common mode,
       Kvco is positive, not negative, and the C-V turns towards inversion inside the window. A pump
       wired for the negative sign rails the loop, and Kvco varies four to one about mid-rail.
     - Varactor gates AC-coupled through MIM and biased through res_high_po, so the window stays on
       one branch of the C-V. Pump polarity follows the measured sign.
     - ``vco`` bench (now): every band over the rail at 25 mV, rows ``kvco_one_sign`` and
       ``rail_monotonic``, and Kvco at mid-rail and +-0.3 V. Acquisition from either window edge
       in the model (*later*).
   * - DR-2
     - miller_margin
     - At ss_hot the poly resistors rise 19 %, constant-gm bias lowers gm while the tank's Rp stays,
       and the Miller range shrinks below what a code serving two bands needs with 3 % margin.
     - gm R of 3.5 or more at typical, and a trim map of 3, 3, 2, 2, 2, 2, 1 and 1 bands per code
       from the bottom.
     - ``miller`` bench (*later*). Divider range per code at typical from the Miller block
       testbench (now, outside sign-off).
   * - DR-3
     - phase_margin
     - The varactors load vtune with 0.5 to 1 pF that the plan's C3 left out. With 1 pF the phase
       margin at 1.5 times the loop gain falls to 50 degrees.
     - Icp 380 uA, R1 6.5 k, C1 60 p, C2 0.5 p, R3 1 k and C3 of 1.0 p in total, the varactors
       included. Bandwidth is the open-loop unity-gain frequency.
     - ``vco`` bench (now): vtune capacitance while oscillating, per band at both window ends.
       Model phase margin at 0.67 and 1.5 times the gain (*later*).
   * - DR-4
     - lock_time
     - A search that keeps a bit when the count is below M can land 3.1 % from target, beyond a
       band's reach at ss_hot.
     - Clear a bit only when the count exceeds M, which bounds the landing to +-1.56 %.
     - ``logic`` bench (*later*), with the planted wrong-comparison fault.
   * - DR-5
     - lock detection, lock_time
     - One count at M = 32 is 3.1 %, so frequency counting asserts lock on a loop that slips
       cycles and never sees a loss of lock.
     - Lock from phase: the pfd's ``wide_pulse``. Lock after 64 clean clk_logic cycles, loss after
       4 wide in 16.
     - ``pfdlock`` bench rows ``lock_sample_quiet``, ``lock_sample_late`` and
       ``lock_sample_early`` on transistors (now). ``logic`` bench (*later*).
   * - DR-6
     - lock_time
     - A trim step that repeats a whole count window takes a cold start past 20 us.
     - An 8-cycle zero probe before each trial, codes tried outward from the mapped one, offset
       kept.
     - ``logic`` bench on the ss_hot model with the map shifted (*later*).
   * - DR-7
     - failed-divider flag
     - With the Miller output silent, a CML divider with gm R above 1 free-runs, so the count
       reads tens instead of zero.
     - A built-in offset of about 50 mV on cml_div2's clock pair.
     - Silent-input run in the Miller testbench (now, outside sign-off). ``divider_silent`` row of
       the ``miller`` bench (*later*).
   * - DR-8
     - hangs the product
     - pd stops the VCO but not clk_logic, so calibration fails and parks the loop, which never
       relocks when pd falls.
     - pd enters the controller, which holds power-up while pd is high and recalibrates when it
       falls.
     - ``logic`` bench (*later*).
   * - DR-9
     - CI time
     - The plan's benches add to about 225 CPU-minutes, and the ripple row on the closed
       transistor loop adds 36 to 90 more.
     - Ripple from the VCO's pushing and the model's error transfer. Every bench prints its wall
       time.
     - ``vco.wall_s`` and ``loop.wall_s`` (now). The loop bench took 34 to 36 minutes a corner with the three corners side by side, over the 30 minutes aimed at.
   * - DR-10
     - plan figure
     - MIM moves about +-13 % about nominal, not 11 % between corners.
     - Figure corrected. Coverage holds because MIM is at most half of each tank.
     - ``vco`` bench at ss_hot and ff_cold (now).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - loss of lock unseen
     - A flop that samples ``up`` 300 ps after ref never sees an early feedback edge, because the
       reset has cleared ``dn`` by then. A steady lead counts as locked, and a VCO running 1 %
       fast is not flagged.
     - A second flop, clocked by ref, samples ``dn``. The core's own ref-to-``dn`` latency of
       about 270 ps stands in for the 150 ps delay. ``wide_pulse`` is high when either flop
       reads its pulse, from about 164 ps late or 102 ps early at typical.
     - ``pfdlock`` bench rows ``lock_sample_early`` and ``lock_sample_late`` at 300 ps and
       ``lock_sample_quiet`` in lock, at every corner (now).
   * - SR-2
     - loop can latch
     - Acquisition can drive vtune past the window into the varactor's inversion branch, where
       the frequency falls and the loop holds vtune at the rail.
     - The vco bench sweeps vtune rail to rail and reports whether every band is monotonic. The
       model must carry the curve and pump saturation and close the loop from every initial
       phase.
     - Row ``rail_monotonic`` of the ``vco`` bench at every corner (now). Model acquisition runs
       (*later*).
   * - SR-3
     - static_phase_error, ref_spur
     - Mismatch judged at mid-rail can pass while the loop settles near a window edge, where one
       source has least headroom.
     - The pfdcp bench sets its VCO model's offset so the loop settles at each end of the settled
       vtune range, and runs its 30 samples at the worse end.
     - ``pfdcp`` bench (*later*).
   * - SR-4
     - lock_time, wrong trim
     - A start slower than the controller's 1.0 us wait fails the first probe and keeps a trim
       offset of one code.
     - The loop bench releases pd after the supply ramp and prints the start-up time to a steady
       feedback clock on transistors. The controller's wait is set above the worst corner.
     - ``loop.startup_ns`` (now). Controller wait and model lock time (*later*).
   * - SR-5
     - fault flag lost
     - STATUS clears on read, but the port has no read strobe, so an address resting at 3 clears
       a fault before the host sees it.
     - Sticky bits become write-one-to-clear at address 3.
     - ``logic`` bench case with a fault while the address rests at 3 (*later*).
