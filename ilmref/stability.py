# ---------------------------------------------------------------------------
# stability.py    loop gain and step response of the output buffer
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ilmref import measure, tempbench

ROOT = Path(__file__).resolve().parent.parent
TRIM_PINS = ROOT / "benches" / "trim_pins.inc"

# ---------------------------------------------------------------------------
# Loop break and bench conditions
# ---------------------------------------------------------------------------

OUTPUT_NET   = "vref_buf"
FEEDBACK_NET = "buf_fb"               # new port of the top cell
GATE_MODEL   = measure.PFET_MODEL
MOS_MODEL    = re.compile(r"^sky130_fd_pr__[np]fet_")

# bench node of every port of the top cell
PORT_NODES = {"vdd": "vdd", "vss": "0", "vref": "vref", OUTPUT_NET: OUTPUT_NET, FEEDBACK_NET: "fb",
              **{pin: pin for pin in measure.TRIM_PINS}}

# current drawn from vref_buf, negative while the buffer sinks it
LOADS = {"sink": -100e-9, "source": 100e-9}

AC_START    = 10.0       # Hz
AC_STOP     = 10e6       # Hz
AC_DECADE   = 20         # points per decade

STEP        = 1e-3       # V, in the series probe source
STEP_TIME   = 20e-6      # s
STEP_RISE   = 0.1e-6     # s
STOP_TIME   = 620e-6     # s
MAX_STEP    = 2e-6       # s

# ---------------------------------------------------------------------------
# Figure checks
# ---------------------------------------------------------------------------

LOW_PHASE    = (-135.0, 45.0)    # deg, phase of T at the lowest frequency
STEP_BAND    = 0.05      # share of STEP that the closed-loop step may miss
SETTLED_BAND = 0.02      # share of the step left in the settled window
SETTLED_SPAN = 0.2       # share of the time after the step that is judged settled

# nets seeded from the last sample of the power-up
SEED_NETS = ("xdut.pgate", "xdut.ngate", "xdut.nkick", "xdut.nsrc", "xdut.ia", "xdut.nb", "vref",
             "xdut.ntail", "xdut.n1", "xdut.ncc", OUTPUT_NET, "fb")


class BenchError(measure.MeasureError):
    pass


# ---------------------------------------------------------------------------
# Netlist rewiring
# ---------------------------------------------------------------------------

def split_instance(fields):
    """Nodes and model of an X or M line."""
    named = [index for index, field in enumerate(fields) if "=" in field]
    model_index = (named[0] if named else len(fields)) - 1
    if model_index < 2:
        raise BenchError(f"{fields[0]}: no nodes")
    return fields[1:model_index], fields[model_index].lower()


def read_subcircuits(lines):
    """Ports and line indices of every subcircuit, by lower-case name."""
    subcircuits, cell = {}, None
    for index, line in enumerate(lines):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1].lower()
            if cell in subcircuits:
                raise BenchError(f"subcircuit {cell} defined twice")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            subcircuits[cell] = {"ports": ports, "lines": [], "header": index}
        elif keyword == ".ends":
            cell = None
        elif cell is not None and not keyword.startswith("."):
            subcircuits[cell]["lines"].append(index)
    return subcircuits


def element_nodes(fields):
    """Nodes and model of an element line, the model None for a plain element."""
    if fields[0][0].lower() in "xm":
        nodes, model = split_instance(fields)
        return [node.lower() for node in nodes], model
    # any other element counts every field as a possible node
    return [field.lower() for field in fields[1:]], None


def net_uses(lines, subcircuits, cell, net, inside=frozenset()):
    """(model, terminal) of every kit terminal that a net of cell reaches."""
    if cell in inside:
        raise BenchError(f"subcircuit {cell} contains itself")
    uses = []
    for index in subcircuits[cell]["lines"]:
        fields = lines[index].split()
        nodes, model = element_nodes(fields)
        for position, node in enumerate(nodes):
            if node != net:
                continue
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nodes):
                    raise BenchError(f"{fields[0]}: {len(nodes)} nodes, subcircuit {model} has {len(ports)}")
                uses += net_uses(lines, subcircuits, model, ports[position], inside | {cell})
            else:
                uses.append((model or fields[0][0].lower(), position))
    return uses


