#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_records.py    model tables of ilmref at every corner
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilmref import measure, model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
FINE_STEP = 1.0                     # C
REPORT_CELSIUS = 27.0

# K of the generator: M2/M1 = 20 and M3/M4 = 1.25 in cells/ilmref_bias.spice
GENERATOR_K = 25.0

# relative step of the sensitivities
STEP = 1e-3

NOISE_SHARES = ("q1", "q2", "m5b", "switches", "m5a", "m4", "m3", "m1", "m2", "startup", "buffer", "rs", "r1", "r2",
                "r3")
BUFFER_SHARES = ("pair", "load", "tail", "output", "rz", "bias")

# codes of the trim table at tt, and the codes each side of the centring code
# at every corner
TABLE_CORNER = "tt"
CENTRE_SPAN = 2


class RecordError(Exception):
    pass


# ---------------------------------------------------------------------------
# Model at fine steps
# ---------------------------------------------------------------------------

def point_at(points, celsius):
    """Parameters between two model points, linear in temperature.

    Junction currents are interpolated as logarithms on the common VEB grid,
    which is exact for a saturation current that moves exponentially.
    """
    for point in points:
        if point.celsius == celsius:
            return point
    upper = int(np.searchsorted([point.celsius for point in points], celsius))
    if upper in (0, len(points)):
        raise RecordError(f"{celsius:g} C lies outside the model points")
    low, high = points[upper - 1], points[upper]
    weight = (celsius - low.celsius) / (high.celsius - low.celsius)

    def mix(first, second):
        return (1 - weight) * np.asarray(first) + weight * np.asarray(second)

    if not (np.array_equal(low.junction.veb, high.junction.veb) and np.array_equal(low.ratio_a_veb, high.ratio_a_veb)):
        raise RecordError("model points have different grids")
    junction = model.Junction(veb=low.junction.veb,
                              emitter=np.exp(mix(np.log(low.junction.emitter), np.log(high.junction.emitter))),
                              base=np.exp(mix(np.log(low.junction.base), np.log(high.junction.base))))
    scalars = {name: float(mix(getattr(low, name), getattr(high, name)))
               for name in ("r1", "r2", "r3", "rs", "generator", "ratio_b")}
    return model.Point(celsius=celsius, ratio_a_veb=low.ratio_a_veb, ratio_a=mix(low.ratio_a, high.ratio_a),
                       junction=junction, units=low.units, segments=tuple(mix(low.segments, high.segments)),
                       code=low.code, **scalars)


def fine_points(points):
    grid = np.arange(points[0].celsius, points[-1].celsius + FINE_STEP / 2, FINE_STEP)
    return grid, [point_at(points, celsius) for celsius in grid]


def fine_curve(points, code=0):
    grid, fine = fine_points(points)
    return grid, np.array([model.solve(model.at_code(point, code)).vref for point in fine])


def code_rows(points, codes):
    """Vref at 27 C, I_b at 27 C and drift on the fine grid, for each code."""
    grid, fine = fine_points(points)
    typical = fine[int(np.argmin(np.abs(grid - REPORT_CELSIUS)))]
    if typical.celsius != REPORT_CELSIUS:
        raise RecordError(f"the fine grid has no point at {REPORT_CELSIUS:g} C")
    rows = {}
    for code in codes:
        vref = np.array([model.solve(model.at_code(point, code)).vref for point in fine])
        rows[code] = {"vref": float(vref[grid == REPORT_CELSIUS][0]), "drift": float(np.ptp(vref)),
                      "current_b": model.at_code(typical, code).current_b}
    return rows


def centred_codes(points):
    """The centring code at 27 C and the codes each side of it."""
    at = next(point for point in points if point.celsius == REPORT_CELSIUS)
    centre = model.centring_code({code: model.solve(model.at_code(at, code)).vref for code in model.TRIM_CODES})
    low = max(model.TRIM_CODES[0], centre - CENTRE_SPAN)
    high = min(model.TRIM_CODES[-1], centre + CENTRE_SPAN)
    return centre, range(low, high + 1)


def bow(celsius, values):
    """Largest departure from the straight line through both ends."""
    line = values[0] + (values[-1] - values[0]) * (celsius - celsius[0]) / (celsius[-1] - celsius[0])
    departure = values - line
    return float(departure[np.argmax(np.abs(departure))])


# ---------------------------------------------------------------------------
# Sensitivities
# ---------------------------------------------------------------------------

def slope(point, change):
    """dVref per unit relative change, by a central difference (V)."""
    return (model.solve(change(point, STEP)).vref - model.solve(change(point, -STEP)).vref) / (2 * STEP)


