CML-to-CMOS converter
=====================

DC-coupled input pair
---------------------

The first version took the CML divider outputs straight onto the gates of the
nfet pair. At ss with 1.71 V and -40 C the pfet load diodes need about 1.1 V of
source-gate voltage, so the pair drains sat near 0.6 V while the tail sat near
0.5 V with a 1.6 V input common mode. The pair then ran in triode, and the output
duty cycle reached 85 % at 1.2 GHz. You can no longer meet 50 +- 5 % with that
topology at the input common modes that the divider can deliver.

The fix couples each input through a 7 um x 7 um MIM capacitor and biases the
gates through 40 kOhm from a divider at 0.65 of vdd. The pfet loads were also
widened to 8 um to lower their source-gate voltage.

Duty cycle at slow and cold
---------------------------

With the coupled input, the duty cycle was still 57 to 62 % at ss, 1.71 V and
-40 C. The output node of the symmetric amplifier swung as a slow triangle,
so the threshold of the squaring inverter moved the edges. The tail was raised
from 5 to 8 times ib and the squaring inverter was shrunk to 1.0/0.5 um, which
sharpens that node.

Silent input
------------

A feedback resistor across the squaring inverter centred the duty cycle well,
but it also held the clock at mid-rail when the CML divider is held still. A
TSPC stage whose clock sits at mid-rail runs as a ring oscillator, so a failed
Miller divider would give a nonzero count. The resistor was dropped, and a
1.6 kOhm tap in the gate bias divider puts about 25 mV of offset on the pair.
A silent input then parks the output low. The offset costs about 3 % of duty
cycle, which the inverter ratio takes back.
