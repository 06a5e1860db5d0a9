VCO design failures
===================

Core without headroom
---------------------

The first core (nfet pair 24 um, pfet pair 48 um, both at 0.15 um, 1 nH coil) did not start at
tt. The pfet_01v8 pair needs about 0.9 V of gate drive and the nfet pair about 0.8 V, so the pfet
tail was left with 55 mV across it and ran in deep triode. Only 1.1 mA flowed, and the loop gain
stayed below one.

The core was widened (nfet 24 um in 4 um fingers, pfet 140 um in 2 um fingers, since the pfet
gives more current per width in narrow fingers) and the tail to 1200 um. The coil went to 1.5 nH,
so 2.5 mA gives about 1 V differential peak. The tail still runs near triode at tt, which you
should keep in mind when reading the supply pushing.

Varactor on the flat part of its C-V
-------------------------------------

With the varactor gates biased at vdd, the control window fell on the accumulation plateau. Kvco
was 57 MHz/V at 0.6 V and 336 MHz/V at 1.2 V on the top band. A single gate bias between 0.75 and
0.9 vdd put the steep part of the C-V inside the window instead, and Kvco then varied by 5 to 1 or
more over mid-rail +-0.3 V (76 to 554 MHz/V in the worst case). The accumulation-to-depletion edge
of the pfet_01v8 is only about 0.6 V wide.

The varactor was split into two sections, with gates at 0.57 vdd (divider) and at vdd, sized 2 to
3. Their edges sit side by side, and Kvco stays within 25 % of its mid-rail value over mid-rail
+-0.3 V at tt. The lower section reaches the bottom of its C-V near the top of the window, but the
upper section is then on its steepest part and keeps the sum monotonic.

Fixed point time at the slow corner
-----------------------------------

The bench first spent 5 ns on every 25 mV step. At ss_hot band 0 runs near 3.9 GHz at the bottom
of the rail, which gave 19 cycles in a step, and the bench stopped. The time per step now follows
a frequency floor of 3.6 GHz times 1.0095 per band, which keeps 21 cycles in every step at every
corner.

First ramp step off the curve
-----------------------------

The first 25 mV step read 5 to 30 MHz away from the rest of the curve, so the rail monotonicity
check failed on most bands. vtune sits at 0 V during start-up, so every start-up cycle fell into
the first interval of the ramp. The measurement now counts only the edges after the settling time,
and a test with a different start-up frequency covers it.

Lower varactor section at the top of the rail
---------------------------------------------

With the lower section's gates at 0.55 vdd, bands 14 and 15 at ss_hot turned by 0.1 MHz over the
last 25 mV step below the rail (1.70 V). At 105 C the lower section reaches inversion earlier, and
its rising capacitance there cancels the upper section's fall. The divider was moved to 0.57 vdd,
which shifts the turn up by about 35 mV. A larger shift costs Kvco flatness at ff_cold.

Bench over its CPU budget
-------------------------

The vco bench took 415 CPU seconds at tt on a loaded machine (11 to 15 minutes in a whole sign-off
run) against its budget of 5 CPU minutes a corner. Every trap step was at the 4 ps limit, and three
quarters of the time went into device evaluation, so the cost followed the simulated time alone:
16 bands of 25 ns start-up and 72 ramp points of 13 cycles each, about 4.6 us in all.

A point now holds 7 cycles at the frequency floor, and the start-up kick was raised from 200 uA
to 3 mA for 200 ps. The tank then reaches its full swing in about 5 ns without the overshoot of
the slow start, so the settling time went from 25 to 16 ns. The step stays at 4 ps, about 50 a
cycle. Saving only the five written vectors cut the memory by a third but not the time. The
bench now takes 246, 257 and 237 CPU seconds at tt, ss_hot and ff_cold with every core of the
machine busy.

The faster ramp has a cost. The varactor gates follow vtune through their bias resistors, so the
ramp reads the curve late, by about 10 mV at the old rate and 20 mV at the new one. At tt this
lowers the frequency near mid-rail by a further 2 to 4 MHz, Kvco at mid-rail -0.3 V by up to 5 %
and the window-edge capacitance by about 1 %. The range and overlap figures moved by less than
2 MHz and 0.05 %. The smallest step between two points, at the bottom of the rail, stayed at
0.71 to 0.91 MHz.

No start-up when slow and cold
------------------------------

At the crossing corner ss_cold (ss, 1.71 V, -40 C, high resistors and MIM) the oscillator does not
start, and the vco bench stops at band 0. The PMOS tail sits 10 mV below the supply, so it is in
deep triode, and the core draws 0.47 mA at its DC point against 1.92 mA at tt. At -40 C in the
ss corner, the gate-source voltages of the NMOS and PMOS pairs stacked in series add up to more
than the 1.71 V supply at the design current. With
vtune fixed, the kick rings down in bands 0 and 8 at vtune 0, 0.9 V and 1.71 V, and in band 15 at
0 and 0.9 V. Only band 15 at the top of the rail keeps oscillating. This is not mended yet.

Turn at the top of the rail when fast and hot at low supply
-----------------------------------------------------------

At the crossing corner ff_hot (ff, 1.71 V, 105 C, low resistors and MIM) every band falls by 0.3
to 0.6 MHz over the last 25 mV step below the rail, and bands 13 to 15 over the last two. The row
for rail monotonicity fails there. It looks like the turn that ss_hot showed before the lower
varactor section's divider moved to 0.57 vdd, where the lower section reaches inversion near the
rail at 105 C. The lower threshold of the ff pfet_01v8 probably moves it down by more than the
35 mV that the divider gained. The old bench settings (13 cycles a point, 25 ns of settling) show
the same turn, slightly larger, so the bench change did not cause it. This is not mended yet.