def sensitivities(point):
    def scale_b(item, step):
        segments = [segment * (1 + step) for segment in item.segments]
        return replace(item, ratio_b=item.ratio_b * (1 + step), segments=segments)

    def scale_a(item, step):
        return replace(item, ratio_a=item.ratio_a * (1 + step))

    def scale_generator(item, step):
        return replace(item, generator=item.generator * (1 + step))

    def scale_units(item, step):
        return replace(item, units=item.units * math.exp(step))

    generator = slope(point, scale_generator)
    m5b, m5a = slope(point, scale_b), slope(point, scale_a)
    # M3 moves I through ln K; a strong M4 lowers M3, M5a and M5b against it
    m3 = generator / math.log(GENERATOR_K)
    return {
        "M5b (I_b)":              m5b,
        "M5a (I_a)":              m5a,
        "M3 (through ln K)":      m3,
        "M4":                     -(m5a + m5b + m3),
        "generator I (I_a, I_b)": generator,
        "ln N (Q1 units)":        slope(point, scale_units),
    }, generator / (point.generator * point.rs)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def table(heading, rows):
    """A simple reStructuredText table."""
    cells = [heading] + rows
    widths = [max(len(row[index]) for row in cells) for index in range(len(heading))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(heading), rule, *map(line, rows), rule, ""])


def corner_records(folder):
    points = model.load_parameters(folder / "model_parameters.json")
    at = {point.celsius: point for point in points}
    if REPORT_CELSIUS not in at:
        raise RecordError(f"{folder}: no point at {REPORT_CELSIUS:g} C")
    point = at[REPORT_CELSIUS]
    solution = model.solve(point)
    celsius, vref = fine_curve(points)
    terms = [model.vref_terms(item, model.solve(item)) for item in points]
    coarse = np.array([item.celsius for item in points])
    noise = measure.read_table(folder / "model_noise.txt", NOISE_SHARES)
    shares = {name: model.integrated(noise["scale"], noise[name] ** 2) for name in NOISE_SHARES}
    buffer = measure.read_table(folder / "model_buffer_noise.txt", NOISE_SHARES + BUFFER_SHARES)
    buffer_shares = {name: model.integrated(buffer["scale"], buffer[name] ** 2) for name in BUFFER_SHARES}
    buffer_shares["vref"] = sum(model.integrated(buffer["scale"], buffer[name] ** 2) for name in NOISE_SHARES)
    offset = measure.read_table(folder / "buffer_op.txt", ("offset",))["offset"]
    if offset.size != 1:
        raise RecordError(f"{folder}: buffer_op.txt holds {offset.size} rows, one expected")
    centre, near = centred_codes(points)
    codes = model.TRIM_CODES if folder.name == TABLE_CORNER else near
    return {
        "point": point, "solution": solution, "terms": model.vref_terms(point, solution),
        "celsius": celsius, "vref": vref,
        "bows": {name: bow(coarse, np.array([item[name] for item in terms])) for name in ("ctat", "ptat", "dv", "base")},
        "sensitivities": sensitivities(point),
        "noise": shares,
        "buffer_noise": buffer_shares,
        "buffer_offset": float(offset[0]),
        "centre": centre, "near": near, "codes": code_rows(points, codes),
    }


