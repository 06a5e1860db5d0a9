Schematic drawings
==================

A leaf cell in ``cells/`` is drawn the way you would draw it by hand. Supplies sit at the top and
bottom, signals flow from left to right, devices are joined by wires, and labels are kept for ports
and long runs. Every device carries the reason for its size in a short text beside it. A redrawn
cell must netlist to exactly the circuit of the drawing it replaces, because the benches, the
layout and its LVS all start from ``build/netlist/CELL.spice``.

Every leaf cell is drawn this way. The bias, pump, PFD and TSPC cells use the kit's
three-terminal transistor symbols (nfet3_01v8 and pfet3_01v8) with the body given as a property.
They netlist exactly as the four-terminal ones and spare each transistor a body label.

Checking a redrawn cell
-----------------------

Keep the netlist of the old drawing as ``build/netlist_old/CELL.spice``. Rebuild the netlist from
the new drawing and compare the two with netgen:

.. code-block:: sh

   rm -f build/netlist/CELL.spice && make netlist
   netgen -batch lvs "build/netlist_old/CELL.spice CELL" "build/netlist/CELL.spice CELL" \
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_CELL.out

The drawings agree when the report ends with "Circuits match uniquely." and lists no property
errors. Netgen treats the kit devices as black boxes here, but it still compares W, L and the
other instance parameters. Note that the kit's setup deletes ``nf`` before the comparison and
merges parallel devices, so a change of finger count alone still matches. The port order of the ``.subckt`` line must not change either, because
the benches instantiate each cell by position. Give the output file as the last argument, since
netgen otherwise writes ``comp.out`` into the working directory.

xschem joins a wire to a pin only at the pin's exact coordinate, and a net that is reached by wires
alone gets a generated name (``net1``). Where a bench or the layout refers to an internal net by
name, the drawing therefore names that wire with a ``lab_wire`` tag.

To look at a drawing without a display, plot it to SVG:

.. code-block:: sh

   xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -q -x --svg \
       --plotfile build/sch/CELL.svg cells/CELL.sch

Note that ImageMagick's own SVG renderer stops with "vector graphics nested too deeply" on the CSS
classes that xschem writes, and the PNG that ``convert`` then produces shows the symbols without
wires or text. Open the SVG in a browser, or replace each ``class`` by its inline ``style`` before
you convert it.

Miller core
-----------

The tail source MT and its bias diode MB sit at the bottom on the vss line, with the RF pair above
the tail and the LO quad above the pair. The two halves are mirrored about the tail. The quad drains
run up to the tank lines, where outp is the upper line and outn the lower one, and the fixed tank
capacitor CT bridges them. The LO inputs, their coupling capacitors and the vblo bias resistors are
on the left, together with the bias divider and its decoupling. Each feedback capacitor hangs from
its tank line on its own side and drives the RF gate below it.

The trim bank is placed to the right of the tank as one strip per bit, bit 2 at the top. In each
strip the trim pin drives the bias resistors of the switch node and the inverter that drives the
switch gate, so the pin position alone decides which port drives which bit. The gate of MQ3 and
the vbrf end of RFN use labels because those nets would otherwise need long runs across the core.
The tags xa, xb, tail, lgp, lgn, rfp, rfn, vblo, vbrf and the sp, sn and en nets of each bit keep
the net names of the old netlist.

The finger counts follow the layout's finger plan at the same W and L: MT has 15 fingers of 50 um,
MR1 and MR2 have 8 of 12.5 um each, every quad device has 2 of 12 um, MS0 and MS1 have one finger
(13 um and 18 um) and MS2 has 2 of 16 um. That is 50 transistors in all. Each size text gives
the reason for the finger width too, because the number of fingers sets the size of the extracted
netlist and so the cost of every bench that holds the core.

Bias generator
--------------

The drawing follows the current from left to right. The pd inverter is at the far left, followed
by the start-up circuit, the core, the V/R regulator and the output mirrors, whose drains fan out to
the output pins on the right.

