# ---------------------------------------------------------------------------
# measure.py    figures of the ilmref benches from their data
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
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

# A buffer that never started, or a dead one, leaves vref_buf flat and far
# from vref, which would read as no drift at all. Its figures are refused
# unless vref_buf follows vref this closely.
FOLLOW_WINDOW = 10e-3            # |vref_buf - vref| (V)

# ---------------------------------------------------------------------------
# Bench conditions
# ---------------------------------------------------------------------------

# The start-up clock starts 1 mV below 1.1 V, so that a supply ramping to
# exactly 1.1 V also passes it.
PASS_LEVEL    = 1.099    # supply level that starts the start-up clock (V)
START_TIME    = 1e-3     # start-up time allowed (s)
SETTLE_TIME   = 10e-3    # settle that gives the final value (s)
FALL_MARGIN   = 1e-6     # supply drop that ends a phase (V)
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
        # wrdata writes a complex vector as two columns of one name, and may
        # repeat the scale of a plot among its vectors
        if name in table and not np.array_equal(table[name], data[:, index]):
            raise MeasureError(f"{path.name}: column {name} repeated with other values")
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


def check_following(table, where=None):
    """Raise NotRunning unless vref_buf follows vref at every sample."""
    offset = np.atleast_1d(table["vref_buf"] - table["vref"])
    offset = offset if where is None else np.atleast_1d(offset[where])
    outside = np.abs(offset) > FOLLOW_WINDOW
    if outside.any():
        raise NotRunning(f"vref_buf {offset[np.argmax(outside)] * 1e3:.4g} mV off vref, "
                         f"{FOLLOW_WINDOW * 1e3:g} mV allowed")


def following_buffer_figures(compute):
    """Figures of vref_buf from compute(), or none with the reason printed.

    A refused buffer fails the rows of vref_buf alone, so the figures of
    vref are still printed beside it.
    """
    try:
        return compute()
    except NotRunning as error:
        print(f"vref_buf not following, no buffer figure: {error}")
        return {}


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


def buffer_temp_figures(table):
    """Drift of vref_buf, from the points of the vref drift."""
    temp_figures(table)
    check_following(table)
    return {"buf_drift_mv": peak_to_peak(table["vref_buf"]) * 1e3}


def buffer_line_figures(table):
    """Line figure of vref_buf, from the sweep of the vref figure."""
    line_figures(table)
    check_following(table)
    return {"buf_line_mv_per_v": peak_to_peak(table["vref_buf"]) * 1e3 / peak_to_peak(table["scale"])}


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

TRIM_CODES     = range(-16, 16)
TRIM_PINS      = ("trim4", "trim3", "trim2", "trim1", "trim0")
TRIM_WEIGHTS   = (-16, 8, 4, 2, 1)
TRIM_TARGET    = 0.170    # centre of the typical window (V)
SEARCH_CELSIUS = 27.0
SEARCH_SUPPLY  = 1.2
PIN_TOLERANCE  = 0.01     # pin level off vss or the supply, over the supply
CONDITION_TOLERANCE = 1e-6
SEARCH_FILE    = "trim_search.txt"
SEARCH_COLUMNS = OP_COLUMNS + ("code", "celsius", "vsrc") + TRIM_PINS + ("found",)
TRIM_COLUMNS   = OP_COLUMNS + ("code", "vsrc") + TRIM_PINS

# The search takes its own point at code 0 at a tighter reltol than the op
# figures, so the two agree to far better than this.
SEARCH_AGREEMENT = 0.2e-3    # V


def whole_codes(values, label):
    codes = np.rint(values)
    if np.any(np.abs(values - codes) > 1e-9):
        raise MeasureError(f"{label}: code {values[np.argmax(np.abs(values - codes))]:g} is not a whole number")
    return codes.astype(int)


def pin_codes(table):
    """Code that the pin levels of every row set, two's complement."""
    codes = np.zeros(table["vsrc"].shape, dtype=int)
    for pin, weight in zip(TRIM_PINS, TRIM_WEIGHTS):
        level = table[pin] / table["vsrc"]
        bit = np.rint(level)
        if np.any((np.abs(level - bit) > PIN_TOLERANCE) | (bit < 0) | (bit > 1)):
            raise MeasureError(f"pin {pin} at {table[pin][np.argmax(np.abs(level - bit))]:g} V is neither low nor high")
        codes += weight * bit.astype(int)
    return codes


def checked_codes(table, label):
    """Codes of the rows, which the pins must agree with."""
    codes = whole_codes(table["code"], label)
    pins = pin_codes(table)
    if np.any(pins != codes):
        index = np.argmax(pins != codes)
        raise MeasureError(f"{label}: pins set code {pins[index]} at code {codes[index]}")
    if codes.min() < TRIM_CODES[0] or codes.max() > TRIM_CODES[-1]:
        raise MeasureError(f"{label}: code outside {TRIM_CODES[0]} to {TRIM_CODES[-1]}")
    return codes


def search_figures(table):
    """Code found by the search, its Vref, and the points that it took."""
    found, codes = searched_code(table, "vref", SEARCH_FILE)
    return {
        "vref_trimmed_mv": float(table["vref"][found]) * 1e3,
        "trim_code":       int(codes[found]),
        "search_points":   int(codes.size),
    }


