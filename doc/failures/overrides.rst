Overrides bench failures
========================

Unknown COUNT after reset
-------------------------

The first runs held rst_n low from time zero. The Icarus bridge sets every input to 0 before the
first event, so no falling edge reached the asynchronous resets, and the Gray counter, which has
no clock until the dividers run, stayed unknown. COUNT read ``xx``. The bench now drives rst_n
high for 0.2 ns and then low, so every flop sees a falling reset edge.

First window counted zero while the dividers ran
------------------------------------------------

The Gray counter leaves reset on its own clock through two flops, so the first two clk_cnt edges
after rst_n rises are never counted. At the product's clk_logic of 37.5 MHz the 40-cycle power-up
covers them, but at the bench's 2 GHz it lasts 20 ns, less than one clk_cnt period. The first
case read COUNT 0 and divider_fail with 4 fb edges in its window. The first case now waits one
window before it is judged.

Band 0 read above band 1
------------------------

The band sweep first held band 8 through power-up and then stepped to band 0, with 2.5 ns of
settling before a 2.5 ns measurement. Band 0 then read 4.48 GHz at ss_hot, above band 1 at
4.29 GHz, and 1.5 % away from the sweep driven directly. A band bit that falls turns its switch
on, but the bank's bottom plates sit near vdd and must first discharge through their bias
resistors before the switch conducts, which takes 4 to 5 ns. Each plateau now lasts 8 ns and is
measured over its last 2.5 ns but one, at least 4 ns after the band pins land. Band 0 is written
before power-up ends, so it lands as the first step starts and has 15 ns. The directly driven
sweep also steps the band pins one clk_logic cycle before the trim pins, as the register writes
do. The two sweeps then agree within 0.05 % at every corner.

Trim 7 on band 0 at tt
----------------------

At tt the preset holds band 0 at 4.407 GHz. With trim code 7 the Miller divider, which gets no
kick in a far case, grows over about 40 ns into a steady division of only 137 mV differential
peak. The CML divider's master stays held, and its slave ripples at the clock rate without
crossing zero. The converter's AC-coupled input turned that ripple into a full clock, so fb ran at
a 16th of the oscillator instead of a 32nd, COUNT read the doubled rate, and divider_fail stayed
clear. A calibration reaches this pair only after codes 0 to 6 have all read zero, but an override
sets it directly.

cml2cmos is now DC-coupled, so a held divider's static split parks its output, and the case reads
a zero count with divider_fail. ``doc/failures/cml_div2.rst`` (section Following a weak clock)
records the attempts on the way.

Reset edges in a judged window
------------------------------

The Gray counter leaves reset on its first two clk_cnt edges and never counts them. With the
DC-coupled converter, tspc_div4 powered up at ss_hot so that the second of those edges fell inside
the first judged window, and the bench expected one count more than COUNT held. The expected count
now leaves out the first two clk_cnt edges after the reset release.

Band 8 above band 9 at ss_hot
-----------------------------

The hardened controller applies an override at the next clk_logic edge in every state, so the band
sweep's first writes put band 0 on the pins at 4.4 ns instead of holding the reset band until the
step began at 22.9 ns. Every later code landed at the same time as before, but the sweep's history
differed, and the preset, which holds vtune through C1, had not recovered from the bank's kicks
in the same way. In the CI run of commit 65cc934 band 8 read 4.7625 GHz at ss_hot through the port
and 4.7631 GHz driven, above band 9 at 4.7515 GHz, where the trim case on the same band reads
4.7264 GHz, and the order check failed. The two sweeps still agreed within 0.03 %. A sweep with
twice as long a plateau left band 8 at 4.6950 GHz, so the plateau's length alone does not settle
it. The band script now writes the reset codes first and band 0 two words before the step, so that
band 0 lands at 22.9 ns as before, and ``signoff sim`` of the overrides bench at the three corners
then reads band 8 at 4.7782, 4.7247 and 4.8382 GHz at tt, ss_hot and ff_cold with no error.