The core is the self-biased loop of MP1, MP2, MN1, MN2 and RB. The pg column (MP1, MN2 and RB) is
on the left and the ng column (MP2 and MN1) on the right. The two devices of each pair face each
other, and each diode tie runs from its own column to the gate line between them. MPPD and MNSUI reach pg
from the left, and MNPD1 reaches ng from the right. The start-up devices MPSU, MNSUD and MNPD2
share the su column, which drives the gate of MNSUI.

In the V/R regulator the amplifier pair is placed with MNA (vr) on the left and MNB (vref) on the
right, so the output gv leaves the MNB column to the right without crossing the amplifier. The
reference divider (RDT, RDB and MNDV) stands right of the amplifier below the gv line, so RDT takes
vdd from a label. The gv line carries CC and MPPDV above it and the kick circuit (MPSK, MNSKD, MNSKP
and MNK) below it, and it ends at the gates of MPV and MPO4, crossing the vr wire of MPV once. MPSK
also takes vdd from a label. vr reaches MNA and MNSKD through labels, because a wire back to the
amplifier would cross the kick circuit and the divider.

The output mirrors are placed in a row under the vdd rail, MPO4 first and then MPO0, MPO1, MPO2,
MPO3 and MPO5. Each drain turns right at its own level, so no output line crosses another, and the
pins read from ib_ob at the top to ib_cp at the bottom. The bias lines pg and ng and the control
lines pd and pdb reach their gates through labels. The tags pg, ng, nr, su, vref, vdiv, tail, da,
gv, vr and sk keep every internal net name of the old netlist. MP2, MPO1, MPO2, MPO3 and MPO5, which
had no size text in the grid, now carry a short one, and the pd inverter keeps one text for both of
its devices.

The transistors use the kit's three-terminal symbols (nfet3_01v8 and pfet3_01v8) with the body
given by the body property, vss for every nfet and vdd for every pfet. These symbols netlist exactly
as the four-terminal ones, and they remove a body label from each transistor.

VCO
---

The two tank lines run across the right half of the drawing, outp above and outn below, and end
at the output pins on the right. The core sits at the right end, with MP1 and MP2 above the lines,
MN1 and MN2 below them and the tail MPT on the axis at the top. Each drain joins its own tank line,
and the gates of each side share a vertical run that joins the opposite line, so each run crosses
the other line without a dot. The wire-load estimates CWP and CWN hang from the tank lines next to
the output pins.

The bias chain is on the left. The ib input feeds RBC and the diode MNB, whose gate line runs
along the bottom to the mirrors MNM and MNM2. Their cascodes MNMC and MNMC2 take their gates from
ib above RBC. The tail reference (MPD over MPDC) and the generator reference (MPD2 over RLS) stand
above them, and the generator MPG, its cascode MPGC and the ladder RL0 to RL2 form the next column.
The ladder's taps feed the filters and the gate of MPDC. The pchg inverter is at the top left.

The four filters follow, each a column of its resistor over its capacitor to vss, with the
precharge switches beside the resistor. Their gates carry pchg and pchgb labels. The filtered
nodes flt_va, flt_vb, flt_bank and flt_vdd are long runs and reach their users through labels.

Two varactor columns come next, section 0 on flt_va and section 1 on flt_vb. In each, the coupling
capacitor, the varactor gate and the gate resistor hang from outp and are mirrored below outn,
and the two gate resistors meet at the column's bias label. The varactors use the three-terminal
symbol with vtune as the body property, so the vtune pin at the bottom names their wells.

The bank bits 3 to 0 follow as columns. Each band pin drives the switch driver (MIkP and MIkN,
on flt_vdd), whose output runs right along the middle of the column to the gate of the switch MSk.
The off-level driver (MJkP on flt_bank and MJkN) stands above that line and feeds both pull resistors.
The switch stands between the bank nodes, and the two MIM capacitors join those nodes to the
tank lines.

