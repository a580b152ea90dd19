# ---------------------------------------------------------------------------
# measure.py    figures of the ilmref benches from their data
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# ---------------------------------------------------------------------------
# Running windows
# ---------------------------------------------------------------------------

# A reference that never started sits at the zero-current state, which every
# DC analysis also accepts. Each figure is refused unless these hold.
IDD_WINDOW  = (0.2e-6, 6.0e-6)   # supply current (A)
VSG_WINDOW  = (0.5, 1.2)         # vdd - pgate (V)
VREF_WINDOW = (0.100, 0.250)     # vref (V)

# ---------------------------------------------------------------------------
# Bench conditions
# ---------------------------------------------------------------------------

# The start-up clock starts 1 mV below 1.1 V, so that a supply ramping to
# exactly 1.1 V also passes it.
PASS_LEVEL    = 1.099    # supply level that starts the start-up clock (V)
START_TIME    = 1e-3     # start-up time allowed (s)
SETTLE_TIME   = 10e-3    # settle that gives the final value (s)
FALL_MARGIN   = 0.001    # supply drop that ends a phase (V)
TEMP_POINTS   = 15
TEMP_RANGE    = (0.0, 70.0)
SUPPLY_RANGE  = (1.1, 1.95)
BAND          = (10.0, 100e3)
RANGE_SLACK   = 1e-6


class MeasureError(Exception):
    pass


class NotRunning(Exception):
    pass


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name}: no data rows")

    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path.name}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} is not finite")
        rows.append(values)

    data = np.array(rows)
    table = {"scale": data[:, 0]}
    for index, name in enumerate(header[1:], start=1):
        table[name] = data[:, index]
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"{path.name}: no column {', '.join(missing)}")
    return table


def check_running(table, where=None):
    """Raise NotRunning unless every sample lies in the running windows."""
    checks = [
        ("supply current", table["idd"], IDD_WINDOW, 1e6, "uA"),
        ("vdd - pgate", table["vdd"] - table["pgate"], VSG_WINDOW, 1e3, "mV"),
        ("vref", table["vref"], VREF_WINDOW, 1e3, "mV"),
    ]
    for label, values, (low, high), scale, unit in checks:
        values = np.atleast_1d(values if where is None else values[where])
        outside = (values < low) | (values > high)
        if outside.any():
            value = values[np.argmax(outside)]
            raise NotRunning(f"{label} {value * scale:.4g} {unit} outside "
                             f"{low * scale:g} to {high * scale:g} {unit}")


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values.max() - values.min())


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def require_span(values, span, label):
    low, high = span
    if values.min() > low + RANGE_SLACK or values.max() < high - RANGE_SLACK:
        raise MeasureError(f"{label} covers {values.min():g} to {values.max():g}, not {low:g} to {high:g}")


def value_at(scale, values, point, label):
    index = np.flatnonzero(np.isclose(scale, point, atol=1e-6))
    if index.size == 0:
        raise MeasureError(f"no {label} point at {point:g}")
    return float(values[index[0]])


# ---------------------------------------------------------------------------
# Figures of each bench
# ---------------------------------------------------------------------------

OP_COLUMNS = ("idd", "vdd", "pgate", "vref")


def op_figures(table):
    check_running(table)
    first = {name: float(values[0]) for name, values in table.items()}
    return {
        "vref_mv":     first["vref"] * 1e3,
        "idd_ua":      first["idd"] * 1e6,
        "vds_m2_mv":   first["vds2"] * 1e3,
        "vsd_m5a_mv":  first["vsd5a"] * 1e3,
    }


def split_figures(table):
    check_running(table)
    first = {name: float(values[0]) for name, values in table.items()}
    emitter = first["ie1"] + first["ie2"]
    base = first["ib1"] + first["ib2"]

    # base-current terms R1*(I_B1 + I_B2) + R3*I_B1 of Vref, with R1 and R3
    # taken from the drop across them over the current through them
    current_r1 = first["ia"] - emitter + first["ib"] + first["ib1"] + first["ib2"]
    current_r3 = first["ib"] + first["ib1"]
    drop_r3 = first["vref"] - first["v_nb"]
    base_term = first["v_nb"] * base / current_r1 + drop_r3 * first["ib1"] / current_r3
    return {
        "igen_na":     first["igen"] * 1e9,
        "ia_over_i":   first["ia"] / first["igen"],
        "s_na":        emitter * 1e9,
        "s_ratio":     emitter / first["ia"],
        "ib_na":       first["ib"] * 1e9,
        "ib_over_ib1": first["ib"] / first["ib1"],
        "beta":        (emitter - base) / base,
        "veb2_mv":     (first["v_ia"] - first["v_nb"]) * 1e3,
        "base_mv":     base_term * 1e3,
    }


def temp_figures(table):
    temperature = table["celsius"]
    if temperature.size < TEMP_POINTS:
        raise MeasureError(f"{temperature.size} temperature points, {TEMP_POINTS} needed")
    require_span(temperature, TEMP_RANGE, "temperature sweep")
    check_running(table)
    return {"drift_mv": peak_to_peak(table["vref"]) * 1e3}