def rewire(text, top=measure.DUT_CELL):
    """Netlist with the feedback gates moved off vref_buf onto a new port of top.

    Gives the netlist and the moved terminals, as instance names with the
    node position. Devices and instance pins are found by their nets alone.
    """
    lines = measure.netlist_lines(text)
    subcircuits = read_subcircuits(lines)
    if top not in subcircuits:
        raise BenchError(f"netlist has no subcircuit {top}")
    cell = subcircuits[top]

    nets = {node for index in cell["lines"] for node in element_nodes(lines[index].split())[0]}
    if FEEDBACK_NET in nets or FEEDBACK_NET in cell["ports"]:
        raise BenchError(f"{top} already has a net {FEEDBACK_NET}")
    pieces = sorted(net for net in nets if net.startswith(f"{OUTPUT_NET}__"))
    if pieces:
        raise BenchError(f"{OUTPUT_NET} is split into pieces ({pieces[0]}), the break needs one net")
    if OUTPUT_NET not in cell["ports"]:
        raise BenchError(f"{top} has no port {OUTPUT_NET}")

    devices, pins = [], []
    for index in cell["lines"]:
        fields = lines[index].split()
        nodes, model = element_nodes(fields)
        if model is None:
            continue
        for position, node in enumerate(nodes):
            if node != OUTPUT_NET:
                continue
            if model in subcircuits:
                uses = net_uses(lines, subcircuits, model, subcircuits[model]["ports"][position])
                gates = [use for use in uses if use == (GATE_MODEL, 1)]
                if gates and len(gates) != len(uses):
                    raise BenchError(f"{fields[0]}: pin {subcircuits[model]['ports'][position]} reaches "
                                     f"{GATE_MODEL} gates and other terminals")
                if gates:
                    pins.append((index, position))
            elif MOS_MODEL.match(model) and position == 1:
                if model != GATE_MODEL:
                    raise BenchError(f"{fields[0]}: {model} gate on {OUTPUT_NET}")
                if OUTPUT_NET in (nodes[0], nodes[2]):
                    raise BenchError(f"{fields[0]}: feedback device with drain or source on {OUTPUT_NET}")
                devices.append((index, position))

    moved = devices + pins
    if not moved:
        raise BenchError(f"no {GATE_MODEL} gate reaches {OUTPUT_NET} in {top}")
    if devices and pins:
        raise BenchError("feedback gates both in devices and in instance pins of " + top)
    if len(pins) > 1:
        raise BenchError(f"{len(pins)} instance pins of {top} carry feedback gates, one expected")
    if devices:
        # every finger of one side of the pair, on the same nets
        sides = {(frozenset(nodes[0:3:2]), nodes[3]) for nodes in
                 (element_nodes(lines[index].split())[0] for index, _ in devices)}
        if len(sides) != 1:
            raise BenchError(f"feedback devices on {len(sides)} different drain, source and bulk sets")

    names = []
    for index, position in moved:
        fields = lines[index].split()
        fields[1 + position] = FEEDBACK_NET
        lines[index] = " ".join(fields)
        names.append(f"{fields[0]}:{position + 1}")

    header = lines[cell["header"]].split()
    named = [index for index, field in enumerate(header) if "=" in field]
    cut = named[0] if named else len(header)
    lines[cell["header"]] = " ".join(header[:cut] + [FEEDBACK_NET] + header[cut:])
    return "\n".join(lines) + "\n", cell["ports"] + [FEEDBACK_NET], names


def dut_line(ports, top=measure.DUT_CELL):
    unknown = [port for port in ports if port not in PORT_NODES]
    if unknown:
        raise BenchError(f"port {unknown[0]} of {top} has no bench node")
    return f"xdut {' '.join(PORT_NODES[port] for port in ports)} {top}"


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def tian_loop_gain(v_out, v_feedback, i_return, i_forward):
    """Loop gain from the voltage and current injections of Tian's method.

    v_out and v_feedback are the two sides of the series probe in the
    voltage run; i_return is the current through the probe into the output
    side and i_forward the rest of the injected current, into the feedback
    side, in the current run.
    """
    tv = -np.asarray(v_out) / np.asarray(v_feedback)
    ti = np.asarray(i_return) / np.asarray(i_forward)
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """Frequencies at which |gain| crosses 1, interpolated on log scales."""
    level = np.log10(np.abs(gain))
    found = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        low, high = level[index], level[index + 1]
        fraction = low / (low - high)
        found.append(10 ** (math.log10(frequency[index]) + fraction
                            * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))))
    return found