def searched_code(table, column, label):
    """Row of the code found for column, and the code of every row."""
    codes = checked_codes(table, label)
    check_running(table)
    if codes[0] != 0:
        raise MeasureError(f"{label}: first point at code {codes[0]}, not 0")
    if np.unique(codes).size != codes.size:
        raise MeasureError(f"{label}: a code is visited twice")
    conditions = (("temperature", table["celsius"], SEARCH_CELSIUS, "C"), ("supply", table["vsrc"], SEARCH_SUPPLY, "V"))
    for name, values, wanted, unit in conditions:
        if np.any(np.abs(values - wanted) > CONDITION_TOLERANCE):
            raise MeasureError(f"{label}: {name} {values[np.argmax(np.abs(values - wanted))]:g} {unit}, "
                               f"not {wanted:g} {unit}")

    flags = table["found"]
    if np.any((flags != 0) & (flags != 1)) or np.count_nonzero(flags) != 1:
        raise MeasureError(f"{label}: {np.count_nonzero(flags)} points marked found, one needed")
    found = int(np.argmax(flags))
    error = table[column] - TRIM_TARGET
    if abs(error[found]) > np.min(np.abs(error)):
        raise MeasureError(f"{label}: code {codes[found]} is not the nearest of the points visited")

    # the target must lie between the code found and a visited neighbour,
    # or beyond the end of the code that was reached
    code, sign = codes[found], np.sign(error[found])
    neighbours = [index for index in range(codes.size) if abs(codes[index] - code) == 1]
    bracketed = sign == 0 or any(np.sign(error[index]) != sign for index in neighbours)
    at_end = (code == TRIM_CODES[-1] and sign < 0) or (code == TRIM_CODES[0] and sign > 0)
    if not (bracketed or at_end):
        raise MeasureError(f"{label}: search stopped at code {code} short of 170 mV")
    return found, codes


def at_search_conditions(table):
    return (abs(float(table["celsius"][0]) - SEARCH_CELSIUS) <= CONDITION_TOLERANCE
            and abs(float(table["vsrc"][0]) - SEARCH_SUPPLY) <= CONDITION_TOLERANCE)


def op_bench(folder):
    """Figures of the op bench at code 0, and the trimmed Vref at 27 C and 1.2 V."""
    table = read_table(folder / "op.txt", OP_COLUMNS + ("vds2", "vsd5a", "vsrc", "celsius", "vref_buf"))
    points = [read_table(folder / name, columns) for name, columns in BUFFER_POINTS]
    figures = op_figures(table) | buffer_figures(table, *points)
    search, buffered = folder / SEARCH_FILE, folder / BUFFER_SEARCH_FILE
    if not at_search_conditions(table):
        for path in (search, buffered):
            if path.exists():
                raise MeasureError(f"{path.name}: written away from 27 C and 1.2 V")
        return figures

    searched = read_table(search, SEARCH_COLUMNS)
    if abs(float(searched["vref"][0]) - float(table["vref"][0])) > SEARCH_AGREEMENT:
        raise MeasureError(f"{SEARCH_FILE}: Vref at code 0 differs from the op figure by more than "
                           f"{SEARCH_AGREEMENT * 1e3:g} mV")
    return (figures | search_figures(searched)
            | buffer_search_figures(read_table(buffered, BUFFER_SEARCH_COLUMNS), searched))


# ---------------------------------------------------------------------------
# Output buffer in the op session
# ---------------------------------------------------------------------------

BUFFER_COLUMNS = OP_COLUMNS + ("vsrc", "celsius", "vref_buf")
BUFFER_POINTS = (
    ("buffer_sink.txt",   BUFFER_COLUMNS + ("iload",)),
    ("buffer_source.txt", BUFFER_COLUMNS + ("iload",)),
    ("buffer_defeat.txt", BUFFER_COLUMNS + ("vsd_tail", "vsd_out")),
)
BUFFER_SEARCH_FILE    = "buffer_search.txt"
BUFFER_SEARCH_COLUMNS = SEARCH_COLUMNS + ("vref_buf",)
LOAD_CURRENT   = 100e-9    # drawn from vref_buf at the source end (A)
LOAD_TOLERANCE = 1e-3      # share of the load current

# The defeated tail and output source still pass about VSD/UT of their
# current, so 10 uV leaves under 0.1 nA in the core's figure.
DEFEAT_VSD = 10e-6         # V


def single_point(table, label):
    if table["vref"].size != 1:
        raise MeasureError(f"{label}: {table['vref'].size} rows, one operating point needed")
    check_running(table)
    return {name: float(values[0]) for name, values in table.items()}


def buffer_figures(op, sink, source, defeat):
    """vref_buf, its load move and the buffer's current, all at code 0."""
    points = {"op": op, "sink": sink, "source": source, "defeat": defeat}
    values = {label: single_point(table, f"{label} point") for label, table in points.items()}
    for label, point in values.items():
        for column, unit in (("vsrc", "V"), ("celsius", "C")):
            if abs(point[column] - values["op"][column]) > CONDITION_TOLERANCE:
                raise MeasureError(f"{label} point at {point[column]:g} {unit}, op point at "
                                   f"{values['op'][column]:g} {unit}")

    for label, wanted in (("sink", -LOAD_CURRENT), ("source", LOAD_CURRENT)):
        load = values[label]["iload"]
        if abs(load - wanted) > LOAD_TOLERANCE * LOAD_CURRENT:
            raise MeasureError(f"{label} point draws {load * 1e9:.4g} nA from vref_buf, "
                               f"{wanted * 1e9:+g} nA needed")
    for column, label in (("vsd_tail", "tail"), ("vsd_out", "output source")):
        vsd = values["defeat"][column]
        if abs(vsd) > DEFEAT_VSD:
            raise MeasureError(f"defeat leaves the {label} at VSD {vsd * 1e6:.3g} uV, "
                               f"{DEFEAT_VSD * 1e6:g} uV at most")

    idd, core = values["op"]["idd"], values["defeat"]["idd"]
    if core >= idd:
        raise MeasureError(f"supply current {core * 1e6:.4g} uA with the buffer defeated, "
                           f"{idd * 1e6:.4g} uA without")
    vref_buf = values["op"]["vref_buf"]
    return {
        "vref_buf_mv":        vref_buf * 1e3,
        "buf_offset_mv":      (vref_buf - values["op"]["vref"]) * 1e3,
        "buf_load_mv":        abs(values["source"]["vref_buf"] - values["sink"]["vref_buf"]) * 1e3,
        "vref_buf_sink_mv":   values["sink"]["vref_buf"] * 1e3,
        "vref_buf_source_mv": values["source"]["vref_buf"] * 1e3,
        "buf_current_na":     (idd - core) * 1e9,
        "idd_core_ua":        core * 1e6,
        "power_uw":           idd * values["op"]["vdd"] * 1e6,
        "power_core_uw":      core * values["defeat"]["vdd"] * 1e6,
    }


