cml_div2 design failures
========================

Latch gain below one
--------------------

The first version used 4 um track and hold pairs. Their gm at 0.35 mA times the 600 ohm load was
about 1.4, and with part of the tail current held by the clock pair each latch's loop gain fell
below one. A kicked state decayed and the divider did not toggle with a 0.2 V clock. The track
pairs were widened to 10 um.

Clock pair tail in triode
-------------------------

With the clock gates biased near 0.9 V the tail mirrors sat at about 50 mV and the latches ran on
a fraction of their current. The bias taps were moved to about 1.1 V, which leaves the tails above
200 mV.

Free running with the input silent
----------------------------------

With a 68 mV built-in clock offset and hold pairs as wide as the track pairs, the divider
oscillated by itself at about 130 MHz with its input silent. The clock pair split the tail only
about 66 to 34, so the holding latch was near its switching threshold and the loop of the two
latches kept a slow relaxation oscillation. This is exactly the failed-divider case that must read
as a zero count.

Hold pairs three times the track pairs (30 um against 10 um) stopped it at typical with a 52 mV
offset, but at ss_hot the divider still ran free (99 edges in 100 ns). The offset was raised to
80 mV with the 3 to 1 hold ratio. The divider then settles to a static state within 1 ns at tt,
ss_hot and ff_cold, and still divides a 2.0 to 2.8 GHz clock of 0.07 V peak per side.

Free running at the hot, low-resistance crossings
-------------------------------------------------

The miller bench, run once outside CI at the crossings of the specification's ranges, found the
divider running free with its input silent at two of them: ss at 105 C and 1.71 V with resistors
and MIM low (304 CML edges in 500 ns with the Miller LO quiet), and ff at 105 C and 1.71 V with
resistors and MIM low (615 edges in 500 ns). Hot devices and low-resistance loads both lower the
hold latches' loop gain, and the 80 mV offset then left the holding latch too close to its
threshold. Wider hold pairs alone (45 um) still ran free at the ff crossing (324 edges), and a
larger offset alone (93 mV) stopped it with only 0.21 V of static output split.

The offset tap step went from 0.86 um to 1.3 um, which gives 99 mV at tt, 93 mV at ss_hot and
105 mV at ff_cold, and the hold pairs went to 45 um (4.5 times the track pairs). With both, a
500 ns run with the Miller LO quiet shows no edge at tt, ss_hot, ff_cold and all four crossings,
and the static output split is 0.24 V or more. These quiet runs used a small deck of the Miller
core and divider outside the bench. The sign-off corners are covered by the miller bench itself.

Following a weak clock
----------------------

With trim code 7 written on band 0 at tt (4.407 GHz, open loop), the Miller divider settles into
a weak division of about 137 mV differential peak. With the AC-coupled cml2cmos, fb then ran at a
16th of the oscillator instead of a 32nd. A small deck of the extracted Miller core and this
divider, with the LO at 0.35 V peak per side through 230 ohm, gives the same 137 mV. This divider
and cml2cmos were then driven directly at 2.2035 GHz through 230 ohm at tt (schematic views).

.. list-table::
   :header-rows: 1

   * - Clock (mV peak per side)
     - Master (V differential)
     - Slave (V differential)
     - cml2cmos output
   * - 45
     - -0.59 to -0.51
     - 0.20 to 0.45
     - input rate
   * - 60
     - -0.59 to -0.46
     - 0.14 to 0.46
     - input rate
   * - 70
     - 0.38 to 0.58
     - -0.47 to -0.09
     - input rate
   * - 80
     - -0.53 to 0.53
     - -0.47 to 0.47
     - half the input rate

From about 30 to 75 mV per side the master stays held, and the slave swings at the clock rate
without crossing zero. The input of cml2cmos is AC-coupled, so it passes this ripple as a full
clock at the input rate. At 30 mV the output is intermittent. At 2.8 GHz and 60 mV per side
cml2cmos does not pass the ripple, and the chain stays silent. The 137 mV clock of the failing case
lies just below the division threshold of 80 mV per side. Note that a held divider always ripples
at its clock rate, so a change of offset or hold ratio can move this window but not remove it. A
converter that ignores a ripple which does not cross zero removes it, and that is the fix below.

Two sizes of the input coupling capacitors were tried to bring the division threshold below the
failing clock. The offset, the hold ratio and the tail split were left as they are, because the
offset already lies at the upper end of what the silent-input runs allow. A larger capacitor gives
the clock pair more of the Miller swing, but it also loads the Miller tank.

.. list-table::
   :header-rows: 1

   * - Coupling capacitors
     - Division threshold at 2.2 GHz (mV per side)
     - ``overrides.errors``
     - ``miller.margin_pct`` (%)
     - ``miller.silent_edges``
   * - 10.81 um (as built)
     - 75 to 80
     - 1 at tt
     - 3.75 at ss_hot
     - 0 at ss_hot
   * - 21.6 um
     - 50 to 60
     - 0, 0, 0
     - 9, 2.625, 9
     - 0, 0, 0
   * - 15.3 um
     - 60 to 65
     - 0 at tt
     - 3.375 at ss_hot
     - 17 at ss_hot

