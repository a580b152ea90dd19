# ilmref

ilmref is a sub-microwatt, op-amp-free voltage reference of 170 mV for the
SKY130 process. It runs from 1.1 to 1.95 V over 0 to 70 C on about 1 uA and
feeds the bias network of low-power analog circuits on a single-cell
battery supply. It is a sub-threshold fractional band-gap: a fraction of the
VEB of a substrate PNP, set by R1/R2, is added to a PTAT voltage that a
weak-inversion current generator (Vittoz type, resistor Rs) drives through
R1 and R3. Every block is plain, with no cascode and no amplifier.

```
 vdd ──┬──────────────────┬──────────────────────┬──────────────────────────┐
       │ ilmref_startup   │ ilmref_bias          │ ilmref_mirror            │
       │  M6  charger     │  M3  M4 pfet 1.25:1  │  M5a ──► ia    M5b ──┐   │
       │  C1  mim cap     │   │    │             │   ▲              ▲   │   │
       │  M7  pull-up ────┼─► ngate  pgate ──────┼───┴──────────────┘   │   │
       │                  │  M1  M2 (K = 20)  Rs │                      │   │
       │                  │                      │  ilmref_core         ▼   │
       │                  │                      │  ia ── Q1 (8 units) ──► vref ──► load
       │                  │                      │     └─ Q2 (1 unit), R1, R2, R3
 vss ──┴──────────────────┴──────────────────────┴──────────────────────────┘
```

## 1 Results

The table below gives every row of the specification at the corners tt,
ss_cold and ff_hot and at the beta crossings sf and fs (27 C). Every
transistor figure comes from the extracted netlist of the drawn cell, in
the run `signoff run signoff/ilmref.toml --release` of the committed
sources (spec check of 268 s and faults check of 117 s on 8 cores). The
model rows take the blocks from their schematics. The margin is the limit
minus the worst figure.

| Row | Limit | Figure | Margin | Worst case | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| vref_typical | 169.15 to 170.85 mV | 170.07 mV | 0.78 mV | tt | op | extracted | met |
| vref_corners | 155 to 185 mV | 168.42 to 174.32 mV | 10.68 mV | sf | op | extracted | met |
| supply_current | at most 4 uA | 0.99 uA | 3.01 uA | tt, 1.2 V, 27 C | op | extracted | met |
| drift | at most 1.5 mV | 1.25 mV | 0.25 mV | ff_hot, 1.1 V | temp | extracted | met at tt, ss_cold, ff_hot, fs |
| drift at sf | at most 1.5 mV | 2.84 mV | -1.34 mV | sf, 1.1 V | temp | extracted | missed, out of reach, pending |
| line | at most 3 mV/V | 2.92 mV/V | 0.08 mV/V | sf | line | extracted | met |
| startup | at most 1 % | 0.064 % | 0.94 % | sf, 1.95 V, 1 ms ramp | startup | extracted | met |
| spread | 162.31 to 177.61 mV | 167.40 to 173.04 mV | 4.57 mV | ff_hot | op, 30 samples | extracted | met |
| spread at sf, fs | 162.31 to 177.61 mV | 166.83 to 176.04 mV | 1.57 mV | sf | op, 30 samples | extracted | met |
| noise | at most 100 uV | 57.5 uV | 42.5 uV | tt | noise | extracted | met |
| model | within 0.5 mV | 0.036 mV | 0.46 mV | tt, 70 C | model | model against extracted | met |
| model_vref | 169.15 to 170.85 mV | 170.09 mV | 0.76 mV | tt, 27 C | model_blocks | model | met |
| drift_stretch | at most 0.8 mV | 0.72 mV | 0.08 mV | tt, 1.1 V | temp | extracted | met (stretch) |
| line_stretch | at most 1 mV/V | 2.92 mV/V | -1.92 mV/V | sf | line | extracted | missed (stretch) |
| dip_restart | at most 1 % | 0.015 % | 0.98 % | ss_cold, dip to 0.1 V | dip | extracted | met |

The spread figures are the lowest mean minus 3 sigma and the highest mean
plus 3 sigma. The corners sf and fs, the spread row there, model_vref and
dip_restart are the project's own. The output noise includes the thermal
noise of the xhigh_po resistors, which ngspice leaves out and the noise
bench adds, and the bench prints the share of every device group (Q1
40.7 uV, of which 40.1 uV flicker, M5b 21.4 uV, R1 21.9 uV). The model
row compares the Python model, solved from block parameters, with the
extracted Vref at 16 temperatures from 0 to 70 C.

The start-up and dip figures moved with this run. Their measurement took
the final value of a phase on the fall of the supply, which pulls vref
by about 0.1 mV through the wiring capacitance, and read that as start-up
error (0.13 % before). It now takes the last sample of the plateau, and
the benches integrate with Gear at a 50 us step, which gives the figures
of a 2 us trapezoidal run (`doc/design_notes.rst`, 7.4). Every other
figure agrees with the previous sign-off run to the digits given here.

