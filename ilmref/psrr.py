# ---------------------------------------------------------------------------
# psrr.py    supply rejection and output impedance of ilmref
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ilmref import measure
from ilmref.measure import MeasureError

SWEEP       = (10.0, 10e6)   # AC sweep (Hz)
SWEEP_SLACK = 1e-6           # relative
POLE_LEVEL  = 1 / math.sqrt(2)

REJECTION_POINTS = {
    "psrr_db_dc":   10.0,
    "psrr_db_1k":   1e3,
    "psrr_db_100k": 100e3,
}


# ---------------------------------------------------------------------------
# Sweep helpers
# ---------------------------------------------------------------------------

def check_sweep(frequency, label):
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{label}: frequencies do not rise")
    low, high = SWEEP
    if frequency[0] > low * (1 + SWEEP_SLACK) or frequency[-1] < high * (1 - SWEEP_SLACK):
        raise MeasureError(f"{label}: sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")


def value_at(frequency, values, point):
    """Value at point, linear in log frequency between samples."""
    return float(np.interp(math.log10(point), np.log10(frequency), values))


def pole_frequency(frequency, magnitude):
    """First frequency at which magnitude falls 3 dB below its first sample."""
    if np.any(magnitude <= 0):
        raise MeasureError("zout: magnitude is not positive")
    level = magnitude[0] * POLE_LEVEL
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise MeasureError(f"zout: never falls 3 dB below {magnitude[0]:.4g} ohm up to {frequency[-1]:g} Hz")

    # straight line between the two samples on a log-log scale
    index = below[0]
    x = np.log10(frequency[index - 1:index + 1])
    y = np.log10(magnitude[index - 1:index + 1])
    fraction = (math.log10(level) - y[0]) / (y[1] - y[0])
    return 10 ** (x[0] + fraction * (x[1] - x[0]))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def psrr_figures(op_table, rejection, impedance):
    measure.check_running(op_table)
    check_sweep(rejection["scale"], "psrr")
    check_sweep(impedance["scale"], "zout")

    figures = {name: value_at(rejection["scale"], rejection["psrr"], point)
               for name, point in REJECTION_POINTS.items()}
    figures["zout_kohm_dc"] = float(impedance["zout"][0]) * 1e-3
    figures["f_pole_khz"] = pole_frequency(impedance["scale"], impedance["zout"]) * 1e-3
    return figures


def run_figures(folder):
    folder = Path(folder)
    measure.check_powerup(folder)
    return psrr_figures(measure.read_table(folder / "op.txt", measure.OP_COLUMNS),
                        measure.read_table(folder / "psrr.txt", ("psrr",)),
                        measure.read_table(folder / "zout.txt", ("zout",)))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the supply rejection and output impedance of one run.")
    options = measure.folder_options(parser, arguments, "psrr")
    if not options.dir:
        return 2
    return measure.report("psrr", lambda: run_figures(options.dir))


if __name__ == "__main__":
    sys.exit(main())
