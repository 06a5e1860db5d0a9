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
trim1 trim0 ib pchg``.

Floorplan
---------

The cell is 106 um wide and 189.3 um tall (20066 um²). The core's devices are stacked on one
vertical axis (x = 0), from the bias diode at the bottom to the trim inverters at the top.

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - -5.5 to 7
     - ground bar, ``pchg``, ``pchgb``, ``flt_lo``, ``vbrf`` and ``flt_rf`` lines, bias diode MB
       with the ``ib`` and ground lines
   * - 7.6 to 59.4
     - tail MT as one row of 15 fingers of 50 um
   * - 60.4 to 76.3
     - RF pair MR1/MR2 as four pieces of 4 fingers of 12.5 um, with the ``rfp`` and ``rfn`` lines
       above
   * - 77.0 to 92.4
     - LO quad MQ1 to MQ4, each 2 fingers of 12 um, with the ``lgp`` and ``lgn`` lines above
   * - 94.5 to 116.9
     - tank capacitors CFP, CT and CFN
   * - 115.5 to 169.9
     - trim bank, one row for each bit, with its switch MS on the axis and its resistors RSP and
       RSN beside the capacitors
   * - 170.9 to 183.8
     - trim inverters, ground, supply and trim lines

The bias network sits on both sides of the transistor stack: the LO coupling capacitors CLP and
CLN, the bias feeds RLP, RFP, RLN and RFN, the divider RD1, RD2 (left) and RD3 (right), and the
two bias filters in the lower corners, the quad's on the left and the RF pair's on the right.
Ground and supply rails 2 um wide run up both edges. ``make layout-plot`` draws the layout into
``doc/plots/miller_layout.png``, which shows the GDS of commit c317eaa.

.. image:: plots/miller_layout.png
   :alt: Miller core layout

Every size is set in the block of variables at the top of the script, with the reason for each
size beside it. The capacitors of the trim bank and CT are there too (``c_bit`` and ``c_tank``),
so you can re-centre them after extraction and rebuild. Every transistor has the finger count and
finger width of the schematic. Note that LVS cannot catch a difference here, because the kit's
netgen setup deletes ``nf`` and merges parallel fingers, so only the total W and L are compared.
When you change a finger plan, change it in both views and check the device list of the
extracted netlist.

Bias filters
------------

The divider taps ``vblo`` (about 0.8 vdd) and ``vbrf`` (about 0.56 vdd) no longer feed the gates
directly. Each tap drives a filter resistor into a filtered node, which carries no DC current and
feeds the bias resistors of its gates. The nodes are named ``flt_lo`` (quad gates) and ``flt_rf``
(RF gates) and are labelled in the layout, so the names survive extraction and a layout fault.

.. list-table::
   :header-rows: 1

   * - Part
     - Quad gates
     - RF gates
     - Size
   * - filter resistor
     - RFL
     - RFR
     - res_high_po_0p35, 20 segments of 32.6 um in one serpentine (650.3 um, 724 kohm)
   * - filter capacitors
     - CFL1, CFL2
     - CFR1, CFR2
     - cap_mim_m3_1, two plates of 18 x 30 um (2.2 pF in all), bottom plates on ``vss``
   * - bypass while ``pchg`` is high
     - MSL
     - MSRP with MSRN
     - pfet_01v8_lvt, two fingers of 4 um at 0.35 um, its well tied to the tap. MSRN is an
       nfet_01v8 of 2 um
   * - inverter of ``pchg``
     - MIPC, MINC
     -
     - 1 um and 0.5 um, as the trim inverters

The filter alone has its corner at 100 kHz (724 kohm and 2.2 pF). The bias feeds and coupling
capacitors that hang on each node lower the corner seen from the tap (table below). The bypass
switches short each filter resistor while ``pchg`` is high, so the nodes follow their taps during
the bias cell's start-up and about 200 ns beyond. The taps must settle within that time, so the divider runs at 91 uA (3.1 and 4.8
kohm at the taps). MSL needs no nfet, because ``flt_lo`` sits only 0.35 V below vdd. At mid-rail
the transmission gate's pfet does the work at the slow corners, and its well on the tap removes
the body effect that would otherwise turn it off at ss, 1.71 V, -40 C.

Each resistor lies under the lower plate of its filter, and the bottom plates of both plates meet
the ground rail. The top plates are joined by a metal4 strap beside them, which drops through
metal3 to the bias line of its node. The bypass devices sit under the plates, with the inverter
beside MSL. ``pchg`` and ``pchgb`` run along the bottom of the cell to the gates on both sides, and
the ``pchg`` port is a label on its line (metal2) at the axis.

