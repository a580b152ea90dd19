# ilmref

ilmref is an op-amp-free voltage reference of 170 mV for the SKY130
process. It runs from 1.1 to 1.95 V over 0 to 70 C and feeds the bias
network of low-power analog circuits on a single-cell battery supply. It
is a sub-threshold fractional band-gap: a fraction of the VEB of a
substrate PNP, set by R1/R2, is added to a PTAT voltage that a
weak-inversion current generator (Vittoz type, resistor Rs) drives
through R1 and R3. The core is plain, with no cascode and no amplifier. A
5-bit trim in two's complement (trim4 to trim0) adds or removes fingers
of the output copy M5b, which sets the PTAT part of Vref, and code 0
(every trim pin at vss) is the untrimmed cell. A low-power two-stage
buffer in unity gain copies vref to vref_buf for resistive and switched
loads (100 nA sunk to 100 nA sourced, 2 to 20 pF), while vref stays a pin
of its own for gate loads.

The core draws 0.99 uA and the cell with its buffer 1.25 uA (tt, 1.2 V,
27 C), that is 1.09 uW and 1.37 uW at 1.1 V. The core alone stays under
1 uW only at ss_cold and 1.1 V (0.86 uW), and the power at every corner
and supply end is given below.

```
 vdd ──┬──────────────────┬──────────────────────┬──────────────────────────┐
       │ ilmref_startup   │ ilmref_bias          │ ilmref_mirror            │
       │  M6  charger     │  M3  M4 pfet 1.25:1  │  M5a ──► ia    M5b ──┐   │
       │  C1  mim cap     │   │    │             │   ▲              ▲   │   │
       │  M7  pull-up ────┼─► ngate  pgate ──────┼───┴──────────────┘   │   │
       │                  │  M1  M2 (K = 20)  Rs │  ilmref_trim ────────┤   │
       │                  │                      │  ilmref_core         ▼   │
       │                  │                      │  ia ── Q1 (8 units) ──► vref ──► load
       │                  │                      │     └─ Q2 (1 unit), R1, R2, R3
       │                  │                      │  ilmref_buffer  vref ──► vref_buf
 vss ──┴──────────────────┴──────────────────────┴──────────────────────────┘
```

## 1 Results

The table below gives every row of the specification and of the project
at the corners tt, ss_cold and ff_hot and at the beta crossings sf and fs
(27 C). Every transistor figure comes from the extracted netlist of the
drawn cell, in the release run `signoff run signoff/ilmref.toml
--release` with the buffer (spec check of 419 s on 8 cores), whose
figures the CI run below repeats in every digit. The model rows take the blocks from their schematics.
The margin is the limit minus the worst figure. Every row runs at code 0
but the trim rows, and every row runs with the buffer in place.

