cml_div2 design failures
========================

Latch gain below one
--------------------

The first version used 4 um track and hold pairs. Their gm at 0.35 mA times the 600 ohm load was
about 1.4, and with part of the tail current held by the clock pair each latch's loop gain fell
below one. A kicked state decayed and the divider did not toggle with a 0.2 V clock. The track
pairs were widened to 10 um.

Clock pair tail in triode
-------------------------

With the clock gates biased near 0.9 V the tail mirrors sat at about 50 mV and the latches ran on
a fraction of their current. The bias taps were moved to about 1.1 V, which leaves the tails above
200 mV.

Free running with the input silent
----------------------------------

With a 68 mV built-in clock offset and hold pairs as wide as the track pairs, the divider
oscillated by itself at about 130 MHz with its input silent. The clock pair split the tail only
about 66 to 34, so the holding latch was near its switching threshold and the loop of the two
latches kept a slow relaxation oscillation. This is exactly the failed-divider case that must read
as a zero count.

Hold pairs three times the track pairs (30 um against 10 um) stopped it at typical with a 52 mV
offset, but at ss_hot the divider still ran free (99 edges in 100 ns). The offset was raised to
80 mV with the 3 to 1 hold ratio. The divider then settles to a static state within 1 ns at tt,
ss_hot and ff_cold, and still divides a 2.0 to 2.8 GHz clock of 0.07 V peak per side.

Free running at the hot, low-resistance crossings
-------------------------------------------------

The miller bench, run once outside CI at the crossings of the specification's ranges, found the
divider running free with its input silent at two of them: ss at 105 C and 1.71 V with resistors
and MIM low (304 CML edges in 500 ns with the Miller LO quiet), and ff at 105 C and 1.71 V with
resistors and MIM low (615 edges in 500 ns). Hot devices and low-resistance loads both lower the
hold latches' loop gain, and the 80 mV offset then left the holding latch too close to its
threshold. Wider hold pairs alone (45 um) still ran free at the ff crossing (324 edges), and a
larger offset alone (93 mV) stopped it with only 0.21 V of static output split.

The offset tap step went from 0.86 um to 1.3 um, which gives 99 mV at tt, 93 mV at ss_hot and
105 mV at ff_cold, and the hold pairs went to 45 um (4.5 times the track pairs). With both, a
500 ns run with the Miller LO quiet shows no edge at tt, ss_hot, ff_cold and all four crossings,
and the static output split is 0.24 V or more. These quiet runs used a small deck of the Miller
core and divider outside the bench. The sign-off corners are covered by the miller bench itself.
