PFD design failures
===================

Long-channel delay chains
-------------------------

The first PFD built its reset delay and its sampling clock from inverters at L = 0.5 um. The pfet_01v8
threshold is close to 1 V in these models, so a long-channel pfet has only about 0.8 V of drive,
and each such inverter took 150 to 250 ps. The up and dn overlap came out at about 900 ps and the
reset pulse at 1 ns, and wide_pulse stayed high at every phase error.

The reset path was cut to two inverters, the first at L = 0.22 um and the second wide enough to
drive the four core gates. The overlap is now about 240 to 270 ps at zero phase error, of which
the core's own gates take most.

Runt up pulse with fb leading
-----------------------------

With the first reset inverter at minimum length, the u4 low pulse lasted about 140 ps. The up driver
(into about 45 fF of pfet switch gates) could not follow it, so up never crossed mid-rail when fb
led by 150 ps or more. The first reset inverter was lengthened to 0.22 um, which gives a full up
pulse of about 175 ps in that case.

Equal output drivers
--------------------

With the same driver size on both sides, the pump integrated +7.6 fC a cycle at zero phase error
(20 ps of Icp) at vcp 0.9 V. up rose 34 ps after dn because the pfet switch gates load up and upb
about five times more than the nfet switch gates load dn and dnb. Making the dn driver stronger
moved the charge the wrong way (+10 fC at 0.6 times, +13 fC at 0.8 times), because the dn
pre-stage then sees more load. The up output stage (gate, pre-inverter and drivers) was scaled
up and the dn drivers down to 0.4 times. At 1.4 times the residue was +0.9 fC (2.3 ps), and it
rose to +3.3 fC (8.8 ps) once the dn flop loaded dn directly, so the up stage was set to 1.55
times (-0.25 fC, -0.7 ps, at vcp 0.9 V).

Sampling too early
------------------

The up sample clock was first set from the plan's 300 ps after ref. The ref-to-up latency of the
NAND core is about 270 ps and the overlap another 240 ps, so up was still high at the sample in
every cycle and wide_pulse never fell. The up sample now comes about 690 ps after ref (one
minimum inverter and four at 0.5 um). The dn sample is taken at ref with no added delay, because
the core's ref-to-dn latency already plays the role of the 150 ps delay. The measured thresholds
at tt are 130 to 160 ps late and 120 to 150 ps early.

Lean PFD that lost the loop
---------------------------

To cut the closed loop's CPU time, a 53-device PFD was tried in place of this one: two NAND
set-reset latches set by short edge pulses, a NAND reset through two inverters, and one TSPC lock
flop clocked by up. On its own, with the pump and an ideal vcp, it met the net-charge and
wide_pulse figures at every corner. In the closed transistor loop it did not lock at tt or ss_hot.
At ss_hot vtune jumped from 0.8 V to 1.6 V as the pump was enabled and stayed there for about
100 ns while the feedback led the reference by 0.5 to 3 ns, and after a cycle slip the loop pulled
in slowly (still -130 ps after 1.4 us). The cause was not isolated. The nine-gate PFD, which locks the same loop at every corner, was kept, and the loop
bench's CPU time was cut elsewhere.

Shorter reset that starved the up switch
----------------------------------------

The reset pulse is 229 to 326 ps (up and dn widths in lock, pfdlock bench), against the 150 ps of
the plan, and every current mismatch in the pump acts through it. Two shorter reset paths were
tried with the present pump, on the schematic without mismatch:

.. list-table::
   :header-rows: 1

   * - Reset path
     - dn width in lock, tt / ss_hot (ps)
     - up width in lock, tt / ss_hot (ps)
     - Offset at vcp 0.9 V, tt / ss_hot (ps)
   * - Two inverters, the first at L = 0.22 um (kept then)
     - 269 / 326
     - 229 / 265
     - -2.6 / -11.4
   * - First inverter at L = 0.15 um
     - 225 / 272
     - 155 / 173
     - -78 / -106
   * - NAND4 output straight to the latches
     - no pulse
     - no pulse
     - 0 / 0

With the first inverter at minimum length the up pulse at the driver is too short for the pfet
switch gates, so up delivers far less charge than dn. Without the delay inverters neither output
crosses mid-rail in lock, which opens a dead zone, and wide_pulse stays low with the feedback
300 ps late at ss_hot. You must give the up output stage more drive before the reset can be
shortened. The offset is held down in the pump instead, as the charge pump design failures
describe.

Charge gain near lock above the pump current
--------------------------------------------

The pfdlock bench runs the PFD and pump at 20 ps either side of lock and prints the net charge per
cycle for each picosecond of phase error (``pump_gain_ua``). It reads 942, 686 and 1037 uA at
tt, ss_hot and ff_cold, 2.06, 1.86 and 1.82 times the pump's static current. With the feedback
20 ps late at tt, up widens by 21 ps but dn narrows by 10 ps, because the reset reaches the dn
side sooner when dn has only just risen. The closed transistor loop shows the same effect at a
100 ps step: the loop bench's fit of the charge per cycle gives 1.47, 1.63 and 1.38 times the
static current (``loop.icp_loop_ua``).