def loop_figures(frequency, gain):
    """Phase margin (worst over all crossings), first crossover and low-frequency gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise measure.MeasureError("loop gain needs rising frequencies and finite values")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not LOW_PHASE[0] < phase[0] < LOW_PHASE[1]:
        raise measure.MeasureError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, "
                                   f"not negative feedback")
    if abs(gain[0]) <= 1:
        raise measure.MeasureError(f"loop gain {abs(gain[0]):.3g} at {frequency[0]:g} Hz, no crossover")
    found = crossings(frequency, gain)
    if not found:
        raise measure.MeasureError(f"loop gain stays above 1 up to {frequency[-1]:g} Hz")
    # The margin is the distance from -180 deg, taken over a whole turn, so
    # a phase that rises towards +180 deg (a loop that has lost its
    # compensation) reads as a negative margin and not as 300 deg.
    log_frequency = np.log10(frequency)
    margins = [(180.0 + float(np.interp(math.log10(point), log_frequency, phase)) + 180.0) % 360.0 - 180.0
               for point in found]
    return {
        "pm_deg":     min(margins),
        "fc_khz":     found[0] * 1e-3,
        "t_low_db":   20 * math.log10(abs(gain[0])),
    }


def write_loop_gain(path, frequency, gain):
    """Frequency, magnitude (dB) and unwrapped phase (deg) of the loop gain."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    lines = ["frequency magnitude_db phase_deg"]
    lines += [f"{point:.8e} {20 * math.log10(abs(value)):.6f} {angle:.4f}"
              for point, value, angle in zip(frequency, gain, phase)]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def step_overshoot(time, values, step_time, step):
    """Overshoot in percent of a step applied at step_time, and the step that it made."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(values)):
        raise measure.MeasureError("step needs rising times and finite values")
    before = np.flatnonzero(time <= step_time)
    after = np.flatnonzero(time > step_time)
    if before.size == 0 or after.size < 2:
        raise measure.MeasureError(f"no samples on both sides of the step at {step_time * 1e6:g} us")
    initial = values[before[-1]]

    # the last part of the run is judged settled
    settled = after[time[after] >= time[-1] - SETTLED_SPAN * (time[-1] - step_time)]
    if settled.size < 2:
        raise measure.MeasureError("too few samples in the settled window")
    final = float(np.mean(values[settled]))
    made = final - initial
    if abs(made - step) > STEP_BAND * abs(step):
        raise measure.MeasureError(f"output stepped {made * 1e3:.4g} mV for a step of {step * 1e3:g} mV")
    spread = np.max(np.abs(values[settled] - final))
    if spread > SETTLED_BAND * abs(made):
        raise measure.MeasureError(f"output still moves {spread / abs(made) * 100:.3g} % of the step "
                                   f"in the last {SETTLED_SPAN * 100:g} % of the run")
    beyond = np.max((values[after] - final) * np.sign(made))
    return max(0.0, float(beyond)) / abs(made) * 100.0, made


# ---------------------------------------------------------------------------
# Worst of the loads
# ---------------------------------------------------------------------------

def worst_load(values, lowest):
    """Load and value of the worst of values, the lowest or the highest."""
    if not values:
        raise measure.MeasureError("no load gave a figure")
    pick = min if lowest else max
    load = pick(values, key=lambda name: values[name])
    return load, values[load]


def stability_figures(loops, steps):
    """Figures of both loads from loop_figures and step_overshoot results.

    steps may be None when the step could not be measured. The loop figures
    are then printed alone, so that a loop without margin still shows its
    margin, and the rows of the overshoot get no figure.
    """
    if set(loops) != set(LOADS) or (steps is not None and set(steps) != set(LOADS)):
        raise measure.MeasureError(f"figures of loads {sorted(loops)} and {sorted(steps or {})}, "
                                   f"{sorted(LOADS)} needed")
    worst, margin = worst_load({load: loops[load]["pm_deg"] for load in loops}, lowest=True)
    figures = {"pm_deg": margin, "fc_khz": loops[worst]["fc_khz"]}
    if steps is not None:
        _, figures["overshoot_pct"] = worst_load(steps, lowest=False)
    for load in LOADS:
        figures[f"pm_deg_{load}"] = loops[load]["pm_deg"]
        figures[f"fc_khz_{load}"] = loops[load]["fc_khz"]
        figures[f"t_low_db_{load}"] = loops[load]["t_low_db"]
        if steps is not None:
            figures[f"overshoot_pct_{load}"] = steps[load]
    return figures


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

SESSION_DECK = """* ilmref buffer loop gain and step at cl = {cl:g}
.include {header}
.include {netlist}
.param vstart = {{vdd}}