| Row | Limit | Figure | Margin | Worst case | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| vref_typical | 169.15 to 170.85 mV | 170.07 mV | 0.78 mV | tt | op | extracted | met |
| vref_corners | 155 to 185 mV | 168.42 to 174.32 mV | 10.68 mV | sf | op | extracted | met |
| supply_current | at most 4 uA | 1.25 uA | 2.75 uA | tt, 1.2 V, 27 C | op | extracted | met |
| drift | at most 1.5 mV | 1.25 mV | 0.25 mV | ff_hot, 1.1 V | temp | extracted | met at tt, ss_cold, ff_hot, fs |
| drift at sf | at most 1.5 mV | 2.85 mV | -1.35 mV | sf, 1.1 V | temp | extracted | missed, out of reach, pending |
| line | at most 3 mV/V | 2.92 mV/V | 0.08 mV/V | sf | line | extracted | met |
| startup | at most 1 % | 0.058 % | 0.94 % | sf, 1.95 V, 1 ms ramp | startup | extracted | met |
| spread | 162.31 to 177.61 mV | 166.88 to 173.35 mV | 4.26 mV | ff_hot | op, 30 samples | extracted | met |
| spread at sf, fs | 162.31 to 177.61 mV | 166.33 to 176.39 mV | 1.22 mV | sf | op, 30 samples | extracted | met |
| noise | at most 100 uV | 52.6 uV | 47.4 uV | tt | noise | extracted | met |
| model | within 0.5 mV | 0.035 mV | 0.46 mV | tt, 70 C | model | model against extracted | met |
| model_vref | 169.15 to 170.85 mV | 170.09 mV | 0.76 mV | tt, 27 C | model_blocks | model | met |
| drift_stretch | at most 0.8 mV | 0.72 mV | 0.08 mV | tt, 1.1 V | temp | extracted | met (stretch) |
| line_stretch | at most 1 mV/V | 2.92 mV/V | -1.92 mV/V | sf | line | extracted | missed (stretch) |
| dip_restart | at most 1 % | 0.023 % | 0.98 % | ss_cold, dip to 0.1 V | dip | extracted | met |
| trim_range_low | at most 161.5 mV | 157.50 mV | 4.00 mV | tt, code -16 | trim | extracted | met |
| trim_range_high | at least 178.5 mV | 181.86 mV | 3.36 mV | tt, code +15 | trim | extracted | met |
| trim_step_min | at least 0.2 mV | 0.709 mV | 0.51 mV | ss_cold | trim | extracted | met |
| trim_step_max | at most 0.95 mV | 0.912 mV | 0.038 mV | ff_hot | trim | extracted | met |
| spread_trimmed | 169.15 to 170.85 mV | 169.27 to 170.73 mV | 0.12 mV | ss_cold | op, 30 samples | extracted | met |
| drift_trimmed | at most 1.5 mV | 0.99 mV | 0.51 mV | ff_hot, 1.1 V | temp | extracted | met at tt, ss_cold, ff_hot, fs |
| drift_trimmed at sf | at most 1.5 mV | 1.87 mV | -0.37 mV | sf, 1.1 V, code -6 | temp | extracted | missed, pending |
| buf_offset | -1 to +1 mV | -0.65 to +0.57 mV | 0.35 mV | ss_cold | op, 30 samples | extracted | met |
| buf_trimmed | 169.15 to 170.85 mV | 169.26 to 170.76 mV | 0.09 mV | sf | op, 30 samples | extracted | met |
| buf_load | at most 0.17 mV | 0.095 mV | 0.075 mV | sf, 1.1 V | op | extracted | met |
| buf_current | at most 300 nA | 261 nA | 39 nA | tt, 1.2 V, 27 C | op | extracted | met |
| buf_stability | at least 45 deg at 20 pF | 53.3 deg | 8.3 deg | sf, 100 nA sourced | stability | extracted | met |
| buf_overshoot | at most 25 % at 20 pF | 15.8 % | 9.2 % | sf, 100 nA sourced | stability | extracted | met |
| buf_stability_light | at least 45 deg at 2 pF | 63.2 deg | 18.2 deg | ss_cold, 100 nA sourced | stability | extracted | met |
| buf_overshoot_light | at most 25 % at 2 pF | 9.7 % | 15.3 % | sf, 100 nA sourced | stability | extracted | met |
| buf_startup | at most 1 % | 0.50 % | 0.50 % | ss_cold, 1.1 V, 10 us ramp | startup | extracted | met |
| buf_drift | at most 1.5 mV | 1.35 mV | 0.15 mV | ff_hot, 1.1 V | temp | extracted | met at tt, ss_cold, ff_hot, fs |
| buf_drift at sf | at most 1.5 mV | 2.99 mV | -1.49 mV | sf, 1.1 V | temp | extracted | missed, pending |
| buf_line | at most 3 mV/V | 2.93 mV/V | 0.07 mV/V | sf | line | extracted | met |
| buf_noise | at most 100 uV | 76.6 uV | 23.4 uV | tt, 20 pF | noise | extracted | met |

The spread figures are the lowest mean minus 3 sigma and the highest mean
plus 3 sigma. The corners sf and fs, the spread row there, model_vref,
dip_restart, the trim rows and the buffer rows are the project's own. The
output noise includes the thermal noise of the xhigh_po resistors, which
ngspice leaves out and the noise bench adds. The model row compares the
Python model, solved from block parameters, with the extracted Vref at 16
temperatures from 0 to 70 C.

