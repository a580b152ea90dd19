# ---------------------------------------------------------------------------
# modelbench.py    model parameters from block benches, model against top
# ---------------------------------------------------------------------------

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from ilmref import measure, model, tempbench

# 27 C is added to the temperature bench's grid, so the model's own Vref at
# 27 C is printed and compared as well.
TEMPERATURES = sorted(set(tempbench.TEMPERATURES) | {27})
REPORT_CELSIUS = 27

# ---------------------------------------------------------------------------
# Block conditions
# ---------------------------------------------------------------------------

HOLD_IA   = 0.65                    # V(ia) while the generator starts (V)
HOLD_VREF = 0.170                   # drain of M5b (V)
IA_SWEEP  = (0.40, 0.90, 0.01)      # M5a drain grid (V)
PNP_BASE  = 0.165                   # between Vref and V(nb) (V)
VEB_SWEEP = (0.25, 0.85, 0.002)     # PNP unit grid (V)
GENERATOR_WINDOW = (30e-9, 1.5e-6)  # running generator current (A)

BLOCK_HEADER = "header_blocks.spice"
PIN_DRIVERS  = tempbench.ROOT / "benches" / "trim_pins.inc"
CORE_CELL    = "ilmref_core"
BIAS_CELL    = "ilmref_bias"
PNP_MODEL    = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

BLOCK_DECK = """* ilmref model blocks
.include {header}
.include {netlist}

* generator and mirror, outputs held
.param supply_dc=0 seed_pgate=0 seed_ngate=0 seed_nkick=0 seed_nsrc=0
vsup     vdd     0 dc {{supply_dc}} ac 1 pwl(0 0 10u {{vdd}})
xstartup vdd     0 pgate ngate nkick ilmref_startup
xbias    vdd     0 pgate ngate nsrc  ilmref_bias
xmirror  vdd     pgate ia vref       ilmref_mirror
xtrim    vdd     0 pgate vref trim4 trim3 trim2 trim1 trim0
+        nsign   nseg3 nseg2 nseg1 nseg0 ilmref_trim
vhold_a  ia      sense_a dc {hold_ia}
vhold_b  vref    sense_b dc {hold_vref} ac 0
.nodeset v(pgate)={{seed_pgate}} v(ngate)={{seed_ngate}} v(nkick)={{seed_nkick}} v(nsrc)={{seed_nsrc}}

* trim pins at code 0, driven from the supply as in the top-cell benches
vpins    src     vdd dc 0
.include {pin_drivers}

* output currents as noiseless voltages
vsense_a sense_a 0 dc 0
vsense_b sense_b 0 dc 0
bout_a   out_a   0 v=i(vsense_a)
bout_b   out_b   0 v=i(vsense_b)
iinj_rs  nsrc    0 dc 0 ac 0

* reference resistors
vref_short nref_short 0 dc 0.1
vref_long  nref_long  0 dc 0.1
xref_short nref_short 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={short}
xref_long  nref_long  0 0 sky130_fd_pr__res_xhigh_po_1p41 l={long}
{buffer}
.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* power-up, then seeds
* The zero-current state solves the DC analysis as well, so the operating
* point starts from the last sample of a ramped supply.
tran 5u 3m
let last = length(time) - 1
let seed = v(pgate)[last]
alterparam seed_pgate = $&seed
let seed = v(ngate)[last]
alterparam seed_ngate = $&seed
let seed = v(nkick)[last]
alterparam seed_nkick = $&seed
let seed = v(nsrc)[last]
alterparam seed_nsrc = $&seed
let seed = v(vdd)[last]
alterparam supply_dc = $&seed

{points}
.endc
.end
"""

BLOCK_POINT = """op
let supply    = v(vdd)
let gate      = v(pgate)
let drop      = v(nsrc)
let current_a = i(vhold_a)
let current_b = i(vhold_b)
let rshort    = 0.1 / -i(vref_short)
let rlong     = 0.1 / -i(vref_long)
wrdata {blocks} supply gate drop current_a current_b rshort rlong
{analyses}"""

