Miller core layout
==================

The Miller divider core and its trim bank are drawn by one Magic Tcl script,
``layout/miller_core.tcl``. It places the kit's own device generators (the ``sky130::`` procedures
of the kit's magicrc) and draws every wire, contact and via itself, so the drawing is rebuilt from
the script and nothing else. The coil is not drawn. It stays the pi model of ``spice/ind_mil.spice``
outside the cell, between ``outp``, ``outn`` and ``vdd``.

You build the layout from the project's root with::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/miller_core.tcl

It takes about 2 s and writes ``build/gds/miller_core.gds``. Magic returns status 0 even when a
script stops on an error, so the script deletes the old GDS before it starts, and it exits with
status 1 and writes nothing if a generator fails to draw a device. The circuit is that of
``build/netlist/miller_core.spice``, with the ports in the order ``vdd vss lop lon outp outn trim2
trim1 trim0 ib``.

Floorplan
---------

The cell is 106 um wide and 182.3 um tall. The devices are stacked on one vertical axis (x = 0),
from the bias diode at the bottom to the trim inverters at the top.

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - -5.5 to 7
     - ground bar, ``vblo`` and ``vbrf`` lines, bias diode MB with the ``ib`` and ground lines
   * - 7.6 to 59.4
     - tail MT as one row of 15 fingers of 50 um
   * - 60.4 to 76.3
     - RF pair MR1/MR2 as four pieces of 4 fingers of 12.5 um, with the ``rfp`` and ``rfn`` lines
       above
   * - 77.0 to 92.4
     - LO quad MQ1 to MQ4, each 2 fingers of 12 um, with the ``lgp`` and ``lgn`` lines above
   * - 93.9 to 106.9
     - tank capacitors CFP, CT and CFN
   * - 108.9 to 163.3
     - trim bank, one row for each bit, with its switch MS on the axis and its resistors RSP and
       RSN beside the capacitors
   * - 164.3 to 176.8
     - trim inverters, ground, supply and trim lines

The bias network sits on both sides of the transistor stack: the LO coupling capacitors CLP and
CLN, the bias feeds RLP, RFP, RLN and RFN, the decoupling capacitors CDL and CDR, and the divider
RD1, RD2 (left) and RD3 (right). Ground and supply rails 2 um wide run up both edges.

Every size is set in the block of variables at the top of the script, with the reason for each
size beside it. The capacitors of the trim bank and CT are there too (``c_bit`` and ``c_tank``),
so you can re-centre them after extraction and rebuild. Every transistor has the finger count and
finger width of the schematic. Note that LVS cannot catch a difference here, because the kit's
netgen setup deletes ``nf`` and merges parallel fingers, so only the total W and L are compared.
When you change a finger plan, change it in both views and check the device list of the
extracted netlist.

Trim bank
---------

The bank rows are drawn by bit: bit 0 (CBP0/CBN0, MS0) at the top, bit 2 at the bottom. Which
port drives which bit is set once, in the list ``trim_port`` near the top of the script. Only the
port labels on the three trim lines follow that list, so swapping two entries swaps two bits and
changes no wire. Each inverter (MIN and MIP) drives its switch gate through its own metal3 lane
down the centre.

The switches are taller than their capacitors (MS1 is one finger of 18 um beside an 8.31 um
capacitor), so the rows are spaced by the switch height, and each switch band reaches the bottom
plate of its capacitor through a short metal2 jog that lands at least 0.6 um inside the plate.
The switch-node resistors start 14 um above the bit 2 row, which keeps the row centre of bit 0
below their top ends.

Symmetry
--------

The two halves are mirror images about the axis, with ``outp`` on the left and ``outn`` on the
right. Each pair of capacitors (CFP/CFN, CBPk/CBNk, CLP/CLN, CDL/CDR) is one capacitor placed
twice, one of them flipped, so the two are mirror images. The tank buses, risers and the
switch-node wiring are equal on both sides.

