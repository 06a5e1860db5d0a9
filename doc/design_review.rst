Design review
=============

The plan was reviewed twice before the blocks were designed, by reading the specification and the
plan and by hand arithmetic. No circuit was simulated during either review. A third review read
the loop as signed off at the three corners, and its findings (AR-1 to AR-17) and a later one on the feedback edge (AR-18) close the page. The tables below keep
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
       ``rail_monotonic``, and Kvco at mid-rail and +-0.3 V. The model's cold starts close the loop
       from mid-rail on the measured whole-rail curves (now). Acquisition from either window edge
       has not been run.
   * - DR-2
     - miller_margin
     - At ss_hot the poly resistors rise 19 %, constant-gm bias lowers gm while the tank's Rp stays,
       and the Miller range shrinks below what a code serving two bands needs with 3 % margin.
     - gm R of 3.5 or more at typical, and a trim map of 3, 3, 2, 2, 2, 2, 1 and 1 bands per code
       from the bottom.
     - ``miller`` bench (now): ``margin_pct`` at every corner, with each code's tank frequency,
       loaded Q and (2/pi) gm Rp in its log. Crossings once outside CI (``doc/crossings.rst``).
   * - DR-3
     - phase_margin
     - The varactors load vtune with 0.5 to 1 pF that the plan's C3 left out. With 1 pF the phase
       margin at 1.5 times the loop gain falls to 50 degrees.
     - Icp 380 uA, R1 6.5 k, C1 60 p, C2 0.5 p, R3 1 k and C3 of 1.0 p in total, the varactors
       included. Bandwidth is the open-loop unity-gain frequency.
     - ``vco`` bench (now): vtune capacitance while oscillating, per band at both window ends.
       ``model`` bench (now): phase margin at 0.67 and 1.5 times the gain at every corner.
   * - DR-4
     - lock_time
     - A search that keeps a bit when the count is below M can land 3.1 % from target, beyond a
       band's reach at ss_hot.
     - Clear a bit only when the count exceeds M, which bounds the landing to +-1.56 %.
     - ``logic`` bench (now): landing across every band edge, and the planted ``search_compare``
       fault, which it catches.
   * - DR-5
     - lock detection, lock_time
     - One count at M = 32 is 3.1 %, so frequency counting asserts lock on a loop that slips
       cycles and never sees a loss of lock.
     - Lock from phase: the pfd's ``wide_pulse``. Lock after 64 clean clk_logic cycles, loss after
       4 wide in 16.
     - ``pfdlock`` bench rows ``lock_sample_quiet``, ``lock_sample_late`` and
       ``lock_sample_early`` on transistors (now). ``logic`` bench cases for a railed loop and a
       reference hop (now).
   * - DR-6
     - lock_time
     - A trim step that repeats a whole count window takes a cold start past 20 us.
     - An 8-cycle zero probe before each trial, codes tried outward from the mapped one, offset
       kept.
     - ``logic`` bench on the slow plant with the map shifted by -1 and +1 (now).
   * - DR-7
     - failed-divider flag
     - With the Miller output silent, a CML divider with gm R above 1 free-runs, so the count
       reads tens instead of zero.
     - A built-in offset of about 50 mV on cml_div2's clock pair.
     - Silent-input run in the Miller testbench (now, outside sign-off). ``divider_silent`` row of
       the ``miller`` bench (now), at every corner.
   * - DR-8
     - hangs the product
     - pd stops the VCO but not clk_logic, so calibration fails and parks the loop, which never
       relocks when pd falls.
     - pd enters the controller, which holds power-up while pd is high and recalibrates when it
       falls.
     - ``logic`` bench, pd high for 20 us and released (now).
   * - DR-9
     - CI time
     - The plan's benches add to about 225 CPU-minutes, and the ripple row on the closed
       transistor loop adds 36 to 90 more.
     - Ripple from the VCO's pushing and the model's error transfer. Every bench prints its wall
       time.
     - ``vco.wall_s`` and ``loop.wall_s``, and every bench's ``cpu_s``. The ``ripple`` bench gives
       the model figure at every corner. The loop bench now ends each run under ripple, inside CI
       (AR-15), and ``make ripple`` runs it at tt alone.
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
     - Row ``rail_monotonic`` of the ``vco`` bench at every corner (now). The model's plant
       carries each band's whole-rail curve and the pump's limits (now).
   * - SR-3
     - static_phase_error, ref_spur
     - Mismatch judged at mid-rail can pass while the loop settles near a window edge, where one
       source has least headroom.
     - The pfdcp bench sets its VCO model's offset so the loop settles at each end of the settled
       vtune range, and runs its 30 samples at the worse end.
     - ``pfdcp`` bench (now).
   * - SR-4
     - lock_time, wrong trim
     - A start slower than the controller's 1.0 us wait fails the first probe and keeps a trim
       offset of one code.
     - The loop bench releases pd after the supply ramp and prints the start-up time to a steady
       feedback clock on transistors. The controller's wait is set above the worst corner.
     - ``loop.startup_ns`` (now). Controller wait of 40 cycles (1.04 us) and ``model.lock_time_us``
       (now).
   * - SR-5
     - fault flag lost
     - STATUS clears on read, but the port has no read strobe, so an address resting at 3 clears
       a fault before the host sees it.
     - Sticky bits become write-one-to-clear at address 3.
     - ``logic`` bench case with a fault while the address rests at 3 (now).

