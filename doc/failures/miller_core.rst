miller_core design failures
===========================

RF pair starved of tail current
-------------------------------

The first version biased the RF pair's gates at 0.79 V from the resistor divider. The RF pair
(40 um) then needed most of that as gate-source voltage, so the tail mirror sat at 20 mV drain
voltage, deep in triode, and passed 0.68 mA instead of 3 mA. The RF pair's gm was 5 mS and gm Rp
about 1.7, below the 3.5 that the Miller loop needs at typical.

The RF gate bias was raised to 1.0 V and the RF pair widened to 100 um (20 fingers), which leaves
the tail about 160 mV and gives gm 19.9 mS at 1.65 mA per device.

Division range too narrow with a 6 nH coil
------------------------------------------

With a 6 nH coil, a 2.5 mA tail and 250 fF LO coupling, trim code 0 divided from 3.9 to 4.68 GHz
at typical, about +-9 %, against the +-7 % that a code serving three bands needs with its 3 %
margin. The small-signal loop gain promised about +-19 %. The difference is the quad: only about
0.36 V of the 0.5 V LO peak reached its gates through the coupling capacitors, so it commutated
only partly and the conversion gain was well below 2/pi.

The coil was raised to 7 nH differential, the tail to about 3.3 mA and the LO coupling capacitors
to 400 fF. Code 0 then divides from 3.78 to 4.91 GHz at typical.

Range centre below the small-signal tank peak
---------------------------------------------

The centre of each code's division range sits about 1 to 2 % below twice the tank's small-signal
resonance, because the large-signal quad and RF pair add capacitance at the tank nodes. Trimming
the bank to the AC peak alone left the upper codes low. The fixed tank capacitor was set from the
transient range search instead.
