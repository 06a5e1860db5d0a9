# WISKA

WISKA is a 4.8 GHz LC clock PLL on the SKY130 kit at 1.8 V, the master clock for the clock and
strobe timing of a DRAM interface PHY. It multiplies a 146.9 to 153.1 MHz reference by 32 and
delivers a differential CML clock of 4.70 to 4.90 GHz into 100 fF per side. Its first divide-by-2
is a regenerative (Miller) divider, a Gilbert-cell mixer with a resonant tank load whose output is
fed back to its RF port, and the tank is trimmed by a 3-bit MIM bank whose code follows the VCO
band. Every analog block is designed at transistor level as an xschem leaf cell and simulated in
ngspice 45. A SystemVerilog controller searches the band, trims the Miller tank, closes the loop
and reports lock.

```
ref ──┬──────────────► pfd ──up/dn──► cp ──► loop_filter ──vtune──► vco ══╦══► outbuf ══► outp/outn
      │                 ▲   └── wide_pulse ─┐               band[3:0]     ║      (100 fF per side)
      └─► tspc_div4 ──► clk_logic ──► controller (rtl/)                   ▼
                        │           band, trim, cp_en, preset   miller_core + ind_mil (trim[2:0])
          clk_cnt ◄── tspc_div4 ◄──┬── fb (150 MHz)                      ║ 2.4 GHz
                                   └── tspc_div8 ◄── cml2cmos ◄── cml_div2 ◄╝ 1.2 GHz
bias (beta multiplier, V/R references, precharge timer) ──► every analog block
```

The Miller core is drawn (`layout/`), and every bench that holds it simulates its extraction
(capacitance only, parallel fingers merged). The other cells are schematics in `cells/`, simulated
with junction areas and estimated wire loads. `doc/datasheet.rst` is the datasheet, with the ports,
registers, operating conditions and the least, typical and greatest figure of every row over the
three corners.

## Results

The table gives every row of `signoff/wiska.toml` and `signoff/miller_core.toml` with its limit,
its worst figure over the three corners (and over the mismatch samples or supply and temperature
points where the row has them), the margin from that figure to the limit, and what the bench
simulates. Schematic means the cells of `cells/`, extracted the Miller core's layout extraction,
model the loop model fitted to those netlists at each corner, and RTL and routed controller the
logic and flow benches. Rows 1 to 8 are the specification's, and the project's own rows follow
them. Row 6 judges the open-loop unity-gain frequency, and the datasheet prints the closed-loop
-3 dB bandwidth beside it.

The figures and margins are for reading. Only a `signoff run` that ends in SIGNOFF PASS is signed
off, and SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.
The CI run of commit 9e46397 (`.ci/run` on a clean clone, `make test`) ended in SIGNOFF PASS on
both configurations: on `signoff/miller_core.toml` with DRC clean in both decks, LVS matched,
`code_range` and `tank_order` met at every corner and both of its faults caught, and on
`signoff/wiska.toml` with its 29 binding rows met at every corner and both of its faults caught.
The stretch rows for supply ripple are printed and not met. The cells of that run are those of
commit 9d84ad4, and its figures are those of the CI run of that commit but the step agreement,
for which the loop bench of commit 9e46397 takes Kvco from the oscillator at the lock voltage.

<!-- row table begin -->

Copied by hand from the figures of the CI run of commit 9e46397 (`signoff/wiska.toml` and `signoff/miller_core.toml`) that the datasheet quoted, in the format of `scripts/row_table.py`, because that run's `spec/values.csv` was not kept. `make tables` replaces it with a table generated from a run's `spec/values.csv`, which must not be edited by hand.

