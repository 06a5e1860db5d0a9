* WISKA wire loads between cells

* Capacitance per length from the kit's Magic extraction rules (area and fringe to substrate):
* metal4 2 um wide 0.09 fF/um, metal2 0.5 um wide 0.085 fF/um, and about 0.03 fF/um between
* two lines of a differential pair 2 um apart. The shunt capacitors return to node 0, because
* these subcircuits have no vss port.

* vco_p, vco_n: oscillator to the Miller core's LO capacitors and the output buffer
* 150 um of paired metal4, 150 x 0.09 = 13.5 fF a side and 150 x 0.03 = 4.5 fF between
.subckt wire_tank a b
ca a 0 13.5f
cb b 0 13.5f
cab a b 4.5f
.ends wire_tank

* mil_p, mil_n: Miller core to its coil and the CML divider's input capacitors
* 100 um of paired metal4, 100 x 0.09 = 9 fF a side and 100 x 0.03 = 3 fF between
.subckt wire_mil a b
ca a 0 9f
cb b 0 9f
cab a b 3f
.ends wire_mil

* cml_p, cml_n: CML divider to the converter, the two cells side by side
* 40 um of paired metal2, 40 x 0.085 = 3.4 fF a side and 40 x 0.02 = 0.8 fF between
.subckt wire_cml a b
ca a 0 3.4f
cb b 0 3.4f
cab a b 0.8f
.ends wire_cml

* clk_hs: converter to the divide-by-8 beside it
* 40 um of metal2, 40 x 0.085 = 3.4 fF
.subckt wire_clk a
ca a 0 3.4f
.ends wire_clk

* fb: divide-by-8 to the PFD and the feedback divide-by-4 beside the pump
* 200 um of metal2, 200 x 0.085 = 17 fF
.subckt wire_fb a
ca a 0 17f
.ends wire_fb
