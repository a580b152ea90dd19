# ilmref

ilmref is a sub-microwatt, op-amp-free voltage reference of 170 mV for the
SKY130 process. It runs from 1.1 to 1.95 V over 0 to 70 C on about 2 uA and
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
schematic. Each figure is the worst over the corners named, from
`signoff run signoff/ilmref.toml` (corners tt, ss_cold, ff_hot, and the beta
crossings sf and fs at 27 C). No layout is drawn yet, so no figure is from
an extracted netlist.

RESULTS_TABLE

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
