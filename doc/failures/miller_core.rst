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

Division ranges centred low at ss_hot
-------------------------------------

The figures in this section and the next three come from the miller bench on the schematic
netlists (``signoff sim signoff/wiska.toml miller --corner CORNER``) unless marked otherwise.

The first miller bench run against the oscillator's own band edges gave 6.0 % at tt but 0.94 % at
ss_hot. Every code still divided 3 % below its lowest band, and the shortfall was all on the high
side of codes 0 to 2. At ss_hot the tank and trim bank (nearly all MIM) move about 1.6 % further
down than the VCO bands, so each code's range sat 3 to 4 % below the centre of its bands. The low
codes also see the smallest LO swing (0.62 V differential peak on band 0 at ss_hot), so their
ranges were the narrowest. A second mismatch is in the bank itself. Binary steps grow towards code
7, while the map gives the top codes one band each, so codes 6 and 7 sat 2 to 4 % above their
bands at tt.

The trim bank was rescaled rather than the map changed. The bit 0 pair grew to 1.3 times its area
and the bit 1 and bit 2 pairs shrank to 0.89 and 0.79 times, with the switches scaled alike, and
the fixed capacitor went from 12.97 um to 12.59 um square. This moves codes 0 to 3 up by 3.5 to
4.7 % at ss_hot and codes 6 and 7 up by only 1 to 2 %. The tail mirror went from 200 to 250 times
the diode, which widened code 0 at ss_hot from 3.93 to 4.66 GHz to 3.89 to 4.70 GHz (the bench's
``code_edges`` alone, 0.62 V of LO swing). It adds about 0.8 mW at tt. The tail sits near triode at ss_hot, so the supply current rose only 11 % there.

Note that codes 3 and 4 now lie within 0.5 % of each other. Both still cover their own bands with
at least 6 % margin at every corner, because the ranges are far wider than the 1.2 % band step.

Divider slow to start just past its edge
----------------------------------------

The first silent run at ss_hot put band 11 (4.703 GHz) on code 0, whose 40 ns probes had found
its high edge 0.06 % lower, and counted 329 CML edges in 500 ns. That run took 6 steps per input
cycle. Repeated at 30 steps per cycle, the Miller output grew for about 60 ns and then divided
correctly, so the case was a working divider with a slow start, not a failed one. The growth rate
of a regenerative divider falls to zero at its edge, so the probes place each edge slightly
inside the true one, on the safe side for the margin.

The silent runs now take 12 steps per input cycle and check the Miller output at the end of the
run. A run that ends dividing counts as a working case, and the next band out is tried instead.

First oscillator plateau too short
----------------------------------

With a 10 ns first plateau the oscillator had not finished starting at ss_hot. Band 0 read
4.133 GHz with 0.53 V of swing instead of 4.147 GHz with 0.62 V, and the margin fell from 6.19 %
to 4.69 % because code 0 was driven with the smaller swing. The first plateau now lasts 20 ns.

Start-up kick counted as feedback edges
---------------------------------------

Band 2 on code 7 at ss_hot (4.426 GHz, below the code's range) read one CML edge in 500 ns. The
edge came from the kick that starts every bench run. The Miller output rang at
36 mV and died within 50 ns, and the CML divider followed it for its first 8 ns. Counting now
starts 20 ns after the kick.

Results
-------

The redesigned core, with the divider of the cml_div2 notes, gives these figures on the schematic
netlists (``signoff sim signoff/wiska.toml miller --corner CORNER``, one run a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``margin_pct`` (%)
     - 9 or more
     - 5.44
     - 9 or more
   * - ``silent_edges``
     - 0
     - 0
     - 0
   * - Least LO swing over the bands (mV differential peak)
     - 844
     - 612
     - 964
   * - Core and coil power at the middle code (mW)
     - 8.03
     - 7.26
     - 8.28
   * - ``cpu_s``
     - 98
     - 149
     - 94

The bench does not resolve a margin beyond 9 %, so at tt and ff_cold the figure reads 9. Its
bias is an ideal 20 uA, while the bias cell delivers about 21.4 uA at every corner, so the core
draws about 7 % more in the loop.

Crossings
---------

The bench was also run once outside CI at the crossings of the specification's ranges. Each
model header was the nearest corner's, edited by hand for temperature, supply and the resistor
and MIM corner. The figures below come from the final core and divider.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``margin_pct`` (%)
     - ``silent_edges``
   * - ss, 105 C, 1.71 V, resistors and MIM low
     - 6.00
     - 0
   * - ff, 105 C, 1.71 V, resistors and MIM low
     - 4.50
     - 0
   * - ff, -40 C, 1.89 V, resistors and MIM high
     - 9 or more
     - 0
   * - ss, -40 C, 1.71 V, resistors and MIM high
     - not measured
     - not measured

At ss, -40 C and 1.71 V the oscillator does not start in the bench, with or without the Miller
core as its load, so the bench stops with an error there. That case belongs to the VCO and stays
open until the VCO starts at that crossing.

Wired nets lost their names in the redraw
-----------------------------------------

The first drawing of the Miller core joined lgp and vbrf by wires and put a label only at their
far ends (the gate of MQ3 and the bottom of RFN). xschem then gave the wired part a generated name,
so each net split in two. It reported "undriven node: lgp" and "open net: vbrf" and exited with
code 10. Naming the wired part of every net that the benches or the layout refer to with a
lab_wire tag fixed it.

Margin lost on the extracted tank
---------------------------------

On the first extraction of the layout the tank ran 1 to 2 % lower than on the schematic, and code 0
divided only 1.31 % above its highest band at ss_hot against the 3 % that row 2 needs. CT was cut
from 12.59 um to 12.04 um in both views, which gave 3.75 %. The layout's own failures (DRC, the
simulation cost of the extracted fingers) are kept in Miller core layout, section Design failures.
