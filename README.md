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
bias (beta multiplier, V/R references, precharge timer) ──► every analog block
```

## Results

`doc/datasheet.rst` is the datasheet. It gives the ports, registers and operating conditions, and
every row of the specification with its limit and its least, typical and greatest figure over the
three corners, each marked model, schematic or extracted and naming the bench and run that made
it. The Miller core is drawn (`layout/`), and every bench that holds it simulates its extraction
(capacitance only, parallel fingers merged). The other cells are schematics in `cells/`, simulated
with junction areas and estimated wire loads.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason, and the list is printed by every test
run. The CI run of commit 9e46397 (`.ci/run` on a clean clone, `make test`, 99 minutes on eight
cores) gave these verdicts:

| Configuration | Kind | CI run of commit 9e46397 |
|---|---|---|
| `signoff/miller_core.toml` | analog, the drawn Miller core | SIGNOFF PASS: DRC clean in both decks, LVS matched, `code_range` and `tank_order` met at every corner, both faults caught |
| `signoff/wiska.toml` | models, every cell and the logic | SIGNOFF PASS: 29 of 29 rows met at every corner, both faults caught |

Its cells are those of commit 9d84ad4, and every figure is the same as in that commit's CI run but
the step agreement, which is now 10.1, 10.7 and 3.7 % at tt, ss_hot and ff_cold against 20: the
loop bench now takes Kvco from the oscillator at the lock voltage instead of from the loop's own
drift. The `startup` row is met at all six points (worst 292 ns against 500, at ss and -40 C), and
the Miller margin is 9 % or more at every corner. The stretch rows for supply ripple are printed
and not met.

`signoff/pending` lists the stretch row for supply ripple (11.9 to 12.4 ps on the closed transistor
loop against 2 ps, where the model gives 2.3 to 4.5 ps), the pump's mismatch over the whole control
window and the oscillator's layout, which is not drawn yet. `make crossings` on these cells meets
every row at the four crossing corners (`doc/crossings.rst`). One design fault fails no row and
stays open: the oscillator's 2f0 on the bare vtune node pumps the varactor bias flt_vb up, which
the loop follows with vtune (the oscillator's design-failure notes).

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command, which
judges every row of the specification), ngspice 45, xschem, Magic, netgen, Icarus Verilog,
Verilator, OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME` (default
`/opt/orfs/flow`), KLayout, GNU make and GNU time, Python 3.11 with venv, the sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`), and for the layout plot only, KLayout's Python module in
`$PYTHON_EXE`. The two
commands below do all other set-up, including the Python environment in `.venv` (numpy, scipy,
control, matplotlib, pytest and cocotb).

| Command | What it does |
|---|---|
| `make lock` | The main job. It netlists every cell, runs the closed transistor loop at typical with its progress lines as they come (in the closed-loop transients, the simulated time at every tenth of each run), prints the verdict and its figures, and writes `doc/plots/lock_tt.png`. |
| `make test` | The tests. It netlists every cell, builds and extracts the Miller core's layout, lints the RTL, runs the measurement tests and the behavioural loop, prints `signoff/pending`, and runs `signoff run` whole on `signoff/miller_core.toml` and then `signoff/wiska.toml`. It fails if either fails. CI runs this through `.ci/run`. |

The Miller core's layout is built from its Magic script by `make layout`, which writes
`build/gds/miller_core.gds` (no GDS is committed). `make extracted` then runs `signoff extract`
and merges the parallel fingers of that extraction into `build/extracted/miller_core.merged.spice`,
the netlist that every bench holding the core simulates, and `make layout-plot` redraws
`doc/plots/miller_layout.png`. Other targets are `make netlist`, `make rtl-lint`, `make logic` (the controller's cocotb bench
and reset test), `make behav` (the loop with behavioural blocks, about 95 s),
`make sim BENCH=vco CORNER=ss_hot` (one bench at one corner), `make flow` (the controller through
the OpenROAD flow, about 6 CPU-minutes), `make plots`, `make coldstart`, `make crossings`, and
`make ripple` (the loop bench at tt, whose run ends under supply ripple, and its ripple figures).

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

Each bench prints its own CPU time as `cpu_s` (its process and its ngspice children; the decks
read the kernel's count for ngspice). The CPU figures above come from the CI run of commit 9d84ad4
on eight cores, except those of the ripple, tankq and bias benches, which no row of that commit
used and which come from `signoff sim` at the three corners on the same commit. The CI run used
416 CPU-minutes: 333 for the wiska benches, 48 for their two faults (the pump fault runs the model
bench at every corner) and 35 for the Miller core's configuration. The loop bench took 2323 s at tt
in that run, so on a machine where it takes about 1000 s the whole run comes to about 179
CPU-minutes, and about 185 with the ripple bench, which the stretch row `supply_ripple_model` now
runs at every corner, against the 230 allowed. In the CI run of commit 9e46397 the same machine was slower:
521 CPU-minutes (434 for the wiska benches with the ripple bench, 45 for the faults
and 42 for the Miller core's configuration) with the loop bench at 2988 s at tt, which also scales
to about 174 CPU-minutes. Several benches run over their own budgets (pfdcp,
model, overrides and milcore most), because every block now takes its bias from the bias cell,
which about doubles the cost of each time step in the block benches. The Miller core's extraction
is simulated with its parallel fingers merged, without which the benches that hold it took two to
ten times as long (Miller core layout, section Design failures).

Four planted faults come with their parts, each a patch in `tests/faults/` that signoff applies
to a copy. In the CI runs of commits 9d84ad4 and 9e46397 alike: the pump's output mirror at half width is caught by
`bandwidth_low` (1.48 to 1.63 MHz against 2.0), a band search that clears a bit on a count equal
to M by `logic_bench` (4 failing cases), two trim bits swapped in the Miller bank, in the layout
script and the schematic alike, by `tank_order` in `signoff/miller_core.toml` (the tank falls by
11.8 to 12.6 % from one code to the next), and the via from ib to the bias diode cut in the
layout script by LVS in the same configuration.

The loop bench locks when every reference and feedback edge of its last microsecond lies within
100 ps and the mean output frequency is within 100 ppm of 32 times the reference. It presets the
band, trim code and vtune for a 150 MHz reference. With the pump off and the reference held low,
the loop runs free to 300 ns. The reference then
starts at the free-running feedback frequency (inside 146.9 to 153.1 MHz), aligned to the
feedback, and the pump is enabled. After 200 ns of settling the reference steps 100 ps late. The
pump current that the loop sees is measured from the step itself, and Kvco from two oscillator runs
50 mV either side of the lock voltage, and the model's step response with those values and the
filter elements measured at the corner is compared with the transistors', each from its own level
before the step. The loop's own fit of frequency against vtune around the step is printed beside
it (`kvco_step_mhz_per_v`); it reads low, because the varactor bias flt_vb still rises in the loop
and the loop follows it with vtune (the oscillator's design-failure notes). The loop sees 0.97 to 1.03 times the static
pump current. The bench also prints
the reference-rate component of vtune in the judged microsecond and the spur that it gives with
the measured Kvco, beside the `pfdcp` bench's figure, and each filtered bias node of the oscillator
and the Miller core at the end of the judged microsecond with its change over it. In the CI run of commit 9d84ad4 the start-up
from pd release to a steady feedback clock in this bench was 107, 130 and 86 ns (tt, ss_hot,
ff_cold). The filtered bias nodes are released 160 to 250 ns after pd and settle over
microseconds, which the loop still tracks at ss_hot in its judged microsecond.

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
| `tests/` | pytest tests of the benches' and the model's code, the cocotb cases and the planted faults |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `scripts/` | plot, crossings and extraction scripts |
| `doc/` | the datasheet, review table, design-failure notes, the model's guide, the layout and schematic notes, crossings and plots |
