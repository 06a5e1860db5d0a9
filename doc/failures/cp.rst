Charge pump design failures
===========================

Replica amplifier input range
-----------------------------

A single differential pair cannot follow vcp over the control window of 0.40 V to vdd - 0.40 V. With
pfet_01v8 near 1 V of threshold, a pfet_01v8 pair stops at a common mode of about 0.4 V, and an
nfet_01v8 pair over a pfet_01v8 mirror needs about 0.85 V and loses its load headroom above about
1.05 V. The amplifier was changed to an nfet_01v8_lvt pair with pfet_01v8_lvt loads in parallel with
a pfet_01v8_lvt pair with nfet loads, both driving the dump node. The dump node then follows vcp
within 25 mV at 0.4 V and 45 mV at 1.3 V at tt.

Loop filter C3 counted twice
----------------------------

The first filter carried 0.5 pF of MIM on vtune, on the assumption that the varactors add about
0.5 pF. The vco bench then measured 0.65 to 1.07 pF on vtune while oscillating, so the total would
have reached 1.6 pF against the 1.0 pF that the phase margin allows (design review DR-3). The MIM
part of C3 was removed, and the varactors alone now form C3.

Pump enable that took half a microsecond
----------------------------------------

The first pump disabled itself by pulling its mirror gates to the rails, and its mirrors had L of
4 um (nfet) and 2 um (pfet), about 13 pF and 6 pF of gate. When en rose, the 20 uA reference had
to slew those gates back, which took about 300 ns, and for that time the pump delivered a few
femtocoulombs a cycle instead of about 120 fC at 300 ps of error. The testbench had held en high
from the operating point, so it never showed this. In the first closed transistor loop the pump
could not follow a 0.6 % frequency error, vtune ran the wrong way for 300 ns and the loop slipped
a cycle before it recovered.

The mirrors now stay biased, and en opens a series switch in each output branch instead (pfet
40/0.15 and nfet 8/0.15). The mirror lengths were halved, so their gates also charge within
about 100 ns after the bias starts. With en rising after start-up, the pump now delivers 108 fC in
its first cycles and 120 fC once settled at 300 ps of error. The cost is output resistance: the
up/dn mismatch over the window rose from 3.1 % to 5.8 % and the lock offset at vcp 0.9 V from
-0.7 ps to -10.5 ps at tt (benches/tb_pfdcp.sp), against the plan's 5 % budget.
