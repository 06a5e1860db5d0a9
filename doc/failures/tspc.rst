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
