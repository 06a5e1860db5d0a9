VCO design failures
===================

Core without headroom
---------------------

The first core (nfet pair 24 um, pfet pair 48 um, both at 0.15 um, 1 nH coil) did not start at
tt. The pfet_01v8 pair needs about 0.9 V of gate drive and the nfet pair about 0.8 V, so the pfet
tail was left with 55 mV across it and ran in deep triode. Only 1.1 mA flowed, and the loop gain
stayed below one.

The core was widened (nfet 24 um in 4 um fingers, pfet 140 um in 2 um fingers, since the pfet
gives more current per width in narrow fingers) and the tail to 1200 um. The coil went to 1.5 nH,
so 2.5 mA gives about 1 V differential peak. The tail still runs near triode at tt, which you
should keep in mind when reading the supply pushing.

Varactor on the flat part of its C-V
-------------------------------------

With the varactor gates biased at vdd, the control window fell on the accumulation plateau. Kvco
was 57 MHz/V at 0.6 V and 336 MHz/V at 1.2 V on the top band. A single gate bias between 0.75 and
0.9 vdd put the steep part of the C-V inside the window instead, and Kvco then varied by 5 to 1 or
more over mid-rail +-0.3 V (76 to 554 MHz/V in the worst case). The accumulation-to-depletion edge
of the pfet_01v8 is only about 0.6 V wide.

The varactor was split into two sections, with gates at 0.57 vdd (divider) and at vdd, sized 2 to
3. Their edges sit side by side, and Kvco stays within 25 % of its mid-rail value over mid-rail
+-0.3 V at tt. The lower section reaches the bottom of its C-V near the top of the window, but the
upper section is then on its steepest part and keeps the sum monotonic.

Fixed point time at the slow corner
-----------------------------------

The bench first spent 5 ns on every 25 mV step. At ss_hot band 0 runs near 3.9 GHz at the bottom
of the rail, which gave 19 cycles in a step, and the bench stopped. The time per step now follows
a frequency floor of 3.6 GHz times 1.0095 per band, which keeps 21 cycles in every step at every
corner.

First ramp step off the curve
-----------------------------

The first 25 mV step read 5 to 30 MHz away from the rest of the curve, so the rail monotonicity
check failed on most bands. vtune sits at 0 V during start-up, so every start-up cycle fell into
the first interval of the ramp. The measurement now counts only the edges after the settling time,
and a test with a different start-up frequency covers it.

Lower varactor section at the top of the rail
---------------------------------------------

With the lower section's gates at 0.55 vdd, bands 14 and 15 at ss_hot turned by 0.1 MHz over the
last 25 mV step below the rail (1.70 V). At 105 C the lower section reaches inversion earlier, and
its rising capacitance there cancels the upper section's fall. The divider was moved to 0.57 vdd,
which shifts the turn up by about 35 mV. A larger shift costs Kvco flatness at ff_cold.

Bench over its CPU budget
-------------------------

The vco bench took 415 CPU seconds at tt on a loaded machine (11 to 15 minutes in a whole sign-off
run) against its budget of 5 CPU minutes a corner. Every trap step was at the 4 ps limit, and three
quarters of the time went into device evaluation, so the cost followed the simulated time alone:
16 bands of 25 ns start-up and 72 ramp points of 13 cycles each, about 4.6 us in all.

A point now holds 7 cycles at the frequency floor, and the start-up kick was raised from 200 uA
to 3 mA for 200 ps. The tank then reaches its full swing in about 5 ns without the overshoot of
the slow start, so the settling time went from 25 to 16 ns. The step stays at 4 ps, about 50 a
cycle. Saving only the five written vectors cut the memory by a third but not the time. The
bench now takes 246, 257 and 237 CPU seconds at tt, ss_hot and ff_cold with every core of the
machine busy.

The faster ramp has a cost. The varactor gates follow vtune through their bias resistors, so the
ramp reads the curve late, by about 10 mV at the old rate and 20 mV at the new one. At tt this
lowers the frequency near mid-rail by a further 2 to 4 MHz, Kvco at mid-rail -0.3 V by up to 5 %
and the window-edge capacitance by about 1 %. The range and overlap figures moved by less than
2 MHz and 0.05 %. The smallest step between two points, at the bottom of the rail, stayed at
0.71 to 0.91 MHz.

No start-up when slow and cold
------------------------------

At the crossing corner ss_cold (ss, 1.71 V, -40 C, high resistors and MIM) the oscillator does not
start, and the vco bench stops at band 0. The PMOS tail sits 10 mV below the supply, so it is in
deep triode, and the core draws 0.47 mA at its DC point against 1.92 mA at tt. At -40 C in the
ss corner, the gate-source voltages of the NMOS and PMOS pairs stacked in series add up to more
than the 1.71 V supply at the design current. With
vtune fixed, the kick rings down in bands 0 and 8 at vtune 0, 0.9 V and 1.71 V, and in band 15 at
0 and 0.9 V. Only band 15 at the top of the rail keeps oscillating. The redesign below mends it
with low-threshold pairs and a tail whose reference copies its drain voltage.

