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
   * - Reference edge at the ref pin
     - 67 ps or faster, 10 to 90 %
     - the edge of a kit sky130_fd_sc_hd__buf_4 beside ref, for which row 3 is met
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

Row 3 is judged with the reference from a sky130_fd_sc_hd__buf_4 loaded by the reference
divide-by-4, which gives 50 to 53, 63 to 67 and 45 to 47 ps from 10 to 90 % at tt, ss_hot and
ff_cold, against a feedback edge of 50 to 51, 61 to 62 and 42 to 43 ps. Over the 30 mismatch
samples the static phase error reads 2.0 to 14.0, 0.0 to 14.9 and 2.9 to 10.8 ps there. The slow
and cold crossing (ss, 1.71 V, -40 C, resistors and MIM high) is judged in every sign-off by the
project's row ``static_phase_error_slow_cold``: its 30 samples read 5.9 to 26.6 ps, with reference
edges of 61 to 65 ps. All of these come from the pfdcp bench in the CI run of commit 8de437d. At
the fast and hot crossing (ff, 1.71 V, 105 C, resistors and MIM low), which no row judges, the 30
samples read 4.4 to 16.4 ps (``signoff sim`` of the pfdcp bench at ff_cold with temp 105 and vdd
1.71, commit 2717603, whose cells are those of commit 8de437d). A slower reference edge makes the
loop lock with the feedback later: at ss_hot without mismatch, a buf_2 and a buf_1 in its place
gave 105 and 230 ps edges and moved the lock offset by about 2.4 ps for each 10 ps of edge (pfdcp
bench at commit edcc99e with the buffer changed, before the pump's mend, not a committed bench).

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
     - power-down, active high. It stops the bias and holds the controller in power-up. While it is
       high and for 150 to 280 ns after it falls, the bias cell's pchg output pre-charges the
       oscillator's and the Miller core's filtered bias nodes. Hold pd high while vdd ramps up and
       release it once vdd is within range. The pre-charge follows only a falling pd, so a part
       powered up with pd held low starts without it, and its feedback settles only after the
       controller's power-up wait has ended.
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
sets divider_fail without trying another code. The close timer still runs, and a loop that has not
locked when it expires sets cal_fail and turns the pump off without a recalibration. open_loop holds the preset with the pump off, so the oscillator
runs at the preset voltage on the band in use. This is how you characterise a band or a trim code.

Operation
---------

The controller runs on clk_logic, the reference divided by 4, so it cannot act while the reference
is stopped. Cycle counts below are clk_logic cycles (27.2 ns at 146.9 MHz). A cold calibration
starts when rst_n is released or pd falls, and a write of recal starts one without the power-up
wait.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Step
     - Cycles
     - Action
   * - Power-up
     - 2 + 40
     - Release synchroniser, then the wait with the preset on and the pump off. A recal written
       now is kept until the wait ends.
   * - Band search
     - 3 x 77 + 141
     - Successive approximation from band 8. Each trial takes 1 cycle for the codes, 4 to settle,
       an 8-cycle probe and a count of M = 64 cycles (128 for the last bit). The trial bit is
       cleared only when the count exceeds M. A count outside 0.75 M to 1.25 M after a probe that
       counted is taken once more, and the second count is used.
   * - Trim step
     - 12 per code
     - The trim code is the band's mapped code (codes 0 to 7 serve 1, 2, 2, 3, 1, 3, 2 and 2 bands
       from band 0 up) plus the offset found so far. A probe that counts 0 tries the codes outward
       from it, and the first that counts sets the offset. When all eight fail, cal_fail and
       divider_fail are set.
   * - Final probe
     - 13
     - On the chosen band. A search that ends on band 0 or 15 counts 128 cycles more there and sets
       cal_fail when the band cannot reach the reference.
   * - Close
     - up to 512
     - The preset falls, the pump is enabled and the close timer starts. The feedback is probed
       every 8 cycles, and a probe that counts 0 goes back to the trim step.
   * - Lock
     - 64
     - lock asserts after 64 consecutive cycles with wide_pulse low. The controller then counts
       64-cycle windows into COUNT.

Power-up, search and final probe take 427 cycles from reset release, 11.6 us at 146.9 MHz, and
lock follows once the loop has settled. A close that has not locked within 512 cycles runs the
calibration again once. When the second close also times out, cal_fail is set. Under
trim_override the timeout sets cal_fail, with divider_fail if a probe counted 0, and recalibrates
nothing. Whenever cal_fail is set the pump is turned off and vtune is parked at the preset
until the next reset, pd cycle or recal.

Loss of lock is 4 cycles with wide_pulse high in any 16, or a window that counts 0. With
relock_on_loss set and no override set, a loss starts a new calibration. Otherwise the loop stays
closed and can lock again by itself.