The tags tail, pbias, ydrain, ibd, vcas, va_raw, vb_raw, flt_va, flt_vb, flt_bank, flt_vdd, pchgb, gate0p to
gate1n, bank0p to bank3n, band0_b to band3_b and band0_f to band3_f name the internal nets. The
tank Q deck probes bank0p to bank3n by these names.

CML divide-by-2
---------------

The master latch is on the left and the slave latch on the right, and both are drawn the same way.
In each latch the clock pair sits above its tail and is mirrored about it. The track pair stands
over the first clock device and the cross-coupled hold pair over the second. The loads hang from
the vdd line at the top to two rails, where the p node (mp, outp) is the upper rail and the n node
(mn, outn) the lower one. The lower rail crosses the drain of the inner track device, and the hold
gates cross once between the hold devices, so each latch has two crossings. The tails and the bias
diode MB sit on the vss line at the bottom, with ib entering at MB.

The master rail mp runs on to the gate of MDS1, and the cgn line runs straight from the gate of
MCM2 to the gate of MCS1. The clock inputs enter on the left through CIP and CIN. RBP hangs from the
cgp line to vbp, RBN hangs under CIN to vbn, and the divider RD1, RD2 and RD3 forms a column to their
right with CDN and CDP beside it. The slave outputs leave on the right. The outn line crosses the
drain of MHS2, and its port is placed left of the outp port so that CW2 can hang from the outp line
without touching outn. The other wire-load capacitors hang from their own nets: CW0 and CW1 in the
master, CW3 in the slave, CW4 on the cgp line and CW5 on the cgn line.

Labels are kept for the long runs: cgn from the input stub, cgp at MCS2, mn at MDS2, ib at MTS,
and outp and outn at the master track gates, which close the divider loop. The tags tm, ts, mtr,
mho, str, sho, mp, mn, cgp, cgn, vbp and vbn keep the net names of the old netlist. The noise bench
probes xcml.str, xcml.sho and xcml.ts by these names. The size texts are those of the old drawing,
now at 0.15 instead of 0.2 so that the two texts of each pair fit beside their devices.

CML to CMOS converter
---------------------

The input pair M3 and M4 and its diode loads M5 and M6 sit left of centre and are mirrored about
the tail M2. The bias diode M1 and the ib input are at the bottom left of the tail. To the right,
M8 copies the d2 current into the nfet diode M9, whose gate line runs right to M10. M7 copies the
d1 current into node x, where M10 pulls down, so x is the single-ended output of the mirrors. The
two inverters (M11 with M12, then M13 with M14) follow on the right and drive out. The pfets hang
from the vdd line at the top, and the nfet sources run down to the vss line at the bottom.

The inputs enter on the left through C1 and C2. The divider R1, R6 and R2 forms a column between
the inputs and the pair. Its vbn node feeds R4 on the left and its vb node feeds R3 on the right,
so the input section has no crossing. The gate of M4 and the gate of M7 use labels (gn and d1),
because those nets would otherwise run across the pair. The tags gp, vb, vbn, tail, d1, d2, x, y
and z keep the net names of the old netlist. The noise bench probes xc2c.x, xc2c.z, xc2c.d1,
xc2c.d2, xc2c.y and xc2c.tail by these names. Each wire-load capacitor hangs from its own net.

Divide-by-8 counter
-------------------

The divide-by-8 counter tspc_div8 is drawn like the divide-by-4 counter, with a third stage and
the three output inverters at the right end. The line from the third stage (q3) drives the gates
of M41 and M42, whose drains (pre1) drive M43 and M44, whose drains (pre2) drive M45 and M46, and
their drains form the out port. The pfets hang from the vdd line at the top and the nfets stand
on the vss line at the bottom, as in the stages. The estimated wire loads keep their values and
hang from the lines they load. Cwclk (3 fF) sits on the clock input between the port and the
first stage, and Cwq1 (2 fF) on the line from the first stage to the second. The names of the b,
c, q and e nodes of every stage and of pre1 and pre2 must stay, because the noise bench probes
them by name.

