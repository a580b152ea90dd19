# ---------------------------------------------------------------------------
# tempbench.py    temperature and line benches, resistor coefficient restored
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ilmref import measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.inc"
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


def point_header(header, parameters_path, parameters, celsius, folder):
    """Header of one temperature point, with its own scaled resistor parameters."""
    sheet = corner_sheet(parameters, header)
    scale = sheet_factor(sheet, celsius)
    scaled = SHEET_LINE.sub(lambda match: f"{match.group(1)}{{({match.group(2)})*{scale:.9f}}}{match.group(3)}",
                            parameters, count=1)
    local = folder / f"parameters_res_{celsius}c.spice"
    local.write_text(scaled)

    text = header.replace(parameters_path, str(local))
    if not TEMP_LINE.search(text):
        raise BenchError("no .temp line in the header")
    return TEMP_LINE.sub(f".temp {celsius}", text, count=1)


POINT_DECK = """* ilmref temperature point {celsius} C
.include {header}
.include {netlist}
.param vstart = {{vdd}}
.include {fixture}

.control
op
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
let point = v(celsius)
set wr_singlescale
set wr_vecnames
wrdata {data} point idd vdd pgate vref
.endc
.end
"""

LINE_DECK = """* ilmref line regulation at {celsius} C
.include {header}
.include {netlist}
.param vstart = {{vdd}}
.include {fixture}

.control
dc vsup 1.1 1.95 0.025
let idd   = -i(vsup)
let pgate = v(xdut.pgate)
set wr_singlescale
set wr_vecnames
wrdata {data} idd vdd pgate vref
.endc
.end
"""


def run_ngspice(deck, folder, name):
    """Run one deck in folder as name.sp, and fail on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or re.search(r"^\s*Error", log.read_text(), re.MULTILINE):
        raise BenchError(f"ngspice failed in {name}, see {log}")


def run_deck(template, header, parameters_path, parameters, netlist, celsius, folder, name, columns):
    header_path = folder / f"header_{name}.spice"
    header_path.write_text(point_header(header, parameters_path, parameters, celsius, folder))
    data = folder / f"{name}.txt"
    run_ngspice(template.format(celsius=celsius, header=header_path, netlist=netlist, fixture=FIXTURE,
                                data=data.name), folder, name)
    measure.check_powerup(folder)
    return measure.read_table(data, columns)


def drift(header, parameters_path, parameters, netlist, folder):
    points = [run_deck(POINT_DECK, header, parameters_path, parameters, netlist, celsius, folder,
                       f"temp_{celsius}c", measure.OP_COLUMNS + ("point",))
              for celsius in TEMPERATURES]
    table = {name: np.concatenate([point[name] for point in points]) for name in points[0]}
    table["celsius"] = table["point"]
    return measure.temp_figures(table)


def line(header, parameters_path, parameters, netlist, folder):
    celsius = measure.corner_temperature()
    table = run_deck(LINE_DECK, header, parameters_path, parameters, netlist, celsius, folder,
                     "line", measure.OP_COLUMNS)
    return measure.line_figures(table)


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
