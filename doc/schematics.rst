Schematic drawings
==================

A leaf cell in ``cells/`` is drawn the way you would draw it by hand. Supplies sit at the top and
bottom, signals flow from left to right, devices are joined by wires, and labels are kept for ports
and long runs. Every device carries the reason for its size in a short text beside it. A redrawn
cell must netlist to exactly the circuit of the drawing it replaces, because the benches, the
layout and its LVS all start from ``build/netlist/CELL.spice``.

So far the Miller core is drawn this way. The other ten cells are still grids of labelled devices.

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

Results
-------

The netgen comparison compares schematic netlists only. It was run when the drawing replaced the
grid, before the design changes that followed the layout (the finger plan above and CT cut from
12.59 um to 12.04 um). No bench was rerun for the redraw itself, because the new netlist was
identical, line for line, to the old one. The old netlist had already lost the eight estimated
wire-load capacitors, which leave the schematic once the core is extracted.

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
