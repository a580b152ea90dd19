#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py    datasheet figures from ilmref bench runs
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilmref import measure, tempbench  # noqa: E402

# ---------------------------------------------------------------------------
# Runs and figure size
# ---------------------------------------------------------------------------

SPEC = ROOT / "build" / "signoff" / "ilmref" / "spec"
DEFAULTS = {
    "temp":    SPEC / "temp",
    "line":    SPEC / "line",
    "noise":   SPEC / "noise" / "tt",
    "startup": SPEC / "startup",
    "trim":    SPEC / "trim",
    "psrr":    ROOT / "build" / "signoff" / "ilmref.sim.psrr" / "spec" / "psrr" / "tt",
    "loop":    SPEC / "stability" / "tt_cl_2e-11",
}

CORNERS  = ("tt", "ss_cold", "ff_hot", "sf", "fs")
SUPPLIES = ("1.1", "1.95")
RAMPS    = (("1e-05", "10 us ramp"), ("0.001", "1 ms ramp"))
COLOURS  = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green", "tab:orange")))
TRIM_CORNERS = ("tt", "ss_cold", "ff_hot")
LOADS = (("sink", "100 nA sunk"), ("source", "100 nA sourced"))

SIZE = (5.0, 3.2)    # inches
DPI  = 100

STARTUP_WINDOW = 3e-3    # first power-up (s)
SHARES_SHOWN   = 5
SHARE_COLUMNS  = measure.SHARE_GROUPS


class PlotError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading runs
# ---------------------------------------------------------------------------

def read(path, names):
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise PlotError(f"{path.parent}: {error}") from None


def running(table, folder):
    try:
        measure.check_running(table)
    except measure.NotRunning as error:
        raise PlotError(f"{folder}: ilmref not running, {error}") from None


def netlist_source(folders):
    """'extracted' or 'schematic', from the netlist that each run kept."""
    sources = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{folder}: no cells.spice, so the netlist source is unknown")
        head = path.read_text().splitlines()[:3]
        sources.add("extracted" if any("extracted" in line for line in head) else "schematic")
    if len(sources) != 1:
        raise PlotError("the runs mix extracted and schematic netlists")
    return sources.pop()


def rising(values, label):
    if values.size < 2 or np.any(np.diff(values) <= 0):
        raise PlotError(f"{label}: scale does not rise")


def temp_data(folder):
    curves, folders = {}, []
    for corner in CORNERS:
        for supply in SUPPLIES:
            run = folder / f"{corner}_vdd_{supply}"
            points = [read(run / f"temp_{celsius}c.txt", measure.OP_COLUMNS + ("point",))
                      for celsius in tempbench.TEMPERATURES]
            table = {name: np.concatenate([point[name] for point in points]) for name in points[0]}
            running(table, run)
            curves[corner, supply] = (table["point"], table["vref"])
            folders.append(run)
    return {"curves": curves, "source": netlist_source(folders)}


def line_data(folder):
    curves, folders = {}, []
    for corner in CORNERS:
        run = folder / corner
        table = read(run / "line.txt", measure.OP_COLUMNS)
        rising(table["scale"], run / "line.txt")
        running(table, run)
        curves[corner] = (table["scale"], table["vref"])
        folders.append(run)
    return {"curves": curves, "source": netlist_source(folders)}


def noise_data(folder):
    spectrum = read(folder / "spectrum.txt", ("density",))
    shares = read(folder / "share_spectrum.txt", SHARE_COLUMNS)
    for path, table in ((folder / "spectrum.txt", spectrum), (folder / "share_spectrum.txt", shares)):
        rising(table["scale"], path)
    if np.any(spectrum["density"] <= 0):
        raise PlotError(f"{folder / 'spectrum.txt'}: density is not positive")
    if any(np.any(shares[name] < 0) for name in SHARE_COLUMNS):
        raise PlotError(f"{folder / 'share_spectrum.txt'}: negative density")

    # largest shares by their power over the band
    power = {name: np.trapezoid(shares[name] ** 2, shares["scale"]) for name in SHARE_COLUMNS}
    main = sorted(power, key=power.get, reverse=True)[:SHARES_SHOWN]
    # the xhigh_po bodies are noiseless in ngspice, so the total adds every share
    total = np.sqrt(sum(shares[name] ** 2 for name in SHARE_COLUMNS))
    return {"frequency": spectrum["scale"], "density": spectrum["density"], "total": total,
            "share_frequency": shares["scale"], "shares": {name: shares[name] for name in main},
            "source": netlist_source([folder])}


