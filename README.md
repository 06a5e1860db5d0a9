# WISKA

WISKA is a 4.8 GHz LC clock PLL on the SKY130 kit at 1.8 V, the master clock for the clock and
strobe timing of a DRAM interface PHY. It multiplies a 146.9 to 153.1 MHz reference by 32 and
delivers a differential CML clock of 4.70 to 4.90 GHz into 100 fF per side. Its first divide-by-2
is a regenerative (Miller) divider, a Gilbert-cell mixer with a resonant tank load whose output is
fed back to its RF port, and the tank is trimmed by a 3-bit MIM bank that follows the VCO band.
Every analog block is designed at transistor level as an xschem leaf cell and simulated in
ngspice 45. A SystemVerilog controller searches the band, trims the Miller tank, closes the loop
and reports lock.

```
ref ──┬──────────────► pfd ──up/dn──► cp ──► loop_filter ──vtune──► vco ══╦══► outbuf ══► outp/outn
      │                 ▲   └── wide_pulse ─┐               band[3:0]     ║      (100 fF per side)
      └─► tspc_div4 ──► clk_logic ──► controller (rtl/)                   ▼
                        │           band, trim, cp_en, preset   miller_core + ind_mil (trim[2:0])
          clk_cnt ◄── tspc_div4 ◄──┬── fb (150 MHz)                      ║ 2.4 GHz
                                   └── tspc_div8 ◄── cml2cmos ◄── cml_div2 ◄╝ 1.2 GHz
bias (beta multiplier and a V/R pump reference) ──► every analog block
```

## Results

The Miller core is drawn (`layout/`), and every bench that holds it simulates its extraction
(capacitance only, parallel fingers merged). The other cells are schematics in `cells/` (kit
devices with junction areas and estimated wire loads). Each figure names the bench that made it
and its source: extracted for the rows that judge the Miller core, schematic for figures that the
other cells set around the extracted core, and model for the `model/` loop, fitted at each corner
to those netlists by the `model` bench. Every figure below comes from one whole `bash .ci/run` in a
fresh clone of commit 6324341 (`signoff run` on both configurations, 30 mismatch samples a corner
for `pfdcp`).

| Row | Limit | tt | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|---|
| 1. Lowest band at vtune 0.40 V (GHz) | at most 4.70 | 4.297 | 4.122 | 4.489 | schematic, vco |
| 1. Highest band at vtune vdd - 0.40 V (GHz) | at least 4.90 | 5.336 | 5.173 | 5.514 | schematic, vco |
| 1. Least overlap of adjacent bands (%) | at least 20 | 77.9 | 75.4 | 78.0 | schematic, vco |
| 2. Least Miller margin beyond a band's edge at its trim code (%) | at least 3 | 9 or more | 3.75 | 9 or more | extracted, miller |
| 2. Feedback edges in 500 ns where the Miller divider cannot divide, and with its input quiet | 0 | 0 | 0 | 0 | extracted, miller |
| 2. Narrowest division range of the eight trim codes, Miller core alone (%, `signoff/miller_core.toml`) | at least 11 | 23.3 | 13.8 | 39.2 | extracted, milcore |
| 3. Static phase error, worst of 30 mismatch samples (ps) | at most 30 | 13.7 | 20.1 | 15.1 | schematic, pfdcp |
| 4. Reference spur, worst of the same samples (dBc) | at most -42 | -57.3 | -56.5 | -63.0 | schematic, pfdcp |
| 5. Integrated jitter, 10 kHz to 40 MHz (ps rms, estimate) | at most 1.5 (stretch 1.1) | 0.342 | | | model, model |
| 6. Least bandwidth where the loop settles (MHz) | at least 2.0 | 3.58 | 3.52 | 3.26 | model, model |
| 6. Greatest bandwidth where the loop settles (MHz) | at most 4.5 | 4.14 | 4.20 | 4.13 | model, model |
| 6. Least phase margin where the loop settles (deg) | at least 55 | 65.7 | 65.3 | 65.9 | model, model |
| 7. Lock from cold start, worst over the reference sweep (us) | at most 20 | 14.24 | 14.34 | 14.52 | model, model |
| 8. Power in the closed loop, output buffer included (mW) | at most 36 at tt | 23.8 | | | schematic and extracted, loop |
| Lock on transistors (1 = locked) | 1 | 1 | 1 | 1 | schematic and extracted, loop |
| Model against transistors on a 100 ps step (% of the step) | at most 20 | 10.2 | 12.2 | 9.8 | schematic and extracted, and model, loop |
| Logic bench failing cases, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL around the model plant, logic (no corners) |
| Output swing per side into 100 fF at 4.9 GHz (mV) | at least 300 | 484.6 | 508.7 | 452.8 | schematic, outbuf |
| Kvco of one sign over the window, every band (own row) | +1 | +1 | +1 | +1 | schematic, vco |
| Every band monotonic from 0 to vdd (own row) | 1 | 1 | 1 | 1 | schematic, vco |
| wide_pulse in lock, fb 300 ps late, fb 300 ps early (V, own rows) | below 0.2, above 1.5 | 0.00, 1.80, 1.80 | 0.00, 1.71, 1.71 | 0.00, 1.89, 1.89 | schematic, pfdlock |

