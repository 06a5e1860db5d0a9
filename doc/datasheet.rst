WISKA datasheet
===============

WISKA is a 4.8 GHz integer-N LC clock PLL for the SKY130 kit at 1.8 V. It is the master clock of a
DRAM interface PHY. It multiplies a 146.9 to 153.1 MHz reference by 32 and drives a differential
CML clock of 4.70 to 4.90 GHz into 100 fF per side. The first divide-by-2 after the oscillator is
a regenerative (Miller) divider, a Gilbert-cell mixer with a resonant tank load whose output is fed
back to its RF port. Its tank is trimmed by a 3-bit MIM bank, and the code follows the VCO band, so
the divider's narrow locking range stays centred on the oscillator over all sixteen bands.

A SystemVerilog controller searches the band by counting the feedback, sets the Miller trim from
the band and steps it when the divider fails, closes the loop and reports lock. A register port
gives the host overrides of band and trim, an open-loop mode for characterisation, and the status.

Block diagram
-------------

.. code-block:: text

   ref ──┬──────────────► pfd ──up/dn──► cp ──► loop_filter ──vtune──► vco ══╦══► outbuf ══► outp/outn
         │                 ▲   └── wide_pulse ─┐               band[3:0]     ║      (100 fF per side)
         └─► tspc_div4 ──► clk_logic ──► controller (rtl/)                   ▼
                           │           band, trim, cp_en, preset   miller_core + ind_mil (trim[2:0])
             clk_cnt ◄── tspc_div4 ◄──┬── fb (150 MHz)                      ║ 2.4 GHz
                                      └── tspc_div8 ◄── cml2cmos ◄── cml_div2 ◄╝ 1.2 GHz
   bias (beta multiplier, V/R references, precharge timer) ──► every analog block

The oscillator is a complementary cross-coupled LC pair of low-threshold devices (nfet_01v8_lvt,
and pfet_01v8_lvt at L = 0.35 um) over a PMOS tail that mirrors a V/R current of the bias cell,
with a 4-bit binary MIM band bank and two sections of pfet_01v8 varactors AC-coupled to the tank.
The varactor gates, the bank's off level and the bank drivers' supply come from nodes filtered near
100 kHz (res_high_po and MIM), which are pre-charged while the bias cell's pchg output is high, and
the Miller core's bias dividers are filtered in the same way. The divider chain is the Miller divider, a CML
master-slave divider, a CML-to-CMOS converter and three TSPC stages. The NAND-based tristate PFD
drives a current-steering pump into a passive third-order filter of cap_mim_m3_1 and res_high_po.
Both coils are pi models with a Q of 10 outside the drawn cells.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.71 to 1.89 V
     - 1.8 V +-5 %
   * - Junction temperature
     - -40 to 105 C
     -
   * - Reference frequency
     - 146.9 to 153.1 MHz
     - CMOS levels, N = 32 fixed
   * - Output frequency
     - 4.70 to 4.90 GHz
     - 32 times the reference
   * - Output load
     - 100 fF per side
     - differential CML
   * - Controller clock clk_logic
     - reference / 4
     - 36.7 to 38.3 MHz, exported to the host

The three sign-off corners are tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 105 C, resistors and MIM
high) and ff_cold (ff, 1.89 V, -40 C, resistors and MIM low).

Ports
-----

The analog core is ``spice/pll_core.spice``. The controller (``rtl/wiska_controller.sv``) drives its
band, trim, cp_en and preset inputs.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V +-5 %
   * - ref
     - in
     - CMOS reference
   * - pd
     - in
     - power-down, active high. It stops the bias and holds the controller in power-up.
   * - band[3:0]
     - in
     - VCO band, band 15 is the highest frequency
   * - trim[2:0]
     - in
     - Miller tank trim, code 7 for the highest bands
   * - cp_en, preset
     - in
     - pump enable, and the preset that holds vcp at about 0.58 of vdd while the pump is off
   * - outp, outn
     - out
     - differential CML clock
   * - clk_logic
     - out
     - reference / 4, the controller's clock
   * - clk_cnt
     - out
     - feedback / 4, counted by the controller's Gray counter
   * - wide_pulse
     - out
     - high in a reference cycle whose phase error exceeds about 150 ps, either sign

