Closed-loop design failures
===========================

The loop was first closed with every block behavioural (``make behav``), and the blocks were then
swapped for their transistors in three steps with ``benches/behav_loop.py --transistor``. The
feedback converter, the TSPC dividers and the output buffer went in first, and the loop locked
(settling 487 ns, 6.3 ps worst edge in the judged microsecond, 10 min of CPU). Adding the PFD,
pump, filter and bias broke it, and the note on the pump enable in the pump's notes gives the
cause and the fix. The oscillator, Miller divider and CML divider went in last, together, in the
loop bench itself.

Feedback off frequency after the supply ramp
--------------------------------------------

The first transistor loop preset vtune to the value that the oscillator sweep gave for 4.8 GHz
(0.890 V on band 8 at tt) and aligned the reference to the free-running feedback. The free-running
feedback then ran at 149.14 MHz, 0.58 % below the reference. vtune rose from 0.890 V to 1.05 V
during the supply ramp, because the varactor gates are biased from vdd and couple the ramp into
vtune, and it was still 33 mV high at 219 ns once that charge had shared onto C1. The feedback
period was also still shrinking at the end of the run, which fits the bias cell's slow settling
tail (286 ns to within 2 % in the bias testbench). A loop that starts 0.58 % off frequency needs
far longer to settle than a 100 ps step.

The loop bench now takes the reference at the free-running feedback frequency measured at the end
of the alignment run, inside the specification's 146.9 to 153.1 MHz, so the preset vtune is the
lock value and the loop starts from a pure phase error. The reference it used is printed as
``loop.fref_mhz``.

Behavioural feedback quantised to the time step
-----------------------------------------------

The behavioural dividers pass their edges through XSPICE bridges, which place each edge on an
analog time point. At a 6 ps step the feedback moved in 6 ps jumps, and the behavioural loop showed
a dead zone of about 10 ps, so its phase error never stayed within 10 ps of its final value. The
behavioural loop now runs at a 2 ps step, and settles in about 90 ns.

Simulator bypass and charge
---------------------------

ngspice's ``bypass`` option cut the loop's CPU time by about 4 %, but the vco bench read three
times the vtune capacitance with it, because bypassed devices skip the small charge changes that
the measurement integrates. No bench uses it.

Step compared while the loop was still moving
---------------------------------------------

The first comparison with a linear model closed the loop and stepped the reference at the same
time, 250 ns after the supply ramp began. After the step the error stopped about 13 ps short of
its final value and crept up through the judged microsecond, 23 % of the step away from the model.

A 600 ns free run of the loop deck at tt with the pump off shows why. The feedback frequency rose
from 149.10 MHz at 143 ns to 149.60 MHz at 250 ns and 149.64 MHz at 360 ns, with the bias cell's
output (pg from 0.594 V to 0.612 V) and the oscillator's tail node, which settle with a time
constant of about 40 ns after pd falls. The reference had been taken from the feedback just before
250 ns, so the loop closed about 600 ppm slow and then had to follow the rest of the drift. A
type-II loop takes up such an offset through C1, and the zero's slow tail (R1 C1 is 390 ns) showed
up as the creep. With the pump off, vtune also sagged by 9 mV/us.

The bench now runs free to 300 ns before it measures the feedback frequency, closes the loop there
and steps the reference 200 ns later. Both responses are taken from their own level before the
step: the transistors' from the mean error of the six cycles before it, the model's from its value
with no step. The largest difference fell to 25.5 % at tt, almost all of it in the first 15
cycles, where the transistors corrected faster than the model (next section).

The loop still creeps a little in the 200 ns before the step. In the final tt run the error stood at 2.8 ps
before the step and settled at 9.6 ps after it, so about 7 % of the step stays between the two
responses through the judged microsecond. A longer wait before the step would cost about 50 CPU-seconds per 100 ns.

Feedback phase not repeated in the loop run
-------------------------------------------

