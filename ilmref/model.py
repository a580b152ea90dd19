# ---------------------------------------------------------------------------
# model.py    equations of the ilmref reference over temperature
# ---------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ilmref import measure
from ilmref.measure import BOLTZMANN, TRIM_CODES, TRIM_PINS, TRIM_TARGET

KELVIN = 273.15

# Noise band of the specification (Hz) and the load on vref (F)
BAND = (10.0, 100e3)
LOAD_CAPACITANCE = 2e-12

SEGMENT_NOISE = 1e-4            # share of I that a switched-off segment may read


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parameters at one temperature
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Junction:
    """One pnp_05v5 unit: emitter and base current against VEB."""
    veb: np.ndarray
    emitter: np.ndarray
    base: np.ndarray

    def __post_init__(self):
        for name in ("veb", "emitter", "base"):
            values = np.asarray(getattr(self, name), dtype=float)
            object.__setattr__(self, name, values)
        if not (self.veb.ndim == 1 and self.veb.size >= 3 and self.veb.shape == self.emitter.shape == self.base.shape):
            raise ModelError("junction table needs three equal columns of three or more rows")
        if np.any(np.diff(self.veb) <= 0) or np.any(np.diff(self.emitter) <= 0):
            raise ModelError("junction table must rise in VEB and emitter current")
        if np.any(self.base <= 0) or np.any(self.emitter <= self.base):
            raise ModelError("junction table needs 0 < base current < emitter current")

    def emitter_at(self, veb):
        return float(np.exp(np.interp(veb, self.veb, np.log(self.emitter))))

    def base_at(self, veb):
        return float(np.exp(np.interp(veb, self.veb, np.log(self.base))))

    def beta_at(self, veb):
        base = self.base_at(veb)
        return (self.emitter_at(veb) - base) / base

    def bounds(self):
        return float(self.veb[0]), float(self.veb[-1])


@dataclass(frozen=True)
class Point:
    """Block parameters at one temperature of one corner."""
    celsius: float
    r1: float                     # nb to vss (ohm)
    r2: float                     # ia to nb
    r3: float                     # vref to nb
    rs: float                     # generator degeneration
    generator: float              # I, the current of M4 and M2 (A)
    ratio_a_veb: np.ndarray       # V(ia) grid of the M5a ratio (V)
    ratio_a: np.ndarray           # I_a / I at each V(ia)
    ratio_b: float                # fixed fingers of M5b / I
    junction: Junction
    units: int = 8                # Q1 units against one Q2 unit
    segments: tuple = ()          # trim segments through their switches / I, sign first
    code: int = 0                 # trim code, not a block parameter

    def __post_init__(self):
        object.__setattr__(self, "ratio_a_veb", np.asarray(self.ratio_a_veb, dtype=float))
        object.__setattr__(self, "ratio_a", np.asarray(self.ratio_a, dtype=float))
        object.__setattr__(self, "segments", tuple(float(value) for value in self.segments))
        for name in ("r1", "r2", "r3", "rs", "generator", "ratio_b"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} is {value!r} at {self.celsius} C")
        if self.ratio_a.size < 2 or self.ratio_a.shape != self.ratio_a_veb.shape or np.any(self.ratio_a <= 0):
            raise ModelError(f"M5a ratio table is malformed at {self.celsius} C")
        if self.units < 1:
            raise ModelError(f"{self.units} Q1 units")

        # A point without segments is a mirror without the trim, at code 0.
        if self.segments and len(self.segments) != len(TRIM_PINS):
            raise ModelError(f"{len(self.segments)} trim segments at {self.celsius} C, "
                             f"{len(TRIM_PINS)} expected")
        # A dead segment is a result that the steps show, a negative one is not
        if not all(math.isfinite(value) and value >= -SEGMENT_NOISE for value in self.segments):
            raise ModelError(f"a trim segment carries a negative current at {self.celsius} C")
        if self.code not in TRIM_CODES or (self.code and not self.segments):
            raise ModelError(f"no trim code {self.code} at {self.celsius} C")

    def current_a(self, v_ia):
        low, high = self.ratio_a_veb[0], self.ratio_a_veb[-1]
        if not low <= v_ia <= high:
            raise ModelError(f"V(ia) = {v_ia:.4f} V lies outside the M5a table ({low:g} to {high:g} V)")
        return float(np.interp(v_ia, self.ratio_a_veb, self.ratio_a)) * self.generator

    @property
    def current_b(self):
        """I_b: the fixed fingers of M5b and every segment that the code turns on."""
        ratio = self.ratio_b
        if self.segments:
            ratio += sum(segment for segment, on in zip(self.segments, segments_on(self.code)) if on)
        return ratio * self.generator