def line_figures(table):
    supply = table["scale"]
    require_span(supply, SUPPLY_RANGE, "supply sweep")
    check_running(table)
    return {"reg_mv_per_v": peak_to_peak(table["vref"]) * 1e3 / peak_to_peak(supply)}


def band_power(frequency, density):
    """Integrate a power spectral density, exact for power-law segments."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError("spectrum needs rising frequencies and positive densities")
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(density[1:] / density[:-1]) / np.log(ratio)
    near_flicker = np.isclose(exponent, -1.0)
    rise = np.where(near_flicker, 1.0, exponent + 1.0)
    shape = np.where(near_flicker, np.log(ratio), (ratio ** rise - 1.0) / rise)
    return float(np.sum(density[:-1] * frequency[:-1] * shape))


RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_1p41"
CHAINS = {"r1": ("nb", "vss"), "r2": ("ia", "nb"), "r3": ("vref", "nb"), "rs": ("nsrc", "vss")}
RESISTORS = tuple(CHAINS)
REFERENCE_LENGTHS = (10.0, 100.0)
INTEGRATION_TOLERANCE = 0.02


def netlist_resistors(text):
    """Resistor units of each subcircuit of a SPICE netlist, as (node, node, l)."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    units, subcircuit = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            subcircuit = fields[1]
            units[subcircuit] = []
        elif keyword == ".ends":
            subcircuit = None
        elif keyword.startswith("x") and subcircuit is not None:
            named = [index for index, field in enumerate(fields) if "=" in field]
            model_index = (named[0] if named else len(fields)) - 1
            model = fields[model_index]
            if "res_" not in model:
                continue
            if model != RESISTOR_MODEL:
                raise MeasureError(f"{fields[0]}: resistor model {model} is not {RESISTOR_MODEL}")
            parameters = dict(field.split("=", 1) for field in fields[model_index + 1:])
            try:
                length = float(parameters["l"])
            except (KeyError, ValueError):
                raise MeasureError(f"{fields[0]}: no length") from None
            units[subcircuit].append((fields[1], fields[2], length))
    return units


def chain_lengths(units, start, end):
    """Unit lengths of the one series chain from start to end, or None."""
    neighbours = {}
    for index, (first, second, _) in enumerate(units):
        if first != second:
            neighbours.setdefault(first, []).append((index, second))
            neighbours.setdefault(second, []).append((index, first))

    named = {net for ends in CHAINS.values() for net in ends}
    chains = []
    for index, node in neighbours.get(start, []):
        lengths, used = [units[index][2]], {index}
        while node not in named and len(neighbours[node]) == 2:
            index, node = next(edge for edge in neighbours[node] if edge[0] not in used)
            lengths.append(units[index][2])
            used.add(index)
        if node == end:
            chains.append(lengths)
    if len(chains) > 1:
        raise MeasureError(f"{len(chains)} resistor chains from {start} to {end}")
    return chains[0] if chains else None


def chain_resistances(netlist, short, long):
    """Resistance of every chain of CHAINS, from the two reference resistors."""
    low, high = REFERENCE_LENGTHS
    slope = (long - short) / (high - low)
    offset = short - slope * low
    if slope <= 0 or offset < 0:
        raise MeasureError(f"reference resistors read {short:g} and {long:g} ohm")

    units = netlist_resistors(netlist)
    values = {}
    for name, (start, end) in CHAINS.items():
        found = [lengths for lengths in (chain_lengths(subcircuit, start, end) for subcircuit in units.values())
                 if lengths is not None]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} subcircuits hold a resistor chain from {start} to {end}")
        values[name] = sum(offset + slope * length for length in found[0])
    return values


def noise_figures(op_table, noise_table, spectrum, impedances, netlist, celsius):
    check_running(op_table)
    values = chain_resistances(netlist, float(op_table["rshort"][0]), float(op_table["rlong"][0]))
    low, high = noise_table["fstart"][0], noise_table["fstop"][0]
    if not (np.isclose(low, BAND[0]) and np.isclose(high, BAND[1])):
        raise MeasureError(f".noise band is {low:g} to {high:g} Hz, not {BAND[0]:g} to {BAND[1]:g} Hz")

    frequency = spectrum["scale"]
    if not (np.isclose(frequency[0], BAND[0]) and np.isclose(frequency[-1], BAND[1])):
        raise MeasureError("noise spectrum does not span the band")
    simulated = spectrum["density"] ** 2
    simulated_total = float(noise_table["vn"][0])
    own_total = math.sqrt(band_power(frequency, simulated))
    if abs(own_total / simulated_total - 1) > INTEGRATION_TOLERANCE:
        raise MeasureError(f"spectrum integrates to {own_total:.4g} V, ngspice gives {simulated_total:.4g} V")

    # thermal noise current 4kT/R of every xhigh_po body, through its transfer impedance
    resistor = np.zeros_like(frequency)
    for name in RESISTORS:
        impedance = impedances[name]
        if impedance["scale"].shape != frequency.shape or not np.allclose(impedance["scale"], frequency):
            raise MeasureError(f"transfer of {name} is not on the noise frequency grid")
        resistor += 4 * BOLTZMANN * (celsius + 273.15) / values[name] * impedance["z"] ** 2

    resistor_total = math.sqrt(band_power(frequency, resistor))
    return {
        "vn_uv":       math.hypot(simulated_total, resistor_total) * 1e6,
        "vn_sim_uv":   simulated_total * 1e6,
        "vn_res_uv":   resistor_total * 1e6,
    } | {f"{name}_kohm": value * 1e-3 for name, value in values.items()}


