Bias design failures
====================

Core resistor too long
----------------------

The first core resistor (res_high_po, 1 um by 22 um, about 7.5 k) gave 12.6 uA in each output at
tt instead of 20 uA. The current of a beta multiplier goes as the inverse square of its
resistor, so the length was cut to 17 um (about 5.8 k), which gives 19.8 uA.

One core for every output
-------------------------

The plan asks for constant-gm currents for the Miller core and the CML stages and V/R currents
for the pump, the VCO tail and the output buffer, so that the pump current times R1 tracks the
filter's own resistor. The first cut draws all six outputs from the one beta-multiplier core. Its
current goes as 1/(mu R^2) rather than V/R, so Icp x R1 moves with the resistor corner. This
departs from the plan until a V/R branch is added, and the model will have to carry the loop gain
that it gives at each corner.

The pump output ib_cp now comes from its own V/R branch, as the next section describes. The other
five outputs still come from the core.

Bandwidth low at ff_cold
------------------------

With every output drawn from the core, the pump current was about 370 uA at every corner while R1
of the filter fell to 5.44 k at ff_cold, so Icp R1 there was 16 % below tt. Kvco at ff_cold also
falls to 139 MHz/V near vtune 0.64 V on the lowest bands where the loop settles. The model gave
1.43 MHz at ff_cold against the 2.0 MHz that row 6 of the specification asks for.

ib_cp is now V/R. An amplifier forces vdd/2 across RV (res_high_po, W 1 um like R1) through the
pass device MPV, and MPO4 copies the pass current 1:1 into ib_cp. The voltage is a fraction of the
supply for two reasons:

- The ratio of two equal resistors (RDT and RDB) does not move with process or temperature, so V
  moves only with vdd. A Vgs-referred voltage such as the core's own diode (0.832 V at ff_cold,
  0.839 V at tt, 0.849 V at ss_hot) would hold Icp R1 within about 1 %, but slightly low at
  ff_cold and high at ss_hot, which is the wrong way for the bandwidth.
- The supply corners move Icp R1 by +5 % at ff_cold (1.89 V) and -5 % at ss_hot (1.71 V). That is
  the direction the loop needs, because the lowest bandwidth is at ff_cold and the highest at
  ss_hot. Note that supply ripple moves the loop gain by the same fraction as vdd.

RV sets Icp R1 at tt to 1.23 times its old value (2.96 V against 2.40 V), which places the
bandwidth midway between the two limits. The model's greatest bandwidth is 4.19 MHz at ss_hot and its
least 2.14 MHz at ff_cold.

The pd input stops the branch in three places. MPPDV pulls the pass gate gv to vdd, MNDV opens the
divider, and the amplifier tail MNT shares the core's gate ng, which pd pulls to ground.

