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