Divide-by-4 counter
-------------------

The two TSPC stages of tspc_div4 are placed side by side between one vdd rail at the top and one
vss rail at the bottom, and the clock enters from the left. Each stage has three columns. The
input latch (M11 to M13) is on the left, the precharge and evaluate column (M14 to M16) in the
middle and the output column (M17 to M19) on the right, with the keeper M110 between the last two.
The weak inverter M111 and M112 is mirrored at the right edge of the stage, where it joins the
stage output. The output line of the first stage runs straight into the clock gate M22 of the
second stage, and the output line of the second stage is the out port.

The clock gates M14, M16 and M18 carry labels of their clock, and so do M24, M26 and M28 with q1.
The feedback of each stage (q1 or out to M11, M13 and M110) and the input of the weak inverter are
labelled as well, because a wire would have to cross the stage. Tags keep the names m, a, b, c and
e of each stage, and the netlist is unchanged. As in the PFD, the transistors use the kit's
three-terminal symbols with the body given as a property.

PFD
---

The PFD is drawn in four rows, and each row has its own vdd rail at the top and vss rail at the
bottom. The up path is the top row and the down path the third row. The two are drawn alike, and
matching devices of the two paths sit at the same x. The reset row lies between them, and the
sampling flops are in the bottom row. The vdd rails meet a bus on the left, where the vdd port is,
and the vss rails meet a bus on the right edge. The inputs ref and fb enter their buffers from the
left, and every output port is placed on the right edge.

In each path the signal runs along one line from the input buffer through the first three NAND2
gates of the latch. Each NAND gate has its pfets side by side under the vdd rail and its series
nfets in one column below the output line. The first input is wired to the left of the gate. The
other inputs are labelled at both of their gates, because they arrive from further along the row
or from another row (u4, u3 and rstd, and every input of the NAND3 and of the reset NAND4). After the
NAND3 the path splits. The upper branch passes the always-on transmission gate and the driver of
up or dn, and the lower branch passes the inverter and the driver of upb or dnb, with its own vdd
rail. The nfet gate of the transmission gate is tied to the vdd rail and the pfet gate to the vss
rail by wires.

The reset row contains the NAND4 of u1, u2, d1 and d2 and the two delay inverters that give rstd.
The bottom row contains the dummy inverter on fb_n, the delay line of five inverters from ref_n,
the two TSPC flops and the NAND2 that gives wide_pulse. The clocks clk_b and clk_a and the sampled
up and dn reach the flops by labels.

The size texts are those of the old drawing, one for each gate or buffer, and each is placed beside
the first device of its group. Tags keep every internal net name of the old netlist, including
the series nodes (u1_s0, rs_s0, wp_s0 and so on), because the pfdcp and noise benches refer to
the latch, reset and driver nodes by name.

The transistors use the kit's three-terminal symbols (nfet3_01v8 and pfet3_01v8) with the body
given by the body property, vss for every nfet and vdd for every pfet. This removes a body label
from each transistor, and the symbols netlist exactly as the four-terminal ones.

Charge pump
-----------

The pump core is drawn as two columns between the source MPSRC at the top and the sink MNSINK at
the bottom. The left column is the dump branch (MPSWD, dump, MNSWD). The right column is the output
branch, in which the enable devices MPEN and MNEN sit in series between the switches and the vcp
node. The two columns are mirror images, so the switch gates face outwards, with up and dnb on the
left and upb and dn on the right. MNPARKU and MNPARKD are placed between the columns and tie upout
and dnout to the dump column.

The vcp line leaves the output column to the right, passes the preset transmission gate (MNTG and
MPTG) and ends at the vcp pin. The preset divider (MPPRE, RPRE1, RPRE2 and MNPRE) stands below the
vcp line on the right, so MPPRE takes vdd from a label instead of the top rail.