The controller's host port is synchronous to clk_logic.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - rst_n
     - in
     - asynchronous reset, active low, released through a synchroniser
   * - we, addr[2:0], wdata[7:0]
     - in
     - register write, sampled on the rising edge of clk_logic
   * - rdata[7:0]
     - out
     - register selected by addr in the previous cycle
   * - lock
     - out
     - the lock bit of STATUS

Registers
---------

Reserved bits read 0, and every field resets to 0.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Addr
     - Register
     - Fields
   * - 0
     - CTRL
     - bit 0 recal (write 1 to start a calibration), bit 1 band_override, bit 2 trim_override,
       bit 3 relock_on_loss, bit 4 open_loop
   * - 1
     - BAND_OVR
     - bits 3:0, the band used under band_override
   * - 2
     - TRIM_OVR
     - bits 2:0, the trim code used under trim_override
   * - 3
     - STATUS
     - bit 0 lock, bit 1 loss_of_lock, bit 2 cal_done, bit 3 cal_fail, bit 4 divider_fail. Bits 1,
       3 and 4 are sticky and are cleared by writing 1.
   * - 4
     - BAND, TRIM
     - band in use in bits 3:0, trim code in use in bits 6:4
   * - 5
     - COUNT
     - feedback count of the last window

An override pins its code. With band_override set, the band search is skipped and the loop closes
on the written band. With trim_override set, the trim step is suspended, so a window that counts 0
sets divider_fail and nothing else. open_loop holds the preset with the pump off, so the oscillator
runs at the preset voltage on the band in use. This is how you characterise a band or a trim code.

Operation
---------

After reset or a falling pd, the controller waits 40 clk_logic cycles for the bias and the
oscillator to settle. It then searches the band by successive approximation from band 8 with vtune
held at the preset. Each trial probes the feedback for 8 cycles, where a count of 0 means that the
Miller divider has failed, and then counts 64 cycles (128 for the last bit). A trial bit is cleared
only when the count exceeds the target. The Miller trim code is taken from the band through a fixed
map (codes 0 to 7 serve 1, 2, 2, 3, 1, 3, 2 and 2 bands from band 0 up). A probe that counts 0
tries the codes outward from the mapped one, and the offset found is kept for the rest of the
search. The controller then releases the preset, enables the pump and asserts lock after 64
consecutive clk_logic cycles with wide_pulse low.

Loss of lock is 4 cycles with wide_pulse high in any 16, or a window that counts 0. With
relock_on_loss set, a loss starts a new calibration. A reference beyond the oscillator's reach
sets cal_fail, turns the pump off and parks vtune at the preset.

Performance
-----------

The table gives every row of the specification and the project's own rows on transistors. Min and
Max are the least and greatest of the three corners, and Typ is tt. A row that the specification
sets at tt alone has its figure under Typ. The figures come from two sets of runs on the same
cells:

- The release check ``signoff run --release`` of commit fa30095 on both configurations gives the
  rows of the vco, pfdcp, pfdlock, outbuf, ripple, flow and logic benches. None of these benches
  holds the CML-to-CMOS converter, the one cell changed after that commit.
- ``signoff sim`` at all three corners on commit d156a63, after the converter was DC-coupled,
  gives the rows of the miller, model, loop and overrides benches (``signoff/wiska.toml``) and of
  the milcore bench (``signoff/miller_core.toml``).

