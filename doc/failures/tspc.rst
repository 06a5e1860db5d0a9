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

Slow feedback edge at the PFD
-----------------------------

The divide-by-8 ended in one 2 um by 1 um inverter, which drove wire_fb (17 fF), the PFD's input
inverter and the feedback divide-by-4. At ss_hot its edge at the PFD took 263 ps from 10 to 90 %,
while the reference from a kit sky130_fd_sc_hd__buf_4 took 67 ps. The PFD's input inverters
switch above mid-rail, so the slow feedback edge reached them later after its mid-rail crossing
than the reference did, and the loop locked with the feedback about 30 ps early at the pins. The
pfdcp bench drove both PFD inputs from equal smooth edges through 200 ohm, so the two delays
cancelled there and the bench never saw the lag. Driven as in the core (ref through the kit
buffer with the reference divide-by-4 as load, fb from the divide-by-8 itself with wire_fb and
the feedback divide-by-4), the bench read -31.9 ps nominal at ss_hot and 18.1 to 49.1 ps over the
30 samples, 11 of them beyond row 3's 30 ps.

The output driver is now three inverters. The first keeps the old size, so q3 and the counter
see the load they had, and two stages with a taper of about 2.5 (4 / 2 um and 10 / 5 um) drive the
wire. The other drivers below were run in the same bench at ss_hot (schematic, closed loop at a
20 ps step, which the bench later refined to 10 ps):

.. list-table::
   :header-rows: 1

   * - Output driver (pfet / nfet width, um)
     - fb edge, 10 to 90 % (ps)
     - Nominal lock offset (ps)
     - Worst of 30 samples (ps)
   * - 2 / 1 (before)
     - 263
     - -31.9 at vtune 0.60 V
     - 49.1
   * - 8 / 4
     - 153
     - -9.3 at vtune 0.60 V
     - not run
   * - 1 / 0.5, 3 / 1.5, 8 / 4
     - 73
     - +4.7 at vtune 0.60 V
     - 25.3
   * - 2 / 1, 4 / 2, 10 / 5 (kept)
     - 62
     - +15.2 at vtune 1.20 V
     - 26.8

The driver with the half-size first stage read slightly better at ss_hot, because its slower edge
cancels part of the pump's own positive offset at vtune 1.20 V. That gain depends on the reference
edge, so the driver whose edge matches the buffered reference was kept. With it the bench reads
16.7, 26.1 and 16.3 ps over the 30 samples at tt, ss_hot and ff_cold, with the fb edge at 50 to
51, 61 to 63 and 42 ps against a reference edge of 51 to 53, 63 to 68 and 45 to 48 ps (make test
run of commit edcc99e, closed loop at a 10 ps step).

The slow feedback edge had also been offsetting slow reference edges elsewhere. The loop bench's
reference, a smooth source through 50 ohm at about 117 ps, now lags the feedback's fast edge, and
the loop's static error in its judged microsecond moved from 8.7, 54.1 and -1.0 ps (CI run of
commit 3a66486) to 35.4, 87.8 and 21.1 ps, with a worst edge of 92.6 ps at ss_hot against that
bench's 100 ps lock window. At the slow and cold crossing (ss, 1.71 V, -40 C, passives high) the
pfdcp samples read -43.4 to -7.3 ps with the old inverter and 9.5 to 43.1 ps with the new driver,
so row 3 is missed there either way. With matched edges what is left is the PFD and pump's own
lock offset, +26.4 ps nominal there. The loop bench's reference edge is listed in
``signoff/pending``, and the pump's part is mended in the charge pump's design-failure notes
(Up source short at the slow and cold crossing).