def trim_bits(code):
    """Levels of trim4..trim0 for a code, 1 at vdd."""
    if code not in TRIM_CODES:
        raise ModelError(f"no trim code {code}")
    word = code % 32
    return tuple((word >> bit) & 1 for bit in range(4, -1, -1))


def segments_on(code):
    """Segments into vref: the sign segment while trim4 is low, each other one with its bit."""
    sign, *low = trim_bits(code)
    return (not sign, *(bool(bit) for bit in low))


def at_code(point, code):
    return replace(point, code=code)


# ---------------------------------------------------------------------------
# Core equations
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Solution:
    celsius: float
    vref: float
    v_nb: float
    v_ia: float
    veb1: float
    veb2: float
    current_a: float              # I_a
    current_b: float              # I_b
    emitter1: float               # all eight Q1 units
    emitter2: float
    base1: float
    base2: float
    beta1: float
    beta2: float

    @property
    def dv(self):
        return self.veb2 - self.veb1

    @property
    def s(self):
        return self.emitter1 + self.emitter2


@dataclass(frozen=True)
class Injection:
    """Small currents added at the core nodes (A), for sensitivities and noise."""
    ia: float = 0.0
    vref: float = 0.0
    nb: float = 0.0


def solve_split(point, veb2, current_b, injection):
    """(1) and (2): VEB1 such that dV = VEB2 - VEB1 = R3 (I_b + I_B1)."""
    def residual(veb1):
        base1 = point.units * point.junction.base_at(veb1)
        return veb2 - veb1 - point.r3 * (current_b + injection.vref + base1)

    low, _ = point.junction.bounds()
    return brentq(residual, low, veb2 + 0.2, xtol=1e-12)


def solve_core(point, v_ia, injection):
    """(5): VEB2 such that S = I_a - VEB2/R2 flows in the two emitters."""
    current_a = point.current_a(v_ia) + injection.ia
    current_b = point.current_b
    junction = point.junction

    def residual(veb2):
        veb1 = solve_split(point, veb2, current_b, injection)
        return current_a - veb2 / point.r2 - point.units * junction.emitter_at(veb1) - junction.emitter_at(veb2)

    low, high = junction.bounds()
    try:
        veb2 = brentq(residual, low + 0.05, high, xtol=1e-12)
    except ValueError:
        raise ModelError(f"no core solution at {point.celsius} C within VEB {low:g} to {high:g} V") from None
    veb1 = solve_split(point, veb2, current_b, injection)
    base1 = point.units * junction.base_at(veb1)
    base2 = junction.base_at(veb2)

    # (4): R1 carries the current of R2, of R3 and the base current of Q2
    v_nb = point.r1 * (veb2 / point.r2 + current_b + injection.vref + base1 + base2 + injection.nb)
    vref = v_nb + veb2 - veb1
    return Solution(
        celsius=point.celsius, vref=vref, v_nb=v_nb, v_ia=v_nb + veb2, veb1=veb1, veb2=veb2,
        current_a=current_a, current_b=current_b,
        emitter1=point.units * junction.emitter_at(veb1), emitter2=junction.emitter_at(veb2),
        base1=base1, base2=base2,
        beta1=junction.beta_at(veb1), beta2=junction.beta_at(veb2))


def solve(point, injection=Injection(), tolerance=1e-9):
    """Vref at one temperature. V(ia) sets I_a through the output conductance of M5a."""
    v_ia = float(np.mean(point.ratio_a_veb))
    for _ in range(50):
        solution = solve_core(point, v_ia, injection)
        if abs(solution.v_ia - v_ia) < tolerance:
            return solution
        v_ia = solution.v_ia
    raise ModelError(f"V(ia) does not settle at {point.celsius} C")


def vref_terms(point, solution):
    """The four terms of (4), and the base term split as B = P - Q."""
    base = solution.base1 + solution.base2
    beta = solution.s / base - 1.0
    return {
        "ctat": point.r1 / point.r2 * solution.veb2,
        "ptat": point.r1 * solution.current_b,
        "dv":   solution.dv,
        "base": point.r1 * base,
        "p":    point.r1 * solution.current_a / (beta + 1.0),
        "q":    point.r1 / point.r2 * solution.veb2 / (beta + 1.0),
    }


# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------