Schematic means the cells of ``cells/`` with junction areas and estimated wire loads, extracted
means the Miller core's layout extraction (capacitance only), and model means the z-domain loop of
``model/`` fitted at each corner to those netlists by the model bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 8 8 8 14 10

   * - Row
     - Figure
     - Limit
     - Min
     - Typ
     - Max
     - Source
     - Bench
   * - 1
     - Lowest band at vtune 0.40 V (GHz)
     - at most 4.70
     - 4.122
     - 4.297
     - 4.489
     - schematic (extracted core as load)
     - vco
   * - 1
     - Highest band at vdd - 0.40 V (GHz)
     - at least 4.90
     - 5.173
     - 5.336
     - 5.514
     - schematic (extracted core as load)
     - vco
   * - 1
     - Least overlap of adjacent bands (%)
     - at least 20
     - 75.4
     - 77.9
     - 78.0
     - schematic
     - vco
   * - 2
     - Least Miller margin beyond a band edge at its trim code (%)
     - at least 3
     - 3.75
     - 9 or more
     - 9 or more
     - extracted
     - miller
   * - 2
     - Feedback edges in 500 ns where the Miller divider cannot divide
     - 0
     - 0
     - 0
     - 0
     - extracted
     - miller
   * - 2
     - Narrowest division range of the eight trim codes (%)
     - at least 11
     - 13.8
     - 23.3
     - 39.2
     - extracted
     - milcore
   * - 3
     - Static phase error, worst of 30 mismatch samples (ps)
     - at most 30
     - 12.0
     - 16.9
     - 27.5
     - schematic
     - pfdcp
   * - 4
     - Reference spur, worst of the same samples (dBc)
     - at most -42
     - -62.8
     - -57.4
     - -55.5
     - schematic
     - pfdcp
   * - 5
     - Integrated jitter, 10 kHz to 40 MHz (ps rms, estimate)
     - at most 1.5 at tt (stretch 1.1)
     -
     - 0.344
     -
     - model
     - model
   * - 6
     - Least bandwidth where the loop settles (MHz)
     - at least 2.0
     - 3.26
     - 3.58
     - 3.58
     - model
     - model
   * - 6
     - Greatest bandwidth where the loop settles (MHz)
     - at most 4.5
     - 4.13
     - 4.13
     - 4.20
     - model
     - model
   * - 6
     - Least phase margin (deg)
     - at least 55
     - 65.3
     - 65.7
     - 65.9
     - model
     - model
   * - 7
     - Lock from cold start, worst over the reference sweep (us)
     - at most 20
     - 14.27
     - 14.27
     - 14.52
     - model
     - model
   * - 8
     - Power in the closed loop, output buffer included (mW)
     - at most 36 at tt
     -
     - 23.9
     -
     - schematic and extracted
     - loop
   * -
     - Lock on transistors (1 = locked)
     - 1
     - 1
     - 1
     - 1
     - schematic and extracted
     - loop
   * -
     - Model against transistors after a 100 ps step (% of the step)
     - at most 20
     - 8.4
     - 15.6
     - 15.6
     - model, schematic and extracted
     - loop
   * -
     - Logic bench failing cases, unknown outputs after reset
     - 0, 0
     -
     - 0, 0
     -
     - RTL
     - logic
   * -
     - Flow setup slack, worst of slow and fast and both clocks (ns)
     - at least 0
     -
     - 10.81
     -
     - routed block
     - flow
   * -
     - Flow hold slack, worst of slow and fast and both clocks (ns)
     - at least 0
     -
     - 0.136
     -
     - routed block
     - flow
   * -
     - Flow violations (router DRC, antenna, open nets)
     - 0
     -
     - 0
     -
     - routed block
     - flow
   * -
     - Band and trim overrides not followed (of 26 cases)
     - 0
     - 0
     - 0
     - 0
     - schematic and extracted, with the RTL
     - overrides
   * -
     - Output swing per side into 100 fF at 4.9 GHz (mV)
     - at least 300
     - 452.8
     - 484.6
     - 508.7
     - schematic
     - outbuf
   * -
     - Deterministic jitter, 20 mV pk-pk of 10 MHz supply ripple (ps pk-pk, stretch)
     - at most 2
     - 21.7
     - 23.2
     - 26.6
     - model, from schematic and extracted pushing
     - ripple

Every binding row is met. The Miller margin is not resolved beyond 9 %, so 9 or more is
given there. The bandwidth and phase margin are judged over every band and vtune where the
controller's cold starts over the reference sweep leave the loop. Over the whole control window
the least bandwidth is lower, because Kvco falls towards vtune 0.40 V, and the model bench prints
it as ``bw_window_min_mhz``.

The PFD and pump deliver 1.12 to 1.14 times the pump's static current per unit phase error near
lock (``pfdlock.pump_gain_ratio``), and the loop bench's fit of the charge per cycle at a 100 ps
step gives 0.97 to 0.98 times it, so the model's loop gain describes the transistors.