Review of the first loop
------------------------

The landed loop was read as netlists, waveforms and plots and run again from a clean clone, and the
next work was read against the specification and the plan. The table keeps what that review found.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - TR-1
     - CI time
     - A straightforward build of the model, miller, pfdcp and logic benches with three faults
       comes to about 310 CPU-minutes, against 200 for CI on a 2-core machine.
     - A budget a corner for each bench (vco 5, miller 4, pfdcp 6, model 6, loop 16
       CPU-minutes). The model measures only what it fits, the loop only what its comparison
       needs, and each pump sample starts from the nominal lock state.
     - Every bench prints ``cpu_s``. The README lists them beside the budget.
   * - TR-2
     - static_phase_error
     - Reset pulses of 229 to 326 ps and pump mismatch of 5.8 to 7.0 % give a lock offset of
       -19.5 ps at ss_hot before any mismatch sample.
     - The replica amplifier holds the dump node within 17 mV of vcp (80 uA tails, larger pairs)
       and the up source is 2 % wider than the down sink. The reset path is kept, because a shorter
       one starved the up switch.
     - ``pfdlock`` bench (offset, reset width, mismatch) and ``pfdcp`` bench, 30 samples at the
       worse end of the settled vtune range, at every corner.
   * - TR-3
     - miller_margin
     - The Miller testbench showed -0.84 % margin at ss_hot.
     - Redesign of the Miller core until row 2 holds with 3 % at every corner.
     - ``miller`` bench at every corner.
   * - TR-4
     - divider_silent
     - The first definition asked the Miller divider to fail at the trim code farthest from the
       band's own, where at ff_cold it still divides correctly.
     - The row counts feedback edges only where the Miller divider cannot divide, and with the
       CML input silent. The limit stays 0.
     - ``miller`` bench at every corner.
   * - TR-5
     - ref_spur
     - vtune carries 60 to 70 mV in lock, mostly at twice the oscillator frequency and at the
       fundamental through the varactors. The reference-rate part is about 1.2 mV.
     - Find the imbalance behind the fundamental. The loop bench prints the reference-rate part
       and the spur it gives with the measured Kvco.
     - ``loop.vtune_ref_mv`` and ``loop.spur_dbc`` beside ``pfdcp.ref_spur_dbc``.
   * - TR-6
     - step_agreement
     - After the 100 ps step the transistors stall about 13 ps short and creep through the judged
       microsecond, 23 % of the step from a linear model at tt and ss_hot, because the
       free-running frequency still drifts when the loop closes.
     - Start the step from a settled loop, or give the model the drift.
     - ``loop.step_error_pct`` at every corner.
   * - TR-7
     - readability
     - Every schematic is a grid of devices with a label on each terminal and no wire.
     - Redraw each cell as a drawing and compare its new netlist with the old one by netgen.
     - All eleven cells redrawn, each netlist matched against the old one by netgen
       (``doc/schematics.rst``). The ten cells other than the Miller core netlist byte for byte as
       before.
   * - TR-8
     - fault coverage
     - Once the Miller core is drawn, the benches simulate its extraction, so a trim swap planted
       in the schematic alone no longer reaches ``miller_margin``.
     - Plant the swap in the layout script and the schematic alike, and remake the layout in the
       fault's build.
     - ``trim_swap`` fault, whose patch swaps the bits in ``cells/miller_core.sch`` and
       ``layout/miller_core.tcl`` and whose build remakes both, judged on the extracted core.
   * - TR-9
     - overrides
     - A written trim code that cannot divide starts the trim step or sets cal_fail, and a band
       override with the loop closed rails vtune.
     - An override pins its code and suspends what would move it. A zero count under a trim
       override only sets divider_fail. CTRL's open_loop holds preset with the pump off.
     - ``logic`` bench cases for each. ``overrides`` bench at every corner. It found trim 7 on
       band 0 counted at twice its rate at tt, which the DC-coupled converter mends
       (``doc/failures/cml_div2.rst``).
   * - TR-10
     - lock_time
     - Lock time judged at three round references can miss the worst case, where 32 x fref falls
       on a band or trim-code edge of that corner.
     - Worst over a sweep of the reference in steps of 0.1 MHz or less, each band and code edge,
       and several counter phases.
     - ``model.lock_time_us`` at every corner.
   * - TR-11
     - flow_setup, flow_hold
     - The flow sees only clk_logic, so the Gray counter on clk_cnt (up to about 45 MHz) gets no
       tree, no hold repair and no slack.
     - clk_cnt as an asynchronous clock with a one-period max delay on the Gray bus, the worse
       slack of both domains, and a failure on any unconstrained endpoint.
     - ``flow`` bench: the Gray bus is timed against its 22.2 ns bound in its own path group, and
       check_setup finds no unconstrained endpoint.

