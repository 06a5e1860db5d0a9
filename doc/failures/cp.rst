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

Up source short at the slow and cold crossing
---------------------------------------------

At ss, 1.71 V, -40 C with resistors and MIM high, row 3 read 9.5 to 43.1 ps over the 30 samples
of the pfdcp bench (``signoff sim`` at ss_hot with temp -40, commit c050683), 16 of them beyond
30 ps, from a lock offset of about +26 ps with the feedback late. Without mismatch the dn sink
drew 2.5 to 4.1 % more than the up source over the settled range there, against +0.6 to -1.8 % at
tt, and through the reset overlap of about 340 ps that difference alone asks for 9 to 14 ps of
extra up time. The rest, about 10 ps, is the PFD and pump's own timing.

The cause is the up source's drain. The idle pump steers the source through the dump switch, a
pfet with its gate at vss, so psrc sits at that switch's source-gate voltage, which rises with the
pfet threshold in the cold, and the source's drain-source voltage shrinks there. The pfet diode
MPDIO had its drain on its gate, so its drain-source voltage grew with the threshold instead, and
the mirror's ratio moved with temperature and process.

MPDIO now carries MPRSW, a copy of the up switch at the same current density with its gate at
vss, between its drain and pg, so the diode's drain sits where psrc sits at every corner. The
diode and its feed MNPB were made four times wider for matching (4 ib), the switches wider for
headroom (32 um pfets, 8 um nfets), and the up source 159 um (3.9 times the diode) to centre the
offset. The figures below are nominal lock offsets at the PFD's pins with the core's drive, each
from the net charge a cycle at two feedback skews (scratch decks with the pfdcp bench's drive and
start state at commit c050683 with the pump changed, not a committed bench):

.. list-table::
   :header-rows: 1

   * - Pump
     - tt at vcp 0.6 / 0.9 / 1.2 V (ps)
     - ss, 1.71 V, -40 C (ps)
     - ff, 1.71 V, 105 C (ps)
   * - 20 um pfet and 4 um nfet switches, diode on its own drain (before)
     - +5.3 / +6.1 / +6.3
     - +25.9 / +21.5 / +19.0
     - -8.1 / -0.2 / +10.1
   * - Switch copy in the diode branch
     - +0.3 / +1.5 / +1.9
     - +16.4 / +13.5 / +10.4
     - -12.6 / -4.5 / +6.5
   * - Same with 10 um pfet switches
     - +1.0 / +2.7 / +5.0
     - +28.0 / +27.3 / +29.2
     - -12.7 / -2.7 / +17.2
   * - Same with 32 um pfet and 8 um nfet switches, 4x diode, 159 um source (kept)
     - +0.9 / -2.1 / -4.4
     - +12.2 / +3.2 / -1.6
     - -9.8 / -6.0 / +3.0

Three other changes were tried on the same decks and dropped. Equal up and dn output stages in the
PFD with 20 um nfet switches matched the gate edges within 3 ps, yet the pfet switches then
delivered more charge than the nfet switches, and the offsets read -16 to -61 ps over the corners.
A transmission gate for each series enable device held the branch nodes at vcp while idle, and
the offset then swung from -25 ps at vcp 0.6 V to +41 ps at 1.2 V. Stronger up output stages in
the PFD (1.6 times) moved every offset to +26 to +48 ps. The PFD is unchanged.

The pfdcp bench on the kept pump reads 5.9 to 26.6 ps over its 30 samples at the slow and cold
crossing, 4.4 to 16.4 ps at the fast and hot crossing (20.0 ps at worst before), and 14.0, 14.9 and
10.8 ps at worst at tt, ss_hot and ff_cold, against 16.7, 26.1 and 16.3 ps before (``signoff sim``
on the schematics of commit 2717603; the CI run of commit 8de437d gave the same figures at the
three corners and the slow and cold crossing). The samples' spread (9 ps
sigma at the crossing, 8 ps before) did not shrink with the four-times diode and its feed, so their
mismatch is not its main source; the rest of the spread was not separated. The up source now stands
3.4 to 4.1 % above the dn sink at vcp 0.6 V, and the pump's mismatch over the whole window rose to
5.4 to 6.6 % at the three corners and up to 8.5 % at the crossing corners (pfdlock bench, CI run
of commit 8de437d and ``scripts/crossings.py pfdlock``), which the open items list.