The band and trim code are chosen at calibration and are not tracked. A loop calibrated at one end
of the temperature range can lose lock at the other (a band found at -40 C cannot reach the output
frequency at 105 C at ff, 1.89 V), so you should write recal after a large temperature change, or
set relock_on_loss, which recalibrates after a loss of lock with the output unlocked while it does.

An override takes effect at the next clk_logic edge, except during the band search, where it waits
for the next trial. A band override also sets the mapped trim code of the new band unless
trim_override is set. Under open_loop, COUNT is refreshed after every 64-cycle window, also after
cal_fail.

Bias
----

The bias cell feeds every analog block, in every bench as in the core. The pump, the oscillator
tail and the output buffer take V/R currents referred to the core diode, which do not follow vdd,
and the Miller core, the CML divider and the converter take constant-gm currents. The table gives
the bias deck's outputs (``benches/bias.sp``) at the three corners, from ``signoff sim`` on commit 9d84ad4, and at the four
crossings of ``make crossings`` (``doc/crossings.rst``), where the outputs move most: ss_cold is ss
at 1.71 V and -40 C with high passives, ff_hot ff at 1.71 V and 105 C with low passives, ss_rc_low ss
at 1.71 V and 105 C with low passives, and ff_rc_high ff at 1.89 V and -40 C with high passives.
Every block's shortest bench was run at those crossings with these currents.

.. list-table:: Bias cell outputs (bias deck: corners from ``signoff sim`` on commit 9d84ad4, crossings from ``make crossings``)
   :header-rows: 1

   * - Output
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - ib_vco and ib_ob, V/R (uA)
     - 20.0
     - 17.2
     - 23.7
     - 17.8
     - 23.9
     - 26.2
     - 16.6
   * - ib_mil, ib_cml and ib_c2c, constant-gm (uA)
     - 19.8
     - 19.9
     - 19.7
     - 12.5
     - 33.1
     - 37.1
     - 11.8
   * - ib_cp, V/R (uA)
     - 24.5
     - 19.8
     - 30.8
     - 21.2
     - 25.7
     - 26.3
     - 23.1
   * - start-up from pd release (ns)
     - 19
     - 27
     - 13
     - 24
     - 20
     - 25
     - 14
   * - pchg falls after pd (ns)
     - 208
     - 253
     - 164
     - 280
     - 167
     - 153
     - 274
   * - power (mW)
     - 0.409
     - 0.353
     - 0.483
     - 0.294
     - 0.532
     - 0.576
     - 0.331


Oscillator tank
---------------

The ``tankq`` deck drives a unit AC current into the tank of the oscillator with its coil, the
Miller core and the output buffer attached, at mid-rail and with each band's mapped trim code, and
gives the loaded Q of every band at its resonance, with the core's own negative conductance left
out. It also gives the Q of each closed bank switch branch at 4.3 GHz, which the plan asks to be
30 or more. Schematic oscillator, extracted Miller core.

.. list-table:: Loaded tank at mid-rail: resonance and Q of every band (tankq deck, ``signoff sim`` on commit 9d84ad4)
   :header-rows: 1

   * - Band
     - tt: GHz, Q
     - ss_hot: GHz, Q
     - ff_cold: GHz, Q
   * - 0
     - 4.324, 7.36
     - 4.226, 7.05
     - 4.425, 7.62
   * - 1
     - 4.366, 7.37
     - 4.273, 7.08
     - 4.463, 7.61
   * - 2
     - 4.413, 7.43
     - 4.323, 7.16
     - 4.506, 7.65
   * - 3
     - 4.458, 7.44
     - 4.374, 7.19
     - 4.546, 7.64
   * - 4
     - 4.509, 7.55
     - 4.427, 7.30
     - 4.594, 7.75
   * - 5
     - 4.558, 7.57
     - 4.481, 7.35
     - 4.637, 7.73
   * - 6
     - 4.611, 7.63
     - 4.540, 7.43
     - 4.685, 7.78
   * - 7
     - 4.663, 7.65
     - 4.598, 7.48
     - 4.731, 7.77
   * - 8
     - 4.719, 7.80
     - 4.654, 7.61
     - 4.786, 7.94
   * - 9
     - 4.774, 7.82
     - 4.717, 7.66
     - 4.834, 7.92
   * - 10
     - 4.835, 7.90
     - 4.785, 7.77
     - 4.889, 7.97
   * - 11
     - 4.895, 7.92
     - 4.854, 7.83
     - 4.940, 7.95
   * - 12
     - 4.962, 8.05
     - 4.926, 7.99
     - 5.002, 8.07
   * - 13
     - 5.026, 8.08
     - 5.001, 8.06
     - 5.057, 8.06
   * - 14
     - 5.098, 8.16
     - 5.082, 8.19
     - 5.120, 8.11
   * - 15
     - 5.168, 8.19
     - 5.164, 8.28
     - 5.179, 8.09
   * - switch branches, least Q
     - 47.4
     - 31.3
     - 87.1