Rows 2 to 7 are met at every corner that they name, as the benches and the model judge them.
The bandwidth and phase margin are judged over every band and vtune where the controller's cold
starts over the reference sweep leave the loop. The preset holds vtune at about 0.58 of vdd during
the band search, so the cold starts settle between 0.77 and 1.24 V, above the varactor's knee.
Over the whole control window the least bandwidth is 1.42, 2.33 and 0.86 MHz (tt, ss_hot,
ff_cold), because Kvco falls towards vtune 0.40 V, and the model bench prints those figures as
`bw_window_min_mhz` beside the rows. The nominal bandwidth at tt is 3.76 MHz, above the
specification's 3 MHz nominal, because the pump's V/R current was set 1.23 times higher to hold
2.0 MHz at ff_cold.

The model's loop gain takes the pump's static current. The PFD and pump on transistors deliver
1.8 to 2.1 times that charge per unit phase error near lock (`pfdlock.pump_gain_ratio`), and the
loop bench's step fit sees 1.4 to 1.6 times, so the transistors' bandwidth is higher than rows 6
show. This stands open in `signoff/pending` (`model_pfd_gain`), and `doc/failures/pfd.rst` gives
the cause.

Random jitter is an estimate from `.noise` at the cycle's bias points and the oscillator's
impulse sensitivity function from 20 charge kicks in one transient, because ngspice has no
periodic noise analysis and its devices are silent in transient. The layout, the flow, the
overrides and the supply ripple are later milestones, and they stand in `signoff/pending` with
their reasons.

Other figures from the same runs:

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| Band 8 frequency at mid-rail (GHz) | 4.760 | 4.607 | 4.932 | vco |
| Band 8 Kvco at mid-rail -0.3 V, mid-rail, +0.3 V (MHz/V) | 206, 268, 287 | 233, 258, 273 | 167, 271, 275 | vco |
| Largest vtune capacitance while oscillating (fF) | 1039 | 999 | 1065 | vco |
| Miller core and coil power, ideal 20 uA bias (mW) | 9.65 | 8.63 | 9.43 | miller |
| Miller code 0: (2/pi) gm Rp and loaded Q | 4.19, 5.70 | 3.42, 6.01 | 5.16, 5.02 | miller |
| Pump up and down current at mid-rail (uA) | 455, 458 | 370, 369 | 567, 575 | model |
| Preset voltage of vcp (V) | 1.047 | 1.002 | 1.091 | model |
| Nominal bandwidth, closed-loop -3 dB, phase margin (MHz, MHz, deg) | 3.76, 5.84, 67.4 | 3.97, 6.42, 65.9 | 3.78, 5.81, 66.8 | model |
| Phase margin at 0.67 and 1.5 times the loop gain (deg) | 69.7, 62.0 | 69.9, 58.9 | 67.7, 62.6 | model |
| Pump reset pulse in lock (ps) | 270 | 326 | 217 | pfdlock |
| PFD and pump charge per cycle for each ps of phase error near lock (uA, times the static current) | 942, 2.06 | 686, 1.86 | 1037, 1.82 | pfdlock |
| Loop: band, trim code and reference (MHz) | 9, 3, 149.610 | 11, 4, 149.709 | 5, 1, 149.575 | loop |
| Loop: settling to 10 ps after the 100 ps step (ns) | 54 | 87 | 47 | loop |
| Loop: static phase error in the judged microsecond (ps) | 10.4 | 9.6 | 4.9 | loop |
| Loop: reference-rate ripple on vtune and its spur (mV, dBc) | 1.40, -58.3 | 0.76, -63.1 | 1.20, -59.9 | loop |

The phase-noise estimate at tt puts 274 fs of the total on the feedback dividers, 147 fs on the
pump, 83 fs on the reference (-140 dBc/Hz at 10 kHz falling onto a -155 dBc/Hz floor), 78 fs on
the PFD, 61 fs on R1 and 52 fs on the oscillator, whose free-running noise is -116 dBc/Hz at
1 MHz.

