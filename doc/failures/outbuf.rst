Output buffer
=============

DC-coupled gates
----------------

The first version drove the pair gates straight from the VCO tank, at its 0.9 V
common mode. A 16 um pair needs about 0.85 V of gate-source voltage at 1.5 mA,
so the tail node sat at 60 mV and the tail device ran deep in triode. The
tail gave 1.3 mA instead of 3 mA, and the swing was 293 mV per side at typical
conditions, below the 300 mV limit.

The fix couples each input through a 9 um x 9 um MIM capacitor and biases the
gates at 0.72 of vdd from a resistor divider, through 20 kOhm. The tail node
then sits at 0.3 V, and the swing is 485 mV per side at typical conditions.
Widening the pair instead would have doubled the load on the VCO tank.