Start-up
--------

The ``startup`` bench starts the whole chain from pd release with no kick: the bias cell, the
oscillator and its coil, the extracted Miller core, the CML divider, the converter, tspc_div8 with
the feedback's load and the output buffer. Band 0 runs at vtune 0.40 V and band 15 at vdd - 0.40 V,
each with its mapped trim code. ``startup.settle_ns`` is the later of the two bands' settle edges:
from that feedback edge to the end of the run, at least 200 ns later, every feedback period lies
within 0.1 % of the last one and of 32 oscillator periods. The row holds it to 500 ns at 1.71 V and
at -40 and 105 C of every corner. CPU is the whole point, both bands; the loop bench took
3435 s at tt in the same run, so a point stays within a sixth of it.

.. list-table:: Start-up at 1.71 V (startup bench, make test run of commit edcc99e)
   :header-rows: 1

   * - Process, passives, temperature
     - Band 0 settle (ns)
     - Band 15 settle (ns)
     - startup.settle_ns
     - CPU (s)
     - Bands 0 and 15 at the end (GHz)
   * - ff, low, -40 C
     - 110.4
     - 139.4
     - 139.4
     - 474.5
     - 4.323, 5.159
   * - ff, low, 105 C
     - 111.2
     - 116.3
     - 116.3
     - 450.5
     - 4.225, 5.023
   * - ss, high, -40 C
     - 198.5
     - 268.3
     - 268.3
     - 385.8
     - 4.260, 5.356
   * - ss, high, 105 C
     - 157.1
     - 194.9
     - 194.9
     - 386.2
     - 4.158, 5.203
   * - tt, -40 C
     - 135.0
     - 195.1
     - 195.1
     - 433.8
     - 4.308, 5.274
   * - tt, 105 C
     - 123.5
     - 145.9
     - 145.9
     - 381.1
     - 4.200, 5.113


The settle edge follows the fall of pchg, which releases the filtered bias nodes, and the ss corner
at -40 C, where pchg falls last, is the slowest point.


Performance
-----------

The table gives every row of ``signoff/wiska.toml`` and ``signoff/miller_core.toml``. The
specification's rows carry its row number, and the project's own rows follow them. Min and Max are
the least and greatest figure over the three corners, and Typ is tt. A row that the specification
sets at tt alone has its figure under Typ, and a row with mismatch samples or with several supply
and temperature points gives the worst of them at each corner. Margin is the distance from the
worst figure to the limit, and it is negative where the figure lies beyond the limit. The table
reports figures and margins only. The sign-off is the verdict of ``signoff run``, and the CI run
of commit 8de437d (``.ci/run`` on a fresh clone of that commit, which runs ``signoff run`` whole on
``signoff/wiska.toml`` and ``signoff/miller_core.toml``) ended in SIGNOFF PASS on both. Each of the
other tables names its run. Those that name an earlier run hold figures of benches whose cells and
scripts did not change since.

Source names what the bench simulates. Schematic means the cells of ``cells/`` with junction
areas and estimated wire loads, and extracted means the Miller core's layout extraction
(capacitance only). A bench that holds the Miller core among schematic cells simulates its
extraction, which the table gives as schematic with ``miller_core`` extracted. Model means the
z-domain loop of ``model/`` fitted at each corner to those netlists by the model bench, and the
ripple bench passes the oscillator's measured supply pushing through the same model. RTL is the
controller's logic bench, and routed controller is the flow bench's placed and routed block.

Row 6 judges the open-loop unity-gain frequency of the loop model (``model.bw_min_mhz`` and
``model.bw_max_mhz``), with the phase margin taken there, over every band and vtune where the
controller's cold starts over the reference sweep leave the loop. The closed-loop -3 dB bandwidth
of G/(1+G) at the same points (``model.bw3db_min_mhz`` and ``model.bw3db_max_mhz``) is printed
under each of the two rows and gates nothing. The loop gain is the PFD and pump's charge per unit
phase error near lock, which the model bench measures between feedback skews of 0 and +10 ps at
five vtune points, not the static pump current. The loop model's guide (section Loop) defines both
bandwidths.

.. row table begin

Generated by ``scripts/row_table.py`` from the ``spec/values.csv`` of the CI run of commit 8de437d (``signoff/wiska.toml`` and ``signoff/miller_core.toml``). Do not edit it by hand, because ``make tables`` rewrites it.

