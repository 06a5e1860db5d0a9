Controller logic
================

Silent divider after the first up pulse
---------------------------------------

The first controller closed the loop straight after the final probe and only counted 64-cycle
windows from then on. On the slow plant of the logic bench with the trim map shifted by +1 and
Miller ranges at the bare window edges, two of three cold starts never locked (150 and 153.1 MHz).
The search had landed on band 9 with code 4, whose range ended 2 % above band 9 at mid-rail. The
first phase error after closing was about 5 ns, and the long up pulse drove vcp to the rail through
R1, so vtune followed within about a nanosecond. The oscillator ran past the code's range, the
divider fell silent, and the PFD then held up on, so vtune stayed at the rail. The zero count only
set divider_fail.

The controller now keeps probing every 8 cycles after closing, until lock asserts. A probe that
counts 0 parks the loop at mid-rail again and goes on with the trim step from the code in use. Both
cases then lock, at about 14.5 us.

With every Miller range at the bare window edges of its bands, one cold start in 262 of the
lock-time sweep still failed (152.7 MHz on a typical test plant, counter phase 0). It ended on
band 9 with code 4 instead of the mapped code 3, with no flag set. The target lies 0.3 % above the
lower edge of code 4, so the divider can drop out on every undershoot while the loop settles. The
same sweep with a 3 % margin on each range, which the Miller row requires, locks every case.

Lost writes after reset
-----------------------

The register block leaves reset through the same two-flop synchroniser as the sequencer, so writes
in the first two clk_logic cycles after rst_n rises are dropped. The first override cases wrote
BAND_OVR in the first cycle and saw band 0. The behaviour was kept and is stated in the register
description, and the testbench waits three cycles before it writes.

Gray counter left unknown
-------------------------

The first plant harness started rst_n at 0 at time zero. No falling edge reached the asynchronous
resets, and clk_cnt does not run until the plant's oscillator starts, so the Gray counter and its
reset synchroniser stayed unknown and the first search read unknown counts. The harness and the
reset test now drive rst_n low from an unknown level, which is how it arrives at power-up.

Plant feedback edge lost to rounding
------------------------------------

The plant found each feedback edge by solving for the time at which the feedback phase reaches the
next integer, but advanced the phase along a separate sum. Near lock the edge sat almost exactly on
the reference edge, and after about 330 clk_logic cycles in lock the phase crossed the integer
with no edge found.
The PFD then saw a cycle slip, and vtune jumped by 0.75 V. An edge is now placed at the end of any
segment over which the phase crosses an integer.

Plant pump past the rail
------------------------

The pump's saturation was first evaluated once per segment, so a long up pulse charged vcp to
2.3 V on a 1.8 V supply. Pump segments are now at most 0.2 ns long, and the current falls to zero
over the last 0.2 V to each rail.