def buffer_search_figures(table, search):
    """Code found on vref_buf from the points of the Vref search and any added."""
    shared = search["code"].size
    if table["code"].size < shared:
        raise MeasureError(f"{BUFFER_SEARCH_FILE}: {table['code'].size} points, the Vref search has {shared}")
    for column in ("code", "vref"):
        if not np.array_equal(table[column][:shared], search[column]):
            raise MeasureError(f"{BUFFER_SEARCH_FILE}: {column} of the first {shared} points differs "
                               f"from {SEARCH_FILE}")
    if np.any(table["vref_buf"] <= 0):
        raise MeasureError(f"{BUFFER_SEARCH_FILE}: no vref_buf at code "
                           f"{table['code'][np.argmax(table['vref_buf'] <= 0)]:g}, its op failed")
    found, codes = searched_code(table, "vref_buf", BUFFER_SEARCH_FILE)
    return {
        "vref_buf_trimmed_mv": float(table["vref_buf"][found]) * 1e3,
        "buf_trim_code":       int(codes[found]),
        "buf_search_points":   int(codes.size),
        "buf_added_points":    int(codes.size - shared),
    }


def trim_figures(table):
    """Vref at both ends of the code and the smallest and largest step."""
    codes = checked_codes(table, "trim.txt")
    check_running(table)
    if sorted(codes.tolist()) != list(TRIM_CODES):
        missing = sorted(set(TRIM_CODES) - set(codes.tolist()))
        raise MeasureError(f"trim.txt: codes {missing or 'repeated'} missing, every code from "
                           f"{TRIM_CODES[0]} to {TRIM_CODES[-1]} needed once")
    order = np.argsort(codes)
    codes, vref = codes[order], table["vref"][order]

    # each step is named by the code that it reaches
    steps = np.diff(vref)
    smallest, largest = int(np.argmin(steps)), int(np.argmax(steps))
    return {
        "vref_lowest_mv":  float(vref[0]) * 1e3,
        "vref_highest_mv": float(vref[-1]) * 1e3,
        "vref_code0_mv":   float(vref[codes == 0][0]) * 1e3,
        "step_min_mv":     float(steps[smallest]) * 1e3,
        "step_min_code":   int(codes[smallest + 1]),
        "step_max_mv":     float(steps[largest]) * 1e3,
        "step_max_code":   int(codes[largest + 1]),
        "step_mean_mv":    float(vref[-1] - vref[0]) / (codes.size - 1) * 1e3,
    }


def check_supply(table, supply, label):
    offset = np.abs(table["vsrc"] - supply)
    if np.any(offset > CONDITION_TOLERANCE):
        raise MeasureError(f"{label} at {table['vsrc'][np.argmax(offset)]:g} V, row supply {supply:g} V")


def trimmed_temp_figures(table, search, supply):
    """Drift at the code of the search, with the points at the row's supply."""
    found = search_figures(search)
    codes = pin_codes(table)
    if np.any(codes != found["trim_code"]):
        raise MeasureError(f"trimmed point at code {codes[np.argmax(codes != found['trim_code'])]}, "
                           f"search found {found['trim_code']}")
    check_supply(table, supply, "trimmed point")
    return {"drift_trimmed_mv": temp_figures(table)["drift_mv"], "trim_code": found["trim_code"]}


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

# nulling resistor of the buffer, a chain of narrower units
BUFFER_RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
BUFFER_CHAINS = {"rz": ("n1", "ncc")}
BUFFER_RESISTORS = tuple(BUFFER_CHAINS)
RESISTOR_MODELS = (RESISTOR_MODEL, BUFFER_RESISTOR_MODEL)

REFERENCE_LENGTHS = (10.0, 100.0)
INTEGRATION_TOLERANCE = 0.02


def netlist_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments left out."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def netlist_resistors(text, wanted=RESISTOR_MODEL):
    """Resistor units of one model in each subcircuit of a SPICE netlist, as (node, node, l)."""
    units, subcircuit = {}, None
    for line in netlist_lines(text):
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
            if model not in RESISTOR_MODELS:
                raise MeasureError(f"{fields[0]}: resistor model {model} is not {' or '.join(RESISTOR_MODELS)}")
            if model != wanted:
                continue
            parameters = dict(field.split("=", 1) for field in fields[model_index + 1:])
            try:
                length = float(parameters["l"])
            except (KeyError, ValueError):
                raise MeasureError(f"{fields[0]}: no length") from None
            units[subcircuit].append((fields[1], fields[2], length))
    return units


def chain_units(units, start, end):
    """Indices into units of the one series chain from start to end, or None."""
    neighbours = {}
    for index, (first, second, _) in enumerate(units):
        if first != second:
            neighbours.setdefault(first, []).append((index, second))
            neighbours.setdefault(second, []).append((index, first))

    named = {net for ends in (CHAINS | BUFFER_CHAINS).values() for net in ends}
    chains = []
    for index, node in neighbours.get(start, []):
        members = [index]
        while node not in named and len(neighbours[node]) == 2:
            index, node = next(edge for edge in neighbours[node] if edge[0] not in members)
            members.append(index)
        if node == end:
            chains.append(members)
    if len(chains) > 1:
        raise MeasureError(f"{len(chains)} resistor chains from {start} to {end}")
    return chains[0] if chains else None