| Spec | Row | Limit | Worst | Margin | Source |
|---|---|---|---|---|---|
| 1 | `range_low` (GHz) | at most 4.7 | 4.355 | 0.345 | schematic, `miller_core` extracted |
| 1 | `range_high` (GHz) | at least 4.9 | 5.238 | 0.338 | schematic, `miller_core` extracted |
| 1 | `band_overlap` (%) | at least 20 | 71.7 | 51.7 | schematic, `miller_core` extracted |
| 2 | `miller_margin` (%) | at least 3 | 9 or more | 6 or more | schematic, `miller_core` extracted |
| 2 | `divider_silent` | at most 0 | 0 | 0 | schematic, `miller_core` extracted |
| 2 | `code_range` (%) | at least 11 | 23.3 | 12.3 | extracted |
| 3 | `static_phase_error` (ps) | at most 30 | 27.8 | 2.2 | schematic, `miller_core` extracted |
| 4 | `ref_spur` (dBc) | at most -42 | -54.9 | 12.9 | schematic, `miller_core` extracted |
| 5 | `jitter` (ps rms), at tt | at most 1.5 | 0.353 | 1.147 | model |
| 6 | `bandwidth_low` (MHz) | at least 2 | 2.75 | 0.75 | model |
| 6 | `bandwidth_high` (MHz) | at most 4.5 | 3.98 | 0.52 | model |
| 6 | `phase_margin` (deg) | at least 55 | 68.6 | 13.6 | model |
| 7 | `lock_time` (us) | at most 20 | 14.41 | 5.59 | model |
| 8 | `power` (mW), at tt | at most 36 | 25.8 | 10.2 | schematic, `miller_core` extracted |
|  | `lock_typical`, at tt | at least 1 | 1 | 0 | schematic, `miller_core` extracted |
|  | `lock_corners` | at least 1 | 1 | 0 | schematic, `miller_core` extracted |
|  | `step_agreement` (%) | at most 20 | 10.7 | 9.3 | schematic, `miller_core` extracted |
|  | `logic_bench`, at tt | at most 0 | 0 | 0 | RTL |
|  | `logic_reset`, at tt | at most 0 | 0 | 0 | RTL |
|  | `flow_setup` (ns), at tt | at least 0 | 10.52 | 10.52 | routed controller |
|  | `flow_hold` (ns), at tt | at least 0 | 0.086 | 0.086 | routed controller |
|  | `flow_routing`, at tt | at most 0 | 0 | 0 | routed controller |
|  | `startup` (ns) | at most 500 | 292 | 208 | schematic, `miller_core` extracted |
|  | `overrides` | at most 0 | 0 | 0 | schematic, `miller_core` extracted |
|  | `output_swing` (mV pk-pk per side) | at least 300 | 469.6 | 169.6 | schematic |
|  | `jitter_stretch` (ps rms), at tt | at most 1.1 (stretch) | 0.353 | 0.747, stretch met | model |
|  | `supply_ripple` (ps pk-pk) | at most 2 (stretch) | 12.4 | -10.4, stretch not met | schematic, `miller_core` extracted |
|  | `kvco_one_sign` | at least 1 | 1 | 0 | schematic, `miller_core` extracted |
|  | `rail_monotonic` | at least 1 | 1 | 0 | schematic, `miller_core` extracted |
|  | `lock_sample_quiet` (V) | -0.2 to 0.2 | not quoted | not quoted | schematic |
|  | `lock_sample_late` (V) | at least 1.5 | not quoted | not quoted | schematic |
|  | `lock_sample_early` (V) | at least 1.5 | not quoted | not quoted | schematic |
|  | `supply_ripple_model` (ps pk-pk) | at most 2 (stretch) | not quoted | not quoted, stretch | model |
|  | `tank_order` (%) | at least 0.3 | 1.17 | 0.87 | extracted |

<!-- row table end -->

The worst start-up is at ss and -40 C, and the Miller margin is not resolved beyond 9 %. The
figures of the pfdlock rows and of `supply_ripple_model` were printed in that run but not quoted
from it. `signoff sim` of the ripple bench on commit 9d84ad4, with the same cells, gave 2.8, 4.5
and 2.3 ps for `supply_ripple_model` at tt, ss_hot and ff_cold.

## Running it

The project needs these tools on the machine: `signoff` (the project's sign-off command, which
judges every row of the specification), ngspice 45, xschem, Magic, netgen, Icarus Verilog,
Verilator, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`), KLayout, GNU make and GNU time, Python 3.11 with venv, the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`), and for the layout plot only, KLayout's Python module in
`$PYTHON_EXE`. The make targets do all other set-up, including the Python environment in `.venv`
(numpy, scipy, control, matplotlib, pytest and cocotb).