The milcore bench checks the filters at each corner. It releases pd 10 ns after a 50 ns supply
ramp, the earliest a cold start can, and reads each filtered node 20 ns after ``pchg`` falls
against the final value of its tap. An AC run with the coil's centre tap on a quiet supply gives
the corner seen from the tap and the share of 10 MHz vdd ripple that reaches the node through the
divider. The ripple that reaches the RF gates through CFP and CFN, from the tank's centre tap at
vdd, is common mode and not part of the filter. The figures come from ``signoff run
signoff/miller_core.toml`` on commit c317eaa (extracted core, bias cell).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``pchg_ns``, pchg after pd (ns)
     - 202
     - 235
     - 162
   * - ``release_lo_mv``, ``flt_lo`` from its tap (mV)
     - 3.78
     - 2.12
     - 5.26
   * - ``release_rf_mv``, ``flt_rf`` from its tap (mV)
     - -0.91
     - -3.31
     - 0.70
   * - ``filter_lo_khz``, corner of ``flt_lo`` (kHz)
     - 75.8
     - 58.8
     - 99.7
   * - ``filter_rf_khz``, corner of ``flt_rf`` (kHz)
     - 53.8
     - 41.3
     - 71.5
   * - ``ripple_lo_pct``, vdd ripple at 10 MHz on ``flt_lo`` (%)
     - 0.65
     - 0.55
     - 0.83
   * - ``ripple_rf_pct``, vdd ripple at 10 MHz on ``flt_rf`` (%)
     - 0.36
     - 0.35
     - 0.41

The positive offsets of ``flt_lo`` are the charge that MSL's channel and the ``pchg`` line leave
on the node as the switch opens. They decay with the filter's own time constant of about 2 us.

The same bench was run at the slow, cold and the fast, hot crossings as points of the sign-off
corners (``signoff sim signoff/miller_core.toml milcore --corner ss_hot --at temp=-40`` and
``--corner ff_cold --at temp=105 --at vdd=1.71``, commit 6361853), where the bias cell gives
12.6 uA and 33 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C, high
     - ff, 1.71 V, 105 C, low
   * - ``pchg_ns`` (ns)
     - 237
     - 164
   * - ``release_lo_mv`` / ``release_rf_mv`` (mV)
     - 0.95 / -4.06
     - 4.77 / -0.16
   * - ``filter_lo_khz`` / ``filter_rf_khz`` (kHz)
     - 63.4 / 44.8
     - 92.4 / 63.8
   * - ``range_min_pct``, narrowest range at 600 mV (%)
     - 27.7
     - 21.8

Trim bank
---------

The bank rows are drawn by bit: bit 0 (CBP0/CBN0, MS0) at the top, bit 2 at the bottom. Which
port drives which bit is set once, in the list ``trim_port`` near the top of the script. Only the
port labels on the three trim lines follow that list, so swapping two entries swaps two bits and
changes no wire. Each inverter (MIN and MIP) drives its switch gate through its own metal3 lane
down the centre. The planted fault trim_swap swaps bits 0 and 2 this way, and in the schematic
alike. The row ``tank_order`` of ``signoff/miller_core.toml`` catches it, because codes 3 and 4
then step the tank down.

The switches are taller than their capacitors (MS1 is one finger of 18 um beside an 8.69 um
capacitor), so the rows are spaced by the switch height, and each switch band reaches the bottom
plate of its capacitor through a short metal2 jog that lands at least 0.6 um inside the plate.
The switch-node resistors start 14 um above the bit 2 row, which keeps the row centre of bit 0
below their top ends.

Symmetry
--------

The two halves are mirror images about the axis, with ``outp`` on the left and ``outn`` on the
right. Each pair of capacitors (CFP/CFN, CBPk/CBNk, CLP/CLN) is one capacitor placed twice, one
of them flipped, so the two are mirror images. The tank buses, risers and the switch-node wiring
are equal on both sides.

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
- The quad's filter is on the left and the RF pair's on the right. Their plates and resistors are
  mirror images, but their bypass devices differ, and the inverter of ``pchg`` sits on the left.
- The trim inverters sit left of the axis.

Guard rings and supplies
------------------------

Every transistor has the generator's guard ring. The rings of the RF pair and of the quad are
joined in each row with local interconnect and tied to ground at the outer pieces. Ground (``vss``)
is the only net that taps the substrate, and the resistors have no ring of their own, so their
body is that ground. The wells of MSL and MSRP are tied to ``vblo`` and ``vbrf``, and the
inverter's pull-up ties its own well to ``vdd``.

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
   * - ``ib``, bias, precharge and trim lines
     - metal2 0.4 um or metal3 0.5 to 0.6 um
   * - ``flt_lo``, ``flt_rf``
     - metal4 strap 1 um wide joining the filter's top plates, metal3 riser 0.6 um wide to the
       bias line
   * - ``lop``, ``lon``
     - the top plates of CLP and CLN (metal4)