def code_figures(points, celsius, codes=TRIM_CODES):
    """Vref at celsius and its peak to peak over the points, for each code (V)."""
    at = [point.celsius for point in points]
    if celsius not in at:
        raise ModelError(f"no model point at {celsius:g} C")
    figures = {}
    for code in codes:
        vrefs = np.array([solve(at_code(point, code)).vref for point in points])
        figures[code] = (float(vrefs[at.index(celsius)]), float(np.ptp(vrefs)))
    return figures


def centring_code(vrefs, target=TRIM_TARGET):
    """Code whose Vref lies nearest the target, the lower one on a tie."""
    if not vrefs:
        raise ModelError("no codes to centre")
    return min(vrefs, key=lambda code: (abs(vrefs[code] - target), code))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

# I_b groups that reach vref alone: M5b with its segments, the trim
# switches in series with them, and the buffer, whose noise enters vref
# through the gate of its input pair. Every other group of the I_b summary
# reaches I_a and I_b alike through pgate.
INTO_VREF = ("m5b", "switches", "buffer")


@dataclass(frozen=True)
class NoiseSources:
    """Noise current densities from the block benches (A/sqrt(Hz))."""
    frequency: np.ndarray
    current_b: dict               # I_b noise of each device group
    current_a: dict               # I_a noise of each device group
    base1: np.ndarray             # one Q1 unit at its own current
    collector1: np.ndarray
    base2: np.ndarray             # Q2
    collector2: np.ndarray
    capacitance: float = LOAD_CAPACITANCE   # on vref (F)

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise ModelError("noise frequencies must rise")
        arrays = [self.base1, self.collector1, self.base2, self.collector2,
                  *self.current_b.values(), *self.current_a.values()]
        if any(np.shape(array) != frequency.shape for array in arrays):
            raise ModelError("a noise density is not on the frequency grid")
        if "m5b" not in self.current_b or "m5a" not in self.current_a:
            raise ModelError("noise of M5b and M5a is missing")


def transfers(point, step=1e-10):
    """dVref per ampere injected into ia, vref and nb (ohm)."""
    def vref(**injection):
        return solve(point, Injection(**injection), tolerance=1e-12).vref

    return tuple((vref(**{node: step}) - vref(**{node: -step})) / (2 * step) for node in ("ia", "vref", "nb"))


def noise_shares(point, sources):
    """Output noise density of each share at vref (V^2/Hz) and the output pole (Hz)."""
    solution = solve(point)
    into_ia, into_vref, into_nb = transfers(point)
    pole = 1.0 / (2 * math.pi * into_vref * sources.capacitance)
    shape = 1.0 / (1.0 + (sources.frequency / pole) ** 2)
    thermal = 4 * BOLTZMANN * (point.celsius + KELVIN)

    # a pgate fluctuation moves I_a and I_b together, in their own ratio
    ratio = solution.current_a / solution.current_b
    generator = into_vref + ratio * into_ia

    shares = {
        "q1": point.units * ((into_ia - into_vref) ** 2 * sources.base1 ** 2 + into_ia ** 2 * sources.collector1 ** 2),
        "q2": (into_ia - into_nb) ** 2 * sources.base2 ** 2 + into_ia ** 2 * sources.collector2 ** 2,
        "m5a": into_ia ** 2 * sources.current_a["m5a"] ** 2,
    }
    for group, density in sources.current_b.items():
        if group in INTO_VREF:
            shares[group] = into_vref ** 2 * density ** 2
        elif group != "m5a":
            shares[group] = generator ** 2 * density ** 2
    shares |= {
        "r1": thermal / point.r1 * into_nb ** 2 * np.ones_like(shape),
        "r2": thermal / point.r2 * (into_ia - into_nb) ** 2 * np.ones_like(shape),
        "r3": thermal / point.r3 * (into_vref - into_nb) ** 2 * np.ones_like(shape),
    }
    return {name: density * shape for name, density in shares.items()}, pole


# ---------------------------------------------------------------------------
# Buffer
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Buffer:
    """The buffer from its block run, its input held at the model's Vref."""
    offset: float                 # vref_buf - vref (V)
    frequency: np.ndarray
    gain: np.ndarray              # |vref_buf / vref| of the closed loop
    shares: dict                  # own noise density of each group at vref_buf (V/sqrt(Hz))

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        gain = np.asarray(self.gain, dtype=float)
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "gain", gain)
        if not math.isfinite(self.offset):
            raise ModelError(f"buffer offset is {self.offset!r}")
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise ModelError("buffer frequencies must rise")
        if gain.shape != frequency.shape or np.any(~np.isfinite(gain)) or np.any(gain < 0):
            raise ModelError("buffer gain is not a magnitude on the frequency grid")
        if not self.shares or any(np.shape(density) != frequency.shape for density in self.shares.values()):
            raise ModelError("a buffer noise density is not on the frequency grid")