* supply, trim pins at code 0, loads
* The ramp starts at supply_start, which is set to the supply after the
* power-up, so that the step transients run on a flat supply.
.param supply_dc=0 supply_start=0
vsup src 0 dc {{supply_dc}} pwl(0 {{supply_start}} 10u {{vstart}})
rsrc src vdd 10
{dut}
.include {trim_pins}
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cbuf {output} 0 {cl:g}
iload {output} 0 dc 0

* loop break, the gates on fb
vprobe {output} fb dc 0 ac 0 pwl(0 0 {step_time:g} 0 {step_end:g} {step:g})
iprobe 0 fb dc 0 ac 0

* A net held by capacitors alone, such as a MIM plate whose via is
* missing, leaves the DC matrix singular. 1 TOhm from every node to ground
* gives it a path. The option is read when the netlist is set up, so it
* must be a dot line.
.option rshunt = 1e12

* seeds, set from the power-up transient
.param {seed_params}
.nodeset {nodesets}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* power-up
* The zero-current state also solves every DC analysis, so the points are
* seeded from the last sample, as fixture.inc does.
option klu
tran 20u 1.5m
option sparse
let last = length(time) - 1
let powerup_time  = time[last]
let powerup_idd   = -i(vsup)[last]
let powerup_vdd   = v(vdd)[last]
let powerup_pgate = v(xdut.pgate)[last]
let powerup_vref  = v(vref)[last]
echo "time idd vdd pgate vref" > powerup.txt
echo "$&powerup_time $&powerup_idd $&powerup_vdd $&powerup_pgate $&powerup_vref" >> powerup.txt
{seeds}let seed = v(src)[last]
alterparam supply_dc = $&seed
alterparam supply_start = $&seed
reset

* At the default reltol the operating point lands up to 0.2 mV off, and
* the step transient then starts with a settling tail of that size.
option reltol = 1e-5
{loads}.endc
.end
"""

LOAD_CONTROL = """
* {load}
* The .ac runs use the sparse solver, because .ac under KLU is untested
* here. The operating point and the step run under KLU, which takes a
* tenth of the time on the extracted netlist.
alter iload dc = {current:g}
option klu
op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let vbuf  = v({output})
wrdata op_{load}.txt idd vdd pgate vref vbuf

option sparse
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec {decade} {start:g} {stop:g}
let out_re = real(v({output}))
let out_im = imag(v({output}))
let fb_re  = real(v(fb))
let fb_im  = imag(v(fb))
wrdata voltage_{load}.txt out_re out_im fb_re fb_im

alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec {decade} {start:g} {stop:g}
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata current_{load}.txt probe_re probe_im
alter iprobe acmag = 0

