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
-0.7 ps to -10.5 ps at tt (benches/pfdlock.sp), against the plan's 5 % budget.

Replica amplifier too weak for the lock point
---------------------------------------------

While the pump is idle, both sources are steered onto dump, so the replica amplifier must carry
the difference between the up and dn currents. With 20 uA tails and 2 um2 lvt pairs its
transconductance left dump up to 60 mV below vcp at vcp 1.2 V, and its own offset moved dump by
-31 to +42 mV over the first four mismatch samples at tt. At every switching edge psrc and nsink
jump by that difference, and the charge on their junctions and wiring goes into the filter. In
the pfdcp bench this was the largest part of the static phase error. The worst of the first
samples at tt gave 23.5 ps, mismatch in the pump alone gave 20.3 ps, mismatch in the PFD alone
8.2 ps, and no mismatch 4.9 ps.

Both tails now carry 80 uA, the lvt pairs are 32/1 (nfet) and 64/1 (pfet), and the mirror loads
are four times wider. With the idle pump at its DC operating point and no mismatch, dump now sits
within 17 mV of vcp over the settled range of 0.6 to 1.2 V at every corner, and the pump and PFD
take 1.14 to 1.31 mW (pfdlock bench).

Up source trimmed 2 % above dn
------------------------------

After the amplifier change the nominal lock offset was +12.1 ps at ss_hot, +4.8 ps at tt and
-6.2 ps at ff_cold (pfdcp bench, no mismatch), mainly because the dn sink draws 3 to 4 % more than
the up source at vcp 1.2 V. The up source was widened from 190 to 193.8 um (19 fingers of
10.2 um), which moves the corners to +9.0, -4.0 and -8.5 ps. At both ends of the settled range the
up and dn currents now differ by less than 2 % at every corner. The cost is at the low edge of
the window, where the dn sink runs short of headroom: over the whole window at ss_hot the worst
difference is now 8.9 %, against 7.0 % before.

Dump node after an enable
-------------------------

When en rises, the parked branches join the output, and the dump node and both source drains need
about ten reference cycles to reach their pulsed operating point. With the first amplifier the
net charge a cycle at aligned clocks moved from +6 fC to -3 fC over those cycles, for one mismatch
sample at ff_cold. A testbench that enables the pump and measures in the next cycle therefore
reads a wrong lock point. The pfdcp bench holds en high from the start and sets the PFD latches to
their idle state, so the pump starts at its operating point.

Loop gain taken from the static current
---------------------------------------

The model took the pump's static current as the loop gain, but near lock the reset overlap makes
the PFD and pump deliver more charge per unit phase error, so row 6 was met only on that
understatement and the nominal bandwidth stood about 25 % above 3.0 MHz. The model bench now
scales the pump by the charge a cycle between feedback skews of 0 and +10 ps at five vtune
points. With a 20 ps time step that charge carries about 0.5 fC of noise against 2.4 fC for 10 ps,
so those runs take a 2 ps step. At tt the near-lock slope was 1.06 times the static current at
mid-rail and 0.87 to 0.90 at the window's ends, where the pump's outputs lose headroom.

The output mirror went from 19 to 15 fingers (MPSRC 15.3 and MNSINK 15 times the diodes), which
cuts the static current from 455 to 360 uA at tt. The model bench (``signoff sim`` at each corner
on that pump) gives a nominal unity-gain bandwidth of 2.97, 3.07 and 2.96 MHz at tt, ss_hot and
ff_cold, 2.35 to 3.16 MHz where the cold starts settle, and 68.8 degrees or more of phase margin.
The pump's mismatch over the model's window fell from 6.4 to 4.9 % at tt.