The table below gives schematic figures from the bias testbench (benches/bias.sp), which was run
through signoff on the schematic netlist at each corner. The supply ramps in 100 ns and every output feeds a diode-connected nfet
(the pump's input diode for ib_cp).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ib_cp (uA)
     - 24.51
     - 19.79
     - 30.78
   * - ib_cp times a copy of R1 (mV)
     - 159.0
     - 151.0
     - 167.6
   * - The same over vdd (mV/V)
     - 88.3
     - 88.3
     - 88.7
   * - The other five outputs (uA)
     - 19.77
     - 19.94
     - 19.66
   * - ib_cp within 2 % of final from t = 0 (ns)
     - 102.6
     - 110.5
     - 96.1
   * - Bias power (mW)
     - 0.363
     - 0.325
     - 0.412
   * - ib_cp 440 ns after pd rises (nA)
     - 0.54
     - 0.39
     - 3.65

Before the change the same deck gave 113.2, 124.9 and 104.4 ns to within 2 % and 0.288, 0.275 and
0.301 mW.

The model figures below each come from one run of ``signoff sim signoff/wiska.toml model --corner
CORNER`` on the tree with the V/R branch. The first value of each pair is the same figure from the
earlier model results, on the tree of that time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before, after
     - ss_hot before, after
     - ff_cold before, after
   * - Bandwidth where the cold starts settle (MHz)
     - 2.51 to 3.32, 3.18 to 4.06
     - 3.40 to 4.17, 3.38 to 4.19
     - 1.43 to 2.72, 2.14 to 4.13
   * - Least phase margin (deg)
     - 67.7, 65.8
     - 65.3, 65.3
     - 62.8, 65.9
   * - Margin at 0.67 and 1.5 times the nominal gain (deg)
     - 69.5 and 64.7, 69.4 and 61.5
     - 69.9 and 59.2, 69.9 and 59.4
     - 65.4 and 66.4, 67.5 and 61.7
   * - Pump up and down at mid-rail (uA)
     - 369 and 371, 455.0 and 457.9
     - 372 and 371, 369.5 and 368.5
     - 366 and 370, 566.8 and 575.0
   * - Pump mismatch over the control window (%)
     - 3.9, 6.4
     - 8.8, 8.6
     - 3.9, 7.2
   * - CPU of the bench (s)
     - 302, 243
     - 219, 132
     - 171, 177

Row 6 is met at all three corners in the model on this first attempt, with about 7 % to spare at
each end, so no second attempt was made. The larger pump
current costs output resistance in the pump, so its mismatch over the window rose to 6.4 % at tt
and 7.2 % at ff_cold against the plan's 5 %. The closed transistor loop has not been rerun with
this change.

V/R loop that oscillated
------------------------

The first V/R branch had a 4/2 tail on ng, a 4/1 nfet pair, a 40/2 pass device and no
compensation. In the bias testbench ib_cp swung between 18 and 30 uA at about 4.3 MHz and never
settled. An AC run with the loop broken at the gate of MNA gave a unity gain of 106 MHz at tt and
no phase margin, which leaves the pole at vr (RV with the pass drain) inside the loop's bandwidth.

The pair is now 1/4 (low gm), the pass device and its copy are 10/2, and 0.5 pF of MIM on gv to vdd
makes that node dominant. The same AC run gives the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Unity gain of the V/R loop (MHz)
     - 13.8
     - 8.8
     - 22.8
   * - Phase margin of the V/R loop (deg)
     - 67.0
     - 70.6
     - 62.0

The AC deck is a design run on a copy of the netlist with the break inserted, and it is not kept
in the tree.

Slow start of the V/R branch
----------------------------

With the compensation in place, gv had to slew about 1.2 V down from vdd on a few microamperes
before any current flowed, and ib_cp took 318 to 590 ns to come within 2 % in the bias testbench.
A kick like the core's start-up was added. MPSK holds sk high while vr is low, MNK then pulls gv
down, and MNSKD clears sk once vr passes an nfet threshold. ib_cp now comes within 2 % in 96 to
111 ns, slightly faster than the old core-fed output, and it overshoots by under 1 % at the pump
output after pd falls. In the steady state sk sits below 30 mV, so MNK is off.

Oscillator tail current from the core
-------------------------------------

The oscillator tail and the output buffer took constant-gm copies of the core. Their current goes
as 1/(mu R^2), which gives 19.7 to 19.9 uA at the three corners, where the resistor and the
temperature effects cancel, but 11.8 uA at ff, 1.89 V, -40 C with high resistors and 37.1 uA at
ss, 1.71 V, 105 C with low ones. The weakest current falls where the oscillator is hardest to
start.

ib_vco and ib_ob now come from a second V/R branch (MNT2 to MPV2, RV2) that forces the core diode's
own voltage ng across a res_high_po of W 1 um. ng sits at 0.78 to 0.98 V over the range and does not
follow vdd, so the branch moves by 2.6 %/V of supply at tt, against 55 %/V for a branch on vdd/2.
The amplifier, compensation, kick and power-down are those of the pump's branch. The table gives the
bias deck (``benches/bias.sp``) on commit 3d61199, with pd released 300 ns after the supply
ramp. The crossings are in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ib_vco and ib_ob (uA)
     - 20.01
     - 17.17
     - 23.67
   * - ib_vco within 2 % after pd falls (ns)
     - 19.5
     - 27.6
     - 13.2
   * - Constant-gm outputs (uA)
     - 19.78
     - 19.94
     - 19.74
   * - Bias power (mW)
     - 0.409
     - 0.353
     - 0.483

Precharge timing
----------------

The filtered bias nodes of the oscillator and the Miller core settle in about 1.6 us, so each is
bypassed while ``pchg`` is high. MPDC charges 1 pF (CDL) on dly while pd is high, and once pd falls
MNDIS discharges it through RDL (res_high_po_0p35, 200 um). Two inverters square the slow ramp,
the first with L 1 um so that it draws little current while the ramp crosses its threshold. MNDIS
is off while pd is high, so the timer draws no current in power-down. pchg falls 207, 252 and 164 ns
after pd at tt, ss_hot and ff_cold, and 152 to 279 ns at the crossings, because the resistor, the
MIM and the inverter threshold all move with the corner. It rises again 11 to 15 ns after pd.

Precharge cut short by a short pd
---------------------------------

MPDC was first 1 um wide. The start-up bench ramps the supply in 20 ns with pd high and releases
pd 5 ns after the ramp. pdb falls only once vdd passes about 1 V, and in the 11 ns left MPDC
charged dly to 0.79 V instead of vdd at ss, 1.71 V, -40 C with resistors and MIM high. pchg then
fell 87 ns after pd release instead of about 275 ns, before the oscillator had built up its
swing, and the varactor bias flt_vb sat 0.5 V below its tap and crept towards it over
microseconds. The feedback period kept moving by more than 0.1 % to 557 ns, and the start-up row
was missed at that point (start-up bench on commit eef92c3, ``signoff sim
signoff/wiska.toml startup --corner ss_hot``). MPDC is now 8 um wide in two fingers and brings dly
to vdd within about 4 ns of pdb falling, so pchg falls 279 ns after pd release at that point, as in
the bias deck with a long pd (a design run of the bias cell alone with the start-up bench's supply
and pd, not kept).