The trim rows read all 32 codes in one session at each corner (trim
bench), and the op and temperature benches search the code that puts Vref
nearest 170 mV at 27 C and 1.2 V (`benches/trim_search.inc`). The op
bench also searches the code for vref_buf from the same points
(`benches/buffer_search.inc`). The spread rows, spread_trimmed,
buf_offset and buf_trimmed share their runs. The codes found without
mismatch are 0 at tt, +1 at ss_cold, -2 at ff_hot, -6 at sf and +2 at fs,
and the trimmed drift row is judged at those codes at both supply ends.
At sf the trim takes the drift from 2.85 to 1.87 mV at 1.1 V, which still
misses.

The buffer's loop gain comes from the stability bench, which breaks the
loop at the feedback gate of the extracted netlist and reads it with
Tian's method, and confirms it with a 1 mV step. Its stability is held in
four rows (margin and overshoot at 20 and 2 pF), so that the planted Cc
fault reruns the 20 pF runs alone. The buffer's current is the supply
current less that with the buffer's sources held at zero VSD, in the same
op session.

The power of the core and of the cell with its buffer at each corner's own
temperature follows (op bench of the same run). The op bench holds xhigh_po
at its 25 C sheet value; with its temperature coefficient restored, the
power is higher at ff_hot and lower at ss_cold (datasheet, Section 12).

| Corner | Core, 1.1 V | With buffer, 1.1 V | Core, 1.95 V | With buffer, 1.95 V |
|---|---|---|---|---|
| tt | 1.09 uW | 1.37 uW | 1.96 uW | 2.49 uW |
| ss_cold | 0.86 uW | 1.08 uW | 1.56 uW | 1.97 uW |
| ff_hot | 1.46 uW | 1.85 uW | 2.64 uW | 3.35 uW |
| sf | 1.08 uW | 1.35 uW | 1.96 uW | 2.45 uW |
| fs | 1.09 uW | 1.39 uW | 1.97 uW | 2.53 uW |

Against the previous sign-off run, which had no buffer, Vref at tt and
every drift, line and trim figure agree within 0.01 mV or 0.01 mV/V. The
noise of vref fell from 57.2 to 52.6 uV and the pole of its output
impedance from 99 to 42 kHz, because the pair's gate adds about 4.6 pF on
vref. The same gate, with its wells on vdd, lowers the supply rejection of
vref at 100 kHz from -13.2 to -4.4 dB (`make psrr`). The drawn buffer
renumbered the extracted devices, which then draw other mismatch samples,
and the 3 sigma of the spread rows moved from about 1.9 to 2.05 mV.

The datasheet gives every figure with its source, the shares of Vref, the
1/beta term at low beta, the supply floor, the supply rejection, the
trim, the buffer and the sensitivities of Vref to each current, with
plots in `doc/`.

The cell is drawn by `layout/ilmref.py`, which places the buffer from
`layout/ilmref_buffer.py`, and judged by
`signoff run signoff/ilmref_drawn.toml`, which ended SIGNOFF PASS: zero
DRC errors in KLayout and Magic, an LVS match of all 85 schematic devices
(48 after netgen merges parallel devices and series resistors) and the 9
ports, and extraction. The cell is 314.1 x 250.5 um (0.079 mm²) with
11.67 pF of extracted wiring capacitance and 1473 extracted devices. Its
picture is `doc/ilmref_layout.png`.

The locked drift row carries out_of_reach with its three records as
files (`doc/records/`). `signoff run signoff/ilmref.toml --release` was
run once with the buffer and ended SIGNOFF FAIL:
lock and the 6 faults passed, and the spec check failed on the drift row
(signoff notes it as unmet and recorded as out of reach), on
drift_trimmed and on buf_drift, all three at sf alone. The release bars
allow nothing open, and drift_trimmed and buf_drift carry no out-of-reach
records.