.. list-table::
   :header-rows: 1
   :widths: 5 39 14 8 8 8 9 9

   * - Spec
     - Row
     - Limit
     - Min
     - Typ
     - Max
     - Margin
     - Source
   * - 1
     - ``range_low``: lowest band at the low end of the control window (``vco.f_min_ghz``, GHz)
     - at most 4.7
     - 4.193
     - 4.29
     - 4.355
     - 0.3447
     - schematic, ``miller_core`` extracted
   * - 1
     - ``range_high``: highest band at the high end of the control window (``vco.f_max_ghz``, GHz)
     - at least 4.9
     - 5.238
     - 5.272
     - 5.272
     - 0.3376
     - schematic, ``miller_core`` extracted
   * - 1
     - ``band_overlap``: least overlap of any two adjacent bands, as a share of the narrower band (``vco.overlap_min_pct``, %)
     - at least 20
     - 71.71
     - 75.53
     - 78.66
     - 51.71
     - schematic, ``miller_core`` extracted
   * - 2
     - ``miller_margin``: least margin, over all bands and both edges, between a band's edge and the divider's edge at the band's trim code (``miller.margin_pct``, %)
     - at least 3
     - 9
     - 9
     - 9
     - 6
     - schematic, ``miller_core`` extracted
   * - 2
     - ``divider_silent``: feedback edges in 500 ns in every case where the Miller divider cannot divide (a band at a trim code whose range does not reach it, as the miller bench finds), and with the CML divider's input silent (``miller.silent_edges``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic, ``miller_core`` extracted
   * - 2
     - ``code_range``: narrowest division range of the eight trim codes, highest less lowest input frequency that divides correctly over their mean, extracted core with the tank coil's pi model, LO through the oscillator's source impedance and the CML divider as load (``milcore.range_min_pct``, %)
     - at least 11
     - 23.3
     - 34.15
     - 55.87
     - 12.3
     - extracted
   * - 3
     - ``static_phase_error``: magnitude of the locked reference-to-feedback edge offset (``pfdcp.static_phase_error_ps``, ps), worst of 30 mismatch samples at each corner
     - at most 30
     - 10.8
     - 14.02
     - 14.87
     - 15.13
     - schematic, ``miller_core`` extracted
   * - 3
     - ``static_phase_error_slow_cold``: magnitude of the locked reference-to-feedback edge offset at ss, 1.71 V, -40 C (``pfdcp.static_phase_error_ps``, ps), at ss_hot, worst of 30 mismatch samples at each corner, worst of -40 C at each corner
     - at most 30
     - 26.56
     -
     - 26.56
     - 3.442
     - schematic, ``miller_core`` extracted
   * - 4
     - ``ref_spur`` (``pfdcp.ref_spur_dbc``, dBc), worst of 30 mismatch samples at each corner
     - at most -42
     - -61.45
     - -57.83
     - -55.64
     - 13.64
     - schematic, ``miller_core`` extracted
   * - 5
     - ``jitter`` (``model.jitter_rms_ps``, ps rms), at tt
     - at most 1.5
     -
     - 0.3289
     -
     - 1.171
     - model
   * - 6
     - ``bandwidth_low``: open-loop unity-gain frequency, least over every band at every vtune where the loop can settle (``model.bw_min_mhz``, MHz)
     - at least 2
     - 2.41
     - 2.574
     - 2.574
     - 0.4103
     - model
   * - 6
     - beside ``bandwidth_low``: closed-loop -3 dB bandwidth at the same points, least (``model.bw3db_min_mhz``, MHz), not a row
     -
     - 3.356
     - 3.6
     - 3.6
     -
     - model
   * - 6
     - ``bandwidth_high``: open-loop unity-gain frequency, greatest over every band at every vtune where the loop can settle (``model.bw_max_mhz``, MHz)
     - at most 4.5
     - 3.184
     - 3.184
     - 3.225
     - 1.275
     - model
   * - 6
     - beside ``bandwidth_high``: closed-loop -3 dB bandwidth at the same points, greatest (``model.bw3db_max_mhz``, MHz), not a row
     -
     - 4.544
     - 4.544
     - 4.673
     -
     - model
   * - 6
     - ``phase_margin``: least over every band at every vtune where the loop can settle, with the sampling delay (``model.pm_min_deg``, deg)
     - at least 55
     - 68.88
     - 70.63
     - 70.63
     - 13.88
     - model
   * - 7
     - ``lock_time``: from reset release to lock asserted with the phase error then below 100 ps, worst over the reference range (``model.lock_time_us``, us)
     - at most 20
     - 14.36
     - 14.36
     - 14.49
     - 5.51
     - model
   * - 8
     - ``power`` (``loop.power_mw``, mW), at tt
     - at most 36
     -
     - 25.83
     -
     - 10.17
     - schematic, ``miller_core`` extracted
   * -
     - ``lock_typical``: 1 when every reference and feedback edge of the last microsecond lies within 100 ps and the mean output is within 100 ppm of 32 x fref (``loop.locked``), at tt
     - at least 1
     -
     - 1
     -
     - 0
     - schematic, ``miller_core`` extracted
   * -
     - ``lock_corners``: the same run at every corner (``loop.locked``)
     - at least 1
     - 1
     - 1
     - 1
     - 0
     - schematic, ``miller_core`` extracted
   * -
     - ``step_agreement``: largest difference between the model's and the transistors' phase-step responses, as a share of the step (``loop.step_error_pct``, %)
     - at most 20
     - 5.57
     - 11
     - 12.31
     - 7.691
     - schematic, ``miller_core`` extracted
   * -
     - ``logic_bench`` (``logic.failures``), at tt
     - at most 0
     -
     - 0
     -
     - 0
     - RTL
   * -
     - ``logic_reset``: outputs that are unknown after reset (``logic.reset_unknowns``), at tt
     - at most 0
     -
     - 0
     -
     - 0
     - RTL
   * -
     - ``flow_setup`` (``flow.setup_slack_ns``, ns), at tt
     - at least 0
     -
     - 9.918
     -
     - 9.918
     - routed controller
   * -
     - ``flow_hold`` (``flow.hold_slack_ns``, ns), at tt
     - at least 0
     -
     - 0.1078
     -
     - 0.1078
     - routed controller
   * -
     - ``flow_routing``: router DRC markers, antenna violations and open nets (``flow.violations``), at tt
     - at most 0
     -
     - 0
     -
     - 0
     - routed controller
   * -
     - ``startup``: from pd release to the feedback edge after which, to the end of the run at least 200 ns later, every feedback period lies within 0.1 % of the last one and of 32 oscillator periods; worst of band 0 at vtune 0.40 V and band 15 at vdd - 0.40 V, each at its mapped trim code, from a natural start with the bias cell, the whole divider chain and the output buffer on transistors (``startup.settle_ns``, ns), worst of -40 and 105 C, 1.71 V at each corner
     - at most 500
     - 139.4
     - 195.1
     - 268.3
     - 231.7
     - schematic, ``miller_core`` extracted
   * -
     - ``overrides``: band and trim override codes that the transistors did not follow (``overrides.errors``)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - schematic, ``miller_core`` extracted
   * -
     - ``output_swing``: into 100 fF per side at 4.9 GHz (``outbuf.swing_mv``, mV pk-pk per side)
     - at least 300
     - 469.6
     - 484.5
     - 495.8
     - 169.6
     - schematic
   * -
     - ``jitter_stretch`` (``model.jitter_rms_ps``, ps rms), at tt
     - at most 1.1 (stretch)
     -
     - 0.3289
     -
     - 0.7711, stretch met
     - model
   * -
     - ``supply_ripple``: deterministic jitter of the output on the closed transistor loop, every block on the rippled supply, for 20 mV peak-to-peak of 10 MHz ripple, once the response is steady (``loop.ripple_dj_pp_ps``, ps pk-pk)
     - at most 2 (stretch)
     - 10.81
     - 10.94
     - 11.59
     - -9.591, stretch not met
     - schematic, ``miller_core`` extracted
   * -
     - ``kvco_one_sign``: +1 when df/dvtune is positive at every point of every band inside the control window (``vco.kvco_sign``)
     - at least 1
     - 1
     - 1
     - 1
     - 0
     - schematic, ``miller_core`` extracted
   * -
     - ``rail_monotonic``: 1 when every band's frequency rises monotonically from vtune 0 to vdd (``vco.monotonic_rail``)
     - at least 1
     - 1
     - 1
     - 1
     - 0
     - schematic, ``miller_core`` extracted
   * -
     - ``lock_sample_quiet``: wide_pulse with feedback and reference edges aligned (``pfdlock.wide_in_lock_v``, V)
     - -0.2 to 0.2
     - -2.65e-05
     - -2.41e-05
     - -1.23e-05
     - 0.2
     - schematic
   * -
     - ``lock_sample_late``: wide_pulse with the feedback 300 ps late (``pfdlock.wide_late_v``, V)
     - at least 1.5
     - 1.71
     - 1.8
     - 1.89
     - 0.21
     - schematic
   * -
     - ``lock_sample_early``: wide_pulse with the feedback 300 ps early (``pfdlock.wide_early_v``, V)
     - at least 1.5
     - 1.71
     - 1.8
     - 1.89
     - 0.21
     - schematic
   * -
     - ``supply_ripple_model``: deterministic jitter for 20 mV pk-pk of 10 MHz ripple from the oscillator's static pushing at the worst lock point of the bands in use, through the model's error transfer (``ripple.dj_pp_ps``, ps pk-pk)
     - at most 2 (stretch)
     - 2.204
     - 2.725
     - 4.365
     - -2.365, stretch not met
     - model
   * -
     - ``tank_order``: least rise of the loaded tank's peak from one trim code to the next, extracted core with the tank coil's pi model and the CML divider as load (``milcore.tank_step_min_pct``, %)
     - at least 0.3
     - 1.166
     - 1.226
     - 1.226
     - 0.8662
     - extracted