The unity-gain buffer that holds dump at vcp is placed left of the core. Its two halves are mirror
images, with the nfet pair and its pfet mirror on the left and the pfet pair and its nfet mirror on
the right. The dump gates and outputs of both halves meet in the middle, and the output wire
crosses the oa_p wire once on its way to CDUMP and the dump column. The vcp inputs of both pairs
use labels. Further left are the ib diode MNDIO with MNPB, the pfet diode MPDIO that sets pg, with
MPRSW, a copy of the up switch with its gate on vss, drawn below it between its drain (pr) and pg,
and the two inverters that make enb and presetb. The bias lines ib and pg and the control lines en, enb,
preset and presetb reach their gates through labels.

The tags upout, dnout, psrc, nsink, dump, oa_n, oa_p, ntail, ptail, div_top, mid and div_bot keep
every internal net name of the old netlist, and pr names the diode's drain. Devices that had no size text in the grid (the second
device of each matched pair, MNPRE, MPTG and the preset inverter) now carry a short one, and each
inverter keeps one text for both of its devices. The transistors use the kit's three-terminal
symbols (nfet3_01v8, pfet3_01v8 and their lvt forms) with the body property set to vss for every
nfet and vdd for every pfet, which netlists exactly as the four-terminal symbols did.

Note that the pump_mirror fault patch edits the MNSINK and MPSRC lines by position, so you must
regenerate it whenever the drawing is saved again.

Loop filter
-----------

The vcp line runs along the top from its pin on the left, and vss runs along the bottom. The zero
branch (R1 above C1) and the ripple capacitor C2 hang between the two lines. R3 drops from the right
end of the vcp line to the vtune line, which leaves on the right. The resistor bodies run to the vss
line by wire. The tag zero keeps the name of the node between R1 and C1, because the loop benches
set its initial condition and read it by that name. The note on the missing C3 sits under the vtune
line.

Output buffer
-------------

The pair M3 and M4 sits under its load resistors R2 and R1 and is mirrored about the tail M2. The
tail and the bias diode M1 are at the bottom on the vss line, with ib entering at M1. The outputs
leave on the right, where outn is the upper line and outp the lower one, so the outn line crosses
the drain of M4 once.

The inputs enter on the left through C1 and C2. The gp line runs from C1 to the gate of M3, and R5
drops from it to the vb line. R6 hangs from the vb line to the gn line, and R3 and R4 form the
divider column at the right end of the vb line. The gate of M4 uses a gn label, because the gn net
would otherwise run across the pair. The tags tail, gp and vb keep the net names of the old
netlist. Each wire-load capacitor hangs from its own net: Cwip and Cwin on the input wires, Cwgp and
Cwgn on the gate lines, Cwn and Cwp on the output lines.

Results
-------

