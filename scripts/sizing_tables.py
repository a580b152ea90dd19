#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sizing_tables.py    gm/ID and PNP tables from ngspice sweeps
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Devices, corners and grids
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class MosDevice:
    model: str
    polarity: str
    w: float
    l: float

    @property
    def name(self):
        return f"{self.model}_l{self.l:g}"

    @property
    def squares(self):
        return self.w / self.l


# One finger of each device; W/L fixed and W inside the kit's bins.
MOS_DEVICES = [
    MosDevice("nfet_g5v0d10v5", "n", 20.0, 8.0),
    MosDevice("pfet_01v8",      "p", 25.0, 4.0),
    MosDevice("pfet_01v8",      "p", 10.0, 10.0),
    MosDevice("pfet_01v8",      "p", 4.0,  1.0),
    MosDevice("pfet_01v8_lvt",  "p", 4.0,  1.0),
    MosDevice("pfet_01v8_lvt",  "p", 4.0,  2.0),
    MosDevice("nfet_01v8",      "n", 20.0, 4.0),
    MosDevice("nfet_01v8",      "n", 20.0, 8.0),
]

MOS_CORNERS = [("tt", 27.0), ("ss", 0.0), ("ff", 70.0)]
PNP_CORNERS = [("tt", 0.0), ("tt", 27.0), ("tt", 70.0),
               ("ss", 27.0), ("ff", 27.0), ("sf", 27.0), ("fs", 27.0)]

PNP_MODEL = "pnp_05v5_W3p40L3p40"

# sweep grids (V)
VGS_STOP = 1.8
VGS_STEP = 0.005
VDS_STOP = 1.0
VDS_STEP = 0.01

# bias points of the table columns (V)
VDS_ROW   = 0.6
VDS_EARLY = (0.3, 0.9)
VDS_FULL  = 1.0
SAT_SHARE = 0.95

# rows of the tables (A per square, A of emitter current)
DENSITIES = [m * 10.0 ** e for e in range(-11, -5) for m in (1, 2, 5)] + [1e-5]
DENSITY_SPAN = (1e-10, 1e-6)
PNP_DECADES = 2
PNP_STEPS_PER_DECADE = 8
PNP_START = 1e-8
PNP_SPREAD_CURRENT = 1e-7

DIFFUSION = 0.29
RUN_TIMEOUT = 300
WORKERS = 3


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def lib_line(corner):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} {corner}"


def mos_instance(device):
    area = device.w * DIFFUSION
    perimeter = 2 * (device.w + DIFFUSION)
    return (f"xm d g 0 0 sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def mos_probe(device, quantity):
    return f"@m.xm.msky130_fd_pr__{device.model}[{quantity}]"


def mos_deck(device, corner, temp):
    sign = -1 if device.polarity == "p" else 1
    probes = " ".join(mos_probe(device, q) for q in ("id", "gm", "gds"))
    return "\n".join([
        f"* {device.name} sweep, {corner} {temp:g} C",
        lib_line(corner),
        f".temp {temp:g}",
        "vg g 0 dc 0",
        "vd d 0 dc 0",
        mos_instance(device),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(g) v(d) {probes}",
        f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g} vd 0 {sign * VDS_STOP:g} {sign * VDS_STEP:g}",
        f"wrdata sweep.txt v(g) v(d) {probes}",
        ".endc",
        ".end",
        "",
    ])