# The buffer joins the noise session alone. In the block session it would
# slow the 17 temperature points from 3.1 to 7.9 s of CPU on the schematic,
# and it draws no current from the blocks.
BUFFER_LINES = """
* buffer, its input on the held vref and its load as in the top-cell benches
xbuffer  vdd     0 pgate vref buf_out buf_out ntail n1 ncc ilmref_buffer
cbuf     buf_out 0 20p
iinj_rz  ncc     n1 dc 0 ac 0
vref_short_0p35 nref_short_0p35 0 dc 0.1
vref_long_0p35  nref_long_0p35  0 dc 0.1
xref_short_0p35 nref_short_0p35 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={short}
xref_long_0p35  nref_long_0p35  0 0 sky130_fd_pr__res_xhigh_po_0p35 l={long}
"""

BUFFER_POINT = """let rshort_0p35 = 0.1 / -i(vref_short_0p35)
let rlong_0p35  = 0.1 / -i(vref_long_0p35)
let offset      = v(buf_out) - v(vref)
wrdata {data} rshort_0p35 rlong_0p35 offset
"""

MIRROR_SWEEP = """
dc vhold_a {start} {stop} {step}
let drop      = v(nsrc)
let current_a = i(vhold_a)
let current_b = i(vhold_b)
wrdata {mirror} drop current_a current_b
"""

# The code 0 point gives the fixed fingers with the sign segment. With
# trim4 high the fixed fingers run alone, and each low pin then adds its own
# segment. The pins return to code 0 for the points that follow.
SEGMENT_POINTS = """
alter etrim4 gain = 1
op
let drop      = v(nsrc)
let current_b = i(vhold_b)
wrdata {prefix}_fixed drop current_b
foreach pin trim3 trim2 trim1 trim0
  alter e$pin gain = 1
  op
  let drop      = v(nsrc)
  let current_b = i(vhold_b)
  wrdata {prefix}_$pin drop current_b
  alter e$pin gain = 0
end
alter etrim4 gain = 0
"""

# Each device's share of the output currents comes from the noise summary.
# Rs is an xhigh_po body, which ngspice leaves noiseless, so its transfer
# to I_b is taken from an AC injection instead.
MIRROR_NOISE = """
noise v(out_b) vsup dec {points} {fstart} {fstop} 1
setplot previous
write noise_b.raw
noise v(out_a) vsup dec {points} {fstart} {fstop} 1
setplot previous
write noise_a.raw
noise v(buf_out) vsup dec {points} {fstart} {fstop} 1
setplot previous
write noise_buffer.raw

alter vsup acmag = 0
alter iinj_rs acmag = 1
ac dec {points} {fstart} {fstop}
let transfer = mag(v(out_b))
wrdata {transfer} transfer

* capacitance of M5b, the trim and the buffer's input on vref, and the
* buffer's closed-loop gain
alter iinj_rs acmag = 0
alter vhold_b acmag = 1
ac dec {points} {fstart} {fstop}
let capacitance = abs(imag(i(vhold_b))) / (2 * pi * real(frequency))
wrdata capacitance_m5b capacitance
let gain = mag(v(buf_out))
wrdata buffer_gain gain

* Rz is an xhigh_po body as well, which reaches vref_buf and, through the
* pair's gate, I_b
alter vhold_b acmag = 0
alter iinj_rz acmag = 1
ac dec {points} {fstart} {fstop}
let transfer   = mag(v(buf_out))
let transfer_b = mag(v(out_b))
wrdata transfer_rz transfer transfer_b
"""

PNP_DECK = """* ilmref model PNP unit
.include {header}

vbase nbase 0 dc {base}
vemit nemit 0 dc {base}
xq    0 nbase nemit {model}

.control
set wr_singlescale
set wr_vecnames
{points}.endc
.end
"""

PNP_POINT = """option temp = {celsius}
dc vemit {start} {stop} {step}
let veb     = v(nemit) - v(nbase)
let emitter = -i(vemit)
let base    = i(vbase)
wrdata {data} veb emitter base
"""