.. row table end

Every binding row is met at the three sign-off corners, and row 3 also at the slow and cold
crossing (``static_phase_error_slow_cold``), as the notes under Operating conditions give.

The step agreement is judged with the model at the PFD and pump's near-lock slope, which the loop
bench measures at the preset vtune, and with the Kvco of two oscillator runs 50 mV either side of
the lock voltage. The loop starts from the pump's lock offset (-6.3 to -1.7 ps), and the 100 ps
step's own cycles deliver 0.90 to 1.02 times the near-lock slope. The loop's own fit of frequency
against vtune reads 189 to 235 MHz/V, because the varactor bias flt_vb still rises in the loop (by
37 mV over the judged microsecond at ss_hot, pumped by the oscillator's 2f0 on vtune, see the
oscillator notes), where the oscillator gives 248 to 270 MHz/V. That drift is most of the 12.3 %
at ss_hot, and the loop's own close transient most of the 11.0 % at tt (the closed loop's
design-failure notes). The Miller margin is not resolved beyond 9 %, so 9 is given there. The
layout's gate resistance, not yet in the extraction, is estimated to take about 0.9 % of it. Over
the whole control window the least bandwidth is lower than in row 6, because Kvco falls and the
pump loses headroom towards vtune 0.40 V, and the model bench prints it as ``bw_window_min_mhz``.