def chain_lengths(units, start, end):
    """Unit lengths of the one series chain from start to end, or None."""
    members = chain_units(units, start, end)
    return None if members is None else [units[index][2] for index in members]


def chain_resistances(netlist, short, long, chains=CHAINS, model=RESISTOR_MODEL):
    """Resistance of every chain, from the two reference resistors of its model."""
    low, high = REFERENCE_LENGTHS
    slope = (long - short) / (high - low)
    offset = short - slope * low
    # The kit's body length is l - 0.0592 um, which outweighs the heads of
    # the 0p35 unit, so its offset is below zero (about -0.2 kOhm at tt).
    if slope <= 0 or short <= 0:
        raise MeasureError(f"reference resistors read {short:g} and {long:g} ohm")

    units = netlist_resistors(netlist, model)
    values = {}
    for name, (start, end) in chains.items():
        found = [lengths for lengths in (chain_lengths(subcircuit, start, end) for subcircuit in units.values())
                 if lengths is not None]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} subcircuits hold a resistor chain from {start} to {end}")
        values[name] = sum(offset + slope * length for length in found[0])
    return values


def resistor_densities(frequency, impedances, values, celsius):
    """Noise power density at the output of each resistor chain, in V^2/Hz."""
    # thermal noise current 4kT/R of every xhigh_po body, through its transfer impedance
    densities = {}
    for name in values:
        if name not in impedances:
            raise MeasureError(f"no transfer impedance of {name}")
        impedance = impedances[name]
        if impedance["scale"].shape != frequency.shape or not np.allclose(impedance["scale"], frequency):
            raise MeasureError(f"transfer of {name} is not on the noise frequency grid")
        densities[name] = 4 * BOLTZMANN * (celsius + 273.15) / values[name] * impedance["z"] ** 2
    return densities


def buffer_chain(op_table, netlist):
    """Value of the nulling resistor, from the reference resistors of its width."""
    return chain_resistances(netlist, float(op_table["rshort_0p35"][0]), float(op_table["rlong_0p35"][0]),
                             BUFFER_CHAINS, BUFFER_RESISTOR_MODEL)


def core_chains(op_table, netlist):
    """Value of every resistor chain of the core, from the running op point's reference resistors."""
    check_running(op_table)
    return chain_resistances(netlist, float(op_table["rshort"][0]), float(op_table["rlong"][0]))


def resistor_noise(noise_table, spectrum, values, impedances, celsius):
    """Totals at one output with the thermal noise of every chain, and the chains' densities."""
    chains = resistor_densities(spectrum["scale"], impedances, values, celsius)
    return noise_totals(noise_table, spectrum, values, chains), chains


def noise_figures(op_table, noise_table, spectrum, impedances, netlist, celsius):
    """Totals at vref of the core's chains alone."""
    return resistor_noise(noise_table, spectrum, core_chains(op_table, netlist), impedances, celsius)[0]


def noise_totals(noise_table, spectrum, values, chains):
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

    resistor = sum(chains.values())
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


def corner_value(name, what):
    text = os.environ.get(name)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {text!r}, not {what}") from None


def corner_temperature():
    return corner_value("SIGNOFF_TEMP", "a temperature")


def corner_supply():
    return corner_value("SIGNOFF_VDD", "a supply")


def rising_crossings(time, values, level):
    above = values >= level
    crossings = []
    for index in np.flatnonzero(~above[:-1] & above[1:]) + 1:
        fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
        crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return crossings


def startup_phase(table, crossing, output="vref"):
    """Worst error in percent of one power-up, from 1 ms after the crossing."""
    time, supply, vout = table["scale"], table["vsrc"], table[output]
    start = crossing + START_TIME
    plateau = np.interp(start, time, supply)

    # The falling supply pulls vref through the wiring capacitance (about
    # 0.1 mV at 1 V/ms), so the final value is the last sample of the plateau.
    falling = np.flatnonzero((time > start) & (supply < plateau - FALL_MARGIN))
    end = falling[0] if falling.size else time.size
    if time[end - 1] - crossing < SETTLE_TIME:
        raise MeasureError(f"phase at {crossing * 1e3:.3f} ms settles {(time[end - 1] - crossing) * 1e3:.2f} ms, "
                           f"{SETTLE_TIME * 1e3:g} ms needed")

    check_running(table, where=end - 1)
    if output != "vref":
        check_following(table, where=end - 1)
    final = vout[end - 1]
    window = (time >= start) & (np.arange(time.size) < end)
    samples = np.append(vout[window], np.interp(start, time, vout))
    return float(np.max(np.abs(samples - final)) / final * 100.0)


def startup_figures(table, output="vref", prefix=""):
    crossings = rising_crossings(table["scale"], table["vsrc"], PASS_LEVEL)
    if not crossings:
        raise MeasureError(f"the supply never passes {PASS_LEVEL} V")
    errors = [startup_phase(table, crossing, output) for crossing in crossings]
    figures = {f"{prefix}error_pct": max(errors)}
    figures.update({f"{prefix}error_pct_phase{index + 1}": error for index, error in enumerate(errors)})
    return figures


def buffer_startup_figures(table, buffer):
    """Start-up errors of vref_buf, its samples from the run of the vref figures."""
    if buffer["scale"].shape != table["scale"].shape or not np.array_equal(buffer["scale"], table["scale"]):
        raise MeasureError(f"{BUFFER_FILE}: time points differ from the start-up record")
    if not np.array_equal(buffer["vref"], table["vref"]):
        raise MeasureError(f"{BUFFER_FILE}: vref differs from the start-up record")
    return startup_figures(table | {"vref_buf": buffer["vref_buf"]}, "vref_buf", "buf_")