Plots, each written by a committed script from the runs above:

| Plot | What it shows | Written by |
|---|---|---|
| `doc/plots/vco_tuning.png` | every band's tuning curve at tt, ss_hot and ff_cold | `make plots` |
| `doc/plots/lock_tt.png` | vtune (filtered, as its legend says) and the phase error of the transistor loop at tt | `make lock` |
| `doc/plots/phase_noise_tt.png` | the phase-noise estimate by source at tt | `make coldstart` |
| `doc/plots/coldstart_tt.png` | the model's worst cold start at tt: oscillator frequency, band and trim code against time | `make coldstart` |
| `doc/plots/miller_layout.png` | the Miller core's layout, drawn from the GDS with the kit's layer colours | `make layout-plot` |

`doc/crossings.rst` records the shortest benches at the corner crossings that the ranges allow
(`make crossings`), with the failures found there.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason, and the list is printed by every test
run.
In the CI run above, `signoff/miller_core.toml` ended in SIGNOFF PASS (DRC clean in both decks,
LVS matched, `code_range` met, its fault caught), and `signoff/wiska.toml` in SIGNOFF OPEN, whose
only failing rows are those of the flow and the overrides bench, which are not built yet.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command, which
judges every row of the specification), ngspice 45, xschem, Magic, netgen, Icarus Verilog,
Verilator, GNU make, Python 3.11 with venv, the sky130A kit under `$PDK_ROOT` (default
`/opt/pdk`), and for the layout plot only, KLayout's Python module in `$PYTHON_EXE`. The two
commands below do all other set-up, including the Python environment in `.venv` (numpy, scipy,
control, matplotlib, pytest and cocotb).

| Command | What it does |
|---|---|
| `make lock` | The main job. It netlists every cell, runs the closed transistor loop at typical with its progress lines as they come, prints the verdict and its figures, and writes `doc/plots/lock_tt.png`. |
| `make test` | The tests. It netlists every cell, builds and extracts the Miller core's layout, lints the RTL, runs the measurement tests and the behavioural loop, prints `signoff/pending`, and runs `signoff run` whole on `signoff/miller_core.toml` and then `signoff/wiska.toml`. It fails if either fails. CI runs this through `.ci/run`. |

The Miller core's layout is built from its Magic script by `make layout`, which writes
`build/gds/miller_core.gds` (no GDS is committed). `make extracted` then runs `signoff extract`
and merges the parallel fingers of that extraction into `build/extracted/miller_core.merged.spice`,
the netlist that every bench holding the core simulates, and `make layout-plot` redraws
`doc/plots/miller_layout.png`. Other targets are `make netlist`, `make rtl-lint`, `make logic` (the controller's cocotb bench
and reset test), `make behav` (the loop with behavioural blocks, about 95 s),
`make sim BENCH=vco CORNER=ss_hot` (one bench at one corner), `make plots`, `make coldstart` and
`make crossings`.

## Benches

| Bench | Kind | What it runs | CPU a corner (budget) |
|---|---|---|---|
| `vco` | command | every band over the whole rail at 25 mV with the Miller core and output buffer as load: range, overlap, Kvco sign and values, vtune capacitance | 228 to 270 s (5 min) |
| `miller` | command | band edges of the loaded oscillator in one transient, each trim code's division edges by bisection with the CML divider as load, the least margin (not resolved beyond 9 %), and CML edges in 500 ns wherever the Miller divider cannot divide or its input is quiet | 119 to 192 s (4 min) |
| `pfdcp` | command | Kvco and the vtune load at the end of the settled vtune range where the pump is worse, then the PFD, pump (biased by the bias cell) and filter on transistors closed through a phase integrator of that gain, once for each of 30 mismatch samples | 11 to 20 s a sample, 6.3 to 7.7 min for 30 (6 min) |
| `model` | command | every band at mid-rail, the bands in use over the rail, pump, PFD overlap, filter, start-up and the Miller codes in use, then the loop fit where the cold starts settle, the jitter estimate at tt and the controller's cold starts around the plant | 202 to 291 s (6 min) |
| `loop` | command | the pump current and Kvco that the comparison needs, then the whole transistor loop from a supply ramp and pd release, free-running to 300 ns, closed, a 100 ps reference step 200 ns later, settling and a judged microsecond, compared with the model's step response | 990 to 1050 s (16 min) |
| `milcore` | command, in `signoff/miller_core.toml` | each trim code's division edges at 1 % resolution on the extracted core, from its loaded tank's peak and the previous code's edges, with the coil's pi model, a 612 mV LO through the oscillator's source impedance and the CML divider as load | 142 to 167 s (3 min) |
| `logic` | command, no corners | the controller's 24 cocotb cases around the model plant and the Icarus reset test | 24 s (2 min) |
| `outbuf` | deck | output swing into 100 fF per side at 4.9 GHz | under 1 s (1 min) |
| `pfdlock` | deck | the PFD driving the pump at fixed skews: pump mismatch, offset in lock, reset width, charge per cycle at 20 ps either side of lock, and wide_pulse in lock and at 300 ps either way | 252 to 449 s |
| `bias` | deck | the bias outputs, the pump's V/R current against a copy of R1, start-up and pd | about 1 s |

