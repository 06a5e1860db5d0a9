TSPC dividers
=============

Free-running stage with a parked clock
--------------------------------------

The first divide-by-2 stage was the plain nine-transistor TSPC flip-flop, with
its inverted output fed back to its input. When the input clock stops low, the
output of that stage is a floating node. After a supply ramp with a silent
CML divider, it settled near 0.2 V at ff with 1.89 V and -40 C. The next stage,
clocked from that node, then ran as a three-stage ring oscillator, and the
feedback clock showed 532 rising edges in 500 ns. The failed-divider check
needs zero.

Each stage now has three weak keepers (0.42 um by 1 um). One pfet holds the
precharged node while the clock is high, and a weak inverter from the input
latch node holds the output while the clock is low. Every node is then driven
whichever level the clock stops at, and the same start-up gives no edges.

The keepers fight the output stage for part of each cycle. At 1.2 GHz and
typical conditions, the divide-by-8 supply current rose from 34 uA to 70 uA,
and its output duty cycle moved from 50.7 % to 51.7 %.

Feedback period that alternated
-------------------------------

The feedback divide-by-4 (clk_cnt) hung its TSPC clock gates straight on fb. Their capacitance
depends on the stage's state, which repeats every second fb cycle, so the divide-by-8's output edge
came early and late in turn. In the startup bench at tt, 1.71 V, 105 C the fb period alternated by
0.05 to 0.08 %, most of the 0.1 % within which the startup row asks every period to lie, and the
alternation disappeared without the divide-by-4.

tspc_div4 now takes its clock through two inverters (MB1 to MB4), so fb and ref see one small
inverter whatever the divider's state. The startup bench with the buffer (commit d600470) gives
0.0009 % between the last 20 fb periods on band 15 and 0.0004 % on band 0, and the bands settle
95 and 77 ns after pd release instead of 144 and 82.