Every join between layers is an explicit contact or via drawn by the script. The via that joins
``ib`` to the gate and drain of MB (the line after the comment "Join ib to the diode's gate and
drain") is the only contact between them. A copy of the script without that line fails LVS, with
``ib`` missing one gate and one drain of an nfet_01v8.

Wire loads between cells
------------------------

The extraction holds the core's own wiring. The wires between the cells of ``spice/pll_core.spice``
are estimates in ``spice/wire_loads.spice``, one small subcircuit a net, placed in ``pll_core``
and in the miller and milcore benches wherever the net appears. Each capacitor is the estimated
length times the capacitance per length from the kit's Magic extraction rules (area and fringe
to the substrate). The shunt capacitors return to node 0.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Nets
     - Estimate
     - Each side to ground (fF)
     - Between the two (fF)
   * - ``wire_tank a b``
     - ``vco_p``, ``vco_n``, oscillator to the Miller core and output buffer
     - 150 um of paired metal4, 2 um wide
     - 13.5
     - 4.5
   * - ``wire_mil a b``
     - ``mil_p``, ``mil_n``, Miller core to its coil and the CML divider
     - 100 um of paired metal4, 2 um wide
     - 9
     - 3
   * - ``wire_cml a b``
     - ``cml_p``, ``cml_n``, CML divider to the converter
     - 40 um of paired metal2
     - 3.4
     - 0.8
   * - ``wire_clk a``
     - ``clk_hs``, converter to the divide-by-8
     - 40 um of metal2
     - 3.4
     -
   * - ``wire_fb a``
     - ``fb``, divide-by-8 to the PFD and the feedback divide-by-4
     - 200 um of metal2
     - 17
     -

In the miller bench ``wire_tank`` sits on the oscillator's tank and on the Miller core's LO pins,
``wire_mil`` on the Miller tank, ``wire_cml`` on the CML divider's outputs and ``wire_clk`` on the
converter's output. Note that ``pll_core`` includes ``wire_loads.spice`` by a path relative to its
own folder, so a copy of ``pll_core.spice`` elsewhere must carry that include with it.

Results
-------

The figures below come from ``signoff run signoff/miller_core.toml`` on commit c317eaa (SIGNOFF
PASS, both faults caught) and from ``signoff extract`` of that layout. Wire resistance is not extracted (capacitance only).

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - 0 errors
   * - LVS
     - match (61 devices after merging, 32 nets)
   * - ``miller_core.area_um2``
     - 20066
   * - ``miller_core.wiring_fF``
     - 1005
   * - transistors in Magic's extraction
     - 57, merged to 22 instances for simulation

Capacitance extracted on the internal nets:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted total (fF)
     - To ``vss`` (fF)
     - Largest couplings (fF)
   * - ``outp``
     - 99.4
     - 7.9
     - ``rfp`` 43.8, ``outn`` 12.9, ``sp2`` 12.3
   * - ``outn``
     - 103.5
     - 11.3
     - ``rfn`` 44.2, ``outp`` 12.9, ``sn2`` 12.3
   * - ``lgp``
     - 39.2
     - 13.9
     - ``lop`` 17.5
   * - ``lgn``
     - 39.9
     - 14.4
     - ``lon`` 17.5
   * - ``rfp``
     - 74.1
     - 20.4
     - ``outp`` 43.8
   * - ``rfn``
     - 75.3
     - 19.8
     - ``outn`` 44.2
   * - ``xa``
     - 40.3
     - 8.2
     - ``tail`` 17.8
   * - ``xb``
     - 37.9
     - 6.3
     - ``tail`` 16.8
   * - ``tail``
     - 173.6
     - 110.9
     - ``ib`` 22.0, ``xa`` 17.8
   * - ``flt_lo``
     - 119.9
     - 109.4
     - ``vbrf`` 3.1, ``pchg`` 2.7
   * - ``flt_rf``
     - 118.2
     - 110.2
     - ``vbrf`` 5.2, ``flt_lo`` 2.1

Most of the load on ``outp``, ``outn``, ``lgp``, ``lgn``, ``rfp`` and ``rfn`` is coupling between
the two plates of their own MIM capacitors (``outp`` to ``rfp`` across CFP, for example), which
Magic extracts beside the capacitor device. Most of the load on ``tail`` is to ground and to
``ib``, from the bands, straps and gate bars of the tail row. The filtered nodes carry their own
plates' edges and the serpentines under them, all to ground, which only adds to the filters. Note
that ``pchg`` couples 2.7 fF into ``flt_lo`` along the bottom lines, so its fall moves ``flt_lo``
by about 1 mV.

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

Trim centring
-------------