def startup_bench(folder):
    """Start-up errors of vref, then of vref_buf, from one transient."""
    table = read_table(folder / "startup.txt", STARTUP_COLUMNS)
    figures = startup_figures(table)
    buffer = read_table(folder / BUFFER_FILE, ("vref", "vref_buf"))
    return figures | following_buffer_figures(lambda: buffer_startup_figures(table, buffer))


# ---------------------------------------------------------------------------
# Trim code changed while running
# ---------------------------------------------------------------------------

SETTLE_BAND    = 0.01    # share of the new value that counts as settled
CODE_PHASE     = 0.5e-3  # shortest phase between two code changes (s)
PIN_SKEW       = 10e-6   # pin edges this close are one code change (s)
PIN_COLUMNS    = ("sign", "low")


def pin_edges(table):
    """Times of the code changes, at which trim pins cross half the supply."""
    time, level = table["scale"], np.max(table["vdd"]) / 2
    crossings = []
    for column in PIN_COLUMNS:
        above = table[column] >= level
        crossings += [float(time[index]) for index in np.flatnonzero(above[1:] != above[:-1]) + 1]
    edges = []
    for crossing in sorted(crossings):
        if not edges or crossing - edges[-1] > PIN_SKEW:
            edges.append(crossing)
    return edges


def trim_change_figures(table):
    """Settling of vref after each code change, from one transient."""
    time, vref = table["scale"], table["vref"]
    edges = pin_edges(table)
    if not edges:
        raise MeasureError("no trim pin changes in the run")
    ends = edges[1:] + [float(time[-1])]
    figures = {}
    finals = []
    for number, (edge, end) in enumerate(zip(edges, ends), start=1):
        if end - edge < CODE_PHASE:
            raise MeasureError(f"phase {number} lasts {(end - edge) * 1e3:.3f} ms, "
                               f"{CODE_PHASE * 1e3:g} ms needed")
        # the pins move vref through their gates before they cross half the
        # supply, so the final value is taken a skew before the next change
        inside = np.flatnonzero((time >= edge) & (time <= end - PIN_SKEW))
        last = inside[-1]
        check_running(table, where=last)
        final = vref[last]
        outside = inside[np.abs(vref[inside] - final) > SETTLE_BAND * final]
        settle = time[outside[-1]] - edge if outside.size else 0.0
        figures[f"vref_mv_phase{number}"] = final * 1e3
        figures[f"settle_us_phase{number}"] = settle * 1e6
        figures[f"kick_pct_phase{number}"] = float(np.max(np.abs(vref[inside] - final)) / final * 100.0)
        finals.append(final)

    # code 0 before the first change and after the last one
    before = np.flatnonzero(time <= edges[0] - PIN_SKEW)[-1]
    check_running(table, where=before)
    figures["settle_us"] = max(figures[f"settle_us_phase{n}"] for n in range(1, len(edges) + 1))
    figures["return_uv"] = (finals[-1] - vref[before]) * 1e6
    return figures


# ---------------------------------------------------------------------------
# Noise shares of the device groups
# ---------------------------------------------------------------------------

# The extracted netlist numbers its devices anew, so a device is placed by
# the nets on its terminals, which the layout labels. Nets are those of the
# cell ilmref, which the benches instantiate as xdut.
DUT_INSTANCE = "xdut"
DUT_CELL = "ilmref"
SEGMENT_NETS  = ("nsign", "nseg3", "nseg2", "nseg1", "nseg0")
BUFFER_NETS   = ("vref_buf", "ntail", "n1", "ncc")
LABELLED_NETS = ("vdd", "vss", "vref", "pgate", "ngate", "nkick", "nsrc", "ia", "nb") + TRIM_PINS + SEGMENT_NETS \
                + BUFFER_NETS

# elements of the bench around the reference: source resistance, loads, the
# reference resistors, whose heads are noisy but sit across ideal sources,
# and the series resistors of the trim pins
BENCH_DEVICES = ("rsrc", "xcl", "cbuf", "xref_short", "xref_long", "xref_short_0p35", "xref_long_0p35") \
                + tuple(f"r{pin}" for pin in TRIM_PINS)

PFET_MODEL      = "sky130_fd_pr__pfet_01v8"
PFET_LVT_MODEL  = "sky130_fd_pr__pfet_01v8_lvt"
NFET_MODEL      = "sky130_fd_pr__nfet_g5v0d10v5"
SWITCH_MODEL    = "sky130_fd_pr__nfet_01v8"
PNP_FAMILY      = "sky130_fd_pr__pnp_05v5"    # any size
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# pfets on pgate, by the net of the end that is not on vdd, as Magic may name
# either end of a finger its drain. M6 of the start-up charges nkick. The
# trim segments are fingers of M5b with their own drains.
PFET_DRAINS = {"vref": "m5b", "ia": "m5a", "pgate": "m4", "ngate": "m3", "nkick": "other",
               **dict.fromkeys(SEGMENT_NETS, "m5b"), "ntail": "tail", "vref_buf": "output"}
PNP_BASES = {"vref": "q1", "nb": "q2"}

BUFFER_GROUPS = ("pair", "load", "tail", "output")
DEVICE_GROUPS = ("q1", "q2", "m5b", "m5a", "m4", "m3", "m1", "m2") + BUFFER_GROUPS
SHARE_GROUPS = DEVICE_GROUPS + RESISTORS + BUFFER_RESISTORS + ("other",)
SHARE_TOLERANCE = 0.02
SHARE_SPECTRUM = "share_spectrum.txt"

