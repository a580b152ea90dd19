# ---------------------------------------------------------------------------
# tempbench.py    temperature and line benches, resistor coefficient restored
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ilmref import measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.inc"
TRIM_SEARCH = ROOT / "benches" / "trim_search.inc"
TEMPERATURES = range(0, 71, 5)

# xhigh_po body card: tc1 = -1.47e-3 - 5e-7 * sheet, tc2 = 2.7e-6, tnom = 25
TC1_BASE  = -1.47e-3
TC1_SHEET = -5e-7
TC2       = 2.7e-6
TNOM      = 25.0

SHEET_LINE = re.compile(r"^(\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*)\{([^}]*)\}(.*)$", re.MULTILINE)
SHEET_BASE = re.compile(r"^\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*$")
CORNER_FACTOR = re.compile(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
RES_INCLUDE = re.compile(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", re.MULTILINE)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)


class BenchError(measure.MeasureError):
    pass


def sheet_factor(sheet, celsius):
    """Body resistance at celsius relative to tnom, from the card's tc1 and tc2."""
    delta = celsius - TNOM
    return 1.0 + (TC1_BASE + TC1_SHEET * sheet) * delta + TC2 * delta * delta


def corner_sheet(parameters, header):
    """Sheet resistance of the corner, and the card line that sets it."""
    line = SHEET_LINE.search(parameters)
    factor = CORNER_FACTOR.search(header)
    if not line or not factor:
        raise BenchError("no xhigh_po sheet resistance or corner_factor in the kit parameters")
    base = SHEET_BASE.match(line.group(2))
    if not base:
        raise BenchError(f"unexpected xhigh_po sheet expression {line.group(2)!r}")
    return float(base.group(1)) + float(factor.group(1)) * float(base.group(2))


SCALE_PARAMETER = "xhigh_po_scale"


def session_header(header, parameters_path, parameters, celsius, folder):
    """Header at celsius whose xhigh_po sheet follows a parameter, and the corner sheet."""
    sheet = corner_sheet(parameters, header)
    scaled = SHEET_LINE.sub(lambda match: f".param {SCALE_PARAMETER} = {sheet_factor(sheet, celsius):.9f}\n"
                                          f"{match.group(1)}{{({match.group(2)})*{SCALE_PARAMETER}}}{match.group(3)}",
                            parameters, count=1)
    local = folder / "parameters_res_scaled.spice"
    local.write_text(scaled)

    text = header.replace(parameters_path, str(local))
    if not TEMP_LINE.search(text):
        raise BenchError("no .temp line in the header")
    return TEMP_LINE.sub(f".temp {celsius}", text, count=1), sheet


# The seeds of a session come from its power-up at the corner temperature.
# From seeds 27 C away the DC solver stops up to 0.1 mV short of the
# solution at the default reltol of 1e-3, so the points run at 1e-5, which
# lands within 0.01 uV of the solution at 1e-7.
POINT_RELTOL = 1e-5

# Points of the temperature, line and top sessions run under KLU, which
# solves an operating point of the extracted netlist about four times faster
# than the default solver, with the same result to 0.03 uV. KLU breaks
# .noise, so the block sessions of the model keep the default solver.
SOLVER_OPTIONS = {"klu": f"reltol = {POINT_RELTOL:g} klu", "sparse": f"reltol = {POINT_RELTOL:g} sparse"}


def point_control(sheet, celsius, analyses, solver="klu"):
    """Control lines that move a running session to celsius, then its analyses."""
    # reset applies the sheet scale and drops the options
    return (f"alterparam {SCALE_PARAMETER} = {sheet_factor(sheet, celsius):.9f}\n"
            f"reset\n"
            f"option temp = {celsius} {SOLVER_OPTIONS[solver]}\n"
            f"{analyses}\n")


SESSION_DECK = """* ilmref {title}
.include {header}
.include {netlist}
.param vstart = {{vdd}}
.include {fixture}

.control
set wr_singlescale
set wr_vecnames
{analyses}.endc
.end
"""

POINT_ANALYSIS = """op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let point = v(celsius)
let vsrc  = v(src)
wrdata {data} point idd vdd pgate vref vref_buf vsrc trim4 trim3 trim2 trim1 trim0"""
POINT_COLUMNS = measure.OP_COLUMNS + ("point", "vref_buf", "vsrc") + measure.TRIM_PINS

# The sweep runs at the points' reltol as well. At the default of 1e-3 the
# buffer's high-gain node stops early at some steps, and vref_buf jumps by
# 20 to 30 uV against a smooth vref.
LINE_ANALYSIS = f"""option klu reltol = {POINT_RELTOL:g}
dc vsup 1.1 1.95 0.025
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
wrdata {{data}} idd vdd pgate vref vref_buf
"""
LINE_COLUMNS = measure.OP_COLUMNS + ("vref_buf",)


# ngspice reports an aborted analysis without the word Error
FAILED_RUN = re.compile(r"^\s*Error|simulation\(s\) aborted|Timestep too small", re.MULTILINE)


def run_ngspice(deck, folder, name):
    """Run one deck in folder as name.sp, and fail on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    # the fixture includes the trim pins from $ROOT, as signoff's decks do
    environment = os.environ | {"ROOT": str(ROOT)}
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0 or FAILED_RUN.search(log.read_text()):
        raise BenchError(f"ngspice failed in {name}, see {log}")


def run_session(header, parameters_path, parameters, netlist, folder, name, analyses):
    """One powered-up session at the corner temperature; analyses(sheet) gives its control lines."""
    text, sheet = session_header(header, parameters_path, parameters, measure.corner_temperature(), folder)
    header_path = folder / f"header_{name}.spice"
    header_path.write_text(text)
    run_ngspice(SESSION_DECK.format(title=name, header=header_path, netlist=netlist, fixture=FIXTURE,
                                    analyses=analyses(sheet)), folder, name)
    measure.check_powerup(folder)


def temperature_points(header, parameters_path, parameters, netlist, folder, name, temperatures):
    """Operating point at every temperature, all from the one power-up of a session."""
    files = {celsius: f"{name}_{celsius}c.txt" for celsius in temperatures}
    run_session(header, parameters_path, parameters, netlist, folder, name,
                lambda sheet: "".join(point_control(sheet, celsius, POINT_ANALYSIS.format(data=files[celsius]))
                                      for celsius in temperatures))
    return point_table(folder, files, temperatures)


def point_table(folder, files, temperatures):
    tables = [measure.read_table(folder / files[celsius], POINT_COLUMNS) for celsius in temperatures]
    table = {column: np.concatenate([table[column] for table in tables]) for column in tables[0]}
    table["celsius"] = table["point"]
    return table


def search_control(sheet, supply):
    """Control lines that search the code at 27 C and 1.2 V, then return to the row's supply."""
    celsius = measure.SEARCH_CELSIUS
    return (f"alterparam {SCALE_PARAMETER} = {sheet_factor(sheet, celsius):.9f}\n"
            f"alterparam supply_dc = {measure.SEARCH_SUPPLY:g}\n"
            f"reset\n"
            f"option temp = {celsius:g} {SOLVER_OPTIONS['klu']}\n"
            f".endc\n"
            f".include {TRIM_SEARCH}\n"
            f".control\n"
            f"alterparam supply_dc = {supply:g}\n")


def drift_analyses(sheet, supply, files, trimmed_files):
    """Points at code 0, the search, and the points at the code found, in one session."""
    # each point's reset applies trim_code, which the search leaves at the code found
    return ("".join(point_control(sheet, celsius, POINT_ANALYSIS.format(data=files[celsius]))
                    for celsius in TEMPERATURES)
            + search_control(sheet, supply)
            + "".join(point_control(sheet, celsius, POINT_ANALYSIS.format(data=trimmed_files[celsius]))
                      for celsius in TEMPERATURES))


def drift(header, parameters_path, parameters, netlist, folder):
    supply = measure.corner_supply()
    files = {celsius: f"temp_{celsius}c.txt" for celsius in TEMPERATURES}
    trimmed_files = {celsius: f"trimmed_{celsius}c.txt" for celsius in TEMPERATURES}
    run_session(header, parameters_path, parameters, netlist, folder, "temp",
                lambda sheet: drift_analyses(sheet, supply, files, trimmed_files))

    untrimmed = point_table(folder, files, TEMPERATURES)
    measure.check_supply(untrimmed, supply, "untrimmed point")
    if np.any(measure.pin_codes(untrimmed) != 0):
        raise BenchError("untrimmed point away from code 0")
    search = measure.read_table(folder / measure.SEARCH_FILE, measure.SEARCH_COLUMNS)
    trimmed = point_table(folder, trimmed_files, TEMPERATURES)
    figures = measure.temp_figures(untrimmed) | measure.trimmed_temp_figures(trimmed, search, supply)
    return figures | measure.following_buffer_figures(lambda: measure.buffer_temp_figures(untrimmed))


def line(header, parameters_path, parameters, netlist, folder):
    run_session(header, parameters_path, parameters, netlist, folder, "line",
                lambda sheet: LINE_ANALYSIS.format(data="line.txt"))
    table = measure.read_table(folder / "line.txt", LINE_COLUMNS)
    return measure.line_figures(table) | measure.following_buffer_figures(lambda: measure.buffer_line_figures(table))


BENCHES = {"temp": drift, "line": line}


def resistor_parameters(header):
    """Path and text of the resistor parameters that the header includes."""
    include = RES_INCLUDE.search(header)
    if not include:
        raise BenchError("the header includes no resistor parameters")
    return include.group(1), Path(include.group(1)).read_text()


def run(bench, folder, header_file, netlist):
    header = header_file.read_text()
    parameters_path, parameters = resistor_parameters(header)
    return BENCHES[bench](header, parameters_path, parameters, netlist, folder)


def main(arguments=None):
    return measure.command_main("tempbench", list(BENCHES), arguments, run)


if __name__ == "__main__":
    sys.exit(main())