With the loop closed at 300 ns, the loop at ss_hot did not lock: the first phase error was
-823 ps, and the loop slipped cycles before it settled. The alignment run and the loop run had
driven the reference from the start at different frequencies (150 MHz and the free-running
feedback frequency). The reference reaches the PFD and the clk_logic divider, and that was enough
to change how the feedback dividers came up: the first feedback edge after pd fell came at
142.40 ns in one run and at 141.57 ns in the other, four oscillator cycles apart, and the
alignment no longer held.

The reference now stays at exactly 0 V in both runs until the loop closes, so the two runs are the
same up to that point. Its first edge falls on the last feedback edge of the alignment run, and the
pump is enabled a quarter period later, once that edge has reset the PFD.

Model slower than the transistors
---------------------------------

With the static pump currents (369 and 371 uA at tt) and a Kvco of 219 MHz/V from a separate
oscillator deck at the lock voltage, the model reached 10 ps after the step about six cycles later
than the transistors. Two things made the loop faster than those figures:

- Kvco in the loop is 261 MHz/V at tt, fitted from the output frequency against vtune over the
  step's own vtune excursion. The oscillator deck runs the core from ideal 20 uA sources and
  without the loop's vtune ripple.
- The PFD's lagging output narrows as the error grows: at a 100 ps error the up pulse (the reset
  pulse) is 184 ps instead of 218 ps, while the dn pulse grows by 86 ps. The net pulse width moves
  by 1.22 ps for each picosecond of error, and the pump's own switching adds to the charge.

The bench now takes Kvco from the closed loop, and takes the pump current that the loop sees from
the charge per reference cycle over the step's cycles. That charge is the current that leaves vcp
through C2, R1 and R3, computed from the filter's node voltages and the element values that the
bench measures at the corner. The static pump currents are still measured, and set the ratio of
up to dn current in the model.

The table gives the comparison and the lock-point figures from the schematic netlists, one run of
``signoff sim signoff/wiska.toml loop --corner CORNER`` at each corner on the same cell versions.
The step difference is the largest over the settling and the judged microsecond.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step difference (%)
     - Kvco in the loop (MHz/V)
     - Static pump current, dn (uA)
     - Pump current seen by the loop (uA)
     - Settling (ns)
     - Static error (ps)
     - CPU (s)
   * - tt
     - 10.2
     - 260
     - 458
     - 670
     - 54
     - 9.5
     - 964
   * - ss_hot
     - 12.4
     - 268
     - 368
     - 602
     - 87
     - 11.4
     - 975
   * - ff_cold
     - 8.7
     - 243
     - 574
     - 792
     - 47
     - 4.2
     - 885

Oscillator fundamental on vtune
-------------------------------

vtune carries 50 to 70 mV of ripple in lock, at twice the oscillator frequency and at the
fundamental. The fundamental should cancel between the two varactor halves, and within the VCO
cell it does. In an oscillator deck at tt (band 8, vtune 0.892 V through 1 kohm) the tank's common
mode at the fundamental is 6.35 mV and vtune's fundamental 4.9 mV with the Miller core as load, and
6.74 mV with the output buffer removed. With the Miller core replaced by 60 fF on each side, the
common mode at the fundamental falls to 0.34 mV and vtune's to 0.4 mV. The imbalance therefore
comes from the Miller core's load on the tank, whose switching quad follows the divided output,
and not from the varactors or the band bank.

No change was made. The ripple modulates the oscillator at its own frequency and at twice it, so
its products fall on DC, the carrier and the carrier's harmonics, far from the reference offset.
Filtering it inside the VCO would add capacitance on vtune and cost phase margin. The lock plot
shows vtune as a running mean over four oscillator periods, which places the filter's nulls on
the fundamental and its harmonics.