Turn at the top of the rail when fast and hot at low supply
-----------------------------------------------------------

At the crossing corner ff_hot (ff, 1.71 V, 105 C, low resistors and MIM) every band falls by 0.3
to 0.6 MHz over the last 25 mV step below the rail, and bands 13 to 15 over the last two. The row
for rail monotonicity fails there. It looks like the turn that ss_hot showed before the lower
varactor section's divider moved to 0.57 vdd, where the lower section reaches inversion near the
rail at 105 C. The lower threshold of the ff pfet_01v8 probably moves it down by more than the
35 mV that the divider gained. The old bench settings (13 cycles a point, 25 ns of settling) show
the same turn, slightly larger, so the bench change did not cause it. The redesign mends it by
taking the varactors' source and drain off vtune (attempt 2 below).

Redesign for the whole range
----------------------------

The oscillator was redesigned to start at every point of the range, to lose less in its bank
switches, and to keep its bands and biases from following vdd. The pairs are low-threshold
devices (nfet_01v8_lvt 135/0.15 and pfet_01v8_lvt 150/0.35), the tail is 4800 um wide and its
reference holds the tail's drain voltage, the varactor gates and the bank's off-state level come
from a ladder fed by a copy of ib, and every one of those nodes is filtered near 100 kHz and
pre-charged while pchg is high. The notes below are the attempts that missed a limit on the way.

Attempt 1: bands that follow temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first low-threshold core had a pfet_01v8_lvt pair of 200/0.35 um. Its large gate moves the
tank capacitance with threshold voltage, so every band fell by 6 % from -40 to 105 C and lay lower
at ff than at ss. Band 15 then missed its 3 % margin above 4.90 GHz at ff_hot. The PMOS pair was
cut to 150 um and the NMOS pair widened, which keeps the headroom at ss, 1.71 V, -40 C and brings
the drift of band 15 to about 1.4 % over the temperature range. The NMOS pair ended at 135 um,
once the other attempts had settled the tank's fixed capacitance.

Attempt 2: varactors that invert at the top of the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With source and drain on vtune, a pfet_01v8 varactor inverts once vtune rises about 0.5 V above
its gate, and its capacitance rises again. With gate biases that do not follow vdd, the lower
section inverted near the rail at ff_cold, and every band fell by 4 to 6 MHz a step over the last
0.2 V. Holding one section's gate at a filtered copy of vdd mended the rail but gave up to
120 MHz/V of supply pushing at the lock points. The source and drain of every varactor now go to
vss and only the well is on vtune. The gate then never falls below the source, so the channel
cannot invert, the capacitance falls monotonically over the whole rail at every corner, and both
gate biases can come from the ladder (0.65 V and 1.25 V at tt).

Attempt 3: supply pushing through the bias chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ladder hung from a PMOS mirror whose drain voltage followed vdd, and the tail's diode
did not see the tail's drain voltage. Channel-length modulation moved the ladder and tail currents
by 10 to 15 %/V, and the pushing read -95 to -246 MHz/V at tt. The NMOS legs are now cascoded,
the tail reference MPD holds its drain near the tail's through MPDC, and the generator MPG is
cascoded by MPGC from a reference of its own. With the bias cell on a fixed supply, the cell now
pushes by less than 1 MHz/V at tt and by about -9 MHz/V at ss_hot, mostly through the tail
reference, whose cascode MPDC has little drain voltage to spare when hot. The ripple bench reads 20 to 30, 28 to 46 and 17 to 24 MHz/V at the lock points at tt,
ss_hot and ff_cold, so the aim of 24 MHz/V is met at ff_cold only. The rest comes from the bias
cell's ib_vco, which moves by 3.3, 4.5 and 2.7 %/V with vdd at those corners, while the
oscillator's frequency falls by 700 to 850 MHz for a unit change of ln ib, about two thirds of it
through the tail current and the amplitude and one third through the ladder. Note that a
two-copy bench at vdd +- 10 mV reads the static pushing, which the 100 kHz filters do not reduce.

Attempt 4: filters that missed their pre-charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 175 uA ladder could not charge 4.5 pF filter capacitors and the varactor gate networks through
the precharge switches before pchg fell: flt_vb was 0.3 V short 220 ns after pd release, and the
frequency kept drifting for microseconds. The ladder now carries 0.86 mA, so its taps settle the
filters within about 150 ns. The generator also started late, about 90 ns after pd release,
because ib had to charge 1.5 pF of long-channel mirror gates. The NMOS mirrors are now 1 um long
and their cascodes 0.5 um, and the ladder starts about 50 ns after pd release at ss, 1.71 V,
105 C, where pchg is shortest among the start-up points.