def generator_figures(table):
    temperature = table["scale"]
    require_span(temperature, TEMP_RANGE, "temperature sweep")
    check_running(table)
    vrs = value_at(temperature, table["vrs"], 27.0, "temperature")
    return {
        "igen_na_0c":      value_at(temperature, table["igen"], 0.0, "temperature") * 1e9,
        "igen_na_27c":     value_at(temperature, table["igen"], 27.0, "temperature") * 1e9,
        "igen_na_70c":     value_at(temperature, table["igen"], 70.0, "temperature") * 1e9,
        "vrs_mv_27c":      vrs * 1e3,
        "vrs_over_vt_27c": vrs / thermal_voltage(27.0),
    }


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def rising_crossings(time, values, level):
    above = values >= level
    crossings = []
    for index in np.flatnonzero(~above[:-1] & above[1:]) + 1:
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return crossings


def startup_phase(table, crossing):
    """Worst error in percent of one power-up, from 1 ms after the crossing."""
    time, supply, vref = table["scale"], table["vsrc"], table["vref"]
    start = crossing + START_TIME
    plateau = np.interp(start, time, supply)
    falling = np.flatnonzero((time > start) & (supply < plateau - FALL_MARGIN))
    end = falling[0] if falling.size else time.size
    if time[end - 1] - crossing < SETTLE_TIME:
        raise MeasureError(f"phase at {crossing * 1e3:.3f} ms settles {(time[end - 1] - crossing) * 1e3:.2f} ms, "
                           f"{SETTLE_TIME * 1e3:g} ms needed")

    check_running(table, where=end - 1)
    final = vref[end - 1]
    window = (time >= start) & (np.arange(time.size) < end)
    samples = np.append(vref[window], np.interp(start, time, vref))
    return float(np.max(np.abs(samples - final)) / final * 100.0)


def startup_figures(table):
    crossings = rising_crossings(table["scale"], table["vsrc"], PASS_LEVEL)
    if not crossings:
        raise MeasureError(f"the supply never passes {PASS_LEVEL} V")
    errors = [startup_phase(table, crossing) for crossing in crossings]
    figures = {"error_pct": max(errors)}
    figures.update({f"error_pct_phase{index + 1}": error for index, error in enumerate(errors)})
    return figures


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

STARTUP_COLUMNS = ("vsrc", "vdd", "vref", "pgate", "idd")

BENCHES = {
    "op":        lambda folder: op_figures(read_table(folder / "op.txt", OP_COLUMNS + ("vds2", "vsd5a"))),
    "split":     lambda folder: split_figures(read_table(folder / "split.txt", OP_COLUMNS + (
        "igen", "ia", "ib", "ie1", "ib1", "ie2", "ib2", "v_nb", "v_ia"))),
    "line":      lambda folder: line_figures(read_table(folder / "line.txt", OP_COLUMNS)),
    "noise":     lambda folder: noise_figures(
        read_table(folder / "op.txt", OP_COLUMNS + ("rshort", "rlong")),
        read_table(folder / "noise.txt", ("vn", "fstart", "fstop")),
        read_table(folder / "spectrum.txt", ("density",)),
        {name: read_table(folder / f"impedance_{name}", ("z",)) for name in RESISTORS},
        read_netlist(folder / "cells.spice"),
        corner_temperature()),
    "generator": lambda folder: generator_figures(read_table(folder / "generator.txt", OP_COLUMNS + ("vrs", "igen"))),
    "startup":   lambda folder: startup_figures(read_table(folder / "startup.txt", STARTUP_COLUMNS)),
}


def read_netlist(path):
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    return path.read_text()


# benches whose operating points are seeded by the power-up of fixture.inc
POWERED_UP = ("op", "split", "line", "noise", "generator")


def check_powerup(folder):
    check_running(read_table(Path(folder) / "powerup.txt", OP_COLUMNS))


def bench_figures(bench, folder):
    folder = Path(folder)
    if bench in POWERED_UP:
        check_powerup(folder)
    return BENCHES[bench](folder)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the figures of one ilmref bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print("measure: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2

    return report(f"measure {options.bench}", lambda: bench_figures(options.bench, options.dir))


def report(label, compute):
    """Print the figures of compute(), or why there are none, and give the exit code."""
    try:
        figures = compute()
    except (MeasureError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 2
    except NotRunning as error:
        # A refused figure fails its row. Nothing is printed for it.
        print(f"ilmref not running, no figure: {error}")
        return 0

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