The reference-rate part, which sets the spur, is printed as ``loop.vtune_ref_mv``, and
``loop.spur_dbc`` is the sideband that it gives with the loop's own Kvco, 20 log10(Kvco A / 2 fref)
for a peak amplitude A. In the runs of the table it is 1.23 mV and -59.4 dBc at tt, 1.00 mV
and -61.0 dBc at ss_hot, and 1.29 mV and -59.6 dBc at ff_cold.

Bench over its CPU budget
-------------------------

The bench took 34 to 36 minutes a corner at one thread against a budget of 16 CPU-minutes. It now
runs the band pick and the loop at 7 ps steps (30 points a cycle, with 0.4 % of trap's frequency
warping that both share), settles 250 ns after the step instead of 400 ns, and measures the
model's other elements with three short decks (the oscillator's vtune capacitance, the pump, the
filter) that take about 5 CPU-seconds together. The bench prints its CPU time as ``loop.cpu_s``, its own
process and its ngspice runs.

``signoff sim`` shows a command bench's output only when it ends, so the bench also appends its
progress lines to ``build/progress/loop_CORNER.txt``, which ``make lock`` follows while the bench
runs.

Every node kept in memory
-------------------------

The loop deck wrote twelve vectors, but its transient ran without ``.save``, so ngspice kept every
node and branch current of the core at every time point until the run ended. The deck now names in
``.save`` exactly the vectors that it writes. In the run of the loop bench at tt on commit a667a44
the loop deck's ngspice held at most 330 MB.

Supply ripple window
--------------------

After the judged microsecond the bench ripples the supply (``doc/failures/ripple.rst``, section
Ripple read on the loop bench) in the same run, which then ends at 2.16 us instead of 1.76 us. The
lock verdict, the step comparison and every other figure still come from the windows before the
ripple, and they read the same as in a run without it. The window adds 20 % to the time points of
the bench's two loop runs (58,800 to 293,700). The bench took 3140 CPU seconds at tt with the window, on commit
a667a44, and 2424 without it, on commit 3d61199, on eight cores shared with other simulations whose
load varied between the runs. A short deck of the oscillator and dividers needed 0.5 % more Newton
iterations over 200 ns with 100 ns of ripple than without, so the ripple adds no solver work beyond
its time points, and at equal load the window costs the 20 %.

Cold starts settling in the varactor knee
-----------------------------------------

With the extracted Miller core in the model bench, ``bandwidth_low`` fell to 1.80 MHz at ff_cold
against the specification's 2.0 MHz (2.14 MHz with the schematic core). The cold starts settled on
band 6 as low as vtune 0.601 V, where Kvco is 116 MHz/V, below the varactor's knee, against about
240 MHz/V near mid-rail.

