* Miller tank coil
* L 7.0 nH differential (3.5 nH each half, centre tap ct), Q 10 at 2.4 GHz
.subckt ind_mil p n ct
l1 p a 3.5n
r1 a ct 5.05
l2 ct b 3.5n
r2 b n 5.05

* substrate loss at each end
* The shunt branches return to node 0, because the subcircuit has no vss port.
cp p sp 25f
rp sp 0 300
cn n sn 25f
rn sn 0 300
.ends ind_mil