def buffer_noise_shares(vref_shares, frequency, buffer):
    """Density of each share at vref_buf (V^2/Hz): those of vref through the
    closed-loop gain, and the buffer's own groups beside them."""
    if not np.allclose(frequency, buffer.frequency):
        raise ModelError("the buffer run is not on the noise frequency grid")
    common = set(vref_shares) & set(buffer.shares)
    if common:
        raise ModelError(f"share {sorted(common)[0]} of vref and of the buffer")
    shares = {name: density * buffer.gain ** 2 for name, density in vref_shares.items()}
    return shares | {name: np.asarray(density) ** 2 for name, density in buffer.shares.items()}


def integrated(frequency, density):
    """Noise power of a density over BAND (V^2)."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not (math.isclose(frequency[0], BAND[0]) and math.isclose(frequency[-1], BAND[1])):
        raise ModelError("noise spectrum does not span the band")
    try:
        return measure.band_power(frequency, density)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

# The code is the model's input, so a parameter file holds every other field.
POINT_KEYS = {item.name for item in fields(Point)} - {"code"}


def point_from_record(record):
    if not isinstance(record, dict):
        raise ModelError("a point is not a table")
    missing = POINT_KEYS - set(record)
    extra = set(record) - POINT_KEYS
    if missing or extra:
        raise ModelError(f"point keys: missing {sorted(missing)}, unknown {sorted(extra)}")
    junction = record["junction"]
    if not isinstance(junction, dict) or set(junction) != {"veb", "emitter", "base"}:
        raise ModelError("junction needs veb, emitter and base")
    try:
        values = {name: float(record[name]) for name in ("celsius", "r1", "r2", "r3", "rs", "generator", "ratio_b")}
        arrays = {name: np.asarray(record[name], dtype=float) for name in ("ratio_a_veb", "ratio_a", "segments")}
        table = {name: np.asarray(junction[name], dtype=float) for name in ("veb", "emitter", "base")}
        units = int(record["units"])
    except (TypeError, ValueError):
        raise ModelError("a point holds a value that is not a number") from None
    if not all(np.all(np.isfinite(array)) for array in [*arrays.values(), *table.values()]):
        raise ModelError("a point holds a value that is not finite")
    segments = arrays.pop("segments")
    if segments.shape != (len(TRIM_PINS),):
        raise ModelError(f"a point holds {segments.size} trim segments, {len(TRIM_PINS)} expected")
    return Point(**values, **arrays, units=units, segments=tuple(segments), junction=Junction(**table))


def load_parameters(path):
    """Points of one corner, in rising temperature, from a model_parameters.json."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path.name}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("points"), list) or not data["points"]:
        raise ModelError(f"{path.name}: no points")
    points = [point_from_record(record) for record in data["points"]]
    celsius = [point.celsius for point in points]
    if any(later <= earlier for earlier, later in zip(celsius, celsius[1:])):
        raise ModelError(f"{path.name}: temperatures do not rise")
    return points


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) not in (1, 2):
        print("usage: python3 -m ilmref.model MODEL_PARAMETERS.json [CODE]", file=sys.stderr)
        return 2
    try:
        code = int(arguments[1]) if len(arguments) == 2 else 0
    except ValueError:
        print(f"model: trim code {arguments[1]!r} is not a number", file=sys.stderr)
        return 2
    try:
        points = load_parameters(arguments[0])
        print(f"{'T (C)':>6} {'Vref (mV)':>10} {'ctat':>8} {'ptat':>8} {'dV':>7} {'base':>7} {'beta1':>6} {'beta2':>6}")
        for point in points:
            point = at_code(point, code)
            solution = solve(point)
            terms = vref_terms(point, solution)
            print(f"{point.celsius:6.1f} {solution.vref * 1e3:10.3f} {terms['ctat'] * 1e3:8.3f} "
                  f"{terms['ptat'] * 1e3:8.3f} {terms['dv'] * 1e3:7.3f} {terms['base'] * 1e3:7.3f} "
                  f"{solution.beta1:6.2f} {solution.beta2:6.2f}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