Other figures from the same runs:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - Pump up and down current at mid-rail (uA)
     - 455, 458
     - 369, 369
     - 567, 575
     - model
   * - Preset voltage of vcp (V)
     - 1.047
     - 1.002
     - 1.091
     - model
   * - Nominal bandwidth (MHz) and phase margin (deg)
     - 3.76, 67.4
     - 3.97, 65.9
     - 3.78, 66.8
     - model
   * - PFD and pump charge per unit phase error near lock, times the static current
     - 1.12
     - 1.14
     - 1.13
     - pfdlock
   * - Pump reset pulse in lock (ps)
     - 281
     - 334
     - 223
     - pfdlock
   * - Largest vtune capacitance while oscillating (fF)
     - 1039
     - 999
     - 1065
     - vco
   * - Miller core and coil power (mW)
     - 9.65
     - 8.63
     - 9.43
     - miller
   * - Miller code 0, (2/pi) gm Rp
     - 4.19
     - 3.42
     - 5.16
     - miller
   * - Loop: band, trim code and reference (MHz)
     - 9, 3, 149.61
     - 11, 4, 149.71
     - 5, 1, 149.58
     - loop
   * - Loop: start-up from pd release to a steady feedback clock (ns)
     - 60
     - 77
     - 56
     - loop
   * - Loop: settling to 10 ps after the 100 ps step (ns)
     - 81
     - 81
     - 74
     - loop
   * - Loop: static phase error in the judged microsecond (ps)
     - 14.9
     - 7.3
     - 12.5
     - loop
   * - Loop: reference-rate ripple on vtune (mV) and its spur (dBc)
     - 1.43, -58.1
     - 0.89, -61.6
     - 1.15, -60.1
     - loop
   * - Loop: power (mW)
     - 23.9
     - 22.0
     - 24.8
     - loop

Jitter and phase noise
----------------------

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the model bench takes each block's device noise from ``.noise`` at
the bias points of its cycle, and the oscillator's impulse sensitivity function from 20 small
charge kicks in one transient. ``doc/model.rst`` describes the estimate. The reference is taken as -140 dBc/Hz at 10 kHz
falling onto a -155 dBc/Hz floor. The model then shapes each source by its transfer to the output
and integrates from 10 kHz to 40 MHz.

.. list-table:: Jitter estimate at tt, 10 kHz to 40 MHz (model bench on commit d156a63)
   :header-rows: 1
   :widths: 50 25

   * - Source
     - Share (fs rms)
   * - Feedback dividers
     - 283
   * - Pump
     - 151
   * - Reference
     - 83
   * - PFD
     - 81
   * - R1
     - 61
   * - Oscillator
     - 52
   * - R3
     - 24
   * - Total (root sum of squares)
     - 351

The free-running oscillator gives -115.9 dBc/Hz at 1 MHz offset from 4.8 GHz in the same
estimate. Row 5 (1.5 ps rms) and the stretch row (1.1 ps rms) are met by this estimate.

.. image:: plots/phase_noise_tt.png
   :alt: phase noise at the output by source, tt

Supply ripple
-------------

Ripple on vdd reaches the output mainly through the oscillator. A change of vdd moves the
oscillator's frequency (the supply pushing), and the phase modulation that follows passes the loop
through its error transfer 1 / (1 + G), which is about 1.2 at 10 MHz. The stretch row asks for at
most 2 ps peak-to-peak of deterministic jitter for 20 mV peak-to-peak of 10 MHz ripple.

The ``ripple`` bench measures the pushing on transistors at every corner, as the frequency
difference between two copies of the oscillator (each with its own bias cell, Miller core and
output buffer) at vdd - 10 mV and vdd + 10 mV, over the lock points of the bands that the band
search lands on. It measures Kvco, the pump currents and the filter at the same corner, and gives
the jitter as 2 x push x 10 mV / 10 MHz x abs(E(10 MHz)) / (2 pi f_out). ``make ripple`` runs the
whole transistor loop at tt (1.04 ps steps) under the same ripple and measures the peak-to-peak
deviation of the output's zero crossings from an ideal clock after the loop has settled.

.. list-table:: Supply ripple, model figure at the worst lock point of the bands in use (ripple bench, release check of fa30095)
   :header-rows: 1

   * - Corner
     - Worst pushing (MHz/V)
     - abs(E) at 10 MHz
     - Jitter (ps pk-pk)
   * - tt
     - 285 (band 8, vtune 1.31 V)
     - 1.24
     - 23.2
   * - ss_hot
     - 325 (band 12, vtune 1.08 V)
     - 1.26
     - 26.6
   * - ff_cold
     - 275 (band 6, vtune 1.24 V)
     - 1.21
     - 21.7