PNP_NOISE_DECK = """* ilmref model PNP noise at {celsius} C
.include {header}

* a Q1 unit and Q2 at their own VEB, base and collector currents sensed
vemit1 emit1 0 dc {emit1} ac 1
vbase1 base1 0 dc {base} ac 0
vcoll1 coll1 0 dc 0
xq1    coll1 base1 emit1 {model}
vemit2 emit2 0 dc {emit2}
vbase2 base2 0 dc {base}
vcoll2 coll2 0 dc 0
xq2    coll2 base2 emit2 {model}
bbase1 out_base1 0 v=i(vbase1)
bcoll1 out_coll1 0 v=i(vcoll1)
bbase2 out_base2 0 v=i(vbase2)
bcoll2 out_coll2 0 v=i(vcoll2)

.control
set wr_singlescale
set wr_vecnames
op
foreach probe base1 coll1 base2 coll2
  noise v(out_$probe) vemit1 dec {points} {fstart} {fstop}
  setplot previous
  let density = onoise_spectrum
  wrdata pnp_noise_$probe density
end

* base capacitance of a Q1 unit
alter vemit1 acmag = 0
alter vbase1 acmag = 1
ac dec {points} {fstart} {fstop}
let capacitance = abs(imag(i(vbase1))) / (2 * pi * real(frequency))
wrdata capacitance_q1 capacitance
.endc
.end
"""

NOISE_POINTS = 20                   # per decade, as the noise bench
PNP_PROBES = ("base1", "coll1", "base2", "coll2")

# Device groups of the block schematics, by instance name, the innermost
# instance first (xstartup would pass for a switch)
DEVICE_GROUPS = (("xm5a", "m5a"), ("xm5b", "m5b"), ("xmsign", "m5b"), ("xmt", "m5b"), ("xm1", "m1"),
                 ("xm2", "m2"), ("xm3", "m3"), ("xm4", "m4"), ("xm6", "startup"), ("xm7", "startup"),
                 ("xssign", "switches"), ("xst", "switches"), ("xminv", "switches"), ("xrs_", "rs"),
                 ("xref_", "bench"), ("rtrim", "bench"))

# The buffer's devices, by instance name inside it. Its instance is looked
# for first, since its xmtail would pass for a trim segment. In the mirror
# runs the whole buffer is one group, and in its own run every device
# outside it is one group, "bias", which reaches vref_buf through pgate.
BUFFER_INSTANCE = "xbuffer"
BUFFER_PARTS = (("xminp", "pair"), ("xminn", "pair"), ("xmla", "load"), ("xmlb", "load"), ("xmtail", "tail"),
                ("xmsrc", "output"), ("xmout", "output"), ("xrz_", "rz"))
BUFFER_CELL = "ilmref_buffer"
BUFFER_LOAD = 20e-12
SUMMARY_TOLERANCE = 0.02
CAPACITANCE_FREQUENCY = 1e3

BLOCK_COLUMNS   = ("supply", "gate", "drop", "current_a", "current_b", "rshort", "rlong")
BUFFER_COLUMNS  = ("rshort_0p35", "rlong_0p35", "offset")
MIRROR_COLUMNS  = ("drop", "current_a", "current_b")
SEGMENT_COLUMNS = ("drop", "current_b")
PNP_COLUMNS     = ("veb", "emitter", "base")


class BenchError(measure.MeasureError):
    pass


# ---------------------------------------------------------------------------
# Netlist of the blocks
# ---------------------------------------------------------------------------

def subcircuit_text(netlist, name):
    """Lines of one subcircuit, continuation lines joined.

    A schematic netlist may hold a block twice, once as a listed cell and
    once below the top. The copies must agree.
    """
    definitions, lines = [], None
    for line in measure.netlist_lines(netlist):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == name:
            lines = []
            definitions.append(lines)
        if lines is not None:
            lines.append(" ".join(fields))
        if fields[0].lower() == ".ends":
            lines = None
    if not definitions:
        raise BenchError(f"the netlist has no subcircuit {name}")
    if any(definition != definitions[0] for definition in definitions):
        raise BenchError(f"the netlist holds differing copies of subcircuit {name}")
    return "\n".join(definitions[0]) + "\n"