The datasheet (`doc/datasheet.rst`) gives every figure with its source,
the shares of Vref, the 1/beta term at low beta, the supply floor, the
supply rejection and the sensitivities of Vref to each current, with
plots in `doc/`.

The cell is drawn by `layout/ilmref.py` and judged by
`signoff run signoff/ilmref_drawn.toml`, which ended SIGNOFF PASS: zero
DRC errors in KLayout and Magic, an LVS match of all 61 schematic
devices, and extraction. The cell is 309.8 x 158.4 um (0.049 mm², above
the 0.03 mm² goal of the plan, because the pfet array alone takes
0.032 mm²) with 8.29 pF of extracted wiring capacitance. Its picture is
`doc/ilmref_layout.png`.

The release bars were run once on `signoff/ilmref.toml`. `signoff run
signoff/ilmref.toml --release` ended SIGNOFF FAIL with its spec check in
error. The locked drift row carries out_of_reach with its three records
as text, and signoff reads each entry as the path of a record file, so
the check stopped at "there is no file S1, R2 from 850 to 1100 um: ...".
The row stands in `signoff/pending` with a reason that starts with
'tool:'. Every other row was met, the four planted faults were caught and
the lock matched.

A whole `.ci/run` in a fresh clone with an empty HOME took 8 min 51 s on
8 cores and 40.7 min of CPU time (2256 s user, 188 s sys), inside the
goal of 45 CPU-minutes for a CI machine with two cores. It ended SIGNOFF
OPEN for `ilmref.toml` (spec 360 s, faults 139 s), with only the drift
row at sf open, and SIGNOFF PASS for `ilmref_drawn.toml`, and its figures
were those of the release run. The previous sign-off took 141 to 197 min
of CPU time. The power-up of every operating point is now 1.5 ms at a
20 us step under KLU, every temperature point of a corner and supply end
runs in one ngspice session, and the start-up and dip transients run
under KLU with Gear integration (`doc/design_notes.rst`, 7).

The table below gives each part's CPU time. Each bench was timed alone
with `signoff sim signoff/ilmref.toml BENCH` over every corner, supply
point and sample of its rows, and the drawn configuration with its own
`signoff run`, on the same machine after the CI run. The last line is
the CI total less the others, and was not timed by itself.

| Part | Runs | CPU time | Share |
|---|---|---|---|
| op (rows vref_typical, vref_corners, supply_current, spread, spread_crossing) | 155 | 17.5 min | 43 % |
| temp (drift, drift_stretch) | 10 sessions of 15 points | 5.3 min | 13 % |
| startup | 20 | 4.9 min | 12 % |
| dip (dip_restart) | 20 | 3.7 min | 9 % |
| line (line, line_stretch) | 5 | 1.7 min | 4 % |
| model | 1 | 0.7 min | 2 % |
| noise | 1 | 0.3 min | 1 % |
| model_blocks (model_vref) | 1 | 0.1 min | 0 % |
| `ilmref_drawn.toml` (DRC, LVS, extraction, 3 op runs, 1 fault) | 4 | 0.8 min | 2 % |
| faults of `ilmref.toml`, tables, layout, tests and installs | 23 fault runs | 5.8 min | 14 % |
| whole `.ci/run` | | 40.7 min | 100 % |

Rows still missed, with their best figure and reason, stand in
`signoff/pending`, which CI prints. ilmref has no logic, so it has no
logic bench, Icarus run or OpenROAD flow.

## 2 Use

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3
with pip, GNU make and the sign-off command `signoff`. `signoff` runs the
benches at every corner and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is on the pending list.

The two commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, simulates the typical reference and prints Vref (`vref_mv`) and supply current (`idd_ua`) |
| `make test` | installs the Python packages and runs the measurement and script tests |

Other targets are `make tables` (gm/ID and PNP tables in `build/tables`),
`make layout` (the GDS in `build/gds`), `make picture` (the layout PNG),
`make signoff` (every configuration, whole), and `make generator` and
`make split` (generator current against temperature and the current split
of the core at tt, both on the schematic, because they read device
currents). `make model` runs the model against the extracted Vref(T) at
tt, `make records` writes the model tables of every corner into
`doc/model_records.rst`, `make psrr` runs the supply rejection and output
impedance at tt, and `make plots` draws the datasheet plots from the last
sign-off run and the psrr run. CI runs `.ci/run`.

## 3 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `layout/ilmref.py` | gdstk script that draws the whole hard cell |
| `benches/` | ngspice benches (op, noise, psrr, startup, dip, split, generator) and their shared fixture |
| `ilmref/` | measurement of the bench data, the temperature and line benches, the model (`model.py`) and its bench (`modelbench.py`) |
| `scripts/model_records.py` | model tables of every corner for the datasheet |
| `scripts/datasheet_plots.py` | datasheet plots from bench runs |
| `scripts/sizing_tables.py` | gm/ID and PNP tables from ngspice sweeps |
| `scripts/layout_png.py` | small PNG of the GDS |
| `signoff/` | sign-off configurations (rows in `ilmref.toml`, the drawn cell in `ilmref_drawn.toml`), the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, model records, design review table, design notes and plots |