CT and the three bank bits are fitted on the extraction so that the division range of codes 0 and
1, which serve three bands each and see the smallest LO swing, is centred on their bands at
ss_hot. Each code's tank frequency is close to ``1 / (a + b0 + b1 + b2)^0.5``, where a bank bit
adds its term while its switch is on, so four figures of the loaded tank set all eight codes. A
plain least-squares fit to the band centres put code 4 below code 3, because the map's steps
shrink towards the top while a binary bank's steps grow. The fit in use keeps every code at least
0.8 % above the one below, which gives CT 11.52 um and bits of 6.33, 8.69 and 11.25 um (``c_tank``
and ``c_bit`` in the script, CT and CBPk/CBNk in the schematic).

The loaded tank's peak of every code, from the miller bench on commit 42ee078 (``signoff sim
signoff/wiska.toml miller``, one run a corner, extracted core):

.. list-table::
   :header-rows: 1

   * - Code
     - tt (GHz)
     - ss_hot (GHz)
     - ff_cold (GHz)
     - Loaded Q at ss_hot
     - (2/pi) gm Rp at ss_hot
   * - 0
     - 2.2600
     - 2.1500
     - 2.3825
     - 5.97
     - 3.32
   * - 1
     - 2.3175
     - 2.2075
     - 2.4400
     - 6.05
     - 3.46
   * - 2
     - 2.3800
     - 2.2700
     - 2.5050
     - 6.26
     - 3.67
   * - 3
     - 2.4475
     - 2.3375
     - 2.5725
     - 6.36
     - 3.85
   * - 4
     - 2.4775
     - 2.3650
     - 2.6025
     - 6.44
     - 3.95
   * - 5
     - 2.5525
     - 2.4425
     - 2.6800
     - 6.65
     - 4.18
   * - 6
     - 2.6375
     - 2.5250
     - 2.7650
     - 7.01
     - 4.55
   * - 7
     - 2.7325
     - 2.6225
     - 2.8575
     - 7.23
     - 4.91

Bench results
-------------

The miller figures come from ``signoff sim signoff/wiska.toml miller --corner tt,ss_hot,ff_cold``
on commit 42ee078 and the milcore figures from ``signoff run signoff/miller_core.toml`` on commit
c317eaa, which holds the same core. Both use the extracted core, the bias cell and the wire loads,
and the oscillator is the one on commit 42ee078.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - Least margin beyond a band's edge (%)
     - 9 or more
     - 5.81
     - 9 or more
     - miller (row 2)
   * - Feedback edges where the divider cannot divide
     - 0
     - 0
     - 0
     - miller (``divider_silent``)
   * - Least LO swing over the bands (mV differential peak)
     - 833
     - 515
     - 1100
     - miller
   * - Narrowest division range of the eight codes at 600 mV (%)
     - 34.2
     - 23.3
     - 55.9
     - milcore (``code_range``)
   * - Least rise of the tank's peak from one code to the next (%)
     - 1.23
     - 1.18
     - 1.17
     - milcore (``tank_order``)
   * - Core and coil power at the middle code (mW)
     - 9.78
     - 8.64
     - 9.59
     - miller
   * - ``cpu_s`` of miller
     - 794
     - 1018
     - 901
     -
   * - ``cpu_s`` of milcore
     - 1072
     - 1020
     - 850
     -

The least margin at ss_hot is that of code 0, 5.81 % below and 6.0 % above its three bands, on a
LO of 515 mV. The bench does not resolve a margin beyond 9 %. The narrowest range is that of code
0 at every corner.

Both benches now run three to four times their budget of 4 and 3 minutes a corner. Every probe
holds the bias cell, which doubles its CPU time (one division probe at ss_hot took 11.4 s of CPU
with the bias cell and 5.5 s with ideal currents), and the runs shared eight cores with other
simulations. The filters and the larger extraction add about 12 % a time step.

Gate resistance
---------------

The gates of the RF pair and the quad are contacted at one end only (see Extraction too slow to
simulate below), with a gate RC of about 12 to 13 ps, and the extraction holds no resistance. The
benches therefore do not see the gate resistance, which is estimated to narrow each code's
division range by 0.9 %. Until the gates are contacted at both ends, read every margin in these
notes as 0.9 % larger than the layout will give. The least margin at ss_hot leaves room for it.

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

Filter plates too close
   The two plates of each bias filter were first stacked 1.0 um apart. KLayout reported capm.2b
   (1.2 um between bottom plates), and Magic capm.11 and met3.3c where both plates meet the ground
   rail. They are now 1.4 um apart.

Bypass pfets drawn twice as wide
   The kit's generator takes the width of one finger, while the schematic gives the total. The
   first drawing of the two-finger bypass pfets passed 8 um and drew 16 um. The taller devices ran
   into their gate wiring (met1.2 in Magic, m1.2 in KLayout) and shorted ``flt_lo`` to a gate,
   which LVS reported. The script now passes 4 um.