`make lock` is the main job. It netlists every cell, builds and extracts the Miller core, runs the
closed transistor loop at typical with its progress lines as they come (in each closed-loop
transient, the simulated time at every tenth of the run), prints the verdict and its figures, and
writes `doc/plots/lock_tt.png`. It fails if the loop does not lock at tt.

`make test` runs the tests that CI runs through `.ci/run` on a clean clone. It netlists every cell,
builds and extracts the Miller core's layout, lints the RTL, runs the pytest tests in `tests/`,
runs the behavioural loop, prints `signoff/pending`, and runs `signoff run` whole on
`signoff/wiska.toml` and, beside it on two cores, on `signoff/miller_core.toml`, whose output is
printed after. It fails if either fails.

| Command | What it does |
|---|---|
| `make netlist` | netlists every leaf cell into `build/netlist/` |
| `make layout` | builds the Miller core's layout from its Magic script into `build/gds/miller_core.gds` (no GDS is committed) |
| `make extracted` | runs `signoff extract` and merges the parallel fingers of that extraction into `build/extracted/miller_core.merged.spice`, the netlist that every bench holding the core simulates |
| `make layout-plot` | redraws `doc/plots/miller_layout.png` |
| `make sim BENCH=vco CORNER=ss_hot` | one bench at one corner |
| `make rtl-lint` | lints the controller's RTL in Verilator |
| `make logic` | the controller's cocotb bench and reset test |
| `make behav` | the loop with behavioural blocks, about 95 s |
| `make flow` | the controller through the OpenROAD flow, about 6 CPU-minutes |
| `make plots` | the tuning curves at the three corners |
| `make coldstart` | the model bench at tt, with the cold-start and phase-noise plots |
| `make ripple` | the loop bench at tt, whose run ends under supply ripple, and its ripple figures |
| `make crossings` | every block's shortest bench at the four crossing corners, outside CI |
| `make tables RUN=build/signoff/wiska NAME="CI run of commit abc1234"` | rewrites the row tables of this README and the datasheet from the run's `spec/values.csv`, with the Miller core's rows from `MILLER_RUN` (default `build/signoff/miller_core`) |

`make tables` takes any folder that holds `spec/values.csv` and `spec/table.md`, which `signoff
run` leaves in `build/signoff/NAME/` and `signoff sim` in its `--out` folder. It stops with a
message, and writes nothing, when a row's figure is missing, a line of `values.csv` cannot be read,
or a document has lost its markers.

The loop bench locks when every reference and feedback edge of its last microsecond lies within
100 ps and the mean output frequency is within 100 ppm of 32 times the reference. It presets the
band, trim code and vtune for a 150 MHz reference. With the pump off and the reference held low,
the loop runs free to 300 ns. The reference then starts at the free-running feedback frequency
(inside 146.9 to 153.1 MHz), aligned to the feedback, and the pump is enabled. After 200 ns of
settling the reference steps 100 ps late. The pump current that the loop sees is measured from the
step itself, and Kvco from two oscillator runs 50 mV either side of the lock voltage. The model's
step response with those values and the filter elements measured at the corner is compared with
the transistors', each from its own level before the step. The loop's own fit of frequency against
vtune around the step is printed beside it (`kvco_step_mhz_per_v`). It reads low, because the
varactor bias flt_vb still rises in the loop and the loop follows it with vtune (the oscillator's
design-failure notes). The loop sees 0.97 to 1.03 times the static pump current. The bench also
prints the reference-rate component of vtune in the judged microsecond and the spur that it gives
with the measured Kvco, beside the `pfdcp` bench's figure, and each filtered bias node of the
oscillator and the Miller core at the end of the judged microsecond with its change over it. In
the CI run of commit 9d84ad4 the start-up from pd release to a steady feedback clock in this bench
was 107, 130 and 86 ns (tt, ss_hot, ff_cold). The filtered bias nodes are released 160 to 250 ns
after pd and settle over microseconds, which the loop still tracks at ss_hot in its judged
microsecond.

## Benches