* Gear at a 2 us step, because trapezoidal integration rings on this
* netlist above a 10 us step. Steps of 0.25 and 1 us moved the overshoot
* at tt and 20 pF by less than 0.05 % of the step.
option klu method = gear
tran {max_step:g} {stop_time:g} 0 {max_step:g}
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let vbuf  = v({output})
wrdata step_{load}.txt idd vdd pgate vref vbuf
option method = trap
"""


def seed_lines():
    names = [f"seed_{index}" for index in range(len(SEED_NETS))]
    params = " ".join(f"{name}=0" for name in names)
    nodesets = " ".join(f"v({net})={{{name}}}" for net, name in zip(SEED_NETS, names))
    seeds = "".join(f"let seed = v({net})[last]\nalterparam {name} = $&seed\n" for net, name in zip(SEED_NETS, names))
    return params, nodesets, seeds


def session_deck(header, netlist, ports, cl):
    params, nodesets, seeds = seed_lines()
    loads = "".join(LOAD_CONTROL.format(load=load, current=current, output=OUTPUT_NET, decade=AC_DECADE,
                                        start=AC_START, stop=AC_STOP, max_step=MAX_STEP, stop_time=STOP_TIME)
                    for load, current in LOADS.items())
    return SESSION_DECK.format(cl=cl, header=header, netlist=netlist, dut=dut_line(ports), trim_pins=TRIM_PINS,
                               output=OUTPUT_NET, step_time=STEP_TIME, step_end=STEP_TIME + STEP_RISE, step=STEP,
                               seed_params=params, nodesets=nodesets, seeds=seeds, loads=loads)


# solvers of the analyses of one load: op, the two .ac runs and the step
LOAD_SOLVERS = ("KLU", measure.DEFAULT_SOLVER, measure.DEFAULT_SOLVER, "KLU")


def check_solver(log):
    """Fail unless the analyses after the power-up reset ran on their solvers, .ac on the sparse one."""
    _, reset, analyses = log.partition(measure.RESET_LINE)
    if not reset:
        raise BenchError("no reset after the power-up")
    solvers = tuple(measure.SOLVER_LINE.findall(analyses))
    wanted = LOAD_SOLVERS * len(LOADS)
    if solvers != wanted:
        raise BenchError(f"solvers after the reset {' '.join(solvers) or 'none'}, {' '.join(wanted)} needed")


def load_figures(folder, load):
    """Loop figures of one load from the files of its run."""
    point = measure.read_table(folder / f"op_{load}.txt", measure.OP_COLUMNS + ("vbuf",))
    measure.check_running(point)
    voltage = measure.read_table(folder / f"voltage_{load}.txt", ("out_re", "out_im", "fb_re", "fb_im"))
    current = measure.read_table(folder / f"current_{load}.txt", ("probe_re", "probe_im"))
    frequency = voltage["scale"]
    if current["scale"].shape != frequency.shape or not np.allclose(current["scale"], frequency):
        raise measure.MeasureError(f"{load}: voltage and current runs on different frequencies")
    if frequency[0] > AC_START * 1.001 or frequency[-1] < AC_STOP * 0.999:
        raise measure.MeasureError(f"{load}: sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz")

    # i(vprobe) flows from vref_buf into fb, and the injected current is 1 A
    returned = -(current["probe_re"] + 1j * current["probe_im"])
    gain = tian_loop_gain(voltage["out_re"] + 1j * voltage["out_im"], voltage["fb_re"] + 1j * voltage["fb_im"],
                          returned, 1.0 - returned)
    write_loop_gain(folder / f"loop_gain_{load}.txt", frequency, gain)
    return loop_figures(frequency, gain)


def step_figure(folder, load):
    """Overshoot of the 1 mV step of one load."""
    step = measure.read_table(folder / f"step_{load}.txt", measure.OP_COLUMNS + ("vbuf",))
    measure.check_running(step)
    overshoot, _ = step_overshoot(step["scale"], step["vbuf"], STEP_TIME, STEP)
    return overshoot


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or tempbench.FAILED_RUN.search(text):
        raise BenchError(f"ngspice failed in {name}, see {log}")
    return text


def load_capacitance():
    value = measure.corner_value("SIGNOFF_CL", "a load capacitance")
    if not 0 < value < 1e-9:
        raise BenchError(f"SIGNOFF_CL is {value:g} F, not a load of 0 to 1 nF")
    return value


def run(bench, folder, header_file, netlist_file):
    cl = load_capacitance()
    header = header_file.read_text()
    parameters_path, parameters = tempbench.resistor_parameters(header)
    text, _ = tempbench.session_header(header, parameters_path, parameters, measure.corner_temperature(), folder)
    header_path = folder / "header_stability.spice"
    header_path.write_text(text)

    netlist, ports, moved = rewire(netlist_file.read_text())
    netlist_path = folder / "cells_broken.spice"
    netlist_path.write_text(netlist)
    print(f"loop broken at {OUTPUT_NET}: {', '.join(moved)} moved to {FEEDBACK_NET}", file=sys.stderr)

    log = run_ngspice(session_deck(header_path, netlist_path, ports, cl), folder, "stability")
    check_solver(log)
    measure.check_powerup(folder)
    loops = {load: load_figures(folder, load) for load in LOADS}
    try:
        steps = {load: step_figure(folder, load) for load in LOADS}
    except measure.MeasureError as error:
        print(f"no overshoot figure: {error}")
        steps = None
    return stability_figures(loops, steps)


def main(arguments=None):
    return measure.command_main("stability", ["stability"], arguments, run)


if __name__ == "__main__":
    sys.exit(main())
