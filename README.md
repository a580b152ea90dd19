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
       │  M6  charger     │  M3  M4   pfet 1:1   │  M5a ──► ia    M5b ──┐   │
       │  C1  mim cap     │   │    │             │   ▲              ▲   │   │
       │  M7  pull-up ────┼─► ngate  pgate ──────┼───┴──────────────┘   │   │
       │                  │  M1  M2 (K = 20)  Rs │                      │   │
       │                  │                      │  ilmref_core         ▼   │
       │                  │                      │  ia ── Q1 (8 units) ──► vref ──► load
       │                  │                      │     └─ Q2 (1 unit), R1, R2, R3
 vss ──┴──────────────────┴──────────────────────┴──────────────────────────┘
```

## 1 Results

The table below gives every row of the specification as it stands on the
schematic, at the corners tt, ss_cold and ff_hot and at the beta crossings
sf and fs (27 C). No layout is drawn yet, so no figure is from an extracted
netlist.

| Row | Limit | Figure | Worst case | Bench | Status |
|---|---|---|---|---|---|
| vref_typical | 169.15 to 170.85 mV | 169.72 mV | tt | op | met |
| vref_corners | 155 to 185 mV | 168.34 to 174.52 mV | fs, sf | op | met |
| supply_current | at most 4 uA | 1.04 uA | tt, 1.2 V, 27 C | op | met |
| drift | at most 1.5 mV | 1.11 mV | ff_hot, 1.1 V | temp | met at tt, ss_cold, ff_hot, fs |
| drift at sf | at most 1.5 mV | 2.63 mV | sf, 1.1 V | temp | missed, pending |
| line | at most 3 mV/V | 2.94 mV/V | sf | line | met |
| startup | at most 1 % | 0.043 % | ff_hot, 1.95 V, 10 us ramp | startup | met |
| spread | 162.31 to 177.61 mV | 166.85 to 173.29 mV | ss_cold, ff_hot | op, 30 samples | met |
| spread at sf, fs | 162.31 to 177.61 mV | 166.12 to 177.45 mV | fs, sf | op, 30 samples | met |
| noise | at most 100 uV | 66.7 uV | tt | noise | met |
| model | within 0.5 mV | none | | model | not built, pending |
| drift_stretch | at most 0.8 mV | 0.61 mV | tt, 1.1 V | temp | met |
| line_stretch | at most 1 mV/V | 2.94 mV/V | sf | line | missed (stretch) |
| dip_restart | at most 1 % | 0.00013 % | ss_cold, dip to 0.1 V | dip | met |

Every figure above is from the schematic, in the run
`signoff run signoff/ilmref.toml` of the committed cells. Each figure is the
worst over the corners, supply ends and ramps of its row, and the spread
figures are the lowest mean minus 3 sigma and the highest mean plus 3 sigma.
The corners sf and fs, the spread row there and dip_restart are the
project's own. Vref of the typical reference is 169.72 mV from 1.04 uA, and the
output noise includes the thermal noise of the xhigh_po resistors, which
ngspice leaves out and the noise bench adds.

Rows still missed, with their best figure and reason, and every part not
built yet stand in `signoff/pending`, which CI prints.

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
`make signoff` (every configuration, whole) and `make generator` (the
generator current against temperature at tt). CI runs `.ci/run`.

## 3 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `benches/` | ngspice benches (op, line, noise, startup, dip, generator) and their shared fixture |
| `ilmref/` | measurement of the bench data and the temperature bench |
| `scripts/sizing_tables.py` | gm/ID and PNP tables from ngspice sweeps |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | design review table and design notes |