The band search clears a bit only when the count exceeds M, so it keeps a band whose frequency at
the preset voltage lies up to one count above the target (1.56 % in a 64-cycle window, 0.78 % in
the last one). The loop therefore settles below the preset voltage, by up to about 0.34 V at
ff_cold. The search rule itself stays, because the logic bench and the planted search_compare
fault define it. The preset divider in the pump (RPRE1 and RPRE2, 14 squares each) was meant to
hold vcp at mid-rail, and the settle range reached down into the knee. The model also assumed
mid-rail, while the divider with its pfet and nfet switches held vcp at about 0.48 of vdd (0.856,
0.822 and 0.891 V at tt, ss_hot and ff_cold, from the bench's preset deck run on the old divider).

The divider now has RPRE1 of 10.3 squares and RPRE2 of 17.7 squares. The total of 28 squares is
kept, so the divider's source resistance does not rise. In a transient of the pump under preset
into the loop filter from vtune 0.40 V at tt, vtune comes within 5 mV of the preset voltage after
2.7 us, against 2.3 us with the old divider, whose step was 0.19 V smaller. The model bench
measures the preset voltage at each corner from an operating point of the pump cell under
preset, with the pump disabled and the loop filter as load, and passes it to the plant as
``preset_v``. The plant holds vcp at that voltage during the search and fails when it is missing.
The nominal loop point is now the band whose vtune for 4.8 GHz lies nearest the preset voltage.

The table gives both runs of ``signoff sim signoff/wiska.toml model --corner tt,ss_hot,ff_cold -j 3``
with the extracted Miller core and the other blocks as schematics. The figures come from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Preset voltage, measured (V)
     - 1.047
     - 1.002
     - 1.091
   * - Least bandwidth where cold starts settle, before and after (MHz)
     - 3.15, 3.57
     - 3.35, 3.51
     - 1.80, 3.26
   * - Greatest bandwidth, before and after (MHz)
     - 4.08, 4.12
     - 4.19, 4.19
     - 4.13, 4.13
   * - Least phase margin, before and after (deg)
     - 65.5, 65.7
     - 65.4, 65.3
     - 65.2, 65.9
   * - Worst lock from cold start, before and after (us)
     - 14.49, 14.26
     - 14.33, 14.28
     - 14.59, 14.34
   * - Lowest settled vtune, before and after (V)
     - 0.642, 0.812
     - 0.618, 0.773
     - 0.601, 0.834

At ff_cold the least bandwidth now lies on band 4 at 0.867 V, where Kvco is 216 MHz/V.

The pump outside preset does not see the change, because the divider is switched off there. The
pfdcp bench at tt without mismatch samples gives a lock offset of 0.247 ps and a spur of
-58.05 dBc with the old divider, and 0.241 ps and -58.05 dBc with the new one.

Step from the pump's lock offset
--------------------------------

The loop used to close at zero phase error while its equilibrium is the pump's lock offset, so
the step landed on a loop still taking up that offset through the slow zero. The loop bench now
measures the PFD and pump's charge a cycle at feedback skews of 0 and +10 ps at the preset vtune
(the same deck as the pfdcp bench's balance runs, with a 2 ps step), starts the reference that
offset ahead of the feedback, and runs the model at that near-lock slope. In the runs of
``signoff sim signoff/wiska.toml loop`` at each corner on the 15-finger pump (schematic cells,
Miller core extracted) the lock offset was +4.7, +4.1 and +3.8 ps at tt, ss_hot and ff_cold, and the
step agreement 13.8, 15.1 and 5.6 %, where the bench that closed at zero error and fitted the
pump's gain from the step's own cycles had given 10.1, 10.7 and 3.7 % on the 19-finger pump. The
100 ps step sees 0.95, 1.03 and 0.91 times the near-lock slope.

The closing still leaves a transient. At tt the error starts at +4.7 ps, swings to -9.4 ps about
15 cycles later and is still recovering when the step comes, and after the step the transistors
settle about 10 ps above the model's tail for the rest of the judged microsecond. A scratch fit of
the model's start state (the edge delay, a common offset on C1, C2 and C3, and a further one on
C1) to the 30 cycles before the step explains them to 1.3 ps rms at tt and brings the difference
after the step to 6.9 %, so the tt difference is the loop's own close transient, about 3 mV of
vtune, and not its gain. At ss_hot the same fit leaves 45 %, because the error before the step
climbs from +4 to +40 ps and settles at +54 ps in the judged microsecond. That is the drift of
flt_vb, which the oscillator's 2f0 on vtune pumps (oscillator notes), and a lower bandwidth follows
it less closely (static error 39.3 ps on the 19-finger pump, 54.1 ps on the 15-finger one). The scratch fits were
run on the recorded runs' phase errors and are not part of a bench.

About 2 pF of C3 at the varactor wells removes the drift, but below R3's corner it adds to C2,
and with R1 at 6.5 k the model gives 57.6 degrees at the nominal gain and 51.2 at 1.5 times it.
The cure is a filter with R1 about halved, C1 and the pump current about doubled, so that the pole
of R1 with C2 and C3 stays near ten times the bandwidth.