def core_units(core):
    """Q1 and Q2 units of the core, by the net on their base."""
    bases = []
    for line in core.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXqQ" and any(field.lower() == PNP_MODEL.lower() for field in fields):
            bases.append(fields[2])
    q1, q2 = bases.count("vref"), bases.count("nb")
    if q2 != 1 or q1 < 1 or q1 + q2 != len(bases):
        raise BenchError(f"core holds {q1} units on vref and {q2} on nb of {len(bases)} PNPs, "
                         "one unit on nb expected")
    return q1


def block_resistances(netlist, short, long):
    text = subcircuit_text(netlist, CORE_CELL) + subcircuit_text(netlist, BIAS_CELL)
    return measure.chain_resistances(text, short, long)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate_blocks(header, parameters_path, parameters, netlist, folder):
    """Block and PNP tables at every temperature, in one session each."""
    text, sheet = tempbench.session_header(header, parameters_path, parameters, measure.corner_temperature(),
                                           folder)
    header_path = folder / BLOCK_HEADER
    header_path.write_text(text)
    start, stop, step = IA_SWEEP
    files = {celsius: [f"{kind}_{celsius}c.txt" for kind in ("blocks", "mirror", "pnp")]
             for celsius in TEMPERATURES}

    points = "".join(tempbench.point_control(sheet, celsius, BLOCK_POINT.format(
        blocks=blocks, analyses=MIRROR_SWEEP.format(start=start, stop=stop, step=step, mirror=mirror)
        + SEGMENT_POINTS.format(prefix=f"segment_{celsius}c")), solver="sparse")
        for celsius, (blocks, mirror, _) in files.items())
    deck = block_deck(header_path, netlist, HOLD_IA, HOLD_VREF, points)
    tempbench.run_ngspice(deck, folder, "blocks")

    start, stop, step = VEB_SWEEP
    points = "".join(PNP_POINT.format(celsius=celsius, start=PNP_BASE + start, stop=PNP_BASE + stop, step=step,
                                      data=pnp)
                     for celsius, (_, _, pnp) in files.items())
    tempbench.run_ngspice(PNP_DECK.format(header=header_path, base=PNP_BASE, model=PNP_MODEL, points=points),
                          folder, "pnp")
    return sheet, {celsius: (measure.read_table(folder / blocks, BLOCK_COLUMNS),
                             measure.read_table(folder / mirror, MIRROR_COLUMNS),
                             measure.read_table(folder / pnp, PNP_COLUMNS),
                             segment_tables(folder, celsius))
                   for celsius, (blocks, mirror, pnp) in files.items()}


def block_deck(header_path, netlist, hold_ia, hold_vref, points, buffer=False):
    short, long = measure.REFERENCE_LENGTHS
    lines = BUFFER_LINES.format(short=short, long=long) if buffer else ""
    return BLOCK_DECK.format(header=header_path, netlist=netlist, pin_drivers=PIN_DRIVERS, hold_ia=hold_ia,
                             hold_vref=hold_vref, short=short, long=long, buffer=lines, points=points)


def segment_tables(folder, celsius):
    """Tables of the fixed fingers alone and of each added segment beside them."""
    return {name: measure.read_table(folder / f"segment_{celsius}c_{name}", SEGMENT_COLUMNS)
            for name in ("fixed",) + model.TRIM_PINS[1:]}


def segment_ratios(first, segments, rs, celsius):
    """Fixed fingers of M5b and each segment through its switch, against I.

    The code 0 point holds the fixed fingers and the sign segment, and every
    other table one segment beside the fixed fingers, each read against the
    generator current of its own point.
    """
    def ratio(table, label):
        if table["current_b"].size != 1 or table["drop"].size != 1:
            raise BenchError(f"trim point {label} at {celsius} C holds {table['current_b'].size} rows, one expected")
        return float(table["current_b"][0]) / (float(table["drop"][0]) / rs)

    fixed = ratio(segments["fixed"], "fixed")
    sign = first["current_b"] / (first["drop"] / rs) - fixed
    added = [ratio(segments[pin], pin) - fixed for pin in model.TRIM_PINS[1:]]
    for pin, value in zip(model.TRIM_PINS, [sign] + added):
        if not value >= -model.SEGMENT_NOISE:
            raise BenchError(f"the segment of {pin} adds {value * 100:.3g} % of I at {celsius} C")
    return fixed, [sign] + added


