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
run. The release check (`signoff run --release`, where nothing may be open) of commit fa30095 gave
these verdicts:

| Configuration | Kind | `signoff run --release` of commit fa30095 |
|---|---|---|
| `signoff/miller_core.toml` | analog, the drawn Miller core | SIGNOFF PASS: DRC clean in both decks, LVS matched, `code_range` met at every corner, its fault caught |
| `signoff/wiska.toml` | models, every cell and the logic | SIGNOFF FAIL: 27 of 28 rows met, the `overrides` row missed at tt, all three faults caught |

The row that failed is mended in commit d156a63. With trim code 7 written on band 0, the Miller
divider settled to a weak division, the CML divider's master stayed held and its slave rippled at
the clock rate, and the AC-coupled CML-to-CMOS converter turned that ripple into a clock, so COUNT
read twice the true count. The converter is now DC-coupled. The benches that hold it (miller,
model, loop, overrides and milcore) were run again at all three corners on that commit, and every
row that they judge is met (`doc/datasheet.rst` names each run). The release check was not run
again on that commit.

`signoff/pending` now holds no row of either configuration. It lists the stretch row for supply
ripple, which is missed by a factor of ten (`doc/failures/ripple.rst`), two oscillator faults at
corner crossings outside the locked corners (`doc/crossings.rst`), and the pump's mismatch over
the whole control window.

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
| `make lock` | The main job. It netlists every cell, runs the closed transistor loop at typical with its progress lines as they come, prints the verdict and its figures, and writes `doc/plots/lock_tt.png`. |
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
| `vco` | command | every band over the whole rail at 25 mV with the bias cell, the Miller core and output buffer as load: range, overlap, Kvco sign and values, vtune capacitance, swing and supply current | 435 to 493 s (5 min) |
| `miller` | command | band edges of the loaded oscillator in one transient, each trim code's division edges by bisection with the CML divider and its converter as load, the least margin (not resolved beyond 9 %), and CML edges in 500 ns wherever the Miller divider cannot divide or its input is quiet | 174 to 274 s (4 min) |
| `pfdcp` | command | Kvco and the vtune load at the end of the settled vtune range where the pump is worse, then the PFD, pump (biased by the bias cell) and filter on transistors closed through a phase integrator of that gain, once for each of 30 mismatch samples | 10 to 20 s a sample, 5.8 to 8.6 min for 30 (6 min) |
| `model` | command | every band at mid-rail, the bands in use over the rail, pump, PFD overlap, filter, start-up and the Miller codes in use, then the loop fit where the cold starts settle, the jitter estimate at tt and the controller's cold starts around the plant | 206 to 313 s (6 min) |
| `loop` | command | the pump current and Kvco that the comparison needs, then the whole transistor loop from a supply ramp and pd release, free-running to 300 ns, closed, a 100 ps reference step 200 ns later, settling and a judged microsecond, compared with the model's step response, then 20 mV pk-pk of 10 MHz supply ripple, read from 200 ns after its onset for two periods as the output's time deviation | 1000 to 1064 s (16 min) before the ripple window, which adds 20 % of its time points |
| `startup` | command, at 1.71 V and -40 and 105 C at each corner | a natural start from pd release with the bias cell, the oscillator, the Miller core, the divider chain and the output buffer, on band 0 at vtune 0.40 V and band 15 at vdd - 0.40 V, to the feedback's settle edge | 196 to 349 s a point on a day when the loop bench took 2424 s at tt (a sixth of the loop bench) |
| `ripple` | command | the bands that the search lands on, the supply pushing over their lock points from two oscillator copies at vdd - 10 mV and vdd + 10 mV, Kvco, pump and filter, and the deterministic jitter through the model's error transfer | 58 to 71 s (2 min) |
| `overrides` | command | the controller's RTL in Icarus inside ngspice with clk_logic at 2 GHz: every band code written through the register port against the same codes driven directly, then each trim code on a band that it serves, and trim 0 on band 15 and trim 7 on band 0, against COUNT and STATUS | 473 to 562 s (5 min) |
| `flow` | command, no corners | the controller through the stock OpenROAD flow scripts on sky130hd at the slow and fast corners, with slack, router DRC, antenna and open nets read from the flow's reports | 404 s (10 min) |
| `milcore` | command, in `signoff/miller_core.toml` | each trim code's division edges at 1 % resolution on the extracted core, from its loaded tank's peak and the previous code's edges, with the coil's pi model, a 612 mV LO through the oscillator's source impedance and the CML divider as load | 203 to 235 s (3 min) |
| `logic` | command, no corners | the controller's 24 cocotb cases around the model plant and the Icarus reset test | 20 s (2 min) |
| `outbuf` | deck | output swing into 100 fF per side at 4.9 GHz | under 1 s (1 min) |
| `tankq` | deck | the loaded tank Q of every band at mid-rail, with the coil, the Miller core and the output buffer, and the Q of each closed bank switch branch at 4.3 GHz | about 13 s |
| `pfdlock` | deck | the PFD driving the pump at fixed skews: pump mismatch, offset in lock, reset width, charge per cycle at 20 ps either side of lock, and wide_pulse in lock and at 300 ps either way | 142 to 220 s |
| `bias` | deck | the bias outputs, the pump's V/R current against a copy of R1, start-up and pd | about 1 s |

Each bench prints its own CPU time as `cpu_s` (its process and its ngspice children; the decks
read the kernel's count for ngspice). The CPU figures above come from two sets of runs on eight
cores shared with other simulations: the release checks `signoff run --release` of commit
fa30095 on both configurations for the vco, pfdcp, pfdlock, outbuf, bias, ripple, flow and logic
benches, and `signoff sim` at all three corners on commit d156a63 for the miller, model, loop,
overrides and milcore benches, which hold the DC-coupled converter. The release checks used
165 CPU-minutes over both configurations, faults included (137 for the wiska benches, 19 for its
faults and 9 for the Miller core's configuration). With the figures of the later runs in place of
those benches' older ones, a whole run comes to about 186 CPU-minutes, against the 200 allowed.
Earlier whole runs show that the figures move by about a quarter with the machine's load. The
pfdcp bench runs over its budget at tt (by up to 2.6 minutes), and the overrides bench over its
own at every corner (by up to 4.4 minutes), which the whole run's total absorbs. The vco and tankq
figures come from `signoff sim` at all three corners on the redesigned oscillator, which takes its
bias from the bias cell. The vco bench runs over its budget by up to 3.2 minutes, on a machine
where the earlier bench with ideal bias currents took 395 s at tt. The Miller core's
extraction is simulated with its parallel fingers merged, without which the benches that hold it
took two to ten times as long (Miller core layout, section Design failures).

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
transistors', each from its own level before the step. The loop sees 0.97 to 0.98 times the static
pump current. The bench also prints
the reference-rate component of vtune in the judged microsecond and the spur that it gives with
the measured Kvco, beside the `pfdcp` bench's figure. The start-up from pd release to a steady
feedback clock is 57, 79 and 55 ns (tt, ss_hot, ff_cold).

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