| Bench | Kind | What it runs | CPU a corner (budget) |
|---|---|---|---|
| `vco` | command | every band over the whole rail at 25 mV with the bias cell, the Miller core and output buffer as load: range, overlap, Kvco sign and values, vtune capacitance, swing and supply current | 234 to 271 s (5 min) |
| `miller` | command | band edges of the loaded oscillator in one transient, each trim code's division edges, each edge probed first 9 % beyond its bands and then bisected, with the CML divider and its converter as load, the least margin (not resolved beyond 9 %), and CML edges in 500 ns wherever the Miller divider cannot divide or its input is quiet | 345 to 416 s (4 min) |
| `pfdcp` | command | Kvco and the vtune load at the end of the settled vtune range where the pump is worse, then the PFD, pump (biased by the bias cell) and filter on transistors closed through a phase integrator of that gain, once for each of 30 mismatch samples | 25 s a sample, 12.5 min for 30 (6 min) |
| `model` | command | every band at mid-rail, the bands in use over the rail, pump, PFD overlap, filter, start-up and the Miller codes in use, then the loop fit where the cold starts settle, the jitter estimate at tt and the controller's cold starts around the plant | 536 to 842 s (6 min) |
| `loop` | command | the pump current and Kvco that the comparison needs, then the whole transistor loop from a supply ramp and pd release, free-running to 300 ns, closed, a 100 ps reference step 200 ns later, settling and a judged microsecond, compared with the model's step response, then 20 mV pk-pk of 10 MHz supply ripple, read from 200 ns after its onset for two periods as the output's time deviation | 2260 to 2417 s (16 min), the ripple window included |
| `startup` | command, at 1.71 V and -40 and 105 C at each corner | a natural start from pd release with the bias cell, the oscillator, the Miller core, the divider chain and the output buffer, on band 0 at vtune 0.40 V and band 15 at vdd - 0.40 V, to the feedback's settle edge | 229 to 313 s a point (a sixth of the loop bench, 387 s here) |
| `ripple` | command | the bands that the search lands on, the supply pushing over their lock points from two oscillator copies at vdd - 10 mV and vdd + 10 mV, Kvco, pump and filter, and the deterministic jitter through the model's error transfer | 251 to 292 s (2 min) |
| `overrides` | command | the controller's RTL in Icarus inside ngspice with clk_logic at 2 GHz: every band code written through the register port against the same codes driven directly from the same start, then each trim code on a band that it serves, and trim 0 on band 15 and trim 7 on band 0, against COUNT and STATUS | 962 to 1340 s (5 min) |
| `flow` | command, no corners | the controller through the stock OpenROAD flow scripts on sky130hd at the slow and fast corners, with slack, router DRC, antenna and open nets read from the flow's reports | 610 s (10 min) |
| `milcore` | command, in `signoff/miller_core.toml` | each trim code's loaded tank and its division edges at 1 % resolution on the extracted core, from its tank's peak and the previous code's edges, with the coil's pi model, a 600 mV LO through the oscillator's source impedance and the CML divider as load | 641 to 767 s (3 min) |
| `logic` | command, no corners | the controller's 24 cocotb cases around the model plant and the Icarus reset test | 37 s (2 min) |
| `outbuf` | deck | output swing into 100 fF per side at 4.9 GHz | about 1 s (1 min) |
| `tankq` | deck | the loaded tank Q of every band at mid-rail, with the coil, the Miller core and the output buffer, and the Q of each closed bank switch branch at 4.3 GHz | about 10 s |
| `pfdlock` | deck | the PFD driving the pump at fixed skews: pump mismatch, offset in lock, reset width, charge per cycle at 20 ps either side of lock, and wide_pulse in lock and at 300 ps either way | 322 to 421 s |
| `bias` | deck | the bias outputs, the pump's V/R current against a copy of R1, start-up, the precharge timer and pd | about 1 s |

