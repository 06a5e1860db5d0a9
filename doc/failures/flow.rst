Controller flow
===============

Asynchronous inputs counted as unconstrained
--------------------------------------------

The first constraints bounded pd, wide_pulse and rst_n by a maximum delay from the port alone,
with no input delay. OpenSTA timed the paths against that bound, but check_setup still listed the
D pins of the first pd and wide_pulse flops as unconstrained endpoints, because their only arrival
was unclocked. The three inputs now carry an input delay of 0 on clk_logic as well. The maximum
delay and the hold false path on them are unchanged, and check_setup is clean.

Gray code register merged into the binary count
-----------------------------------------------

Synthesis merges the top Gray bit with the top bit of the binary count, which are equal, so the
bus into the synchroniser starts at ``feedback_counter.gray[7:0]`` and ``feedback_counter.binary[8]``.
A constraint that names the Gray registers misses bit 8. The maximum delay on the bus is therefore
written from the clock clk_cnt to the D pins of ``gray_sync_flops.meta``, which is the only path
between the two clocks.

Routing time at 40 % utilisation
--------------------------------

At 40 % core utilisation the whole flow took 8.5 CPU minutes, above the aim of 5. Pin access and
the detailed router took most of it. The utilisation was raised, with these totals for the flow
(every run routed clean and met timing):

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Core utilisation
     - CPU time (min)
     - Detailed router iterations
   * - 40 %
     - 8.5
     - 5
   * - 55 %
     - 6.0
     - 5
   * - 60 %
     - 10.9
     - 7
   * - 65 %
     - 7.7
     - 5

55 % is kept. Note that the time depends more on how the router converges than on the area, so a
change to the RTL can move it by a few minutes. At 60 % two iterations with one violation left
cost 4 CPU minutes. Pin access is done twice (before global and before detailed routing) and takes
about 1.5 CPU minutes each time at any utilisation.