``make ripple`` was run once at tt before the PFD's reset pull-ups were widened (commit 13b19c4,
schematic cells with the extracted Miller core). The loop locked on band 9 at vtune 0.831 V, and
under the ripple the output's deterministic jitter was 22.4 ps peak-to-peak, of which 22.1 ps at
10 MHz, against 0.62 ps before the ripple. The model gives 14.8 ps at the same band and vtune. The
run took 3100 CPU seconds.

The row is not met. The varactor gates are biased from vdd, so the supply moves the varactor
voltage almost as much as vtune does, and the pushing is close to Kvco itself. In a scratch deck
at tt, the gate bias on a clean node brought it from 205 to 31 MHz/V, which is still above the
24 MHz/V that 2 ps allows. The closed transistor loop reads 1.5 times the model at the same lock
point, because the dividers, the PFD and the pump share the supply and the model leaves them out,
so the model figure is a lower bound (``doc/failures/ripple.rst``).

Register overrides
------------------

The ``overrides`` bench runs the controller's RTL in Icarus inside the same ngspice run as the
transistor cells (d_cosim). The logic's band, trim, cp_en and preset outputs reach the pins with
100 ps edges through 200 ohm, and clk_cnt from the transistor tspc_div4 reaches the logic through
an ADC bridge. Every case is written through the register port with band_override,
trim_override and open_loop set, so the preset holds vtune at about 0.58 of vdd with the pump off.

Note that the bench drives clk_logic at 2 GHz instead of 37.5 MHz, because a 64-cycle window at the
product's rate would cost 1.7 us of transistor time for each case. The logic's function does not
depend on the rate, but a window then counts 1 or 2 clk_cnt edges instead of 64.

The band check writes all sixteen codes and compares each frequency with the same code driven
directly from sources. A band code is followed when its frequency lies above that of the code below
and agrees with the direct sweep within 0.2 %, a quarter of the smallest band step. The trim check
writes each code on the middle band that it serves, then trim 0 on band 15 and trim 7 on band 0. A
served code must divide (Miller output at half the oscillator, fb at a 32nd) with COUNT equal to the
clk_cnt edges in the window and STATUS at cal_done alone. A far code must either divide or read a
zero count with STATUS at cal_done and divider_fail.

.. list-table:: Overrides bench (``signoff sim signoff/wiska.toml overrides --corner tt,ss_hot,ff_cold`` on commit d156a63)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Cases not followed (of 26)
     - 0
     - 0
     - 0
   * - Band 0 and band 15 at the preset (GHz)
     - 4.419, 5.220
     - 4.246, 5.082
     - 4.602, 5.378
   * - Largest difference from the direct sweep (%)
     - 0.037
     - 0.042
     - 0.050
   * - Far cases that read a zero count with divider_fail (of 2)
     - 2
     - 2
     - 0
   * - CPU time (s)
     - 519
     - 473
     - 562

At ff_cold both far codes still divide their band, so no override reads a zero count at that
corner. Trim 7 on band 0 at tt is the case that first failed. There the Miller divider settles to
a weak division of 137 mV peak, the CML divider's master stays held, and its slave ripples at the
clock rate without crossing zero. The converter's AC-coupled input turned that ripple into a full
clock, so the feedback ran at twice its rate (1 case not followed at tt, commit 76c0abc). The
converter is now DC-coupled, and the held divider parks it. ``doc/failures/cml_div2.rst`` records
the attempts on the way.

Controller implementation
-------------------------

The controller is placed and routed by the stock OpenROAD flow scripts on the sky130hd platform
(``flow/run.sh``), and the ``flow`` bench reads the figures from the flow's own reports. The flow
times the block at the slow and fast Liberty of sky130_fd_sc_hd (ss at 1.60 V and 100 C, ff at
1.95 V and -40 C) in one session, with a 5 % derate on early and late delays and a hold margin of
0.1 ns. The constraints are in ``flow/wiska_controller.sdc``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Clock or port
     - Constraint
   * - clk_logic
     - 26.13 ns (153.1 MHz / 4)
   * - clk_cnt
     - 22.2 ns (a quarter of the highest feedback frequency, at vtune = vdd), asynchronous to
       clk_logic
   * - we, addr, wdata, rdata
     - 30 % of the clk_logic period
   * - band, trim, cp_en, preset, lock
     - 50 % of the clk_logic period
   * - rst_n, pd, wide_pulse
     - at most half a clk_logic period to the first flop
   * - Gray bus into the synchroniser
     - at most one clk_cnt period, the only path between the two clocks