Each bench prints its own CPU time as `cpu_s` (its process and its ngspice children; the decks read
the kernel's count for ngspice). The CPU figures above come from the CI run of commit 9d84ad4 on
eight cores, except those of the ripple, tankq and bias benches, which come from `signoff sim` at
the three corners on the same commit. The budget is 230 CPU-minutes for the whole run, faults
included, as the benches print them on a machine where the loop bench takes about 1000 s at tt. The
CI run of commit 9d84ad4 used 416 CPU-minutes (333 for the wiska benches, 48 for their two faults,
since the pump fault runs the model bench at every corner, and 35 for the Miller core's
configuration) with the loop bench at 2323 s at tt. That comes to about 179 CPU-minutes on the
budget's machine, and about 185 with the ripple bench, which the stretch row `supply_ripple_model`
runs at every corner. The CI run of commit 9e46397 used 521 CPU-minutes (434 for the wiska benches
with the ripple bench, 45 for the faults and 42 for the Miller core's configuration) with the loop
bench at 2988 s at tt, which comes to about 174. Several benches run over their own budgets (pfdcp,
model, overrides and milcore most), because every block takes its bias from the bias cell, which
about doubles the cost of each time step in the block benches. The Miller core's extraction is
simulated with its parallel fingers merged, without which the benches that hold it took two to ten
times as long (Miller core layout, section Design failures).

## Planted faults

Four planted faults come with their parts. Each is a patch in `tests/faults/` that signoff applies
to a copy of the tree, and each was caught in the CI run of commit 9e46397 as in that of commit
9d84ad4.

| Fault | Configuration | Caught by |
|---|---|---|
| `pump_mirror`: the pump's output mirror at half width | `signoff/wiska.toml` | `bandwidth_low`, 1.48 to 1.63 MHz against 2.0 |
| `search_compare`: a band search that clears a bit on a count equal to M | `signoff/wiska.toml` | `logic_bench`, 4 failing cases |
| `trim_swap`: two trim bits swapped in the Miller bank, in the layout script and the schematic alike | `signoff/miller_core.toml` | `tank_order`, the tank falls by 11.8 to 12.6 % from one code to the next |
| `miller_contact`: the via from ib to the bias diode cut in the layout script | `signoff/miller_core.toml` | LVS |

## Open items

`signoff/pending` lists every item that is not met, with its reason, and every test run prints it.

| Item | State |
|---|---|
| Supply ripple (stretch row `supply_ripple`) | 11.9 to 12.4 ps peak-to-peak on the closed transistor loop against 2 ps (loop bench, CI run of commit 9d84ad4), where the oscillator's static pushing accounts for 2.3 to 4.5 ps through the model (ripple bench, `signoff sim` on the same commit). The paths that act at 10 MHz are not yet separated. |
| Pump mismatch over the whole window | 5.3 to 8.6 % over vcp 0.40 to 1.40 V against the plan's 5 %, and within 2 % over the settled range 0.6 to 1.2 V, which the pfdcp samples judge |
| Oscillator layout | The oscillator core is not drawn yet, so its own configuration and its planted layout fault do not exist. The schematic's least swing stands in. |

One design fault fails no row and stays open as well. The oscillator's 2f0 on the bare vtune node
pumps the varactor bias flt_vb up, which the loop follows with vtune (the oscillator's
design-failure notes). `make crossings` on these cells meets every row at the four crossing
corners (`doc/crossings.rst`).

## Interface

`spice/pll_core.spice` connects the leaf cells, the two coils and the nets. The controller in
`rtl/` drives band, trim, cp_en and preset. The datasheet gives the ports, the registers and the
calibration sequence, and `rtl/README.rst` the controller's own details.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with the reason for each size beside the device |
| `spice/` | the core netlist, the coil models and the behavioural views in `spice/behav/` |
| `rtl/` | the controller in SystemVerilog, one module a file |
| `model/` | the sampled loop model, the noise estimate, and the cycle plant that the RTL runs around |
| `benches/` | ngspice decks and Python command benches |
| `layout/` | the Miller core's layout, one Magic Tcl script |
| `flow/` | the controller's OpenROAD flow script, its configuration and constraints |
| `tests/` | pytest tests of the benches', the model's and the scripts' code, the cocotb cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `scripts/` | plot, crossings and extraction scripts, and the row-table generator |
| `doc/` | the datasheet, review table, design-failure notes, the model's guide, the layout and schematic notes, crossings and plots |