Each comparison below was run once, when the drawing replaced the grid, and compares schematic
netlists only. For the Miller core this was before the design changes that followed the layout
(the finger plan above and CT cut from 12.59 um to 12.04 um), and its old netlist had already lost
the eight estimated wire-load capacitors, which leave the schematic once the core is extracted.
For nine of the other cells the new netlist is identical to the old one byte for byte, with the
same device order, net names, wire-load capacitors and junction areas. No bench was rerun for a
redraw itself, and the benches of the whole run that follows simulate the new netlists. The
oscillator was redesigned later, and its row compares its drawing with the design netlist that it
was drawn from. The divide-by-8's output driver grew from one inverter to three after its
comparison, so its row describes the drawing as it was then.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Cell
     - Netgen command
     - Result
   * - miller_core
     - ``netgen -batch lvs "build/netlist_old/miller_core.spice miller_core"
       "build/netlist/miller_core.spice miller_core"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl``
     - Circuits match uniquely. 43 devices and 28 nets in each, no property errors, ports
       vdd vss lop lon outp outn trim2 trim1 trim0 ib in both.

   * - bias
     - ``netgen -batch lvs "build/netlist_old/bias.spice bias"
       "build/netlist/bias.spice bias"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_bias.out``
     - Circuits match uniquely. 35 devices and 21 nets in each, no property errors, ports
       vdd vss pd ib_vco ib_mil ib_cml ib_c2c ib_cp ib_ob in both.
       The new netlist is identical to the old one byte for byte. No bench was rerun.

   * - vco
     - ``netgen -batch lvs "design.spice vco" "build/netlist/vco.spice vco"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_vco.out``
     - The redesigned cell, drawn from its design netlist and compared with it. Circuits match
       uniquely, 87 devices and 48 nets in each, no property errors, ports vdd vss vtune band3
       band2 band1 band0 outp outn ib pchg in both.

   * - cml_div2
     - ``netgen -batch lvs "build/netlist_old/cml_div2.spice cml_div2"
       "build/netlist/cml_div2.spice cml_div2"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_cml_div2.out``
     - Circuits match uniquely. 34 devices and 19 nets in each, no property errors, ports
       vdd vss ckp ckn outp outn ib in both. The new netlist is identical to the old one byte
       for byte. No bench was rerun.

   * - cml2cmos
     - ``netgen -batch lvs "build/netlist_old/cml2cmos.spice cml2cmos"
       "build/netlist/cml2cmos.spice cml2cmos"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_cml2cmos.out``
     - Circuits match uniquely. 26 devices and 16 nets in each, no property errors, ports
       vdd vss inp inn out ib in both. The new netlist is identical to the old one byte for
       byte. No bench was rerun.

   * - tspc_div8
     - ``netgen -batch lvs "build/netlist_old/tspc_div8.spice tspc_div8"
       "build/netlist/tspc_div8.spice tspc_div8"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_tspc_div8.out``
     - Circuits match uniquely. 40 devices and 22 nets in each, no property errors, ports
       vdd vss clk out in both. The two netlists are identical byte for byte.

   * - tspc_div4
     - ``netgen -batch lvs "build/netlist_old/tspc_div4.spice tspc_div4"
       "build/netlist/tspc_div4.spice tspc_div4"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_tspc_div4.out``
     - Circuits match uniquely. 24 devices and 15 nets in each, no property errors, ports
       vdd vss clk out in both. The two netlists are identical byte for byte.

   * - pfd
     - ``netgen -batch lvs "build/netlist_old/pfd.spice pfd"
       "build/netlist/pfd.spice pfd"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_pfd.out``
     - Circuits match uniquely. 102 devices and 58 nets in each, no property errors, ports
       vdd vss ref fb up upb dn dnb wide_pulse in both. The two netlists are identical byte for
       byte.

   * - cp
     - ``netgen -batch lvs "build/netlist_old/cp.spice cp"
       "build/netlist/cp.spice cp"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_cp.out``
     - Circuits match uniquely. 34 devices and 25 nets in each, no property errors, ports
       vdd vss up upb dn dnb vcp ib en preset in both.
       The new netlist is identical to the old one byte for byte. No bench was rerun.

   * - loop_filter
     - ``netgen -batch lvs "build/netlist_old/loop_filter.spice loop_filter"
       "build/netlist/loop_filter.spice loop_filter"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_loop_filter.out``
     - Circuits match uniquely. 4 devices and 4 nets in each, no property errors, ports
       vcp vtune vss in both. The new netlist is identical to the old one byte for byte. No
       bench was rerun.

   * - outbuf
     - ``netgen -batch lvs "build/netlist_old/outbuf.spice outbuf"
       "build/netlist/outbuf.spice outbuf"
       $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl build/netgen_outbuf.out``
     - Circuits match uniquely. 18 devices and 11 nets in each, no property errors, ports
       vdd vss inp inn outp outn ib in both. The new netlist is identical to the old one byte
       for byte. No bench was rerun.