.. list-table:: Flow results (flow bench, release check of fa30095; routed block with the flow's own extraction)
   :header-rows: 1

   * - Figure
     - Result
   * - Setup slack, worst of slow and fast and both clocks (ns)
     - 10.81 (clk_logic, slow)
   * - Hold slack, worst of slow and fast and both clocks (ns)
     - 0.136 (clk_logic, fast)
   * - Router DRC markers, antenna nets and open nets
     - 0
   * - Unconstrained endpoints
     - 0
   * - Cells after synthesis (flip-flops)
     - 852 (157)
   * - Die area (um2)
     - 16021
   * - CPU time of the flow bench (s)
     - 404

Note that these are the flow's own timing and routing checks. The routed block is not checked
in Magic, and its GDS is not committed.

Layout
------

The Miller core and its trim bank are drawn in Magic (``layout/miller_core.tcl``, 106 x 182.3 um)
from the kit's device generators. The RF pair is common-centroid, the quad interdigitated, and the
two halves are mirror images. The coil stays a pi model outside the cell. ``doc/layout.rst``
describes the floorplan and wiring.

.. list-table:: Miller core layout (release check of signoff/miller_core.toml, fa30095)
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - 0 errors
   * - LVS against the schematic
     - match
   * - Area (um2)
     - 19324
   * - Extracted wiring capacitance (fF)
     - 725
   * - Narrowest trim-code division range, extracted (%)
     - 13.8 (ss_hot), 23.3 (tt), 39.2 (ff_cold)
   * - Release verdict
     - SIGNOFF PASS

The RF-pair and quad gates are contacted at one end only, because the kit's generator does so at
L = 0.15 um. The gate resistance is not extracted (capacitance only), and the estimated gate RC of
about 13 ps is not simulated. It is estimated to narrow each code's division range by about 0.9 %
(``doc/layout.rst``), so every Miller margin in this datasheet is about 0.9 % larger than the
drawn core will give until its gates are contacted at both ends.

.. image:: plots/miller_layout.png
   :alt: Miller core layout

Plots
-----

The tuning curves come from the vco bench of the release check of fa30095, the lock transient
from the loop bench at tt on d156a63, and the cold start and the phase noise from the model bench
at tt on d156a63. Each plot is written by a committed script from those runs' folders, and the make
target in the table runs the bench again before it plots.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Plot
     - What it shows
     - Written by
   * - ``plots/vco_tuning.png``
     - every band's tuning curve at tt, ss_hot and ff_cold (schematic oscillator, extracted Miller
       core as load)
     - ``make plots``
   * - ``plots/lock_tt.png``
     - vtune and the phase error of the transistor loop at tt
     - ``make lock``
   * - ``plots/coldstart_tt.png``
     - the model's worst cold start at tt: frequency, band and trim code against time
     - ``make coldstart``
   * - ``plots/phase_noise_tt.png``
     - the phase-noise estimate by source at tt
     - ``make coldstart``
   * - ``plots/miller_layout.png``
     - the Miller core's layout
     - ``make layout-plot``

.. image:: plots/vco_tuning.png
   :alt: tuning curves

.. image:: plots/lock_tt.png
   :alt: lock transient at tt

Open items
----------

``signoff/pending`` lists every item that is not met, with its reason, and every test run prints
it. These are:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - Supply ripple (stretch)
     - 21.7 to 26.6 ps peak-to-peak against 2 ps, because the varactor gates are biased from vdd
   * - Oscillator start at ss, 1.71 V, -40 C
     - At this crossing of the specification's ranges (resistors and MIM high) the oscillator
       does not start, because its PMOS tail sits in triode. The locked corners are not affected.
       ``doc/crossings.rst`` gives the run.
   * - Top of the rail at ff, 1.71 V, 105 C
     - Every band turns down by 0.3 to 0.6 MHz in the last 25 mV below the rail. The control window
       is not affected.
   * - Pump mismatch over the whole window
     - 5.3 to 8.6 % over vcp 0.40 to 1.40 V against the plan's 5 %, and within 2 % over the
       settled range 0.6 to 1.2 V