def point_parameters(celsius, blocks, mirror, pnp, segments, netlist):
    """Parameters of one temperature from the block tables, as plain numbers."""
    first = {name: float(values[0]) for name, values in blocks.items()}
    vsg = first["supply"] - first["gate"]
    if not measure.VSG_WINDOW[0] <= vsg <= measure.VSG_WINDOW[1]:
        raise measure.NotRunning(f"generator VSG {vsg * 1e3:.4g} mV at {celsius} C")

    values = block_resistances(netlist, first["rshort"], first["rlong"])
    generator = first["drop"] / values["rs"]
    if not GENERATOR_WINDOW[0] <= generator <= GENERATOR_WINDOW[1]:
        raise measure.NotRunning(f"generator current {generator * 1e9:.4g} nA at {celsius} C")

    # I from the drop across Rs at each point of the M5a sweep
    sweep = mirror["scale"]
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise BenchError(f"M5a sweep at {celsius} C does not rise")
    ratio_a = mirror["current_a"] / (mirror["drop"] / values["rs"])
    fixed, trim = segment_ratios(first, segments, values["rs"], celsius)

    return {
        "celsius":     float(celsius),
        "r1":          values["r1"],
        "r2":          values["r2"],
        "r3":          values["r3"],
        "rs":          values["rs"],
        "generator":   generator,
        "ratio_a_veb": sweep.tolist(),
        "ratio_a":     ratio_a.tolist(),
        "ratio_b":     fixed,
        "segments":    trim,
        "units":       core_units(subcircuit_text(netlist, CORE_CELL)),
        "junction":    {"veb": pnp["veb"].tolist(), "emitter": pnp["emitter"].tolist(),
                        "base": pnp["base"].tolist()},
    }


def top_vref(header, parameters_path, parameters, netlist, folder):
    table = tempbench.temperature_points(header, parameters_path, parameters, netlist, folder, "top", TEMPERATURES)
    measure.check_running(table)
    return table["vref"]


def read_raw(path):
    """Vectors of an ASCII ngspice raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise BenchError(f"{path.name}: not an ngspice raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    try:
        numbers = [float(field) for line in lines[values_at:] for field in line.split()]
    except ValueError:
        raise BenchError(f"{path.name}: values are not real numbers") from None
    if count < 2 or len(names) != count or len(numbers) != points * (count + 1):
        raise BenchError(f"{path.name}: {len(numbers)} values for {points} points of {count} vectors")
    table = np.array(numbers).reshape(points, count + 1)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: garbled point index or value")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_group(name, buffer_run):
    """Group of one device of a noise summary, or None."""
    # a device of the deck itself, such as the pin resistor rtrim0, has no path
    tokens = name.split(".")[1:] or [name.partition("_")[2]]
    if BUFFER_INSTANCE in tokens:
        if not buffer_run:
            return "buffer"
        inner = tokens[tokens.index(BUFFER_INSTANCE) + 1:]
        return next((group for token in reversed(inner) for prefix, group in BUFFER_PARTS
                     if token.startswith(prefix)), None)
    group = next((group for token in reversed(tokens) for prefix, group in DEVICE_GROUPS
                  if token.startswith(prefix)), None)
    if buffer_run and group not in (None, "bench"):
        return "bias"
    return group


def device_groups(vectors, label, buffer_run=False):
    """Noise density of each device group from a noise summary (per sqrt(Hz))."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors or not names:
        raise BenchError(f"{label}: no noise summary")
    whole = [name for name in names
             if not any(name != other and name.startswith((other + ".", other + "_")) for other in names)]

    power = {}
    for name in whole:
        group = device_group(name, buffer_run)
        if group is None:
            raise BenchError(f"{label}: no device group for {name}")
        power[group] = power.get(group, 0.0) + vectors[name] ** 2

    total = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(sum(power.values()) / total - 1) > SUMMARY_TOLERANCE):
        raise BenchError(f"{label}: device shares do not add up to the total")
    if np.any(power.pop("bench", 0.0) > SUMMARY_TOLERANCE * total):
        raise BenchError(f"{label}: the reference or pin resistors reach the output")
    return {group: np.sqrt(value) for group, value in power.items()}