def startup_data(folder):
    waves, folders = {}, []
    for ramp, label in RAMPS:
        run = folder / f"tt_ramp_{ramp}_vdd_1.1"
        table = read(run / "startup.txt", measure.STARTUP_COLUMNS)
        rising(table["scale"], run / "startup.txt")
        if table["scale"][-1] < STARTUP_WINDOW:
            raise PlotError(f"{run / 'startup.txt'}: ends at {table['scale'][-1] * 1e3:g} ms, "
                            f"before {STARTUP_WINDOW * 1e3:g} ms")
        window = table["scale"] <= STARTUP_WINDOW
        waves[label] = (table["scale"][window], table["vsrc"][window], table["vref"][window])
        folders.append(run)
    return {"waves": waves, "source": netlist_source(folders)}


def trim_data(folder):
    curves, folders = {}, []
    for corner in TRIM_CORNERS:
        run = folder / corner
        table = read(run / "trim.txt", measure.TRIM_COLUMNS)
        try:
            codes = measure.checked_codes(table, run / "trim.txt")
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        if sorted(codes.tolist()) != list(measure.TRIM_CODES):
            raise PlotError(f"{run / 'trim.txt'}: not every code from {measure.TRIM_CODES[0]} "
                            f"to {measure.TRIM_CODES[-1]} once")
        running(table, run)
        order = np.argsort(codes)
        curves[corner] = (codes[order], table["vref"][order])
        folders.append(run)
    return {"curves": curves, "source": netlist_source(folders)}


def psrr_data(folder):
    try:
        measure.check_powerup(folder)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    except measure.NotRunning as error:
        raise PlotError(f"{folder}: ilmref not running at power-up, {error}") from None
    running(read(folder / "op.txt", measure.OP_COLUMNS), folder)
    rejection = read(folder / "psrr.txt", ("psrr",))
    impedance = read(folder / "zout.txt", ("zout",))
    rising(rejection["scale"], folder / "psrr.txt")
    rising(impedance["scale"], folder / "zout.txt")
    if np.any(impedance["zout"] <= 0):
        raise PlotError(f"{folder / 'zout.txt'}: impedance is not positive")
    return {"rejection": (rejection["scale"], rejection["psrr"]),
            "impedance": (impedance["scale"], impedance["zout"]),
            "source": netlist_source([folder])}