def render(records):
    corners = list(records)
    millivolt = "{:.2f}".format
    out = [".. Generated by scripts/model_records.py from the model_blocks runs",
           "   (make records). Model figures from block parameters. Do not edit.", ""]

    out += ["Vref of the model at each corner, at the corner's supply, from 0 to 70 C in 1 C steps.", ""]
    rows = []
    for corner in corners:
        record = records[corner]
        vref = record["vref"] * 1e3
        peak = record["celsius"][np.argmax(vref)]
        rows.append([corner, millivolt(vref[0]), millivolt(vref[27]), millivolt(vref[-1]),
                     f"{np.ptp(vref):.3f}", f"{peak:.0f}"])
    out += [table(["corner", "0 C (mV)", "27 C (mV)", "70 C (mV)", "drift (mV)", "peak at (C)"], rows)]

    out += ["The terms of Vref at 27 C, with the base term split as P - Q.", ""]
    rows = []
    for corner in corners:
        record = records[corner]
        terms, solution, point = record["terms"], record["solution"], record["point"]
        rows.append([corner] + [millivolt(terms[name] * 1e3) for name in ("ctat", "ptat", "dv", "base", "p", "q")]
                    + [millivolt(solution.vref * 1e3), f"{solution.beta1:.2f}", f"{solution.beta2:.2f}",
                       f"{point.generator * 1e9:.1f}", f"{solution.s / solution.current_a:.3f}"])
    out += [table(["corner", "CTAT", "R1 I_b", "dV", "base", "P", "Q", "Vref", "beta1", "beta2", "I (nA)", "S/I_a"],
                  rows)]

    out += ["The bow of each term over 0 to 70 C (departure from its straight line at the worst point, mV).", ""]
    rows = [[corner] + [f"{records[corner]['bows'][name] * 1e3:+.3f}" for name in ("ctat", "ptat", "dv", "base")]
            + [f"{bow(records[corner]['celsius'], records[corner]['vref']) * 1e3:+.3f}"] for corner in corners]
    out += [table(["corner", "CTAT", "R1 I_b", "dV", "base", "Vref"], rows)]

    out += ["Sensitivity of Vref at 27 C, in mV per unit relative error of each current, and per unit change of"
            " ln N.", ""]
    names = list(records[corners[0]]["sensitivities"][0])
    rows = [[name] + [f"{records[corner]['sensitivities'][0][name] * 1e3:+.1f}" for corner in corners]
            for name in names]
    rows.append(["M1 or M2 offset (mV/mV)"] + [f"{records[corner]['sensitivities'][1]:+.3f}" for corner in corners])
    out += [table(["current"] + corners, rows)]

    out += code_tables(records)

    out += ["Output noise of the model from 10 Hz to 100 kHz, each share in uV rms, at code 0.", ""]
    rows = [[name] + [f"{math.sqrt(records[corner]['noise'][name]) * 1e6:.1f}" for corner in corners]
            for name in NOISE_SHARES]
    rows.append(["total"] + [f"{math.sqrt(sum(records[corner]['noise'].values())) * 1e6:.1f}" for corner in corners])
    out += [table(["share"] + corners, rows)]

    out += ["Noise of vref_buf in the model over the same band, in uV rms. The row vref holds every share above"
            " through the buffer's closed-loop gain, and bias the noise of pgate on the buffer's sources.", ""]
    rows = [[name] + [f"{math.sqrt(records[corner]['buffer_noise'][name]) * 1e6:.1f}" for corner in corners]
            for name in ("vref",) + BUFFER_SHARES]
    rows.append(["total"] + [f"{math.sqrt(sum(records[corner]['buffer_noise'].values())) * 1e6:.1f}"
                             for corner in corners])
    out += [table(["share"] + corners, rows)]

    out += ["Systematic offset of the buffer (vref_buf - vref) in the block run of the model, at the corner's"
            " supply and temperature.", ""]
    rows = [["offset (mV)"] + [f"{records[corner]['buffer_offset'] * 1e3:+.3f}" for corner in corners]]
    out += [table(["figure"] + corners, rows)]
    return "\n".join(out)


def code_tables(records):
    out = [f"Vref of the model at 27 C and its drift over 0 to 70 C in 1 C steps at every trim code at"
           f" {TABLE_CORNER}, with the step from the code below. These are model figures, solved from block parameters alone, and"
           " no top-cell simulation enters them.", ""]
    rows = []
    codes = records[TABLE_CORNER]["codes"]
    for code in model.TRIM_CODES:
        row = codes[code]
        step = f"{(row['vref'] - codes[code - 1]['vref']) * 1e3:.3f}" if code - 1 in codes else ""
        rows.append([f"{code:+d}", "".join(map(str, model.trim_bits(code))), f"{row['current_b'] * 1e9:.2f}",
                     f"{row['vref'] * 1e3:.2f}", step, f"{row['drift'] * 1e3:.3f}"])
    out += [table(["code", "trim4..0", "I_b (nA)", "Vref (mV)", "step (mV)", "drift (mV)"], rows)]

    out += ["The codes near the centring code of each corner, the code whose model Vref at 27 C lies nearest"
            f" {model.TRIM_TARGET * 1e3:.0f} mV. These are model figures as well.", ""]
    rows = []
    for corner, record in records.items():
        for code in record["near"]:
            row = record["codes"][code]
            rows.append([corner, f"{code:+d}",
                         "yes" if code == record["centre"] else "", f"{row['vref'] * 1e3:.2f}",
                         f"{row['drift'] * 1e3:.3f}"])
    out += [table(["corner", "code", "centring", "Vref (mV)", "drift (mV)"], rows)]
    return out


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model tables of every corner.")
    parser.add_argument("runs", type=Path, help="folder of the model_blocks runs, one folder a corner")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    try:
        records = {corner: corner_records(options.runs / corner) for corner in CORNERS}
    except (model.ModelError, measure.MeasureError, RecordError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 2
    options.output.write_text(render(records))
    return 0


if __name__ == "__main__":
    sys.exit(main())