def noise_sources(sheet, netlist, folder, point, solution):
    celsius = int(point.celsius)
    header_path = folder / BLOCK_HEADER
    fstart, fstop = model.BAND
    analyses = BUFFER_POINT.format(data="buffer_op.txt") + MIRROR_NOISE.format(
        points=NOISE_POINTS, fstart=fstart, fstop=fstop, transfer="transfer_rs.txt")
    points = tempbench.point_control(sheet, celsius, BLOCK_POINT.format(blocks="noise_op.txt", analyses=analyses),
                                     solver="sparse")
    deck = block_deck(header_path, netlist, solution.v_ia, solution.vref, points, buffer=True)
    tempbench.run_ngspice(deck, folder, f"noise_{celsius}c")
    deck = PNP_NOISE_DECK.format(celsius=celsius, header=header_path, model=PNP_MODEL, base=PNP_BASE,
                                 emit1=PNP_BASE + solution.veb1, emit2=PNP_BASE + solution.veb2,
                                 points=NOISE_POINTS, fstart=fstart, fstop=fstop)
    tempbench.run_ngspice(deck, folder, f"pnp_noise_{celsius}c")

    current_b = read_raw(folder / "noise_b.raw")
    current_a = read_raw(folder / "noise_a.raw")
    frequency = current_b["frequency"]
    if not np.allclose(current_a["frequency"], frequency):
        raise BenchError("the two mirror noise runs differ in frequency")
    groups_b = device_groups(current_b, "noise_b.raw")
    groups_a = device_groups(current_a, "noise_a.raw")

    # thermal noise of the Rs body through its measured transfer to I_b
    transfer = measure.read_table(folder / "transfer_rs.txt", ("transfer",))
    if not np.allclose(transfer["scale"], frequency):
        raise BenchError("the Rs transfer is not on the noise frequency grid")
    thermal = 4 * model.BOLTZMANN * (point.celsius + model.KELVIN)
    groups_b["rs"] = np.sqrt(groups_b.get("rs", 0.0) ** 2 + thermal / point.rs * transfer["transfer"] ** 2)

    buffer, rz_into_b = buffer_sources(folder, netlist, frequency, solution, thermal)
    if "buffer" not in groups_b:
        raise BenchError("noise_b.raw: no device of the buffer")
    groups_b["buffer"] = np.sqrt(groups_b["buffer"] ** 2 + rz_into_b ** 2)

    pnp = {}
    for probe in PNP_PROBES:
        table = measure.read_table(folder / f"pnp_noise_{probe}", ("density",))
        if not np.allclose(table["scale"], frequency):
            raise BenchError(f"PNP noise of {probe} is not on the noise frequency grid")
        pnp[probe] = table["density"]
    # vref capacitance: the load, the Q1 bases, the M5b drain and the trim, taken at 1 kHz
    capacitance = model.LOAD_CAPACITANCE
    for name, count in (("capacitance_q1", point.units), ("capacitance_m5b", 1)):
        table = measure.read_table(folder / name, ("capacitance",))
        capacitance += count * float(np.interp(CAPACITANCE_FREQUENCY, table["scale"], table["capacitance"]))
    return model.NoiseSources(frequency=frequency, current_b=groups_b, current_a=groups_a,
                              base1=pnp["base1"], collector1=pnp["coll1"],
                              base2=pnp["base2"], collector2=pnp["coll2"], capacitance=capacitance), buffer