Review of the signed-off loop
-----------------------------

The loop signed off at the three corners was read again as netlists, waveforms, RTL, model and
documents, and run from a clean clone. Each fault below was checked against the netlists, the
run's own figures or a short simulation. The revised plan was then reviewed once more, which added
AR-13 to AR-17.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - AR-1
     - every crossing result
     - The block benches fed every block an ideal 20 uA. The bias cell gives 19.7 to 19.9 uA at the
       three corners but 12.5 uA at ss, 1.71 V, -40 C with high resistors and 33.1 uA at ff, 1.71 V,
       105 C with low ones, so the crossing runs used the wrong currents.
     - Every bench instantiates the bias cell. The oscillator tail and the output buffer take a V/R
       current referred to the core diode, which does not follow vdd.
     - ``tests/test_biascell.py`` fails on an ideal current source at a bias input of any bench
       (now). ``make crossings`` with the bias cell (now).
   * - AR-2
     - start-up
     - The oscillator does not start at ss, 1.71 V, -40 C, where an NMOS and a PMOS threshold add to
       about the supply.
     - Low-threshold pairs, a tail that stays saturated at 1.71 V and -40 C, bands re-centred.
     - ``startup`` row at the low supply end and both temperature ends of every corner (now).
   * - AR-3
     - start-up, jitter
     - No tank-loss budget. Bank switch Q is about 16 at 4.3 GHz, and the vco bench kicks the tank,
       so no bench sees a natural start.
     - Switches sized for a Q of 30 or more, and the loaded Q of every band measured.
     - ``tankq`` deck, the loaded Q of every band in the datasheet, and the ``startup`` row (now).
   * - AR-4
     - supply_ripple
     - Supply pushing of 144 to 325 MHz/V against about 24 MHz/V for the stretch row, from
       varactor gates and bank nodes biased from vdd and a tail in triode.
     - Varactor gates, bank off-state nodes and the Miller biases from nodes filtered near 100 kHz,
       a saturated tail on a current that does not follow vdd.
     - ``loop.ripple_dj_pp_ps`` on the closed transistor loop at every corner, and the pushing per
       band from the ``ripple`` bench beside it (now).
   * - AR-5
     - miller_margin
     - 0.75 % of slack at ss_hot, while the extraction leaves out the gate resistance of the RF
       pair and quad (about -0.9 %) and the wire load on mil_p and mil_n (about -0.4 %).
     - Wire-load estimates between the cells, and the tank re-centred for 4.5 % or more at ss_hot.
       Gate contacts at both ends come with the next layout.
     - ``miller`` bench at every corner (now).
   * - AR-6
     - bandwidth
     - Row 6 is judged with the static pump current, but the PFD and pump deliver more charge per
       unit phase error near lock, which puts the greatest bandwidth near 4.6 MHz.
     - The model bench measures the charge per unit phase error between feedback skews of 0 and
       +10 ps, which bracket the lock offset, at five vtune points over the window, and scales the
       pump by it (0.87 to 1.08 times the static current over the three corners). The pump's output
       mirror went from 19 to 15 fingers, which puts the nominal at 2.97 / 3.07 / 2.96 MHz at tt /
       ss_hot / ff_cold. The unity-gain and closed-loop -3 dB bandwidths are printed beside each
       other. About 2 pF of C3 at the varactor wells, which the oscillator's 2f0 on vtune needs,
       still costs too much phase margin with R1 at 6.5 k (oscillator notes).
     - ``model`` bench, rows 6 (now).
   * - AR-7
     - step_agreement
     - The step comparison starts from a loop closed at zero error while its equilibrium is the
       pump's lock offset, and the slow zero has not settled.
     - The loop bench measures the pump's lock offset and near-lock slope at the preset vtune,
       starts the reference that far ahead of the feedback, and runs the model at the near-lock
       slope, with the charge that the step's own cycles deliver printed beside it. The model's
       Kvco comes from two oscillator runs at the lock voltage. The remaining difference is the
       loop's own transient after the close and the drift of flt_vb (loop notes).
     - ``step_agreement`` at every corner (now).
   * - AR-8
     - overrides
     - Overrides are ignored while the loop is closed and not yet locked.
     - Overrides take effect at the next edge in every state.
     - ``logic`` bench cases ``band_override_while_closed`` and ``trim_override_while_closed``
       (now).
   * - AR-9
     - hangs the product
     - A stopped reference during a count window steers the search off target, and the closed state
       then waits for ever with the pump on and no flag.
     - A close timeout with one recalibration, then cal_fail, and a retried implausible count.
     - ``logic`` bench cases ``reference_stop_mid_count`` and ``band_cannot_reach`` (now).
   * - AR-10
     - logic
     - COUNT stale under open_loop after cal_fail, recal dropped during power-up, the Gray counter
       unknown without a clk_cnt edge, the trim not mapped on a band override in lock.
     - Each mended in the controller.
     - ``logic`` bench cases ``open_loop_count_after_cal_fail``, ``recal_during_power_up`` and
       ``band_override_in_lock``, and the reset test with rst_n low from time zero (now).
   * - AR-11
     - documents
     - The documents give different figures for the same quantity, and the datasheet does not name
       its bandwidth.
     - The row tables of the README and the datasheet are generated from one run's
       ``spec/values.csv`` by ``scripts/row_table.py`` (``make tables``), the model guide quotes
       the same run, and row 6 is named as the open-loop unity-gain frequency.
     - ``tests/test_row_table.py``; read at the next review.
   * - AR-12
     - documents
     - The README narrates history, and bench helpers are repeated across the benches.
     - The README is a user's guide that opens with the IP, its diagram and the row table. The
       benches share ``benches/benchutil.py`` (CPU time, supply lookup, progress lines, the local
       fit), and bench names match their files. The Makefile exports PDK_ROOT, and the loop bench
       prints the simulated time at every tenth of each closed-loop transient.
     - ``tests/test_benchutil.py``, ``tests/test_bench_names.py``, ``tests/test_ngspice.py``; read
       at the next review.
   * - AR-13
     - lock_corners, lock_time
     - A bias filtered near 100 kHz settles in about 1.6 us, so it drifts the oscillator through
       the band search and the lock.
     - Each filtered node is pre-charged while pd is high and for about 200 ns after (``pchg`` from
       the bias cell).
     - ``startup`` and ``lock_corners``, with the filtered nodes printed at the end of each run
       (now).
   * - AR-14
     - CI time
     - The start-up grid, the rippled window and the drawn oscillator's configuration take the
       whole run past its budget.
     - 230 CPU-minutes as the benches print them on a machine where the loop bench takes about
       1000 CPU-s, the start-up grid at the low supply end only, the loop deck saving only what it
       writes.
     - CI output and the README's bench table (now).
   * - AR-15
     - supply_ripple
     - Ripple read from its onset includes the closed loop's transient.
     - 200 ns of ripple before the reading, then two periods or more, by a sine fit at 10 MHz and as
       peak-to-peak.
     - ``loop.ripple_dj_pp_ps`` (now).
   * - AR-16
     - logic
     - The controller text contradicted itself on the close timer under trim_override and on when
       an override takes effect.
     - The close timer runs from every close, and an override waits for the next trial only in the
       band search.
     - ``logic`` bench cases ``trim_override_while_closed`` and ``band_override_while_closed``
       (now).
   * - AR-17
     - miller_margin
     - The Miller core's range was judged at a 612 mV LO, above the oscillator's 600 mV swing floor.
     - Judge the range at 600 mV.
     - ``milcore`` bench (now).
   * - AR-18
     - static_phase_error
     - The divide-by-8's 2 um output inverter gave fb a 263 ps edge. At ss_hot the loop locked
       32 ps early, which the pfdcp bench's equal edges hid.
     - Three-stage driver (2, 4, 10 um pfets).
     - ``pfdcp`` bench with the core's drive (now).
   * - AR-19
     - static_phase_error
     - At ss, 1.71 V, -40 C the dn sink exceeded the up source by 3 to 4 %; row 3 read
       43.1 ps.
     - An up-switch copy in the pfet diode's branch; wider switches.
     - ``static_phase_error_slow_cold`` (now).