# vectors of the plots noise1 and noise2 that belong to no device
NOISE_PLOT_VECTORS = ("onoise_spectrum", "onoise_total")
FLICKER_PART = "1overf"


def netlist_devices(text, top=DUT_CELL, prefix=DUT_INSTANCE):
    """Kit devices under the cell top, as {path: (model, nets)}, in lower case.

    A path is the instance path that ngspice gives under prefix. Nets of the
    cell top keep their names, inner nets take the path of their instance.
    """
    subcircuits, cell = {}, None
    for line in netlist_lines(text.lower()):
        fields = line.split()
        if fields[0] == ".subckt":
            cell = fields[1]
            subcircuits[cell] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            cell = None
        elif fields[0].startswith("x") and cell is not None:
            named = [index for index, field in enumerate(fields) if "=" in field]
            model_index = (named[0] if named else len(fields)) - 1
            if model_index < 2:
                raise MeasureError(f"{fields[0]}: no nodes")
            subcircuits[cell][1].append((fields[0], fields[model_index], fields[1:model_index]))
    if top not in subcircuits:
        raise MeasureError(f"netlist has no subcircuit {top}")

    devices = {}

    def expand(cell, path, nets, inside):
        if cell in inside:
            raise MeasureError(f"subcircuit {cell} contains itself")
        _, instances = subcircuits[cell]
        for instance, model, nodes in instances:
            nodes = [nets.get(node, node if cell == top else f"{path}.{node}") for node in nodes]
            if model not in subcircuits:
                devices[f"{path}.{instance}"] = (model, nodes)
                continue
            if len(nodes) != len(subcircuits[model][0]):
                raise MeasureError(f"{instance}: {len(nodes)} nodes, subcircuit {model} has "
                                   f"{len(subcircuits[model][0])}")
            expand(model, f"{path}.{instance}", dict(zip(subcircuits[model][0], nodes)), inside | {cell})

    expand(top, prefix, {}, frozenset())
    return devices


def m1_stacks(devices):
    """Paths of the nfets of M1: series pairs from ngate to vss, gates on ngate."""
    halves = {}
    for path, (model, nets) in devices.items():
        if model != NFET_MODEL or len(nets) != 4 or nets[1] != "ngate":
            continue
        ends = [nets[0], nets[2]]
        for outer, side in (("ngate", "top"), ("vss", "bottom")):
            if outer in ends:
                middle = ends[1 - ends.index(outer)]
                if middle not in LABELLED_NETS:
                    halves.setdefault(middle, []).append((side, path))
                break

    # the middle net of a stack joins the two halves and nothing else
    terminals = {}
    for _, nets in devices.values():
        for net in nets:
            terminals[net] = terminals.get(net, 0) + 1
    members = []
    for middle, pair in halves.items():
        if sorted(side for side, _ in pair) == ["bottom", "top"] and terminals[middle] == 2:
            members.extend(path for _, path in pair)
    return members


def buffer_group(model, nets):
    """Group of a pair, load or output nfet of the buffer, or None."""
    if len(nets) != 4:
        return None
    ends, gate, bulk = {nets[0], nets[2]}, nets[1], nets[3]
    if model == PFET_MODEL and gate in ("vref", "vref_buf") and bulk == "vdd" and "ntail" in ends:
        return "pair"
    if model == NFET_MODEL and bulk == "vss" and "vss" in ends and gate not in LABELLED_NETS:
        # The mirror node carries no label, and the diode side drains onto it.
        if ends - {"vss"} <= {gate, "n1"}:
            return "load"
    if model == SWITCH_MODEL and gate == "n1" and ends == {"vref_buf", "vss"}:
        return "output"
    return None


def device_group(model, nets):
    """Group of one device from its model and nets, or None."""
    if len(set(nets)) == 1 or (len(nets) == 4 and len(set(nets[:3])) == 1):
        # dummy, every terminal on one net, or all but the well (the pair's)
        return "other"
    group = buffer_group(model, nets)
    if group:
        return group
    if model.startswith(PNP_FAMILY) and len(nets) == 3:
        collector, base, emitter = nets
        if collector == "vss" and emitter == "ia":
            return PNP_BASES.get(base)
    elif model == PFET_MODEL and len(nets) == 4 and nets[1] == "pgate":
        drain, _, source, _ = nets
        if source != "vdd":
            drain, source = source, drain
        if source == "vdd":
            return PFET_DRAINS.get(drain)
    elif model in (PFET_MODEL, SWITCH_MODEL) and len(nets) == 4 and nets[1] == "trim4":
        # sign inverter of the trim, its output net unlabelled
        rail = "vdd" if model == PFET_MODEL else "vss"
        if rail in (nets[0], nets[2]) and nets[3] == rail:
            return "other"
    elif model == SWITCH_MODEL and len(nets) == 4 and nets[3] == "vss":
        # trim switches, a segment drain to vref
        if any({nets[0], nets[2]} == {segment, "vref"} for segment in SEGMENT_NETS):
            return "other"
    elif model == NFET_MODEL and len(nets) == 4 and nets[1] == "ngate":
        if {nets[0], nets[2]} == {"pgate", "nsrc"}:
            return "m2"
    elif model == PFET_LVT_MODEL and len(nets) == 4 and nets[1] == "nkick":
        # M7, the start-up pull-up
        if {nets[0], nets[2]} == {"ngate", "vdd"}:
            return "other"
    elif model == CAPACITOR_MODEL and set(nets) == {"nkick", "vss"}:
        # C1 of the start-up
        return "other"
    return None