Near lock the PFD and pump deliver 1.05 to 1.09 times the pump's static current per unit phase
error at mid-window, and 0.87 to 0.95 times it at the window's ends (model bench, skews of 0 and
+10 ps). Between skews of -20 and +20 ps at mid-rail the pfdlock deck gives 1.13 to 1.14 times
(``pfdlock.pump_gain_ratio``).

Other figures from the same run:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14 12

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - Static pump up and down current at mid-rail (uA)
     - 374, 365
     - 304, 295
     - 465, 458
     - model
   * - Near-lock slope at mid-rail (uA, as charge per second of phase error)
     - 395
     - 312
     - 501
     - model
   * - Preset voltage of vcp (V)
     - 1.047
     - 1.002
     - 1.091
     - model
   * - Nominal unity-gain bandwidth (MHz), closed-loop -3 dB bandwidth (MHz) and phase margin (deg)
     - 3.04, 4.29, 71.0
     - 3.14, 4.57, 70.6
     - 3.02, 4.25, 69.9
     - model
   * - Kvco at the nominal point (MHz/V)
     - 251
     - 277
     - 227
     - model
   * - Pump reset pulse in lock (ps)
     - 282
     - 336
     - 224
     - pfdlock
   * - Largest vtune capacitance while oscillating (fF)
     - 747
     - 728
     - 753
     - vco
   * - Miller core and coil power (mW)
     - 9.67
     - 8.54
     - 9.38
     - miller
   * - Miller code 0, (2/pi) gm Rp
     - 4.09
     - 3.32
     - 5.07
     - miller
   * - Loop: band, trim code and reference (MHz)
     - 10, 5, 150.98
     - 10, 5, 150.55
     - 10, 5, 151.56
     - loop
   * - Loop: start-up from pd release to a steady feedback clock (ns)
     - 101
     - 130
     - 86
     - loop
   * - Loop: the pump's lock offset at the preset vtune (ps) and the near-lock slope there (uA)
     - -2.5, 395
     - -6.3, 305
     - -1.7, 499
     - loop
   * - Loop: settling to 10 ps after the 100 ps step (ns)
     - 105
     - 92
     - 90
     - loop
   * - Loop: static phase error in the judged microsecond (ps) and its worst edge (ps)
     - 28.0, 32.3
     - 74.5, 79.4
     - 15.6, 24.1
     - loop
   * - Loop: Kvco at the lock voltage from two oscillator runs, and the loop's own fit (MHz/V)
     - 261, 225
     - 270, 189
     - 248, 235
     - loop
   * - Loop: reference-rate ripple on vtune (mV) and its spur with that Kvco (dBc)
     - 1.99, -55.3
     - 4.61, -47.7
     - 1.51, -58.1
     - loop
   * - Loop: power (mW)
     - 25.8
     - 22.4
     - 28.7
     - loop

The loop bench reads a larger static phase error than the pfdcp samples for two reasons. Its
reference comes from a smooth source through 50 ohm, with an edge of about 117 ps from 10 to 90 %
at the ref pin, and the error is taken from that source's edges. That is slower than the reference
edge for which row 3 is met (Operating conditions), so the loop locks with the feedback later, by
about 13 ps at ss_hot. At ss_hot the loop also still follows the rise of flt_vb in its judged
microsecond (see the paragraph above the table), which gives most of the rest. The pfdcp bench
closes its loop around a phase integrator on settled biases, with a capacitor on vtune where the
loop bench has the oscillator's varactors. The worst edge of the judged microsecond at ss_hot,
79.4 ps, leaves 20.6 ps of the loop bench's 100 ps lock window.

