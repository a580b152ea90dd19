# ---------------------------------------------------------------------------
# test_model.py    core equations and parameter files of the model
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ilmref import measure, model

CASES = Path(__file__).parent / "cases"

CELSIUS = 27.0
VT = measure.thermal_voltage(CELSIUS)
SATURATION = 1e-17                 # A, ideal unit
VEB_GRID = np.arange(0.30, 0.90, 0.0005)


def ideal_junction(beta=1e9):
    emitter = SATURATION * np.exp(VEB_GRID / VT)
    return model.Junction(veb=VEB_GRID, emitter=emitter, base=emitter / (beta + 1.0))


def ideal_point(**changes):
    values = dict(celsius=CELSIUS, r1=720e3, r2=4.86e6, r3=45e3, rs=930e3, generator=180e-9,
                  ratio_a_veb=[0.3, 1.5], ratio_a=[2.2, 2.2], ratio_b=1.0,
                  junction=ideal_junction(), units=8)
    values.update(changes)
    return model.Point(**values)


def closed_form(point):
    """Vref with beta infinite: dV = R3 I_b, S splits by exp(dV/VT)/N."""
    current_a, current_b = point.ratio_a[0] * point.generator, point.current_b
    dv = point.r3 * current_b

    def residual(veb2):
        emitter2 = SATURATION * math.exp(veb2 / VT)
        emitter1 = point.units * SATURATION * math.exp((veb2 - dv) / VT)
        return current_a - veb2 / point.r2 - emitter1 - emitter2

    veb2 = brentq(residual, 0.3, 0.9, xtol=1e-13)
    return point.r1 / point.r2 * veb2 + (point.r1 + point.r3) * current_b, veb2


# ---------------------------------------------------------------------------
# Ideal devices
# ---------------------------------------------------------------------------

def test_infinite_beta_reduces_to_veb_fraction_and_generator_term():
    point = ideal_point()
    solution = model.solve(point)
    expected = point.r1 / point.r2 * solution.veb2 + (point.r1 + point.r3) * point.current_b
    assert solution.vref == pytest.approx(expected, abs=1e-7)
    assert solution.vref == pytest.approx(closed_form(point)[0], abs=1e-7)


def test_pair_obeys_vt_ln_n():
    solution = model.solve(ideal_point())
    collector1 = solution.emitter1 - solution.base1
    collector2 = solution.emitter2 - solution.base2
    assert solution.dv == pytest.approx(VT * math.log(8 * collector2 / collector1), abs=1e-7)
    assert solution.dv == pytest.approx(45e3 * 180e-9, abs=1e-7)


def test_double_r1_adds_its_own_terms():
    point = ideal_point()
    single = model.solve(point)
    double = model.solve(replace(point, r1=2 * point.r1))
    terms = point.r1 / point.r2 * single.veb2 + point.r1 * point.current_b
    assert double.vref - single.vref == pytest.approx(terms, abs=1e-7)
    assert double.vref - single.vref == pytest.approx(0.214, abs=0.01)


@pytest.mark.parametrize("change", [
    {"ratio_b": 2.0},
    {"generator": 360e-9},
    {"units": 64},
    {"r2": 2 * 4.86e6},
    {"r3": 2 * 45e3},
])
def test_factor_of_two_moves_vref_as_equations_give(change):
    point = ideal_point()
    changed = ideal_point(**change)
    moved = model.solve(changed).vref - model.solve(point).vref
    assert moved == pytest.approx(closed_form(changed)[0] - closed_form(point)[0], abs=1e-7)
    assert abs(moved) > 1e-3


def test_double_generator_current_doubles_ptat_terms():
    point = ideal_point()
    single, double = model.solve(point), model.solve(ideal_point(generator=360e-9))
    ptat = (point.r1 + point.r3) * point.current_b
    veb_shift = point.r1 / point.r2 * (double.veb2 - single.veb2)
    assert double.vref - single.vref == pytest.approx(ptat + veb_shift, abs=1e-7)
    # S = I_a - VEB2/R2 more than doubles, so VEB2 rises by more than VT ln 2
    assert double.veb2 - single.veb2 > VT * math.log(2)