The last whole `.ci/run`, in a fresh clone of ff85f80 with an empty HOME
(later commits change documents and the pending list alone), took
15 min 54 s on 8 cores and 81.9 min of CPU time (4609 s user, 306 s sys).
That is over the budget of 75 CPU-minutes for a CI machine with two
cores, and the overrun stands in `signoff/pending`. Earlier clean clones
of the same benches took 65.0, 69.1, 68.6 and 78.3 CPU-minutes; in the
last two every part ran slower by about the same share (spec 516 s and
faults 367 s of wall time, against 433 s and 316 s at 68.6), so the
figure moves with the machine as well as with the benches. The run
printed the pending list and ended SIGNOFF OPEN for `ilmref.toml` (6 of 6
faults caught), with the drift, trimmed drift and buffer drift rows open
at sf alone, and SIGNOFF PASS for `ilmref_drawn.toml`. The worst figure
of every row in its report equals the table above in the digits written.
The run before the buffer took 39.6 CPU-minutes.

The table below gives the CPU time of each part of the release run of
`ilmref.toml` (62.5 CPU-minutes in all), with every ngspice call timed by
a wrapper (user and system time). The Python of the measurements and
Magic's extractions are one line. Beside it, CI runs `ilmref_drawn.toml`
(0.9 min), the tables, the layout, the tests and the installs.

| Part | Runs | CPU time | Share |
|---|---|---|---|
| op (rows vref_typical, vref_corners, supply_current, spread, spread_crossing, spread_trimmed, buf_offset, buf_trimmed, buf_load, buf_current) | 165 | 21.1 min | 34 % |
| temp (drift, drift_stretch, drift_trimmed, buf_drift) | 10 sessions of 30 points and a search | 10.0 min | 16 % |
| startup (startup, buf_startup) | 20 | 5.5 min | 9 % |
| line (line, line_stretch, buf_line) | 5 | 4.4 min | 7 % |
| stability (buf_stability, buf_overshoot and their 2 pF rows) | 10 | 4.0 min | 6 % |
| dip (dip_restart) | 20 | 3.8 min | 6 % |
| trim (trim_range_low, trim_range_high, trim_step_min, trim_step_max) | 3 | 0.8 min | 1 % |
| model | 1 | 0.6 min | 1 % |
| noise (noise, buf_noise) | 1 | 0.5 min | 1 % |
| model_blocks (model_vref) | 1 | 0.1 min | 0 % |
| faults (cc_open 4.3 min, startup_kick_removed 4.3 min, the others 1.2 min) | 34 | 9.8 min | 16 % |
| measurements and extractions | | 2.1 min | 3 % |
| whole release run of `ilmref.toml` | | 62.5 min | 100 % |

Rows still missed, with their best figure and reason, stand in
`signoff/pending`, which CI prints. ilmref has no logic beyond the trim's
inverter, so it has no logic bench, Icarus run or OpenROAD flow.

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
impedance at tt, `make stability` runs the buffer's loop gain and step
at tt, ss_cold and ff_hot with 2 and 20 pF, `make trim_change` runs a trim code changed while the
reference runs at tt, ss_cold and ff_hot, and `make plots` draws the
datasheet plots from the last sign-off run and the psrr run. CI runs
`.ci/run`.

## 3 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, sizes with their reasons |
| `layout/ilmref.py` | gdstk script that draws the whole hard cell, with the buffer's band from `layout/ilmref_buffer.py` and shared drawing helpers in `layout/drawing.py` |
| `benches/` | ngspice benches (op, trim, trim_change, noise, psrr, startup, dip, split, generator), their shared fixture, the trim pin drivers and the code searches on vref and vref_buf |
| `ilmref/` | measurement of the bench data, the temperature and line benches, the buffer's stability bench (`stability.py`), the model (`model.py`) and its bench (`modelbench.py`) |
| `scripts/model_records.py` | model tables of every corner for the datasheet |
| `scripts/datasheet_plots.py` | datasheet plots from bench runs |
| `scripts/sizing_tables.py` | gm/ID and PNP tables from ngspice sweeps |
| `scripts/layout_png.py` | small PNG of the GDS |
| `signoff/` | sign-off configurations (rows in `ilmref.toml`, the drawn cell in `ilmref_drawn.toml`), the locked limits and the pending list |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | datasheet, model records, design review table, design notes, plots, and the three records of the drift row at sf (`doc/records/`) |
