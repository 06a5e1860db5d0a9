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

Ripple from a held divider
--------------------------

A CML divider that gets a clock too weak to divide stays held in its master, and its slave
output ripples at the clock rate without crossing zero. The coupling capacitors removed the held
level, so the converter turned that ripple into a full clock at the input rate. With trim code 7
on band 0 at tt, fb then ran at a 16th of the oscillator instead of a 32nd.

The input is now DC-coupled through a compensated divider. Each gate is fed from its CML output
through 15.5 um of high-resistance poly (R5, R7) and returned to vss through 62 um (R3, R4). The
gates then sit at 0.8 of the CML level, close to the old bias point and far below the 1.6 V of the
first DC-coupled version, and a held divider's ripple keeps its sign at the gates. The coupling
capacitors were shrunk to 3.7 um and bypass only the upper resistors. At about four times the gate
node they match the resistor ratio, so the division stays flat up to the clock rate. The gate bias
divider and its offset tap were removed, because the held divider's own static split (0.24 V or
more) now parks the output. Without the offset, the squaring inverter's pfet was widened from 1.0
to 1.6 um to bring the duty cycle back to 50 %.

The following figures come from a small deck with cml_div2 and cml2cmos from their schematics and
tspc_div8 as the load, clocked through 230 ohm per side. Edges and duty cycle are counted from
15 to 40 ns. In normal division, with 140 mV peak per side at 2.4 GHz, you get:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate common mode (V)
     - Gate swing (V differential)
     - Tail (V)
     - Duty cycle (%)
   * - tt
     - 1.186
     - +-0.375
     - 0.366
     - 50.0
   * - ss_hot
     - 1.114
     - +-0.356
     - 0.270
     - 48.9
   * - ff_cold
     - 1.258
     - +-0.393
     - 0.475
     - 49.6

With weaker clocks the divider stays held, and the output gives no edge:

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock (GHz, mV peak per side)
     - CML output (V differential)
     - Edges at out
   * - tt
     - 2.2035, 30
     - -0.41 to -0.24
     - 0
   * - tt
     - 2.2035, 45
     - 0.19 to 0.44
     - 0
   * - tt
     - 2.2035, 60
     - 0.13 to 0.46
     - 0
   * - tt
     - 2.2035, 70
     - 0.07 to 0.46
     - 0
   * - ss_hot
     - 2.2035, 20
     - -0.30 to -0.19
     - 0
   * - ss_hot
     - 2.2035, 30
     - -0.32 to -0.16
     - 0
   * - ss_hot
     - 2.8, 45
     - 0.13 to 0.31
     - 0
   * - ff_cold
     - 2.2035, 45
     - 0.27 to 0.51
     - 0
   * - ff_cold
     - 2.2035, 70
     - 0.16 to 0.54
     - 0
   * - ff_cold
     - 2.2035, 80
     - -0.54 to -0.10
     - 0

At 2.2035 GHz the divider divides with 75 mV per side at tt and 100 mV at ff_cold, and the
converter then runs at half the clock rate with a duty cycle of 49.1 % and 49.3 %. At ss_hot, with
45 mV at 2.2035 GHz or 60 mV at 2.8 GHz, the divider toggles irregularly (0.21 and 0.20 of the
clock rate) with outputs that cross zero, and the converter follows it. Note that the DC path
draws about 19 uA from each CML output, which lowers its level by about 11 mV. An input offset now
moves the duty cycle directly, because no coupling capacitor blocks it, and no mismatch was
simulated. At a 2.8 GHz clock of 140 mV per side the duty cycle is 49.8 % at tt and 51.1 % at ss
with 1.71 V and -40 C, where the tail keeps 0.224 V.