def buffer_sources(folder, netlist, frequency, solution, thermal):
    """The buffer from the noise session, and the Rz body's noise current into I_b."""
    table = measure.read_table(folder / "buffer_op.txt", BUFFER_COLUMNS)
    if table["offset"].size != 1:
        raise BenchError(f"buffer_op.txt holds {table['offset'].size} rows, one expected")
    rz = measure.buffer_chain(table, subcircuit_text(Path(netlist).read_text(), BUFFER_CELL))["rz"]

    shares = device_groups(read_raw(folder / "noise_buffer.raw"), "noise_buffer.raw", buffer_run=True)
    missing = [group for _, group in BUFFER_PARTS if group not in shares]
    if missing:
        raise BenchError(f"noise_buffer.raw: no device in group {missing[0]}")
    gain = measure.read_table(folder / "buffer_gain", ("gain",))
    transfer = measure.read_table(folder / "transfer_rz", ("transfer", "transfer_b"))
    for name, values in (("buffer_gain", gain), ("transfer_rz", transfer)):
        if values["scale"].shape != frequency.shape or not np.allclose(values["scale"], frequency):
            raise BenchError(f"{name} is not on the noise frequency grid")

    # thermal noise of the Rz body, beside the heads that ngspice counts
    shares["rz"] = np.sqrt(shares["rz"] ** 2 + thermal / rz * transfer["transfer"] ** 2)
    buffer = model.Buffer(offset=float(table["offset"][0]), frequency=frequency, gain=gain["gain"], shares=shares)
    return buffer, np.sqrt(thermal / rz) * transfer["transfer_b"]


def write_shares(path, frequency, shares):
    with path.open("w") as output:
        output.write("frequency " + " ".join(shares) + "\n")
        for index, point in enumerate(frequency):
            output.write(f"{point:.6g} " + " ".join(f"{math.sqrt(density[index]):.6g}"
                                                   for density in shares.values()) + "\n")


def noise_figures(point, sources, folder):
    shares, pole = model.noise_shares(point, sources)
    power = {name: model.integrated(sources.frequency, density) for name, density in shares.items()}
    write_shares(folder / "model_noise.txt", sources.frequency, shares)
    figures = {"vn_uv": math.sqrt(sum(power.values())) * 1e6, "pole_khz": pole * 1e-3}
    return figures | {f"{name}_uv": math.sqrt(value) * 1e6 for name, value in power.items()}


def buffer_figures(point, solution, sources, buffer, folder):
    """vref_buf of the model at the point, and its noise with the buffer's own shares."""
    shares, _ = model.noise_shares(point, sources)
    shares = model.buffer_noise_shares(shares, sources.frequency, buffer)
    power = {name: model.integrated(sources.frequency, density) for name, density in shares.items()}
    write_shares(folder / "model_buffer_noise.txt", sources.frequency, shares)
    own = sum(power[name] for name in buffer.shares)
    figures = {
        "buf_offset_mv": buffer.offset * 1e3,
        "buf_vref_mv":   (solution.vref + buffer.offset) * 1e3,
        "buf_vn_uv":     math.sqrt(sum(power.values())) * 1e6,
        "buf_own_uv":    math.sqrt(own) * 1e6,
    }
    return figures | {f"buf_{name}_uv": math.sqrt(power[name]) * 1e6 for name in buffer.shares}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst_error(celsius, modelled, simulated):
    """Worst absolute difference of two Vref(T) curves on the same grid (V)."""
    celsius, modelled, simulated = (np.asarray(values, dtype=float) for values in (celsius, modelled, simulated))
    if not (celsius.shape == modelled.shape == simulated.shape) or celsius.size == 0:
        raise BenchError("model and transistor curves are not on one temperature grid")
    if celsius.size < measure.TEMP_POINTS:
        raise BenchError(f"{celsius.size} temperature points, {measure.TEMP_POINTS} needed")
    measure.require_span(celsius, measure.TEMP_RANGE, "temperature grid")
    error = modelled - simulated
    worst = int(np.argmax(np.abs(error)))
    return float(error[worst]), float(celsius[worst])