Jitter and phase noise
----------------------

Random jitter and phase noise are estimates. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the model bench takes each block's device noise from ``.noise`` at
the bias points of its cycle, and the oscillator's impulse sensitivity function from 20 small
charge kicks in one transient. ``doc/model.rst`` describes the estimate. The reference is taken as -140 dBc/Hz at 10 kHz
falling onto a -155 dBc/Hz floor. The model then shapes each source by its transfer to the output
and integrates from 10 kHz to 40 MHz.

.. list-table:: Jitter estimate at tt, 10 kHz to 40 MHz (model bench, CI run of commit 8de437d)
   :header-rows: 1
   :widths: 50 25

   * - Source
     - Share (fs rms)
   * - Feedback dividers
     - 262
   * - Pump
     - 122
   * - Oscillator
     - 96
   * - Reference
     - 75
   * - PFD
     - 73
   * - R1
     - 64
   * - R3
     - 26
   * - Total (root sum of squares)
     - 329

The free-running oscillator gives -111.6 dBc/Hz at 1 MHz offset from 4.8 GHz in the same
estimate, with a flicker corner near 87 kHz. Row 5 (1.5 ps rms) and the stretch row (1.1 ps rms)
are met by this estimate.

.. image:: plots/phase_noise_tt.png
   :alt: phase noise at the output by source, tt

Supply ripple
-------------

The stretch row asks for at most 2 ps peak-to-peak of deterministic jitter at the output for 20 mV
peak-to-peak of 10 MHz ripple on vdd. The loop bench measures it on the closed transistor loop:
after its judged microsecond it ripples the supply of every block, waits 200 ns for the onset's
transient to decay, and fits the output's zero crossings over the next two periods with an ideal
clock and a 10 MHz sine (``loop.ripple_dj_pp_ps``, twice the sine's amplitude, and
``loop.ripple_tie_pp_ps``, the raw peak-to-peak). The ``ripple`` bench keeps the model figure
beside it: the static pushing over the lock points of the bands in use, from two copies of the
oscillator at vdd - 10 mV and vdd + 10 mV, through the model's error transfer at 10 MHz.

.. list-table:: Supply ripple at every corner (loop and ripple benches, CI run of commit 8de437d)
   :header-rows: 1

   * - Corner
     - Closed transistor loop, 10 MHz fit (ps pk-pk)
     - Closed transistor loop, raw (ps pk-pk)
     - vtune at 10 MHz (mV peak)
     - Model: worst static pushing (MHz/V) and lock point
     - Model (ps pk-pk)
   * - tt
     - 10.9
     - 11.2
     - 1.9
     - 36 (band 9, 1.17 V)
     - 2.7
   * - ss_hot
     - 10.8
     - 11.4
     - 3.0
     - 56 (band 10, 1.05 V)
     - 4.4
   * - ff_cold
     - 11.6
     - 11.7
     - 1.1
     - 29 (band 11, 0.98 V)
     - 2.2


The row is not met. The redesigned oscillator takes its varactor and bank biases from filtered
nodes and its tail from a V/R current, which brought the static pushing from 144 to 325 MHz/V down
to 29 to 56 MHz/V and the model figure from 21.7 to 26.6 ps down to 2.2 to 4.4 ps. The closed
loop still reads 10.8 to 11.6 ps, two and a half to five times the model. In the loop runs of the earlier
19-finger pump the feedback's own deviation at 10 MHz read 13.2, 21.0 and 8.7 ps (tt, ss_hot,
ff_cold) against the output's 11.9, 12.3 and 12.4 ps, so the dividers' delay moves with the ripple
as well and reaches the oscillator through the loop. The two-copy bench reads the pushing with
every filtered node at its DC value, and at 10 MHz the filters hold those nodes still, so the rest
of the response comes from paths that act at speed and that the static bench cannot see.
``doc/failures/ripple.rst`` records the candidates, which are not yet separated.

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

.. list-table:: Overrides bench (CI run of commit 8de437d)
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
     - 4.411, 5.130
     - 4.313, 5.119
     - 4.480, 5.118
   * - Largest difference from the direct sweep (%)
     - 0.076
     - 0.044
     - 0.138
   * - Far cases that read a zero count with divider_fail (of 2)
     - 0
     - 1
     - 0
   * - CPU time (s)
     - 435
     - 354
     - 499