def pnp_deck(corner, temp):
    step = 1.0 / PNP_STEPS_PER_DECADE
    return "\n".join([
        f"* {PNP_MODEL} sweep, {corner} {temp:g} C",
        lib_line(corner),
        f".temp {temp:g}",
        "vx x 0 dc 0",
        f"be 0 e i={PNP_START:g}*pow(10,v(x))",
        "vc c 0 0",
        "vb b 0 0",
        f"xq c b e sky130_fd_pr__{PNP_MODEL}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(x) v(e) i(vc) i(vb)",
        f"dc vx 0 {PNP_DECADES:g} {step:g}",
        "wrdata sweep.txt v(x) v(e) i(vc) i(vb)",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    data = folder / "sweep.txt"
    if data.exists():
        data.unlink()

    with open(folder / "run.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise TableError(f"{folder.name}: ngspice ran past {RUN_TIMEOUT} s")
    if result.returncode != 0:
        raise TableError(f"{folder.name}: ngspice exited with {result.returncode}")

    errors = [line.strip() for line in (folder / "run.log").read_text(errors="replace").splitlines()
              if ERROR_LINE.search(line)]
    if errors:
        raise TableError(f"{folder.name}: {errors[0]}")
    if not data.exists():
        raise TableError(f"{folder.name}: no sweep data written")
    return read_wrdata(data)


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{path}: non-finite values")
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def column(data, name, source):
    try:
        return data[name.lower()]
    except KeyError:
        raise TableError(f"{source}: vector {name} missing")


# ---------------------------------------------------------------------------
# MOS arithmetic
# ---------------------------------------------------------------------------


def grid_index(values, step):
    index = np.rint(np.abs(values) / step).astype(int)
    if np.max(np.abs(np.abs(values) - index * step)) > step * 1e-3:
        raise TableError("sweep points off their grid")
    return index


def to_grid(gate, drain, quantities, source):
    """Reshape a nested sweep to [vds index, vgs index] arrays."""
    gate_index = grid_index(gate, VGS_STEP)
    drain_index = grid_index(drain, VDS_STEP)
    shape = (drain_index.max() + 1, gate_index.max() + 1)
    if shape[0] * shape[1] != len(gate):
        raise TableError(f"{source}: {len(gate)} points, expected {shape[0] * shape[1]}")
    grids = {}
    for name, values in quantities.items():
        grid = np.full(shape, np.nan)
        grid[drain_index, gate_index] = values
        if np.isnan(grid).any():
            raise TableError(f"{source}: sweep has holes")
        grids[name] = grid
    vgs = np.arange(shape[1]) * VGS_STEP
    vds = np.arange(shape[0]) * VDS_STEP
    return vgs, vds, grids


def saturation_voltage(vds, current, share=SAT_SHARE, full=VDS_FULL):
    """Lowest VDS at which the current reaches share of its value at full."""
    target = share * np.interp(full, vds, current)
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return math.nan
    upper = above[0]
    lower = upper - 1
    fraction = (target - current[lower]) / (current[upper] - current[lower])
    return vds[lower] + fraction * (vds[upper] - vds[lower])


@dataclass
class MosCurve:
    """Columns of one device at one corner, against |VGS| at VDS_ROW."""
    device: MosDevice
    corner: str
    temp: float
    vgs: np.ndarray
    density: np.ndarray
    gm_id: np.ndarray
    vdsat: np.ndarray
    early: dict = field(default_factory=dict)

    def valid(self):
        return self.density > 0

    def at_density(self, density):
        """Interpolated row at a current per square, or None out of range."""
        valid = self.valid()
        log_density = np.log(self.density[valid])
        if not np.all(np.diff(log_density) > 0):
            raise TableError(f"{self.device.name} {self.corner}: current not monotonic in VGS")
        target = math.log(density)
        if target < log_density[0] or target > log_density[-1]:
            return None
        vgs = float(np.interp(target, log_density, self.vgs[valid]))
        return self.at_vgs(vgs)

    def at_vgs(self, vgs):
        if vgs < self.vgs[0] or vgs > self.vgs[-1]:
            return None
        row = {
            "density": math.exp(float(np.interp(vgs, self.vgs, np.log(np.maximum(self.density, 1e-300))))),
            "gm_id": float(np.interp(vgs, self.vgs, self.gm_id)),
            "vgs": vgs,
            "vdsat": float(np.interp(vgs, self.vgs, self.vdsat)),
        }
        for vds, values in self.early.items():
            row[f"va_{vds:g}"] = float(np.interp(vgs, self.vgs, values))
        return row


def mos_curve(device, corner, temp, data, source):
    gate = np.abs(column(data, "v(g)", source))
    drain = np.abs(column(data, "v(d)", source))
    quantities = {q: np.abs(column(data, mos_probe(device, q), source)) for q in ("id", "gm", "gds")}
    vgs, vds, grids = to_grid(gate, drain, quantities, source)

    def at_vds(value):
        row = int(round(value / VDS_STEP))
        if row >= len(vds):
            raise TableError(f"{source}: VDS {value} V not swept")
        return row

    current = grids["id"]
    row = at_vds(VDS_ROW)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current[row] > 0, grids["gm"][row] / current[row], np.nan)
    vdsat = np.array([saturation_voltage(vds, current[:, k]) for k in range(len(vgs))])
    early = {}
    for value in VDS_EARLY:
        k = at_vds(value)
        with np.errstate(divide="ignore", invalid="ignore"):
            early[value] = np.where(grids["gds"][k] > 0, current[k] / grids["gds"][k], np.nan)
    return MosCurve(device, corner, temp, vgs, current[row] / device.squares, gm_id, vdsat, early)


def mos_rows(curve):
    rows = []
    missing = []
    for density in DENSITIES:
        row = curve.at_density(density)
        if row is None:
            if DENSITY_SPAN[0] <= density <= DENSITY_SPAN[1]:
                missing.append(f"{curve.device.name} {curve.corner}: {density:g} A/sq outside the sweep")
            continue
        row["density"] = density
        bad = [name for name, value in row.items() if not math.isfinite(value)]
        if bad:
            missing.append(f"{curve.device.name} {curve.corner} {density:g} A/sq: no {', '.join(bad)}")
            continue
        rows.append(row)
    return rows, missing


def mos_header(device):
    gate = "vsg_v" if device.polarity == "p" else "vgs_v"
    saturation = "vsdsat_v" if device.polarity == "p" else "vdsat_v"
    early = [f"va_{v:g}v_v".replace(".", "p") for v in VDS_EARLY]
    return ["corner", "temp_c", "id_per_sq_a", "gm_id_per_v", gate, saturation] + early


def mos_line(curve, row):
    values = [curve.corner, f"{curve.temp:g}", f"{row['density']:.4g}", f"{row['gm_id']:.4g}",
              f"{row['vgs']:.4f}", f"{row['vdsat']:.4f}"]
    values += [f"{row[f'va_{v:g}']:.4g}" for v in VDS_EARLY]
    return ",".join(values)


# ---------------------------------------------------------------------------
# PNP arithmetic
# ---------------------------------------------------------------------------


def pnp_rows(data, source):
    emitter = PNP_START * 10.0 ** column(data, "v(x)", source)
    veb = column(data, "v(e)", source)
    collector = column(data, "i(vc)", source)
    base = column(data, "i(vb)", source)
    if np.any(collector <= 0) or np.any(base <= 0):
        raise TableError(f"{source}: collector or base current not positive")
    count = PNP_DECADES * PNP_STEPS_PER_DECADE + 1
    if len(emitter) != count:
        raise TableError(f"{source}: {len(emitter)} points, expected {count}")
    return [{"ie": ie, "ic": ic, "ib": ib, "veb": v, "beta": ic / ib}
            for ie, ic, ib, v in zip(emitter, collector, base, veb)]


def pnp_at(rows, current):
    """Row interpolated in log of emitter current."""
    emitter = np.log([row["ie"] for row in rows])
    target = math.log(current)
    if target < emitter[0] - 1e-9 or target > emitter[-1] + 1e-9:
        raise TableError(f"PNP current {current:g} A outside the sweep")
    result = {"ie": current}
    for key in ("ic", "ib", "veb", "beta"):
        result[key] = float(np.interp(target, emitter, [row[key] for row in rows]))
    return result


PNP_HEADER = ["corner", "temp_c", "ie_a", "ic_a", "ib_a", "veb_v", "beta"]


def pnp_line(corner, temp, row):
    return ",".join([corner, f"{temp:g}", f"{row['ie']:.4g}", f"{row['ic']:.5g}",
                     f"{row['ib']:.5g}", f"{row['veb']:.5f}", f"{row['beta']:.4g}"])


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------


@dataclass
class Instance:
    cell: str
    name: str
    nodes: list
    model: str
    params: dict


def read_cells(paths):
    """Kit device instances of the cells, one per X line."""
    instances = []
    for path in paths:
        cell = None
        for line in join_continuations(Path(path).read_text()):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                continue
            if not words[0].upper().startswith("X") or cell is None:
                continue
            positional = [w for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            model = positional[-1]
            if not model.startswith("sky130_fd_pr__"):
                continue
            instances.append(Instance(cell, words[0], positional[:-1],
                                      model[len("sky130_fd_pr__"):], params))
    return instances


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise TableError(f"not a number: {text}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

# Share of the generator current I carried by each MOS at its operating point.
BRANCH_SHARE = {"XM1": 1.0, "XM2": 1.0, "XM3": 1.0, "XM4": 1.0, "XM5b": 1.0,
                "XM5a1": 1.25, "XM5a2": 1.25}
# M6 shares M4's gate and source, M7 sits off once C1 is full.
SAME_GATE = {"XM6": "XM4"}
GATE_VOLTAGES = {"XM7": (0.0, 1.1)}
PNP_CURRENTS = (50e-9, 100e-9, 150e-9)


def quote(row, polarity):
    gate = "VSG" if polarity == "p" else "VGS"
    return f"{format_density(row['density'])}, gm/ID {row['gm_id']:.1f} /V, {gate} {row['vgs']:.3f} V"


def format_density(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}/sq"
    return f"{value:.2g} A/sq"


def extras(row, polarity):
    saturation = "VSDsat" if polarity == "p" else "VDSsat"
    early = "/".join(f"{row[f'va_{v:g}']:.0f}" for v in VDS_EARLY)
    return f"{saturation} {row['vdsat']:.3f} V, VA {early} V"


def summary_lines(instances, curves, pnp, current):
    lines = []
    missing = []
    mos = [i for i in instances if "fet" in i.model]
    bipolar = [i for i in instances if i.model.startswith("pnp")]
    by_name = {i.name: i for i in mos}

    def curve_for(instance, corner):
        length = spice_number(instance.params["l"])
        for (device, name), curve in curves.items():
            if device.model == instance.model and abs(device.l - length) < 1e-9 and name == corner:
                return curve
        missing.append(f"{instance.name}: no {instance.model} table at L = {length:g} um, {corner}")
        return None

    def squares(instance):
        return spice_number(instance.params["w"]) / spice_number(instance.params["l"])

    def polarity(instance):
        return "p" if instance.model.startswith("pfet") else "n"

    lines.append("MOS operating points")
    for instance in mos:
        w = spice_number(instance.params["w"])
        l = spice_number(instance.params["l"])
        head = f"{instance.name} ({instance.cell}) {instance.model} W/L {w:g}/{l:g}"
        if instance.name in BRANCH_SHARE:
            drain = BRANCH_SHARE[instance.name] * current
            lines.append(f"{head}, {drain * 1e9:.0f} nA")
        elif instance.name in SAME_GATE:
            lines.append(f"{head}, gate and source shared with {SAME_GATE[instance.name]}")
        elif instance.name in GATE_VOLTAGES:
            lines.append(f"{head}, at fixed gate voltages")
        else:
            missing.append(f"{instance.name}: no operating point")
            continue

        for corner, temp in MOS_CORNERS:
            curve = curve_for(instance, corner)
            if curve is None:
                continue
            label = f"{corner} {temp:g} C"
            if instance.name in BRANCH_SHARE:
                rows = [curve.at_density(BRANCH_SHARE[instance.name] * current / squares(instance))]
            elif instance.name in SAME_GATE:
                reference = by_name[SAME_GATE[instance.name]]
                reference_curve = curve_for(reference, corner)
                if reference_curve is None:
                    continue
                gate = reference_curve.at_density(BRANCH_SHARE[reference.name] * current / squares(reference))
                rows = [curve.at_vgs(gate["vgs"]) if gate else None]
            else:
                rows = [curve.at_vgs(v) for v in GATE_VOLTAGES[instance.name]]
            for row in rows:
                if row is None or not all(math.isfinite(v) for v in row.values()):
                    missing.append(f"{instance.name} {label}: operating point outside the table")
                    continue
                drain = row["density"] * squares(instance)
                lines.append(f"    {quote(row, polarity(instance))} {label}"
                             f"    ({extras(row, polarity(instance))}, {drain * 1e9:.3g} nA)")

    lines += ["", f"PNP operating points ({', '.join(i.name for i in bipolar)}), one unit each"]
    for corner, temp in PNP_CORNERS:
        if (corner, temp) not in pnp or (corner != "tt" and temp != 27):
            continue
        for emitter in PNP_CURRENTS:
            row = pnp_at(pnp[(corner, temp)], emitter)
            lines.append(f"    IE {emitter * 1e9:.0f} nA: VEB {row['veb'] * 1e3:.1f} mV, "
                         f"beta {row['beta']:.2f} {corner} {temp:g} C")

    lines += ["", f"PNP beta at IE = {PNP_SPREAD_CURRENT * 1e9:.0f} nA and 27 C"]
    typical = pnp_at(pnp[("tt", 27.0)], PNP_SPREAD_CURRENT)["beta"]
    for corner, temp in PNP_CORNERS:
        if temp != 27.0:
            continue
        beta = pnp_at(pnp[(corner, temp)], PNP_SPREAD_CURRENT)["beta"]
        lines.append(f"    {corner:<3} beta {beta:6.2f}   x{beta / typical:.2f} of tt")
    return lines, missing


SUMMARY_NOTES = [
    "Rows are read at |VDS| = {row:g} V with VSB = 0.".format(row=VDS_ROW),
    "VDSsat is the |VDS| at which the current reaches {share:.0f} % of its value at {full:g} V.".format(
        share=SAT_SHARE * 100, full=VDS_FULL),
    "VA is ID/gds at |VDS| = {0:g} and {1:g} V, at the row's gate voltage.".format(*VDS_EARLY),
    "Densities at ss 0 C and ff 70 C are those of tt 27 C.",
    "PNP units have collector and base at 0 V and a forced emitter current.",
]


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def build(output, current):
    runs = output / "runs"
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for device in MOS_DEVICES:
            for corner, temp in MOS_CORNERS:
                folder = runs / f"{device.name}_{corner}_{temp:g}c"
                jobs[pool.submit(run_deck, folder, mos_deck(device, corner, temp))] = ("mos", device, corner, temp)
        for corner, temp in PNP_CORNERS:
            folder = runs / f"{PNP_MODEL}_{corner}_{temp:g}c"
            jobs[pool.submit(run_deck, folder, pnp_deck(corner, temp))] = ("pnp", None, corner, temp)

        failures = []
        curves = {}
        pnp = {}
        for job in concurrent.futures.as_completed(jobs):
            kind, device, corner, temp = jobs[job]
            try:
                data = job.result()
                if kind == "mos":
                    source = f"{device.name} {corner}"
                    curves[(device, corner)] = mos_curve(device, corner, temp, data, source)
                else:
                    pnp[(corner, temp)] = pnp_rows(data, f"{PNP_MODEL} {corner} {temp:g} C")
            except TableError as error:
                failures.append(str(error))
    if failures:
        return failures

    for device in MOS_DEVICES:
        lines = [",".join(mos_header(device))]
        for corner, _ in MOS_CORNERS:
            curve = curves[(device, corner)]
            rows, missing = mos_rows(curve)
            failures += missing
            lines += [mos_line(curve, row) for row in rows]
        (output / f"{device.name}.csv").write_text("\n".join(lines) + "\n")

    lines = [",".join(PNP_HEADER)]
    for corner, temp in PNP_CORNERS:
        lines += [pnp_line(corner, temp, row) for row in pnp[(corner, temp)]]
    (output / f"{PNP_MODEL}.csv").write_text("\n".join(lines) + "\n")

    instances = read_cells(sorted((ROOT / "cells").glob("*.spice")))
    try:
        lines, missing = summary_lines(instances, curves, pnp, current)
    except TableError as error:
        return failures + [str(error)]
    failures += missing
    header = [f"Sizing points of the ilmref cells, generator current I = {current * 1e9:.0f} nA", ""]
    header += SUMMARY_NOTES + [""]
    (output / "summary.txt").write_text("\n".join(header + lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Build gm/ID and PNP tables for ilmref from ngspice sweeps.")
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--current", type=float, default=358e-9,
                        help="generator branch current I at tt and 27 C (A)")
    arguments = parser.parse_args()

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    failures = build(output, arguments.current)
    elapsed = time.monotonic() - start

    if failures:
        for failure in failures:
            print(f"FAILED {failure}", file=sys.stderr)
        print(f"sizing tables failed, {len(failures)} problems, {elapsed:.0f} s", file=sys.stderr)
        return 1
    print(f"sizing tables written to {output} in {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