The RF pair is common-centroid in the order MR1 MR2 MR2 MR1. Each piece has 4 fingers with the
source on its outer and centre strips, so every piece is symmetric about its own centre and the
pieces right of the axis are mirror images of those on the left. The quad is interdigitated as MQ1
MQ2 MQ4 MQ3, which mirrors MQ1 onto MQ3 and MQ2 onto MQ4. A mirror that swaps ``outp`` with
``outn`` and ``xa`` with ``xb`` leaves the LO nets in place, so ``lgp`` drives the outer quad
pieces and ``lgn`` the inner ones, each on a line that spans the whole row.

These parts are not symmetric, by construction:

- CT has its top plate on ``outp`` and its bottom plate on ``outn``, which adds to the capacitance
  of ``outn`` to ground (7.9 fF against 4.8 fF on ``outp``).
- The ``outp`` drains of the quad are strapped in the upper metal2 band and the ``outn`` drains in
  the middle band.
- The bias divider is RD1 and RD2 on the left and RD3 on the right.
- The trim inverters sit left of the axis.

Guard rings and supplies
------------------------

Every transistor has the generator's guard ring. The rings of the RF pair and of the quad are
joined in each row with local interconnect and tied to ground at the outer pieces. Ground (``vss``)
is the only net that taps the substrate, and the resistors have no ring of their own, so their
body is that ground.

Wiring
------

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - ``outp``, ``outn``
     - metal4 bus 3 um wide over the top plates of the tank and trim capacitors, metal3 riser
       1.2 um wide from the quad with four via2 and four via3 cuts
   * - quad drains and sources, ``xa``, ``xb``
     - metal2 bands 1.0 to 1.3 um wide over the strips, metal3 risers 1.2 um wide
   * - ``tail``
     - metal2 band 1.1 um wide along the top of the tail row, three metal3 straps 1.0 um wide to
       the source band of the RF pair
   * - tail sources
     - metal2 band 1.1 um wide along the bottom of the tail row, joined to the ground straps
   * - ``vss``, ``vdd``
     - metal3 rails and bottom bar 2 um wide, metal3 straps 0.6 um wide in the core
   * - ``ib``, bias and trim lines
     - metal2 0.4 um or metal3 0.5 to 0.6 um
   * - ``lop``, ``lon``
     - the top plates of CLP and CLN (metal4)

