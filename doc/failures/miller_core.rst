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

Results of the schematic redesign
---------------------------------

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

Crossings of the schematic redesign
-----------------------------------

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
simulation cost of the extracted fingers, the filters' drawing) are kept in Miller core layout,
section Design failures.

Range too narrow on the bias cell and the loaded oscillator
-----------------------------------------------------------

Once the benches took their currents from the bias cell, the loaded oscillator gave only 515 to
575 mV of differential LO on bands 0 to 5 at ss_hot, and code 0 failed 3 % beyond its bands on
both sides (``signoff sim signoff/wiska.toml miller --corner ss_hot``, extracted core before the
filters). On its own, code 0 divided from 3.976 to 4.532 GHz at a 600 mV LO, a range of 13.1 %,
where a code that serves three bands needs 15.6 % for 4.5 % of margin. The feedback capacitors
were the limit. CFP and CFN (11.87 um) against the RF gates passed only about 0.6 of the tank
swing to the RF pair.

Larger feedback capacitors widened the range of code 0 at ss_hot as follows. The edges were found
by the miller bench's own search (``code_edges``) on the extraction, with the two capacitors
edited in the netlist.

.. list-table::
   :header-rows: 1

   * - CFP and CFN (um)
     - Range at 600 mV LO (%)
     - Range at 520 mV LO (%)
   * - 11.87
     - 13.1
     - not run
   * - 16.8
     - 19.6
     - 14.8
   * - 20
     - 21.8
     - 17.0
   * - 22
     - not run
     - 18.1
   * - 24
     - 23.5
     - not run

The capacitors are now 22 um, which passes about 0.8 of the tank swing. They add capacitance to
the tank, so CT and the bank were fitted again to the band centres at ss_hot from the loaded
tank's peak of each code. A first least-squares fit put code 4 below code 3, because the map's
steps shrink towards the top while a binary bank's steps grow. The fit was repeated with every
code at least 0.8 % above the one below, which gave CT 11.52 um and bits of 6.33, 8.69 and 11.25
um.

Filter bypass too weak at the slow, cold crossing
-------------------------------------------------

The first bypass switches were standard devices of 2 um, a pfet for ``flt_lo`` and a transmission
gate for ``flt_rf``, with the divider at its old 30 uA. At ss, 1.71 V and -40 C, with pd released
60 ns after the supply ramp, ``flt_lo`` was still 174 mV and ``flt_rf`` 100 mV below their taps
20 ns after pchg fell, in a deck of the extracted core and the bias cell outside the benches. Both bypass devices sit near
their threshold there. At mid-rail the nfet's gate drive is only 0.77 V, and the pfets see the
body effect of a well at vdd. The taps were also slow, because 9.4 and 14.5 kohm of divider drove
3 to 4 pF of filter and bias feeds.

The bypass pfets are now low-threshold devices of two 4 um fingers at 0.35 um, each in a well of
its own tied to its tap, and the divider runs at a third of its resistance (91 uA). The
transmission gate keeps its 2 um nfet for the fast corners. The milcore bench now reads the nodes
within 1.0 mV and 4.1 mV of their taps at release at ss, 1.71 V, -40 C, and within 5.3 mV at every
corner (Miller core layout, section Bias filters).

Port order lost in the redraw
-----------------------------

The first drawing of the filters placed the vdd and vss pins again, and xschem then wrote them
after the other ports, so LVS failed on the port order. The pins are now moved in place, which
keeps their position in the file and the order vdd, vss first.

Results on the filtered core
----------------------------

With the bias filters, the feedback capacitors of 22 um and the trim fitted again, the miller
bench meets row 2 with 5.81 % at ss_hot and 9 % or more at tt and ff_cold, and ``divider_silent``
reads 0 at every corner (commit 42ee078, extracted core, bias cell and wire loads, figures in
Miller core layout, section Bench results). The same bench was run at the crossings on commit
6361853, on the configuration that ``scripts/crossings.py`` generates with the extracted core
added to it (``signoff sim build/crossings/crossings_ext.toml miller``), because the generated
configuration holds the schematic core.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``margin_pct`` (%)
     - ``silent_edges``
     - Least LO swing (mV)
     - Core and coil power (mW)
   * - ss_cold (ss, 1.71 V, -40 C, high)
     - not measured
     - not measured
     - none
     - not measured
   * - ff_hot (ff, 1.71 V, 105 C, low)
     - 9 or more
     - 0
     - 964
     - 12.46
   * - ss_rc_low (ss, 1.71 V, 105 C, low)
     - 9 or more
     - 0
     - 951
     - 11.33
   * - ff_rc_high (ff, 1.89 V, -40 C, high)
     - 9 or more
     - 0
     - 661
     - 5.68

At ss_cold the oscillator of commit 42ee078 does not start, so the bench stops on the band edges.
The milcore bench covers the core alone at that point (``signoff sim signoff/miller_core.toml
milcore --corner ss_hot --at temp=-40``), where the bias cell gives 12.6 uA. There the narrowest
range of the eight codes is 27.7 % at a 600 mV LO, wider than at ss_hot (23.3 %), because the
cold devices give more gm for the current. At ff, 1.71 V, 105 C with resistors and MIM low, where
the bias cell gives 33 uA, it is 21.8 %.

Two swapped trim bits no longer fail row 2
------------------------------------------

The planted fault trim_swap swaps trim bits 0 and 2 in the schematic and the layout, so codes 1
and 4 trade tanks, as do codes 3 and 6. With the wider ranges every band still divides at its
mapped code, and the miller bench read 3.19 % at ss_hot with the fault (the copy's own ``signoff
sim signoff/wiska.toml miller --corner ss_hot``), against 5.81 % without it. Row 2 holds, so the
fault is no bug by that row. The ranges were not narrowed to catch it. The fault now targets the
row ``tank_order`` of the Miller core's own configuration, which asks every code to raise the
loaded tank's peak by 0.3 % or more over the code below, as the controller's outward trim search
assumes. With the fault the least step is -12.6 % at ss_hot.
