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