def loop_data(folder):
    curves = {}
    for load, _ in LOADS:
        path = folder / f"loop_gain_{load}.txt"
        table = read(path, ("magnitude_db", "phase_deg"))
        rising(table["scale"], path)
        curves[load] = (table["scale"], table["magnitude_db"], table["phase_deg"])
    return {"curves": curves, "source": netlist_source([folder])}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def draw_temp(data, figure):
    panels = figure.subplots(1, len(SUPPLIES), sharey=True)
    for axes, supply in zip(panels, SUPPLIES):
        for corner in CORNERS:
            celsius, vref = data["curves"][corner, supply]
            axes.plot(celsius, vref * 1e3, color=COLOURS[corner], linewidth=1.2, label=corner)
        axes.set_title(f"{supply} V", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("Vref (mV)")
    panels[0].legend(fontsize=7, frameon=False, loc="upper left")
    figure.suptitle(f"Vref against temperature ({data['source']})", fontsize=11)


def draw_line(data, axes):
    for corner, (supply, vref) in data["curves"].items():
        axes.plot(supply, vref * 1e3, color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title(f"Vref against supply ({data['source']})")
    axes.legend(fontsize=7, frameon=False)


def draw_noise(data, axes):
    axes.loglog(data["share_frequency"], data["total"] * 1e9, color="black", linewidth=1.5, label="total")
    axes.loglog(data["frequency"], data["density"] * 1e9, color="grey", linewidth=1.0, linestyle="--",
                label="ngspice alone")
    for name, density in data["shares"].items():
        axes.loglog(data["share_frequency"], density * 1e9, linewidth=1.0, label=name)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.set_title(f"Output noise, tt ({data['source']})")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, frameon=False)


def draw_trim(data, axes):
    for corner, (codes, vref) in data["curves"].items():
        axes.plot(codes, vref * 1e3, color=COLOURS[corner], linewidth=1.0, marker=".", markersize=3, label=corner)
    axes.axhspan(169.15, 170.85, color="grey", alpha=0.2, linewidth=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("Vref (mV)")
    axes.set_title(f"Vref against trim code ({data['source']})")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, frameon=False)


def draw_startup(data, figure):
    supply_axes, vref_axes = figure.subplots(2, 1, sharex=True)
    for label, (time, vsrc, vref) in data["waves"].items():
        supply_axes.plot(time * 1e3, vsrc, linewidth=1.2, label=label)
        vref_axes.plot(time * 1e3, vref * 1e3, linewidth=1.2, label=label)
    supply_axes.set_ylabel("supply (V)")
    vref_axes.set_ylabel("Vref (mV)")
    vref_axes.set_xlabel("time (ms)")
    supply_axes.set_title(f"Start-up to 1.1 V, tt ({data['source']})")
    supply_axes.legend(fontsize=7, frameon=False, loc="lower right")


def draw_psrr(data, figure):
    rejection_axes, impedance_axes = figure.subplots(2, 1, sharex=True)
    frequency, rejection = data["rejection"]
    rejection_axes.semilogx(frequency, rejection, color="black", linewidth=1.2)
    rejection_axes.set_ylabel("Vref/VDD (dB)")
    rejection_axes.set_title(f"Supply rejection and Zout, tt ({data['source']})")
    frequency, impedance = data["impedance"]
    impedance_axes.loglog(frequency, impedance * 1e-3, color="tab:blue", linewidth=1.2)
    impedance_axes.set_ylabel("Zout (kohm)")
    impedance_axes.set_xlabel("frequency (Hz)")
    for axes in (rejection_axes, impedance_axes):
        axes.grid(True, which="both", linewidth=0.3)


def draw_loop(data, figure):
    magnitude_axes, phase_axes = figure.subplots(2, 1, sharex=True)
    for load, label in LOADS:
        frequency, magnitude, phase = data["curves"][load]
        magnitude_axes.semilogx(frequency, magnitude, linewidth=1.2, label=label)
        phase_axes.semilogx(frequency, phase, linewidth=1.2, label=label)
    magnitude_axes.axhline(0.0, color="grey", linewidth=0.6)
    phase_axes.axhline(-180.0, color="grey", linewidth=0.6)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude_axes.set_title(f"Buffer loop gain, tt, 20 pF ({data['source']})")
    magnitude_axes.legend(fontsize=7, frameon=False)
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)


def single(draw):
    def page(data, figure):
        draw(data, figure.subplots())
    return page


PLOTS = {
    "temp":    ("vref_temperature.png", temp_data,    draw_temp),
    "line":    ("vref_supply.png",      line_data,    single(draw_line)),
    "noise":   ("noise_spectrum.png",   noise_data,   single(draw_noise)),
    "startup": ("startup.png",          startup_data, draw_startup),
    "psrr":    ("psrr.png",             psrr_data,    draw_psrr),
    "trim":    ("vref_trim.png",        trim_data,    single(draw_trim)),
    "loop":    ("buffer_loop_gain.png", loop_data,    draw_loop),
}


def write_plot(path, data, draw):
    figure = plt.figure(figsize=SIZE, dpi=DPI)
    try:
        draw(data, figure)
        figure.tight_layout()
        figure.savefig(path, dpi=DPI)
    finally:
        plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the ilmref datasheet plots from bench runs.")
    parser.add_argument("out", nargs="?", default=str(ROOT / "doc"), help="folder for the PNGs (default: doc)")
    for name, folder in DEFAULTS.items():
        parser.add_argument(f"--{name}", default=str(folder), help=f"{name} runs (default: {folder})")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=sorted(PLOTS),
                        help="draw only these plots")
    options = parser.parse_args(arguments)

    # Every input is read before any file is written, so a bad run leaves no partial set.
    try:
        data = {name: PLOTS[name][1](Path(getattr(options, name))) for name in options.only}
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 2

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in options.only:
        file_name, _, draw = PLOTS[name]
        write_plot(out / file_name, data[name], draw)
        print(out / file_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