Attempt 5: start-up charge that the filters hold for microseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tank's mean voltage falls by about 0.16 V when the oscillation builds up (0.64 V at the DC
point, 0.48 V oscillating at tt). The coupling capacitors carry that step onto the varactor
gates, and with 1 pF filters the gate networks pulled flt_va and flt_vb down by 48 and 90 mV, which the
100 kHz filters restore only over microseconds. A natural start hides it, because the precharge
is still on while the amplitude grows, but every bench that kicks the tank from its DC point
read the bands 0.44 % high. The flt_va and flt_vb filters now hold 10 pF each, so the same step moves
them by about 6 and 23 mV and the kicked benches read about 0.1 % high. The filter resistors are
shorter to keep the corner near 100 kHz.

Note that the same coupling makes flt_va and flt_vb follow vtune a little: a fast change of vtune moves
flt_vb by about 5 % of the change and flt_va by about 2 %, which the filters undo over about 1.6 us. Above
100 kHz the oscillator's gain is therefore about 4 % below its static Kvco, and the vco bench,
which ramps the whole rail in about 70 ns a band, reads the fast curve.

Attempt 6: bank switches below Q 30
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Switches scaled from the old bank at twice the width gave a switch-branch Q of 26 to 29 at
4.3 GHz at ss_hot. They are now 212, 106, 54 and 30 um, bit 0 a little wider than its share
because the perimeter of its small MIM adds relatively more capacitance. The tankq deck reads 31
or more at ss_hot and 45 or more at tt.

Attempt 7: bands that cannot reach the next one above the preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first biases (0.55 V and 1.15 V) gave a Kvco that was flat at mid-rail and fell towards the
top of the window. The band search runs at the pump's preset, 1.00 V at ss_hot and 1.05 V at tt,
not at mid-rail, so a band must reach the next band's preset frequency within the 0.31 V between
the preset and vdd - 0.40 V. At ss_hot the bands reached only 0.9 to 1.3 % above their preset
frequency against steps of up to 1.3 %, and the ripple bench stopped at ss_hot because band 8
could not make 4.8035 GHz inside the window. The sections were moved up to 0.65 V and 1.25 V,
section 1 with the larger share and the larger coupling capacitor, so Kvco now rises towards the
top of the window. The bands reach 1.45 to 1.81 % above the preset at ss_hot and 1.3 to 1.5 % at
ff_hot, and 1.8 % or more below it.

Attempt 8: bench over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Taking ib from the bias cell doubled the cost of every time step, and the new cell adds its own
bias chain, so the bench took 659 CPU seconds at tt with 5 ps steps and three cycles a point.
Because vtune now drives the varactor wells directly, the ramp no longer lags, and two cycles a
point are enough once each count is read at the mean vtune of its own cycles rather than at the
middle of its interval, which also halves the point-to-point scatter. The bench now runs at 6 ps
with the KLU solver and takes 435 to 493 CPU seconds at the three corners, on a machine where the
old bench with ideal bias currents took 395 s. It stays over its 5-minute budget. Note that
trapezoidal integration at 6 ps reads about 0.27 % low at 4.8 GHz, against 0.12 % at 4 ps.

Bank driver wells on a net of their own
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filtered nodes were renamed flt_va, flt_vb, flt_bank and flt_vdd so that the start-up bench
finds and prints them. The labels moved, but the body property of the four bank driver PMOS
(MIkP) still named the old supply net, so their wells sat on a net that nothing else touched. The
netlist then held a floating well under each driver. Every oscillator bench from commit 139bae0 to ff661d5 ran
that way. The bodies now name flt_vdd, the drivers' own source.

Kick response slower than the noise bench allowed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench reads the impulse sensitivity from charge kicks six cycles apart and fails when a
kick still moves the phase by more than 2 % of the largest shift when the next one comes. After a
kick the redesigned oscillator's phase keeps moving by about 0.6 of the previous cycle's step for
several cycles, the amplitude settling back through AM-to-PM conversion, and 25.7 fs a cycle was
left at the next kick (model bench at tt on commit 139bae0). The kicks are now ten cycles apart,
which leaves 4.75 fs (model bench at tt on commit 92ea787).