def model_figures(points, solutions):
    at = {solution.celsius: solution for solution in solutions}
    if REPORT_CELSIUS not in at:
        raise BenchError(f"no model point at {REPORT_CELSIUS} C")
    typical = at[REPORT_CELSIUS]
    point = next(point for point in points if point.celsius == REPORT_CELSIUS)
    terms = model.vref_terms(point, typical)
    vrefs = np.array([solution.vref for solution in solutions])
    return {
        "vref_mv":        typical.vref * 1e3,
        "drift_mv":       measure.peak_to_peak(vrefs) * 1e3,
        "ctat_mv":        terms["ctat"] * 1e3,
        "ptat_mv":        terms["ptat"] * 1e3,
        "dv_mv":          terms["dv"] * 1e3,
        "base_mv":        terms["base"] * 1e3,
        "beta1":          typical.beta1,
        "beta2":          typical.beta2,
        "generator_na":   point.generator * 1e9,
        "s_over_ia":      typical.s / typical.current_a,
    } | trim_figures(points)


def trim_figures(points):
    """Vref at 27 C and drift at the end codes, the steps between codes and the centring code."""
    codes = model.code_figures(points, REPORT_CELSIUS)
    vrefs = np.array([codes[code][0] for code in model.TRIM_CODES])
    steps = np.diff(vrefs)
    low, high = model.TRIM_CODES[0], model.TRIM_CODES[-1]
    return {
        "vref_low_mv":    codes[low][0] * 1e3,
        "vref_high_mv":   codes[high][0] * 1e3,
        "drift_low_mv":   codes[low][1] * 1e3,
        "drift_high_mv":  codes[high][1] * 1e3,
        "step_min_mv":    float(np.min(steps)) * 1e3,
        "step_max_mv":    float(np.max(steps)) * 1e3,
        "centre_code":    model.centring_code({code: vref for code, (vref, _) in codes.items()}),
    }


def run(bench, folder, header_file, netlist_file):
    header = header_file.read_text()
    parameters_path, parameters = tempbench.resistor_parameters(header)
    netlist = netlist_file.read_text()

    sheet, tables = simulate_blocks(header, parameters_path, parameters, netlist_file, folder)
    records = [point_parameters(celsius, *tables[celsius], netlist) for celsius in TEMPERATURES]
    parameter_file = folder / "model_parameters.json"
    parameter_file.write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                          "points": records}, indent=1))

    points = model.load_parameters(parameter_file)
    solutions = [model.solve(point) for point in points]
    figures = model_figures(points, solutions)

    # noise at the corner temperature
    celsius = measure.corner_temperature()
    if celsius not in TEMPERATURES:
        raise BenchError(f"corner temperature {celsius:g} C is not a model point")
    index = TEMPERATURES.index(celsius)
    sources, buffer = noise_sources(sheet, netlist_file, folder, points[index], solutions[index])
    figures |= noise_figures(points[index], sources, folder)
    figures |= buffer_figures(points[index], solutions[index], sources, buffer, folder)
    if bench == "blocks":
        return figures

    simulated = top_vref(header, parameters_path, parameters, netlist_file, folder)
    error, where = worst_error([point.celsius for point in points],
                               [solution.vref for solution in solutions], simulated)
    with (folder / "model_vref.txt").open("w") as output:
        output.write("celsius model transistor\n")
        for point, solution, vref in zip(points, solutions, simulated):
            output.write(f"{point.celsius:g} {solution.vref:.9g} {vref:.9g}\n")
    return {"error_mv": abs(error) * 1e3,
            "error_signed_mv": error * 1e3,
            "error_celsius": where,
            "top_vref_mv": simulated[TEMPERATURES.index(REPORT_CELSIUS)] * 1e3,
            "top_drift_mv": measure.peak_to_peak(simulated) * 1e3} | figures


BENCHES = ("model", "blocks")


def main(arguments=None):
    def figures(bench, folder, header_file, netlist_file):
        try:
            return run(bench, folder, header_file, netlist_file)
        except model.ModelError as error:
            raise BenchError(str(error)) from None

    return measure.command_main("modelbench", BENCHES, arguments, figures)


if __name__ == "__main__":
    sys.exit(main())
