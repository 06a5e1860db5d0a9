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