Filtered nodes that lagged the ladder at release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench releases pd 10 ns after its supply ramp and closes the loop at 300 ns. At ss_hot it
then tracked a falling oscillator for the whole run: vtune rose by about 43 mV a microsecond, the
phase error sat near +50 ps and still moved, and the bench read locked 0 and a step difference of
22.3 % (loop bench at ss_hot on commit adce354, with the bias timer mended). The ladder's taps
still rise until about 290 ns after pd release, because the bias cell's V/R output is still
settling, and the 4 um precharge switches let the 10 pF filter nodes lag the rising taps by about
15 to 25 mV when pchg fell. Those nodes then crept up over microseconds, and the band moved down by
about 5.8 MHz in the next microsecond (a design run of the oscillator and bias cell alone at
ss_hot, band 10, vtune 0.99 V, not kept). With 20 um switches the nodes follow the taps within
2 mV before release, and the switches' own turn-off leaves 7 to 10 mV, so the band moves by about
1.2 MHz in the same microsecond. The same run showed that flt_bank on 7 pF lags more than on
1.55 pF, since the ladder charges it too, and that the bank's off level needs the larger capacitor
only against the charge of switching bits.
The loop bench now prints each filtered node at the end of its judged microsecond and its change
over it. At tt on commit e678143 (``signoff sim signoff/wiska.toml loop --corner tt``) flt_vb still
moves by 13.3 mV, the Miller core's flt_rf by 7.8 mV and the others by 3 mV or less in that
microsecond, which is the slow drift that the loop tracks; at ss_hot it cost the step agreement
its last 1.8 %, through the Kvco that the bench fitted (next note).

Kvco read from the loop's own drift
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench used to give the model the Kvco that it fitted to the closed loop's own output
frequency against vtune, from 100 ns before the step to 300 ns after it. In that window the
filtered bias nodes still move (flt_vb by 37 mV over the judged microsecond at ss_hot), the band
moves with them, and the loop follows with vtune, so the fit took the drift for tuning: 199 MHz/V
at ss_hot where the oscillator gives 270 at the same vtune. With the lower gain the model's step
came back about a third slower than the transistors' in its first ten cycles, and
``step_agreement`` read 21.8 % at ss_hot (CI run of commit 9d84ad4). The bench now takes Kvco from
two oscillator runs 50 mV either side of the lock voltage, which start from the same state, so
that their common drift cancels. The step agreement at ss_hot is then 10.7 % (loop bench at ss_hot
on commit 3334348, ``signoff sim signoff/wiska.toml loop --corner ss_hot``), and the largest
difference lies 72 cycles after the step, in the slow zero's settling that the design review's
AR-7 still asks to remove by a start at the equilibrium offset. The loop's own fit is still
printed, as ``kvco_step_mhz_per_v``. The drift itself is not mended: it moves the loop's static
phase error at ss_hot from 28 ps before the step to 39 ps in the judged microsecond.

The bare vtune node carries the pairs' 2f0 (not mended)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the Kvco mended, the loop bench still shows flt_vb rising by 37 mV over its judged
microsecond at ss_hot and ending at 1.358 V, some 50 mV above its ladder tap (1.307 V in a design
run of the start-up deck at ss_hot, band 10, not kept), which a node fed only through
its filter resistor cannot do without a current into it. The varactor wells sit on vtune, and vtune
has no capacitor of its own: the loop filter reaches it through R3, so the varactors' common-mode
current at twice the oscillation frequency, from the two halves together, swings it by 86 mV
peak-to-peak. Through the varactors' nonlinear capacitance that swing rectifies into a current that
pulls vtune down and pumps the gate bias flt_vb up. Design runs of the oscillator alone at ss_hot,
band 10, with vtune fed through the loop filter from a 200 kOhm source (not kept), showed it: flt_vb
rose at about 75 mV a microsecond and vtune fell, where with vtune held by an ideal source flt_vb
only returned towards its tap. A 2 pF MIM capacitor from vtune to vss at the varactor wells brought
the swing to 14 mV and removed the pumping in the same runs (4 pF: 7.6 mV, no further change). In
the loop bench at ss_hot with it (``signoff sim signoff/wiska.toml loop --corner ss_hot`` on commit
745b92a) flt_vb moved by 9.5 mV in the judged microsecond and ended 5 mV from its tap, the loop's
own Kvco fit agreed with the oscillator's within 4 %, and the static phase error there fell from
39.3 to 4.8 ps; but the bench read locked 0 and a step difference of 22.3 %, with the lower phase
margin that the next paragraph gives.

It could not stay. Through R3 of about 1 kOhm the capacitor adds to C2 of 0.57 pF at the loop's
frequencies, so the filter's upper pole, estimated as 1 / (2 pi R1 (C2 + C3)), fell from about 21
to about 7 MHz, and the model bench at
ss_hot read a least phase margin of 50.2 degrees against 55 (``signoff sim signoff/wiska.toml model
--corner ss_hot`` on commit 745b92a, which held it; 42.6 degrees at 1.5 times the gain). The
capacitor was taken out again (commit 3acd7db). Holding the wells at 2f0 needs the filter
designed with that capacitance in C3 from the start, which belongs with re-centring the loop on its
near-lock gain (design review AR-6). Until then the pumping stays: the loop follows it with vtune,
and it moves the loop's static phase error at ss_hot, as the loop bench prints.
