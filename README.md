# WISKA

WISKA is a 4.8 GHz LC clock PLL on the SKY130 kit at 1.8 V, the master clock for the clock and
strobe timing of a DRAM interface PHY. It multiplies a 146.9 to 153.1 MHz reference by 32 and
delivers a differential CML clock of 4.70 to 4.90 GHz into 100 fF per side. Its first divide-by-2
is a regenerative (Miller) divider, a Gilbert-cell mixer with a resonant tank load whose output is
fed back to its RF port, and the tank is trimmed by a 3-bit MIM bank that follows the VCO band.
Every analog block is designed at transistor level as an xschem leaf cell and simulated in
ngspice 45.

```
ref ──┬──────────────► pfd ──up/dn──► cp ──► loop_filter ──vtune──► vco ══╦══► outbuf ══► outp/outn
      │                 ▲   └── wide_pulse                  band[3:0]     ║      (100 fF per side)
      └─► tspc_div4 ──► clk_logic                                         ▼
                        │                               miller_core + ind_mil (trim[2:0])
          clk_cnt ◄── tspc_div4 ◄──┬── fb (150 MHz)                      ║ 2.4 GHz
                                   └── tspc_div8 ◄── cml2cmos ◄── cml_div2 ◄╝ 1.2 GHz
bias (beta multiplier) ──► every analog block
```

## Results

The figures below come from the schematic netlists of the cells in `cells/` (kit devices with
junction areas and estimated wire loads, no layout yet), run one bench at one corner with
`signoff sim signoff/wiska.toml BENCH --corner CORNER`. None comes from an extracted layout or
from the model, which are not built yet. CI repeats every one of them in `signoff run`.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| 1. Lowest band at vtune 0.40 V | at most 4.70 GHz | 4.320 | 4.144 | 4.513 | vco |
| 1. Highest band at vtune vdd - 0.40 V | at least 4.90 GHz | 5.379 | 5.213 | 5.560 | vco |
| 1. Least overlap of adjacent bands | at least 20 % | 77.9 | 75.5 | 78.1 | vco |
| 8. Power in the closed loop, output buffer included | at most 36 mW at tt | 20.2 | 19.0 | 21.0 | loop |
| Lock on transistors at typical | 1 | 1 | | | loop |
| Lock on transistors at every corner | 1 | 1 | 1 | 1 | loop |
| Output swing per side into 100 fF at 4.9 GHz | at least 300 mV | 484.6 | 508.7 | 452.8 | outbuf |
| Kvco of one sign over the window, every band (own row) | +1 | +1 | +1 | +1 | vco |
| Every band monotonic from 0 to vdd (own row) | 1 | 1 | 1 | 1 | vco |
| wide_pulse in lock, fb 300 ps late, fb 300 ps early (own rows) | below 0.2 V, above 1.5 V | 0.00, 1.80, 1.80 | 0.00, 1.71, 1.71 | 0.00, 1.89, 1.89 | pfdlock |

Rows 2 to 7, the model's step agreement, the logic, the flow and the overrides are not built yet.
They stand in `signoff/pending` with their reasons.

Other figures from the same runs:

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| Band 8 frequency at mid-rail (GHz) | 4.793 | 4.637 | 4.965 | vco |
| Band 8 Kvco at mid-rail -0.3 V, mid-rail, +0.3 V (MHz/V) | 211, 270, 295 | 244, 258, 274 | 175, 273, 282 | vco |
| Largest vtune capacitance while oscillating (fF) | 1044 | 1003 | 1068 | vco |
| Smallest differential swing of any band (mV peak) | 901 | 702 | 1016 | vco |
| Loop: band, trim code and reference (MHz) | 8, 3, 149.545 | 11, 4, 149.651 | 5, 1, 149.598 | loop |
| Loop: settling to 10 ps after the 100 ps step (ns) | 261 | 214 | 87 | loop |
| Loop: static phase error in the judged microsecond (ps) | 10.0 | 11.7 | 8.1 | loop |
| Loop: start-up from pd release to a steady feedback clock (ns) | 61 | 80 | 56 | loop |
| Loop bench wall time, one thread (min) | 34 | 35 | 36 | loop |

`doc/plots/vco_tuning_tt.png` shows every band's tuning curve from the vco bench at tt, and
`doc/plots/lock_tt.png` shows vtune and the phase error of the loop bench at tt, as `make lock`
writes it.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending` with its reason, and the list is printed by every test
run.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command, which
judges every row of the specification), ngspice 45, xschem, GNU make, Python 3.11 with venv, and
the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). The two commands below do all other set-up,
including the Python environment in `.venv`.

| Command | What it does |
|---|---|
| `make lock` | The main job. It netlists every cell, runs the closed transistor loop at typical, prints the verdict and its figures, and writes `doc/plots/lock_tt.png`. |
| `make test` | The tests. It netlists every cell, runs the measurement tests and the behavioural loop, prints `signoff/pending` and runs `signoff run signoff/wiska.toml` whole. CI runs this through `.ci/run`. |

Other targets are `make netlist`, `make behav` (the loop with behavioural blocks, about 95 s),
`make sim BENCH=vco CORNER=ss_hot` (one bench at one corner) and `make plots`.

## Interface

`spice/pll_core.spice` connects the leaf cells, the two coils and the nets.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V +-5 % |
| ref | in | CMOS reference, 146.9 to 153.1 MHz |
| pd | in | power-down of the bias, active high |
| band3..band0 | in | VCO band, band 15 highest |
| trim2..trim0 | in | Miller tank trim, code 7 highest |
| cp_en | in | pump enable |
| preset | in | holds vcp at mid-rail during search |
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
| `benches/` | ngspice decks and Python command benches |
| `tests/` | pytest tests of the benches' measurement code |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `scripts/` | plot scripts |
| `doc/` | review table, design-failure notes and plots |

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| `vco` | command | every band over the whole rail at 25 mV with the Miller core and output buffer as load: range, overlap, Kvco sign and values, vtune capacitance |
| `loop` | command | a short oscillator sweep that picks band, trim and vtune, then the whole transistor loop from a supply ramp and pd release, a 100 ps reference step, settling and a judged microsecond |
| `outbuf` | deck | output swing into 100 fF per side at 4.9 GHz |
| `pfdlock` | deck | the PFD driving the pump at fixed skews: pump mismatch, offset in lock, and wide_pulse in lock and at 300 ps either way |

The loop bench locks when every reference and feedback edge of its last microsecond lies within
100 ps and the mean output frequency is within 100 ppm of 32 times the reference. It presets the
band, trim code and vtune for a 150 MHz reference, lets the loop run free with the pump off, and
then takes the reference at the free-running feedback frequency, inside the specification's
146.9 to 153.1 MHz, aligned to the feedback and 100 ps late. The loop therefore starts from a pure
phase error. At one thread a corner, the vco bench takes 11 to 15 minutes and the loop bench 34 to 36,
and a whole `signoff run` on eight cores took 31 minutes, over the 30 minutes aimed at.
