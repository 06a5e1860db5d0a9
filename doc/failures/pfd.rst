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

Edge pulse too short to set the latches
---------------------------------------

The 53-device version sets a NAND set-reset latch on each side from a rising-edge pulse, the NAND
of the input and its inverted copy. With the input inverters at L = 0.25 um, the pulse lasted about
40 ps and fell only to 0.8 V. The latch pfets, with a threshold near 1 V, never turned on, so
neither latch set and up and dn stayed low. The input inverters were lengthened to L = 0.8 um and
the nfets of the edge gates widened to 2 um. The pulse now swings fully and lasts about 200 ps at
tt, which still ends well before the reset releases.

Lock window sampled on fb
-------------------------

The lock window was first the NAND of fb and its slow complement, sampled on the rising edge of up.
up rises about 250 ps after ref, so the window ran from 75 ps early to 200 ps late, and fb late by
150 ps still read as locked. The flop now samples dn in place of fb. dn rises about 110 ps after
fb, which moves the late threshold to about 120 ps, and the slow inverter was lengthened to
L = 1.45 um to put the early threshold at about 155 ps (tt).

Up-side output inverters
------------------------

With equal up-side output inverters (4.0/1.3 um), the pump integrated -2.6 fC a cycle at zero phase
error (-6.9 ps of Icp) at vcp 0.9 V, because the dn switches follow their latch directly while up and
upb pass through one more stage. The nfet of the up inverter was cut to 1.0 um and the pfet of the
upb inverter to 3.8 um, which delay the end of the up-side current pulse. The residue is now +0.1 ps
at tt, +4.2 ps at ss_hot and -2.1 ps at ff_cold.

Departure from the nine-gate core
---------------------------------

The nine-NAND core with its output drivers and two lock flops took 102 devices, a quarter of the
closed transistor loop, and the loop bench went past 30 minutes a corner. The PFD is now built from
two NAND set-reset latches, each set by a short NAND pulse on its input's rising edge and reset
through a NAND and two inverters, with one TSPC lock flop: 53 devices. It is still tristate and
NAND-based, but it is not the nine-gate structure of the plan.