Figures are given at tt, ss_hot and ff_cold in that order, or at the corner named where only
one was run. They come from ``signoff sim signoff/wiska.toml overrides`` and ``miller`` (extracted
Miller core, every other cell from its schematic, with the real PFD as the load of fb). The
thresholds come from the small deck of the divider and cml2cmos alone.

With 21.6 um the failing case divides at tt (233 mV of Miller swing, COUNT 1), but the added load
lowers the upper edge of code 0 at ss_hot to 4.519 GHz, which leaves 2.625 % of margin. With
15.3 um the margin holds, but at ss_hot the Miller divider at code 7 on band 1 (4.361 GHz, beyond
its range) puts out a weak clock that this divider now counts (17 CML edges in 500 ns, where the
as-built divider counts none). Neither size holds every row, so the capacitors stay at 10.81 um.
The model and loop benches were not run for either size.

DC-coupled converter
~~~~~~~~~~~~~~~~~~~~

The divider itself was left as built. cml2cmos now takes its outputs through a compensated
resistive divider to 0.8 of their level instead of through coupling capacitors (see the section
Ripple from a held divider of the CML-to-CMOS converter design failures). A held divider then
parks fb, and the failing case reads zero. These figures come from
``signoff sim signoff/wiska.toml overrides --corner tt,ss_hot,ff_cold -j 2`` (run
``c2c_dc_overrides``, extracted Miller core, every other cell from its schematic).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - Trim 7 on band 0
     - silent, Miller 135 mV, 0 fb edges, COUNT 0
     - silent, Miller 1 mV, 0 fb edges, COUNT 0
     - divides, 4 fb edges, COUNT 2
   * - Trim 0 on band 15
     - silent, COUNT 0
     - silent, COUNT 0
     - divides, COUNT 1
   * - ``overrides.errors``
     - 0
     - 1
     - 0
   * - ``overrides.silent_cases``
     - 2
     - 2
     - 0
   * - ``overrides.cpu_s``
     - 482
     - 434
     - 509

Every served case divides and reads its count at each corner, except the first judged window at
ss_hot (trim 0 on band 1, COUNT 1 against 2). That error is a start-up effect of the bench and not
of the dividers. The Gray counter leaves reset on its first two clk_cnt edges and never counts
them. At ss_hot these edges now come at 27.55 and 61.55 ns, because tspc_div4 powers up in a
state whose first rising edge is the third fb edge, and the second one falls inside the first
judged window (60.27 to 92.27 ns). With the AC-coupled converter the first two edges came at
6.64 and 36.76 ns, before that window. If the first two clk_cnt edges after the reset release
are left out of the expected count, every window of the three corners matches its COUNT.

The model bench was run with the same views (runs ``c2c_dc_model_tt`` and ``c2c_dc_model_ssff``).
Its rows hold at every corner, and the jitter estimate at tt is 0.348 ps rms. The lower gain at the
gates slows the converter's first stage, so its node x contributes 472 fs a feedback edge against
429 fs with the AC-coupled converter, and the dividers 283 fs against 274 fs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``model.bw_min_mhz``
     - 3.58
     - 3.52
     - 3.26
   * - ``model.bw_max_mhz``
     - 4.13
     - 4.20
     - 4.13
   * - ``model.pm_min_deg``
     - 65.7
     - 65.3
     - 65.9
   * - ``model.lock_time_us``
     - 14.24
     - 14.27
     - 14.52
   * - ``model.cpu_s``
     - 242
     - 182
     - 190

The DC-coupled converter is kept. The miller bench, which loaded this divider with 20 fF, now
loads it with the converter itself, because the converter also loads each output with 77.5 um of
poly to vss. The overrides bench leaves the Gray counter's two reset edges out of the expected
count. On commit d156a63 (``signoff sim`` at all three corners) the overrides row reads 0 at every
corner, ``miller.margin_pct`` is 9 / 3.75 / 9 % and ``miller.silent_edges`` 0, the milcore bench's
narrowest code range is 23.3 / 13.8 / 39.2 %, and the loop locks at every corner with a step
agreement of 15.6 / 12.4 / 8.4 % (tt / ss_hot / ff_cold).

Weak division followed at a crossing
------------------------------------

The first crossing run with the bias cell (miller bench at ff, 1.89 V, -40 C with resistors and
MIM high, commit 9ccc469 with uncommitted notes) read 207 CML edges in 500 ns for trim code 0 at
band 13's edge, 4.98 GHz, which the probes had called beyond the code's range. The Miller divider
there divided weakly, at about 210 mV and decaying, and the CML divider followed it at the right
rate for about 300 ns and then stopped, held by its input offset. The constant-gm currents are at
their lowest at this crossing (11.8 uA). On the final oscillator (20 um precharge switches and
flt_bank on 7 pF, ``make crossings`` on commit e678143) the bands sit slightly higher, band 13
divides fully at code 0, and band 14, the nearest that fails, reads 0 edges, so the row is met at
every crossing. No change to the dividers was made for it, and the case shows that a Miller
output a little above the CML divider's hold offset can pass a few hundred edges.