def device_groups(devices):
    """Group of every device path, None where no rule places it."""
    groups = {path: device_group(model, nets) for path, (model, nets) in devices.items()}
    groups.update(dict.fromkeys(m1_stacks(devices), "m1"))

    for model, chains in ((RESISTOR_MODEL, CHAINS), (BUFFER_RESISTOR_MODEL, BUFFER_CHAINS)):
        resistors = [path for path, (unit, nets) in devices.items()
                     if unit == model and len(nets) == 3 and nets[0] != nets[1]]
        units = [(devices[path][1][0], devices[path][1][1], None) for path in resistors]
        for name, (start, end) in chains.items():
            for index in chain_units(units, start, end) or []:
                groups[resistors[index]] = name
    return groups


def place_device(name, groups):
    """Group of an ngspice noise device name, None if it has none."""
    # ngspice names a device inside subcircuits <letter>.<instance path>.<device>
    _, dot, rest = name.partition(".")
    components = rest.split(".") if dot else [name]
    if components[0] in BENCH_DEVICES:
        return "other"
    for count in range(len(components), 0, -1):
        path = ".".join(components[:count])
        if path in groups:
            return groups[path]
    return None


def noise_contributions(table, prefix):
    """Vectors of each device in an ngspice noise plot, as {device: {part: values}}.

    The part "" is the whole device. BSIM4 joins its parts with a dot
    (onoise.m.xdut.x1.msky130_fd_pr__pfet_01v8.1overf), the other models with
    an underscore (onoise_q.xdut.x0.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf).
    """
    vectors = {name[len(prefix) + 1:]: values for name, values in table.items()
               if name.startswith(prefix) and len(name) > len(prefix) + 1 and name[len(prefix)] in "._"
               and name not in NOISE_PLOT_VECTORS}
    devices = {}
    for rest in sorted(vectors, key=len):
        cut = max(rest.rfind("."), rest.rfind("_"))
        if cut > 0 and rest[:cut] in devices:
            devices[rest[:cut]][rest[cut + 1:]] = vectors[rest]
        else:
            devices[rest] = {"": vectors[rest]}
    return devices


def noise_shares(summary, densities, netlist, chains):
    """Share of each group in the output noise, in uV rms, and its density in V/rtHz.

    summary and densities are the plots noise2 and noise1 of a .noise with a
    device summary, chains the density of each resistor chain from
    resistor_densities on the frequencies of densities.
    """
    totals = noise_contributions(summary, "onoise_total")
    spectra = noise_contributions(densities, "onoise")
    if not totals:
        raise MeasureError("the noise summary names no device")
    if set(totals) != set(spectra):
        odd = sorted(set(totals) ^ set(spectra))
        raise MeasureError(f"noise summary and spectra differ in {len(odd)} devices, first {odd[0]}")

    frequency = densities["scale"]
    for name in RESISTORS + BUFFER_RESISTORS:
        if name not in chains:
            raise MeasureError(f"no density of resistor chain {name}")
        if chains[name].shape != frequency.shape:
            raise MeasureError(f"density of {name} is not on the noise frequency grid")

    groups = device_groups(netlist_devices(netlist))
    power = dict.fromkeys(SHARE_GROUPS, 0.0)
    density = {group: np.zeros_like(frequency) for group in SHARE_GROUPS}
    count = dict.fromkeys(SHARE_GROUPS, 0)
    flicker, unplaced = 0.0, []
    for device, parts in totals.items():
        group = place_device(device, groups)
        if group is None:
            unplaced.append(device)
            continue
        power[group] += float(parts[""][0]) ** 2
        density[group] += spectra[device][""] ** 2
        count[group] += 1
        if group == "q1":
            if FLICKER_PART not in parts:
                raise MeasureError(f"{device}: no flicker part in the noise summary")
            flicker += float(parts[FLICKER_PART][0]) ** 2
    if unplaced:
        raise MeasureError(f"{len(unplaced)} noisy devices in no group, first {sorted(unplaced)[0]}")
    empty = [group for group in DEVICE_GROUPS if count[group] == 0]
    if empty:
        raise MeasureError(f"no noisy device in group {', '.join(empty)}")

    simulated = float(summary["onoise_total"][0]) ** 2
    placed = sum(power.values())
    if simulated <= 0 or abs(placed / simulated - 1) > SHARE_TOLERANCE:
        raise MeasureError(f"device shares add up to {math.sqrt(placed):.4g} V, "
                           f"ngspice gives {math.sqrt(max(simulated, 0)):.4g} V")
    spectrum = densities["onoise_spectrum"] ** 2
    if np.any(spectrum <= 0) or np.max(np.abs(sum(density.values()) / spectrum - 1)) > SHARE_TOLERANCE:
        raise MeasureError("device spectra do not add up to the ngspice spectrum")

    # An xhigh_po unit is a noiseless body between two ordinary head
    # resistors, which ngspice counts. The heads stay in the share of their
    # chain, beside the thermal noise of the whole unit from its transfer
    # impedance, so they weigh twice there (about 0.15 % of its power).
    for name in RESISTORS + BUFFER_RESISTORS:
        power[name] += band_power(frequency, chains[name])
        density[name] += chains[name]

    shares = {}
    for group in SHARE_GROUPS:
        shares[f"{group}_uv"] = math.sqrt(power[group]) * 1e6
        if group == "q1":
            shares["q1_flicker_uv"] = math.sqrt(flicker) * 1e6
    return shares, {group: np.sqrt(values) for group, values in density.items()}