The model bench takes its loop gain from the static currents, so rows 6 as printed understated the
transistors' loop gain by that factor. The next section gives the cause and the mend.

Reset pull-ups too weak to end the pulses
-----------------------------------------

The near-lock part of the pfdlock deck was run on its own with the PFD's inner nodes probed (tt,
schematic). The NAND3 output gates had a 2 um reset pull-up each (MPU4c, MPD4c), against about
40 fF on u4 from the always-on TG, the pre-driver and the output driver gates. rstd alone could
not pull u4 or d4 up, and each pulse ended only when u2 or d2 fell about 130 ps after rstd. How
far u4 had risen by then depended on how long up had been high, so the end of up followed the
phase error and the end of dn did not. With the feedback 20 ps early, aligned and 20 ps late, u4
rose 106, 116 and 127 ps after rstd fell, and d4 rose 132, 130 and 129 ps after it. Over those
40 ps the up switch's gate pulse (upb low) widened by 45 ps and the dn switch's pulse narrowed
by 22 ps.

The reset pull-ups were widened to 13 um on the up side and 10 um on the dn side, and the rstd
driver to 10 um and 3.3 um, so that rstd alone ends both pulses. u4 and d4 now rise 45 to 49 ps
after rstd at each of the three skews. The pfet of the first reset inverter was lengthened to
L = 0.4 um, which keeps the pulses about as wide as before. Shorter pulses gave a higher gain
again (1.30 at tt with 8 um pull-ups and L = 0.3 um), because the output stages then settle
less between edges. The ratio of the two pull-ups sets the charge in lock. With both at 10 um,
up was 28 ps longer than before at ss_hot, and the worst static phase error reached 37.8 ps.

.. list-table::
   :header-rows: 1

   * - PFD
     - pump_gain_ratio, tt / ss_hot / ff_cold
     - lock_offset_ps, tt / ss_hot / ff_cold
     - Static phase error, worst of 90 samples (ps)
     - Reference spur, worst (dBc)
   * - 2 um reset pull-ups, first reset inverter at L = 0.22 um
     - 2.06 / 1.86 / 1.82
     - 5.6 / -9.9 / -0.5
     - 20.1 (ss_hot)
     - -56.5
   * - Both pull-ups 10 um, L = 0.4 um
     - 1.120 / 1.143 / 1.129
     - 5.5 / 12.3 / 1.7
     - 37.8 (ss_hot)
     - -54.7
   * - Up pull-up 13 um, dn 10 um, L = 0.4 um (kept)
     - 1.120 / 1.138 / 1.127
     - -8.6 / -5.6 / -9.0
     - 27.5 (ss_hot)
     - -55.5

The figures come from the schematic, with the pfdlock bench for the gain and offset and the pfdcp
bench (30 mismatch samples a corner) for the phase error and spur. Note that the static phase
error is larger than before, because a lower gain near lock turns the same charge errors into a
larger phase.

In the closed transistor loop (loop bench) the fit of the charge per cycle at a 100 ps step now
gives 443, 361 and 563 uA at tt, ss_hot and ff_cold, 0.97, 0.98 and 0.98 times the static dn
current. The loop locks at every corner, and the step agreement is 15.3, 12.0 and 7.6 %. The
model bench's rows 6 did not move (bandwidth 3.26 to 4.20 MHz, phase margin 65.3 degrees or
more), and they now describe the transistors' loop gain.

At ff_cold the pfdlock deck's operating point now needs gmin stepping at each point of the static
pump sweep, because the PFD sits in the same netlist. The bench then takes about 1100 CPU seconds
there against 385 s before.

Shorter reset for the static phase error
----------------------------------------

Row 3 reads 26.6 ps at ss_hot over the 30 samples (pfdcp bench, ``signoff sim`` at ss_hot on the
15-finger pump), and most of it is the reset overlap times the pump's mismatch. A first reset
inverter at L = 0.15 um and W = 1.2 um cut the overlap at ss_hot from 277 to 201 ps (the model
bench's PFD deck), but the pump's lock offset at vtune 0.63 to 1.08 V moved from +5 ps to +14 to
+20 ps and the near-lock slope rose by 15 %. The up and dn pullups (MPU4c at 1.3 times MPD4c) were
sized to cancel the dn charge at the old overlap, so they must be sized again with it, and the
runt up pulse above comes back at that length. The inverter was returned to L = 0.4 um. A shorter
overlap needs the pullups and the first inverter sized together, with the runt case and the lock
offset checked at every corner, and then the pump centred again, because the near-lock gain
follows the overlap.
