Start-up bench failures
=======================

The ``startup`` bench ramps the supply in 20 ns with pd high, releases pd at 25 ns and lets the
oscillator start on its own, with no kick. It holds the bias cell, the oscillator and its coil, the
extracted Miller core and its coil, the CML divider, the converter, tspc_div8 with fb loaded as in
the core, and the output buffer into 100 fF per side. Band 0 runs at vtune 0.40 V and band 15 at
vdd - 0.40 V, each with its mapped trim code, for 530 ns after pd release. A band whose oscillator
runs but shows no settle edge runs once more for 760 ns. You run one point with
``signoff sim signoff/wiska.toml startup --corner ss_hot --at temp=-40 --at vdd=1.71``.

Feedback period scattered by the time step
------------------------------------------

The first runs used 20 ps steps. At ff_cold, 1.71 V and -40 C band 15 runs near 5.4 GHz, and
ngspice rejected about a quarter of its time points there. The accepted points fell unevenly, and
the feedback period scattered by about 4 ps (0.07 %) from one period to the next, so no edge
qualified even in the 760 ns run. A run at 10 ps showed a smooth period. At 14 ps 13 % of the
points were rejected, the period was as smooth as at 10 ps, and the run took about 15 % more CPU
time than at 20 ps. The bench now runs both bands at 14 ps.

The criterion compares the feedback with the oscillator of the same run, so trap's frequency
warping cancels. At 10 and 20 ps the oscillator cycles in each feedback period read 32 within
0.06 once the feedback ran (ss and ff, 1.71 V, 105 C), so both dividers divide at the coarser step.

PFD doubling the run time
-------------------------

With the whole PFD on fb and its reference held low, a run took twice as long as without it, at
the same number of time points and iterations. With no reference edge the PFD beyond its fb input
stage is static. The bench now places that stage alone, copied from the PFD's netlist with the
gates that it drives as its load (``input_load`` in the bench). At ss_hot, 1.71 V and 105 C on
band 15 the feedback periods of the two runs agree within 0.1 ps, and the run takes half the CPU
time. The clk_cnt divider stays on fb as in the core.

Feedback period alternating
---------------------------

At every point the feedback period alternates between two values 0.05 to 0.08 % apart. The
tspc_div4 that makes clk_cnt loads fb differently in its two states, and without it the
alternation is gone (ss_hot, 1.71 V, 105 C, band 15). The core has the same load, so the bench
keeps it. It leaves 0.02 to 0.05 % of the 0.1 % for drift, so the bench sees the end of the bias
cell's settling, which still moves band 15's period by about 0.1 % at 100 ns after pd release.

Oscillator not starting at 1.71 V and -40 C
-------------------------------------------

At tt, 1.71 V and -40 C the first oscillator did not start on band 0, and at ss with resistors and
MIM high it started on neither band. The differential signal that the supply ramp leaves decayed
from about 1 uV, and a kick of 62 mV at tt on band 0 died within 5 ns, so the loop gain was below
one (commit a667a44). The oscillator was then redesigned with low-threshold pairs and a tail that
stays saturated at 1.71 V and -40 C (oscillator notes, design review AR-2), and it now starts at all
six points.

Filtered bias that missed its precharge
---------------------------------------

With the redesigned oscillator, ss with resistors and MIM high at 1.71 V and -40 C first settled
only 557 ns after pd release, in the 760 ns run (commit eef92c3). Band 0 started within 100 ns,
but the varactor bias flt_vb sat 0.5 V below its tap and crept towards it at about 0.27 V a
microsecond, which moved the feedback period by more than 0.1 % to the end of the first run. The
bias cell's precharge timer had been cut short: the bench holds pd high for only 5 ns after the
supply ramp, its charging device could not fill the timer's capacitor in that time, and pchg fell
87 ns after pd release instead of about 275 ns (bias notes, section Precharge cut short by a short
pd). With the timer mended the same point settles in about 315 ns. The filtered nodes are now held
until up to 280 ns after pd release, so the first run is 530 ns long, which shows a settle edge up
to 330 ns with 200 ns behind it.

Results
-------

The table gives the CI run of commit 9d84ad4 at each point of the row, with the schematic cells and
the extracted Miller core. CPU is the whole point, both bands, on eight cores shared with the rest
of the run.

.. list-table::
   :header-rows: 1

   * - Process and passives
     - Temperature (C)
     - Band 0 settle (ns)
     - Band 15 settle (ns)
     - Band 15 at the end (GHz)
     - CPU (s)
   * - tt
     - -40
     - 134.9
     - 201.2
     - 5.274
     - 257
   * - tt
     - 105
     - 123.5
     - 145.8
     - 5.113
     - 229
   * - ss, high
     - -40
     - 198.5
     - 292.0
     - 5.357
     - 265
   * - ss, high
     - 105
     - 157.5
     - 195.3
     - 5.203
     - 253
   * - ff, low
     - -40
     - 110.4
     - 127.0
     - 5.159
     - 313
   * - ff, low
     - 105
     - 111.2
     - 122.6
     - 5.023
     - 291

The loop bench took 2323 CPU seconds at tt in the same run, so a point costs at most 0.13 of it,
within the budget of a sixth. No point needed the second, longer run.
