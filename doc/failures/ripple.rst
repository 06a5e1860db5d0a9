Supply ripple design failures
=============================

Varactor gates biased from the supply
-------------------------------------

The ripple bench gives 21.7 to 26.6 ps peak-to-peak of deterministic jitter for 20 mV peak-to-peak
of 10 MHz ripple, against 2 ps. The supply pushing of the bands in use was 144 to 325 MHz/V at
their lock points, which is about the oscillator's own Kvco. The cause is the gate bias of the
varactors. One section's gates sit on a divider from vdd (0.57 vdd) and the other's on vdd itself,
so a change of vdd moves the varactor voltage almost as much as the same change of vtune. The
error transfer of about 1.2 at 10 MHz then passes the whole modulation.

A scratch deck at tt (band 8, vtune 1.0 and 1.3 V) moved the three bias resistors of the gates to
a clean 1.8 V node and left everything else on the supply. Pushing fell from 205 and 280 MHz/V to
31 and 32 MHz/V. The remaining 31 MHz/V still gives about 2.5 ps by the model. With the whole
oscillator cell on the clean node and its bias cell, Miller core and buffer still on the moving
supply, pushing at 1.3 V was 5.9 MHz/V, and with only the bias cell on the clean node it was 269
MHz/V. Nearly all of the pushing is therefore inside the oscillator cell. The varactor bias must
come from a node that does not follow vdd, and the remaining pushing must come down by about a
quarter as well. This is a change to the oscillator and is not made here.

Bench over its CPU budget
-------------------------

The first version of the ripple bench swept every band in use over the whole control window, at
4 ps steps and 8 cycles a point, and took 211 CPU seconds at tt against 120. It now sweeps the
middle band over the window and each other band only over its predicted lock points plus 0.15 V,
taken from the middle band's curve scaled to that band's own frequency at the preset voltage. With
6 ps steps and 6 cycles a point a corner takes 72 to 83 s. The worst-case jitter at tt moved from
23.54 to 23.19 ps.

Straight line that tilts the ripple
-----------------------------------

The closed-loop measurement first took the linear phase drift out with a line fitted alone to
edge time against edge count. Over two whole ripple periods a sine is not orthogonal to a line,
so the fit tilted it, and a test sine of 1 ps peak-to-peak read 1.117 ps. The line is now fitted
together with a sine at the ripple frequency, and only the line is removed.

Model below the transistor loop
-------------------------------

The closed transistor loop at tt (band 9, vtune 0.831 V) gave 22.4 ps peak-to-peak, where the
model gives 14.8 ps at the same lock point. The model carries only the oscillator's static
pushing. An open-loop transient of the oscillator with the ripple itself gave 157 MHz/V at
10 MHz against 185 MHz/V static, so the oscillator alone accounts for less, not more. vtune
carried 13.6 mV peak-to-peak at 10 MHz, about three times what the oscillator's pushing alone
would ask of the loop, which points to the dividers, the PFD and the pump on the same supply.
Their share has not been measured by block. Until it is, the model figure is a lower bound.

Ripple read on the loop bench
-----------------------------

The closed transistor loop under ripple first ran as its own make target outside CI, at 1.04 ps
steps, and read two periods from 150 ns after the ripple's onset. The onset excites the loop's own
time constants (about 64 and 330 ns), and 150 ns leaves a part of that transient in the reading
(design review, AR-15).

The loop bench now ripples its supply after the judged microsecond, in the same run. The supply
source carries one period of a 10 MHz sine of 20 mV peak-to-peak as 48 PWL points, repeated to the
end of the run. The bench waits 200 ns and then reads two periods. It fits the zero crossings of
outp - outn over the read window with an ideal clock (a line against the edge count) and a 10 MHz
sine together, and takes only the line out, as in the section above. ``loop.ripple_dj_pp_ps``,
twice the sine's amplitude, is the figure of the stretch row, and ``loop.ripple_tie_pp_ps`` is the
peak-to-peak of the deviation. ``make ripple`` runs the loop bench at tt and prints these figures.

The ripple bench keeps its model figure at every corner, so that the oscillator's share can be told
from the rest. The table gives both at tt, on commit a667a44, with the schematic cells and the
extracted Miller core. The loop locked on band 9 at vtune 0.824 V and held lock under the ripple.
The model figure at that lock point comes from the ripple bench's own sweep of band 9 (pushing
178 MHz/V, abs(E) 1.20), outside the bench's printed figures.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
   * - Closed transistor loop, 10 MHz sine fit (``loop.ripple_dj_pp_ps``)
     - 15.1 ps pk-pk
   * - Closed transistor loop, raw peak-to-peak (``loop.ripple_tie_pp_ps``)
     - 15.3 ps
   * - vtune at 10 MHz under the ripple (``loop.ripple_vtune_mv``)
     - 3.4 mV peak
   * - Model at the loop's lock point (band 9, 0.824 V)
     - 14.2 ps pk-pk
   * - Model at the worst lock point (``ripple.dj_pp_ps``, band 9, 1.233 V)
     - 22.5 ps pk-pk

The transistor loop reads 1.07 times the model at its own lock point, so the oscillator's pushing
accounts for nearly all of the response, and the dividers, the PFD and the pump add little. The
earlier 22.4 ps came from older cells (commit 13b19c4, before the PFD's reset pull-ups were widened
and the oscillator's tail current was made V/R) and a shorter wait, so it does not compare directly.
The row is missed by 7.6 times on the loop and 11 times at the model's worst lock point.

Redesigned oscillator: the loop reads three to five times the model
-------------------------------------------------------------------

The redesigned oscillator takes its varactor gates, its bank's off level and its bank drivers'
supply from nodes filtered near 100 kHz and its tail from a V/R current of the bias cell. The
ripple bench's static pushing fell to 36, 56 and 29 MHz/V at the worst lock points (tt, ss_hot,
ff_cold) and its model figure to 2.8, 4.5 and 2.3 ps (``signoff sim`` on commit 9d84ad4). The
closed transistor loop reads 11.9, 12.3 and 12.4 ps in the CI run of the same commit, so the
row is still missed, now by six times, and the model explains only a fifth to a third of it.

In those loop runs the feedback's own time deviation at 10 MHz is 13.2, 21.0 and 8.7 ps against
the output's 11.9, 12.3 and 12.4 ps. The dividers' delay therefore moves with the ripple by several
picoseconds, and the loop, whose gain at 10 MHz is still near one, passes it to the oscillator.
The two-copy bench cannot see that path, nor any that acts only at speed: it reads the pushing
with every filtered node at its DC value, while at 10 MHz the filters hold those nodes still and
other nodes move instead. Candidates that are not yet separated are the divider chain's supply
sensitivity, the tank's common mode, which follows vdd and reaches the varactor gates through
their coupling capacitors above the gate networks' corner, and the pump's output devices on the
rippled supply. The ripple bench's model figure now stands as its own stretch row,
``supply_ripple_model``, so that every run prints both figures at every corner.