Every join between layers is an explicit contact or via drawn by the script. The via that joins
``ib`` to the gate and drain of MB (the line after the comment "Join ib to the diode's gate and
drain") is the only contact between them. A copy of the script without that line fails LVS, with
``ib`` missing one gate and one drain of an nfet_01v8.

Results
-------

The figures below come from ``signoff run signoff/miller_core.toml --only drc,lvs,pex`` and
``signoff extract signoff/miller_core.toml miller_core`` on the extracted layout. Wire resistance
is not extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - 0 errors
   * - LVS
     - match (43 devices after merging, 28 nets)
   * - ``miller_core.area_um2``
     - 19324
   * - ``miller_core.wiring_fF``
     - 725
   * - transistors in Magic's extraction
     - 50, merged to 17 instances for simulation

Capacitance extracted on the internal nets, against the wire loads that the schematic used to
carry:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted total (fF)
     - To ``vss`` (fF)
     - Largest couplings (fF)
     - Old estimate (fF)
   * - ``outp``
     - 70.1
     - 7.6
     - ``outn`` 14.0, ``rfp`` 13.8, ``sp2`` 12.2
     - 10
   * - ``outn``
     - 74.5
     - 11.1
     - ``rfn`` 14.3, ``outp`` 14.0, ``sn2`` 12.2
     - 10
   * - ``lgp``
     - 39.2
     - 14.2
     - ``lop`` 17.5
     - 5
   * - ``lgn``
     - 40.0
     - 14.7
     - ``lon`` 17.5
     - 5
   * - ``rfp``
     - 37.4
     - 14.3
     - ``outp`` 13.8
     - 5
   * - ``rfn``
     - 38.6
     - 13.6
     - ``outn`` 14.4
     - 5
   * - ``xa``
     - 40.3
     - 8.2
     - ``tail`` 17.8
     - 5
   * - ``xb``
     - 37.9
     - 6.3
     - ``tail`` 16.8
     - 5
   * - ``tail``
     - 173.6
     - 110.9
     - ``ib`` 22.0, ``xa`` 17.8
     - 5

Most of the extra load on ``outp``, ``outn``, ``lgp``, ``lgn``, ``rfp`` and ``rfn`` is coupling
between the two plates of their own MIM capacitors (``outp`` to ``rfp`` across CFP, for example),
which Magic extracts beside the capacitor device. A lone 11.19 um capacitor extracted the same
way gives 11.7 fF between its plates, against 12.2 fF between ``outp`` and ``sp2`` in the cell.
Most of the load on ``tail`` is to ground and to ``ib``, from the bands, straps and gate bars of
the tail row. The metal2 bands of ``xa``, ``xb`` and ``tail`` in the RF row are 2 um apart or
more, so the coupling of ``xa`` and ``xb`` to ``tail`` is mostly that of the alternating drain and
source strips inside the RF pieces. The schematic's estimates
were far lower on every net, so the tank will resonate lower on the extraction, and the trim bank
must be re-centred on it.

The extraction and the schematic draw the same supply current. In an ngspice operating point at
tt (``vdd`` 1.8 V, 20 uA into ``ib``, ``outp`` and ``outn`` tied to ``vdd`` through 5 ohm, trim
code 010), the core takes 4.84 mA from the extracted netlist and 4.82 mA from the schematic, with
``ib`` at 0.766 V and 0.767 V. Magic extracts the tail as 15 devices of one 50 um finger, and at
the tail's bias (0.766 V and 0.138 V) these give 4.78 mA against 4.75 mA for one 15-finger
device. Note that the kit's model depends on the finger width, so the tail is not an exact 250x
copy of the 3 um diode. At the same bias the 15-finger tail carries 0.3 % more than the 30-finger
tail of 25 um fingers (4.73 mA) and 4.1 % more than the first tail of 250 fingers of 3 um
(4.56 mA). The core's current on the schematic went from 4.63 mA to 4.81 mA and then 4.82 mA.

Not checked here: antenna rules, density, current density in the wires and the LEF abstract.

Extraction in the benches
-------------------------

Magic extracts every finger as its own transistor, and ngspice's cost grows with the number of
transistors, so the benches simulate the extraction with its parallel fingers merged.
``make extracted`` runs ``signoff extract`` on ``layout/extract.toml``, a configuration of the
core with the locked limits and without the ``extracted`` key, so that Magic's own netlist is written to
``build/extracted/miller_core.spice``. ``scripts/merge_fingers.py`` then writes
``build/extracted/miller_core.merged.spice``. Every group of transistors with the same model,
gate, bulk, diffusion nets, W and L becomes one instance of one finger's W with ``m`` and ``mult``
set to the group's size, and the diffusion areas and perimeters keep their totals. ``m`` repeats
the finger exactly, and ``mult`` keeps the kit's mismatch at that of the whole group. Every
parasitic capacitor is kept. Both configurations name this file with the ``extracted`` key, so
LVS matches it against the schematic beside the GDS.

The merge changes no figure. The miller bench gave the same tank frequency, Rp, loaded Q and
``(2/pi) gm Rp`` for every code at tt, ss_hot and ff_cold on the merged netlist as on the 50
separate transistors (runs ``build/runs/miller_m`` and ``build/runs/miller_ext2``, ``signoff sim
signoff/wiska.toml miller --corner tt,ss_hot,ff_cold``), and its CPU went from 225 to 336 s a
corner to 176 to 258 s.

Trim re-centred on the extraction
---------------------------------

On the first extraction the miller bench found code 0 dividing only 1.31 % above its highest band
at ss_hot (row 2 needs 3 %), because the extracted tank runs lower. CT was cut from 12.59 um to
12.04 um (``c_tank`` in the script and CT in the schematic), which moves every code up by 1 to
2.5 %. Code 0 then divides 3.75 % above and more than 4 % below its bands at ss_hot.

What the extraction moved
-------------------------

The table gives the loaded tank's peak of every code from the miller bench, on the schematic as
it stood before the layout (wire loads estimated, CI run of the second milestone) and on the final
merged extraction (``build/runs/miller_m``).

.. list-table::
   :header-rows: 1

   * - Code
     - tt schematic (GHz)
     - tt extracted (GHz)
     - ss_hot schematic (GHz)
     - ss_hot extracted (GHz)
     - ff_cold schematic (GHz)
     - ff_cold extracted (GHz)
   * - 0
     - 2.2800
     - 2.2650
     - 2.1575
     - 2.1475
     - 2.4225
     - 2.3975
   * - 1
     - 2.3625
     - 2.3375
     - 2.2350
     - 2.2200
     - 2.5075
     - 2.4725
   * - 2
     - 2.4000
     - 2.3750
     - 2.2725
     - 2.2550
     - 2.5450
     - 2.5100
   * - 3
     - 2.4950
     - 2.4600
     - 2.3650
     - 2.3400
     - 2.6425
     - 2.5950
   * - 4
     - 2.5075
     - 2.4800
     - 2.3775
     - 2.3575
     - 2.6600
     - 2.6200
   * - 5
     - 2.6175
     - 2.5775
     - 2.4825
     - 2.4550
     - 2.7725
     - 2.7175
   * - 6
     - 2.6675
     - 2.6250
     - 2.5325
     - 2.5025
     - 2.8250
     - 2.7675
   * - 7
     - 2.8025
     - 2.7425
     - 2.6625
     - 2.6200
     - 2.9600
     - 2.8850

The results on the extraction, from the whole CI run of commit 6324341 (``signoff run`` on both configurations):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - Least Miller margin beyond a band's edge (%)
     - 9 or more
     - 3.75
     - 9 or more
     - miller (row 2)
   * - Feedback edges where the divider cannot divide
     - 0
     - 0
     - 0
     - miller (``divider_silent``)
   * - Narrowest division range of the eight codes (%)
     - 23.3
     - 13.8
     - 39.2
     - milcore (``code_range``)
   * - Core and coil power, ideal 20 uA bias (mW)
     - 9.65
     - 8.63
     - 9.43
     - miller

The schematic gave 8.03, 7.26 and 8.28 mW. The core draws more on the extraction because the
tail's fingers are 50 um long, and the kit's model gives a wide finger more current at the same
bias (see above). The narrowest range is that of code 0 at every corner, at a 612 mV LO.

Design failures
---------------

Generators failed on a proc name
   A helper proc named ``snap`` replaced Magic's own ``snap`` command, which the kit's generators
   call, so every device after the first failed to draw. The proc was renamed ``ongrid``.

First device missing in batch mode
   With ``-dnull`` there is no box until one is set, and the first ``magic::gencell`` failed
   without it. The script sets the box (``box 0 0 0 0``) before placing anything.

N-well spacing of the trim pull-ups
   The three MIP wells, 2.5 um apart, were closer than the 1.27 um well spacing (nwell.2a, and
   hvi.5 in Magic's rules). One n-well is drawn over all three, which share ``vdd``.

Metal3 near the feedback capacitors
   The tank risers ended 0.4 um below the bottom plates of CFP and CFN, inside the 1.2 um and
   1.34 um spacings of unrelated metal3 to a MIM bottom plate and to the MIM layer (capm.2b_a,
   capm.11). The risers now end 1.4 um below the tank capacitors and the metal4 buses reach down
   to them.

Lone gate contacts under minimum area
   The gate contacts that no bar joins (MB bottom, MIN bottom, MIP top) are 0.067 um² of metal1,
   under the 0.083 um² minimum (m1.6). Each is widened to 0.6 um.

Via1 at the ends of the switch strips
   With the switch strips 9 um long, the via1 bands of MS1 ran to 0.075 um from the strip ends
   and Magic reported 24 via.5a errors (metal1 enclosure of via1) at their ends. Every switch band
   now stops 0.175 um short of the strip ends.

Extraction too slow to simulate
   Magic extracts every finger as its own transistor. With the tail as 250 fingers of 3 um, the RF
   pair as 40 fingers of 5 um and the quad as 24 fingers of 4 um, the extracted core held 332
   transistors against 17 in the schematic, and a Miller division probe took 30.6 s of CPU on the
   extraction against 3.1 s on the schematic (9.4 s with only the tail merged to 30 fingers and the
   RF pair at 10 um fingers). The first fix was fewer, longer fingers at the same W and L in both
   views: the tail as 30 fingers of 25 um, the RF pair as 10 fingers of 10 um each, every quad
   device as 4 fingers of 6 um, MS1 as 2 fingers of 9 um and MS2 as 4 fingers of 8 um, which gave
   81 transistors.

   That was still too many for the VCO bench, which holds the core as the oscillator's load. Its
   cost grows with the transistor count (24 in the VCO, 4 in the buffer, and the core), and it took
   518 to 604 CPU-s a corner with the 81-transistor extraction against 225 to 262 s with the
   17-transistor schematic. The second step halves the finger counts again in both views: the tail
   as 15 fingers of 50 um, the RF pair as 8 fingers of 12.5 um each (four pieces of 4), every quad
   device as 2 fingers of 12 um, MS0 and MS1 as one finger and MS2 as 2 fingers of 16 um. The
   extraction now holds 50 transistors. With it the VCO bench takes 343 CPU-s at tt (``signoff
   sim signoff/wiska.toml vco --corner tt``). The other corners were not rerun.

   One transient of the Miller probe deck (code 0, LO at 3.939 GHz, 36 ns, tt, one ngspice
   thread) takes the CPU below, and divides by two in every case:

   .. list-table::
      :header-rows: 1

      * - Core netlist
        - Transistors
        - CPU (s)
      * - schematic, 15-finger tail
        - 17
        - 1.11
      * - extraction, this layout
        - 50
        - 2.61
      * - extraction, 30-finger tail
        - 81
        - 2.86
      * - extraction, first layout
        - 332
        - 10.09

   The last step is in the netlist rather than the drawing. The benches simulate Magic's
   extraction with parallel fingers merged into one instance each (``m`` and ``mult``, see
   Extraction in the benches), 17 instances in all, which brings every bench that holds the core
   to within about 1.5 times its cost on the schematic.

   The gates of the multi-finger devices at 0.15 um are contacted at one end only, alternately top
   and bottom, because the kit's generator interleaves the poly contacts below a length of 0.26 um.
   With the kit's poly at 48.2 ohm per square the gate RC comes to about 13 ps in the RF pair
   (9.9 fF per 12.5 um finger) and 12 ps in the quad (9.2 fF per 12 um finger), against 9 ps and
   3 ps with the 10 um and 6 um fingers. Neither the schematic nor the extraction models gate
   resistance.

Switch band beside a shorter capacitor
   With MS1 as one finger of 18 um, its source band sat below the bottom plate of CBP1, and the
   metal3 pad that joins them overlapped the plate by 0.005 um. KLayout reported 4 m3.1 errors and
   Magic 2 met3.1 errors (metal3 width) on that sliver. Each switch band now reaches its plate
   through a metal2 jog that lands at least 0.6 um inside the plate.