At tt and ff_cold both far codes still divide their band, and at ss_hot trim 0 on band 15 reads a
zero count with divider_fail, so no override misleads the controller. The redesigned oscillator's
bank takes tens of nanoseconds to settle after a bit changes, because the bank nodes recharge
through their bias resistors, while the bench holds each band for 8 ns. Band 0 lands on the
step's first edge after the reset codes have held through power-up, because the preset holds vtune
through C1 and the sweep's history then sets the vtune that each plateau sees (the overrides
bench's design-failure notes). The direct sweep therefore
starts from the code that the pins hold at the start of the register run, so that both runs see
the same history. Before that, the two runs differed by up to 0.22 % on one band, over the 0.2 %
that separates a missed band bit. Trim 7 on band 0 at tt is the case that first failed, on an
earlier converter. There the Miller divider settled to a weak division, the CML divider's master
stayed held, and its slave rippled at the clock rate without crossing zero. The AC-coupled
converter turned that ripple into a full clock, so the feedback ran at twice its rate (commit
76c0abc). The converter is now DC-coupled, and ``doc/failures/cml_div2.rst`` records the attempts
on the way.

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
     - at most one clk_cnt period
   * - Counter reset from the clk_logic reset synchroniser
     - at most half a clk_cnt period, with no removal check, because its release passes two
       clk_cnt flops

.. list-table:: Flow results (flow bench, CI run of commit 3a66486; routed block with the flow's own extraction)
   :header-rows: 1

   * - Figure
     - Result
   * - Setup slack, worst of slow and fast and both clocks (ns)
     - 9.92
   * - Hold slack, worst of slow and fast and both clocks (ns)
     - 0.108
   * - Router DRC markers, antenna nets and open nets
     - 0
   * - Unconstrained endpoints
     - 0
   * - CPU time of the flow bench (s)
     - 405

The cell count and die area were read from an earlier run of the controller before its close timer,
retry and wider counter (852 cells after synthesis, 157 of them flip-flops, on 16021 um2, release
check of commit fa30095) and are not printed by the bench, so they are low for this controller.

Note that these are the flow's own timing and routing checks. The routed block is not checked
in Magic, and its GDS is not committed.

Layout
------

The Miller core and its trim bank are drawn in Magic (``layout/miller_core.tcl``, 106 x 189 um)
from the kit's device generators. The RF pair is common-centroid, the quad interdigitated, and the
two halves are mirror images. The coil stays a pi model outside the cell. ``doc/layout.rst``
describes the floorplan and wiring.

.. list-table:: Miller core layout (``signoff/miller_core.toml``, CI run of commit 3a66486)
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - 0 errors
   * - LVS against the schematic
     - match
   * - Area (um2)
     - 20066
   * - Narrowest trim-code division range at a 600 mV LO, extracted (%)
     - 23.3 (ss_hot), 34.2 (tt), 55.9 (ff_cold)
   * - Least tank rise from one trim code to the next, extracted (%)
     - 1.17 (ff_cold), 1.18 (ss_hot), 1.23 (tt)
   * - Verdict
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

The tuning curves come from the vco bench of the CI run of commit 3a66486. The lock transient
from the loop bench at tt, and the cold start and the phase noise from the model bench at tt, come
from the CI run of commit 8de437d.
Each plot is written by a committed script from that run's folders, and the make target in the
table runs the bench again before it plots.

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
     - 10.8 to 11.6 ps peak-to-peak on the closed transistor loop against 2 ps, where the
       oscillator's static pushing accounts for 2.2 to 4.4 ps (loop and ripple benches, CI run of
       commit 8de437d)
   * - Pump mismatch over the whole window
     - 5.4 to 6.6 % over vcp 0.40 V to vdd - 0.40 V at the three corners (pfdlock bench, CI run of
       commit 8de437d) and 3.7 to 8.5 % at the four crossing corners (``scripts/crossings.py
       pfdlock`` on the same cells), against the plan's 5 %, worst at 0.40 V; inside the settled
       range the up source stands 3.4 to 4.1 % above the dn sink at 0.6 V and 0.8 to 1.4 % at
       1.2 V at the three corners, which cancels the PFD and pump's own timing offset in lock
   * - Oscillator layout
     - The oscillator core is not drawn yet, so its own configuration and its planted layout
       fault do not exist.
   * - Loop bench reference edge
     - The loop bench's reference, about 117 ps from 10 to 90 % at the ref pin, is slower than the
       67 ps for which row 3 is met, so the loop's static error in its judged microsecond reads
       28.0, 74.5 and 15.6 ps at tt, ss_hot and ff_cold, and its worst edge at ss_hot, 79.4 ps,
       leaves 20.6 ps of the bench's 100 ps lock window (CI run of commit 8de437d).
   * - Trim map of the plan
     - The architecture plan's trim map differs from the controller's, which is fitted to the
       drawn Miller core's division ranges; this datasheet gives the controller's map.

One design fault that fails no row stays open as well: the oscillator's 2f0 on the bare vtune node
pumps the varactor bias flt_vb up and vtune down. A capacitor on vtune cures it but, with the
present filter, costs the phase margin (oscillator notes), so it waits for the loop's re-centring.