Each bench prints its own CPU time as `cpu_s` (its process and its ngspice children; the decks
read the kernel's count for ngspice). The CPU figures above come from the whole `bash .ci/run` in
a fresh clone on eight cores that gave the results, which took 34 minutes of wall time. Its
benches used 148 CPU-minutes over both configurations, faults included, against the 200 allowed
(the DRC, LVS and extraction of the Miller core take under a minute more). Earlier whole runs show
that the figures move by about a quarter with the machine's load. The pfdcp and pfdlock benches
run over their budgets a corner (by up to 2 and 3.5 minutes), which the whole run's total absorbs.
The Miller core's extraction is simulated with its parallel fingers merged, without which the
benches that hold it took two to ten times as long (Miller core layout, section Design failures).

Four planted faults come with their parts, each a patch in `tests/faults/` that signoff applies
to a copy: the pump's output mirror at half width (caught by `bandwidth_low`, 1.75 to 1.89 MHz),
two trim bits swapped in the Miller bank, in the layout script and the schematic alike (caught by
`miller_margin` on the extracted core, -0.19 % at ss_hot), a band search that clears a bit on a
count equal to M (caught by `logic_bench`, 4 failing cases), and the via from ib to the bias
diode cut in the layout script (caught by LVS in `signoff/miller_core.toml`, ib open from MB).

The loop bench locks when every reference and feedback edge of its last microsecond lies within
100 ps and the mean output frequency is within 100 ppm of 32 times the reference. It presets the
band, trim code and vtune for a 150 MHz reference. With the pump off and the reference held low,
the loop runs free to 300 ns, so the bias cell's settling tail has passed. The reference then
starts at the free-running feedback frequency (inside 146.9 to 153.1 MHz), aligned to the
feedback, and the pump is enabled. After 200 ns of settling the reference steps 100 ps late. Kvco
and the pump current that the loop sees are measured from the step itself, and the model's step
response with those values and the filter elements measured at the corner is compared with the
transistors', each from its own level before the step. The loop sees 1.5 to 1.6 times the static
pump current, because the PFD's lagging pulse narrows as the error grows. The bench also prints
the reference-rate component of vtune in the judged microsecond and the spur that it gives with
the measured Kvco, beside the `pfdcp` bench's figure. The start-up from pd release to a steady
feedback clock is 57, 79 and 55 ns (tt, ss_hot, ff_cold).

## Interface

`spice/pll_core.spice` connects the leaf cells, the two coils and the nets. The controller in
`rtl/` drives band, trim, cp_en and preset, and `rtl/README.rst` gives its ports, registers and
calibration sequence.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V +-5 % |
| ref | in | CMOS reference, 146.9 to 153.1 MHz |
| pd | in | power-down of the bias, active high |
| band3..band0 | in | VCO band, band 15 highest |
| trim2..trim0 | in | Miller tank trim, code 7 highest |
| cp_en | in | pump enable |
| preset | in | holds vcp at about 0.58 of vdd during search (measured by the model bench as `preset_v`) |
| outp, outn | out | CML clock into 100 fF per side |
| clk_logic | out | ref / 4, clocks the controller |
| clk_cnt | out | fb / 4, feeds the controller's counter |
| wide_pulse | out | high in a reference cycle whose phase error exceeds about 150 ps, either sign |

The band-to-trim map gives codes 0 to 7 to 3, 3, 2, 2, 2, 2, 1 and 1 bands from band 0 up.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the core netlist, the coil models and the behavioural views in `spice/behav/` |
| `rtl/` | the controller in SystemVerilog, one module a file |
| `model/` | the sampled loop model, the noise estimate, and the cycle plant that the RTL runs around |
| `benches/` | ngspice decks and Python command benches |
| `layout/` | the Miller core's layout, one Magic Tcl script |
| `tests/` | pytest tests of the benches' and the model's code, the cocotb cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `scripts/` | plot, crossings and extraction scripts |
| `doc/` | review table, design-failure notes, the model's guide, the layout and schematic notes, crossings and plots |