def write_share_spectrum(path, frequency, densities):
    """Density of each group in V/rtHz, one row per frequency, as wrdata writes."""
    lines = [" ".join(("frequency",) + SHARE_GROUPS)]
    for index, point in enumerate(frequency):
        values = [point] + [densities[group][index] for group in SHARE_GROUPS]
        lines.append(" ".join(f"{value:.8e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# ngspice names its matrix solver at every analysis. The power-up before the
# reset may use KLU, which gives .noise no spectrum or a wrong one, so every
# analysis after the reset must name the default sparse solver.
SOLVER_LINE = re.compile(r"^Using (\S+).* as Direct Linear Solver", re.MULTILINE)
RESET_LINE = "Reset re-loads circuit"
DEFAULT_SOLVER = "SPARSE"
NOISE_ANALYSES = 2    # op and noise at the least


def check_noise_solver(log):
    """Fail unless every analysis after the power-up reset used the sparse solver."""
    _, reset, analyses = log.partition(RESET_LINE)
    if not reset:
        raise MeasureError("run.log: no reset after the power-up")
    solvers = SOLVER_LINE.findall(analyses)
    if len(solvers) < NOISE_ANALYSES:
        raise MeasureError(f"run.log: {len(solvers)} solver lines after the reset, "
                           f"{NOISE_ANALYSES} analyses at the least")
    other = [solver for solver in solvers if solver != DEFAULT_SOLVER]
    if other:
        raise MeasureError(f"run.log: {other[0]} solver after the reset, {DEFAULT_SOLVER} needed for .noise")


# files of the vref_buf noise carry this prefix, its figures BUFFER_PREFIX
BUFFER_FILES  = "buffer_"
BUFFER_PREFIX = "buf_"
NOISE_OP_COLUMNS = OP_COLUMNS + ("vref_buf", "rshort", "rlong", "rshort_0p35", "rlong_0p35")


def output_noise(folder, files, values, netlist):
    """Totals and shares of the noise at one output, its share spectrum written beside them."""
    spectrum = read_table(folder / f"{files}spectrum.txt", ("density",))
    frequency = spectrum["scale"]
    impedances = {name: read_table(folder / f"{files}impedance_{name}", ("z",)) for name in values}
    figures, chains = resistor_noise(read_table(folder / f"{files}noise.txt", ("vn", "fstart", "fstop")), spectrum,
                                     values, impedances, corner_temperature())

    summary = read_table(folder / f"{files}devices_total.txt", ("onoise_total",))
    densities = read_table(folder / f"{files}devices_density.txt", ("onoise_spectrum",))
    if densities["scale"].shape != frequency.shape or not np.allclose(densities["scale"], frequency):
        raise MeasureError(f"{files}devices_density.txt: device spectra are not on the noise frequency grid")
    shares, groups = noise_shares(summary, densities, netlist, chains)
    write_share_spectrum(folder / f"{files}{SHARE_SPECTRUM}", frequency, groups)
    return figures | shares


def noise_bench(folder):
    """Figures of the noise bench at vref and vref_buf, and the share spectra written beside them."""
    folder = Path(folder)
    check_noise_solver(read_text(folder / "run.log"))
    op_table = read_table(folder / "op.txt", NOISE_OP_COLUMNS)
    netlist = read_text(folder / "cells.spice")
    values = core_chains(op_table, netlist) | buffer_chain(op_table, netlist)
    figures = output_noise(folder, "", values, netlist)

    def buffer():
        check_following(op_table)
        return {f"{BUFFER_PREFIX}{name}": value
                for name, value in output_noise(folder, BUFFER_FILES, values, netlist).items()
                if not name.endswith("_kohm")}

    return figures | following_buffer_figures(buffer)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

STARTUP_COLUMNS = ("vsrc", "vdd", "vref", "pgate", "idd")
BUFFER_FILE = "startup_buffer.txt"

BENCHES = {
    "op":        op_bench,
    "trim":      lambda folder: trim_figures(read_table(folder / "trim.txt", TRIM_COLUMNS)),
    "split":     lambda folder: split_figures(read_table(folder / "split.txt", OP_COLUMNS + (
        "igen", "ia", "ib", "ie1", "ib1", "ie2", "ib2", "v_nb", "v_ia"))),
    "line":      lambda folder: line_figures(read_table(folder / "line.txt", OP_COLUMNS)),
    "noise":     noise_bench,
    "generator": lambda folder: generator_figures(read_table(folder / "generator.txt", OP_COLUMNS + ("vrs", "igen"))),
    "startup":   startup_bench,
    "trim_change": lambda folder: trim_change_figures(read_table(folder / "trim_change.txt",
                                                                 STARTUP_COLUMNS + PIN_COLUMNS)),
}


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    return path.read_text()


# benches whose operating points are seeded by the power-up of fixture.inc
POWERED_UP = ("op", "trim", "split", "line", "noise", "generator")


def check_powerup(folder):
    check_running(read_table(Path(folder) / "powerup.txt", OP_COLUMNS))


def bench_figures(bench, folder):
    folder = Path(folder)
    if bench in POWERED_UP:
        check_powerup(folder)
    return BENCHES[bench](folder)


def folder_options(parser, arguments, label):
    """Options of a post script, whose run folder is --dir or $SIGNOFF_DIR."""
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.dir:
        print(f"{label}: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
    return options


COMMAND_FILES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def command_main(label, benches, arguments, run):
    """Main of a command bench: the bench named first, the files that signoff gives."""
    arguments = sys.argv[1:] if arguments is None else arguments
    bench = arguments[0] if arguments else benches[0]
    if bench not in benches:
        print(f"{label}: no bench {bench!r}, only {', '.join(benches)}", file=sys.stderr)
        return 2
    missing = [name for name in COMMAND_FILES if name not in os.environ]
    if missing:
        print(f"{label}: {missing[0]} is not set", file=sys.stderr)
        return 2
    folder, header, netlist = (Path(os.environ[name]) for name in COMMAND_FILES)
    return report(f"{label} {bench}", lambda: run(bench, folder, header, netlist))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the figures of one ilmref bench run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = folder_options(parser, arguments, "measure")
    if not options.dir:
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