def test_double_n_moves_vref_by_pair_share_only():
    single, double = model.solve(ideal_point()), model.solve(ideal_point(units=64))
    # ln N doubles, dV stays R3 I_b, and only VEB2 falls
    assert double.dv == pytest.approx(single.dv, abs=1e-7)
    assert double.vref - single.vref == pytest.approx(720e3 / 4.86e6 * (double.veb2 - single.veb2), abs=1e-7)
    assert double.vref < single.vref


# ---------------------------------------------------------------------------
# Finite beta
# ---------------------------------------------------------------------------

def test_finite_beta_meets_every_node_equation():
    point = ideal_point(junction=ideal_junction(beta=10.0))
    solution = model.solve(point)
    current_r1 = solution.v_nb / point.r1
    current_r2 = (solution.v_ia - solution.v_nb) / point.r2
    current_r3 = (solution.vref - solution.v_nb) / point.r3
    assert solution.current_a == pytest.approx(solution.s + current_r2, rel=1e-9)
    assert current_r3 == pytest.approx(point.current_b + solution.base1, rel=1e-7)
    assert current_r1 == pytest.approx(current_r2 + current_r3 + solution.base2, rel=1e-7)
    assert solution.beta1 == pytest.approx(10.0) and solution.beta2 == pytest.approx(10.0)


def test_base_term_raises_vref_by_r1_times_base_currents():
    ideal, real = model.solve(ideal_point()), model.solve(ideal_point(junction=ideal_junction(beta=10.0)))
    terms = model.vref_terms(ideal_point(), real)
    assert terms["base"] == pytest.approx(720e3 * (real.base1 + real.base2))
    assert terms["base"] == pytest.approx(terms["p"] - terms["q"], rel=1e-9)
    assert real.vref > ideal.vref + 0.5 * terms["base"]


def test_current_injected_at_vref_acts_as_more_i_b():
    point = ideal_point()
    step = 1e-10
    moved = model.solve(point, model.Injection(vref=step)).vref - model.solve(point).vref
    expected = closed_form(ideal_point(ratio_b=1.0 + step / point.generator))[0] - closed_form(point)[0]
    assert moved == pytest.approx(expected, rel=1e-3)
    assert moved / step > 720e3 + 45e3


def test_mirror_table_is_not_extrapolated():
    point = ideal_point(ratio_a_veb=[0.9, 1.0])
    with pytest.raises(model.ModelError):
        model.solve(point)


@pytest.mark.parametrize("columns", [
    dict(veb=[0.3, 0.5, 0.4], emitter=[1e-12, 1e-9, 1e-6], base=[1e-13, 1e-10, 1e-7]),
    dict(veb=[0.3, 0.4, 0.5], emitter=[1e-12, 1e-9, 1e-6], base=[1e-13, 0.0, 1e-7]),
    dict(veb=[0.3, 0.4], emitter=[1e-12, 1e-9], base=[1e-13, 1e-10]),
    dict(veb=[0.3, 0.4, 0.5], emitter=[1e-12, 1e-9, 1e-6], base=[1e-11, 1e-8, 2e-6]),
])
def test_malformed_junction_fails(columns):
    with pytest.raises(model.ModelError):
        model.Junction(**columns)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def record(point):
    return {
        "celsius": point.celsius, "r1": point.r1, "r2": point.r2, "r3": point.r3, "rs": point.rs,
        "generator": point.generator, "ratio_a_veb": point.ratio_a_veb.tolist(), "ratio_a": point.ratio_a.tolist(),
        "ratio_b": point.ratio_b, "units": point.units,
        "junction": {"veb": point.junction.veb.tolist(), "emitter": point.junction.emitter.tolist(),
                     "base": point.junction.base.tolist()},
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    points = [ideal_point(celsius=0.0), ideal_point(celsius=70.0)]
    path.write_text(json.dumps({"points": [record(point) for point in points]}))
    loaded = model.load_parameters(path)
    assert [point.celsius for point in loaded] == [0.0, 70.0]
    assert model.solve(loaded[1]).vref == pytest.approx(model.solve(points[1]).vref, abs=1e-12)


@pytest.mark.parametrize("case", [
    "model_parameters_text.json",
    "model_parameters_no_points.json",
    "model_parameters_missing_key.json",
    "model_parameters_not_number.json",
    "model_parameters_negative_resistor.json",
    "model_parameters_falling_temperature.json",
])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(model.ModelError):
        model.load_parameters(CASES / case)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "model_parameters.json")
    assert model.main([str(tmp_path / "model_parameters.json")]) == 2


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

FREQUENCY = np.logspace(1, 5, 81)


def sources(**changes):
    flat = np.full(FREQUENCY.shape, 1e-14)
    values = dict(frequency=FREQUENCY, current_b={"m5b": flat, "m4": flat}, current_a={"m5a": flat},
                  base1=flat, collector1=flat, base2=flat, collector2=flat, capacitance=2e-12)
    values.update(changes)
    return model.NoiseSources(**values)


def test_transfers_match_the_equations():
    point = ideal_point()
    into_ia, into_vref, into_nb = model.transfers(point)
    # with beta infinite, current into nb leaves through R1 alone
    assert into_nb == pytest.approx(point.r1, rel=1e-4)
    step = 1e-10
    more_b = closed_form(ideal_point(ratio_b=1.0 + step / point.generator))[0] - closed_form(point)[0]
    more_a = closed_form(ideal_point(ratio_a=[2.2 + step / point.generator] * 2))[0] - closed_form(point)[0]
    assert into_vref == pytest.approx(more_b / step, rel=1e-3)
    assert into_ia == pytest.approx(more_a / step, rel=1e-3)


def test_r1_thermal_share_is_4ktr1_below_the_pole():
    point = ideal_point()
    shares, pole = model.noise_shares(point, sources())
    expected = 4 * model.BOLTZMANN * (CELSIUS + model.KELVIN) * point.r1
    assert shares["r1"][0] == pytest.approx(expected, rel=1e-3)
    assert shares["r1"][-1] == pytest.approx(expected / (1 + (1e5 / pole) ** 2), rel=1e-3)
    assert pole == pytest.approx(1 / (2 * math.pi * model.transfers(point)[1] * 2e-12), rel=1e-6)


def test_doubled_density_quadruples_its_share_alone():
    point = ideal_point()
    single, _ = model.noise_shares(point, sources())
    double, _ = model.noise_shares(point, sources(base1=np.full(FREQUENCY.shape, 2e-14),
                                                  collector1=np.full(FREQUENCY.shape, 2e-14)))
    assert double["q1"] == pytest.approx(4 * single["q1"])
    assert double["q2"] == pytest.approx(single["q2"])


def test_generator_noise_reaches_both_mirror_outputs():
    point = ideal_point()
    into_ia, into_vref, _ = model.transfers(point)
    shares, _ = model.noise_shares(point, sources())
    ratio = 2.2 / 1.0
    assert shares["m4"][0] == pytest.approx((into_vref + ratio * into_ia) ** 2 * 1e-28, rel=1e-6)
    assert shares["m5b"][0] == pytest.approx(into_vref ** 2 * 1e-28, rel=1e-6)


def test_flicker_integrates_to_its_log_ratio():
    density = 1e-12 / FREQUENCY
    assert model.integrated(FREQUENCY, density) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


@pytest.mark.parametrize("changes", [
    {"frequency": FREQUENCY[::-1]},
    {"base1": np.full(10, 1e-14)},
    {"current_b": {"m4": np.full(FREQUENCY.shape, 1e-14)}},
])
def test_malformed_noise_sources_fail(changes):
    with pytest.raises(model.ModelError):
        sources(**changes)


def test_spectrum_off_the_band_fails():
    with pytest.raises(model.ModelError):
        model.integrated(FREQUENCY[:-5], np.full(76, 1e-16))
