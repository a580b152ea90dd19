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

import script_module
from ilmref import measure, model

CASES = Path(__file__).parent / "cases"
records = script_module.load("model_records")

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
# Trim codes
# ---------------------------------------------------------------------------

# one finger of M5b carries I/200, as at code 0 with 200 fingers into vref
FINGER = 1.0 / 200
FIXED_FINGERS = 168
SEGMENT_FINGERS = (32, 16, 8, 4, 2)


def trimmed_point(**changes):
    values = dict(ratio_b=FIXED_FINGERS * FINGER, segments=[count * FINGER for count in SEGMENT_FINGERS])
    values.update(changes)
    return ideal_point(**values)


@pytest.mark.parametrize("code, bits", [
    (0, (0, 0, 0, 0, 0)),
    (1, (0, 0, 0, 0, 1)),
    (15, (0, 1, 1, 1, 1)),
    (-1, (1, 1, 1, 1, 1)),
    (-16, (1, 0, 0, 0, 0)),
    (-6, (1, 1, 0, 1, 0)),
])
def test_pins_of_a_code(code, bits):
    assert model.trim_bits(code) == bits
    assert model.segments_on(code) == (not bits[0], *(bool(bit) for bit in bits[1:]))


@pytest.mark.parametrize("code", [16, -17, 0.5])
def test_code_outside_five_bits_fails(code):
    with pytest.raises(model.ModelError):
        model.trim_bits(code)
    with pytest.raises(model.ModelError):
        trimmed_point(code=code)


def test_fingers_into_vref_are_200_plus_twice_the_code():
    point = trimmed_point()
    for code in model.TRIM_CODES:
        fingers = (200 + 2 * code) * FINGER * point.generator
        assert model.at_code(point, code).current_b == pytest.approx(fingers, rel=1e-12), code


def test_end_codes_against_the_finger_count():
    point = trimmed_point()
    low, high = model.at_code(point, -16), model.at_code(point, 15)
    assert low.current_b == pytest.approx(168 * FINGER * point.generator, rel=1e-12)
    assert high.current_b == pytest.approx(230 * FINGER * point.generator, rel=1e-12)
    expected_low = closed_form(ideal_point(ratio_b=168 * FINGER))[0]
    expected_high = closed_form(ideal_point(ratio_b=230 * FINGER))[0]
    assert model.solve(low).vref == pytest.approx(expected_low, abs=1e-7)
    assert model.solve(high).vref == pytest.approx(expected_high, abs=1e-7)
    # 62 fingers of 0.9 nA through R1 + R3, about 43 mV
    assert model.solve(high).vref - model.solve(low).vref == pytest.approx(0.0427, abs=0.001)


def test_code_zero_is_the_untrimmed_mirror():
    untrimmed = model.solve(ideal_point()).vref
    assert model.solve(trimmed_point()).vref == pytest.approx(untrimmed, abs=1e-9)


@pytest.mark.parametrize("index, code", [(0, 0), (0, 15), (1, 8), (4, -15), (4, 1)])
def test_double_segment_moves_vref_as_equations_give(index, code):
    point = model.at_code(trimmed_point(), code)
    segments = list(point.segments)
    segments[index] *= 2
    doubled = replace(point, segments=segments)
    added = SEGMENT_FINGERS[index] * FINGER
    moved = model.solve(doubled).vref - model.solve(point).vref
    expected = (closed_form(ideal_point(ratio_b=point.current_b / point.generator + added))[0]
                - closed_form(ideal_point(ratio_b=point.current_b / point.generator))[0])
    assert moved == pytest.approx(expected, abs=1e-7)
    assert moved > 0.0008


@pytest.mark.parametrize("index, code", [(0, -16), (1, 0), (4, -16)])
def test_segment_that_is_off_leaves_vref(index, code):
    point = model.at_code(trimmed_point(), code)
    segments = list(point.segments)
    segments[index] *= 2
    assert model.solve(replace(point, segments=segments)).vref == pytest.approx(model.solve(point).vref, abs=1e-12)


@pytest.mark.parametrize("changes", [
    {"segments": [0.16, 0.08, 0.04, 0.02]},
    {"segments": [0.16, 0.08, -0.04, 0.02, 0.01]},
    {"segments": [0.16, 0.08, math.nan, 0.02, 0.01]},
    {"segments": [], "code": 3},
])
def test_malformed_segments_fail(changes):
    with pytest.raises(model.ModelError):
        trimmed_point(**changes)


def test_code_figures_give_vref_and_drift_of_each_code():
    cold = trimmed_point(celsius=0.0, r3=40e3)
    typical = trimmed_point()
    hot = trimmed_point(celsius=70.0, r3=50e3)
    figures = model.code_figures([cold, typical, hot], 27.0, codes=(-16, 0, 15))
    for code in (-16, 0, 15):
        vrefs = [model.solve(model.at_code(point, code)).vref for point in (cold, typical, hot)]
        assert figures[code] == pytest.approx((vrefs[1], max(vrefs) - min(vrefs)), abs=1e-12)
    # R3 I_b grows with the code, so the rise of R3 grows with it
    assert figures[15][1] > figures[0][1] > figures[-16][1] > 0
    with pytest.raises(model.ModelError):
        model.code_figures([cold, hot], 27.0)


def test_command_takes_a_code(tmp_path, capsys):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"points": [record(trimmed_point())]}))
    assert model.main([str(path), "15"]) == 0
    row = capsys.readouterr().out.splitlines()[1].split()
    assert float(row[1]) == pytest.approx(model.solve(model.at_code(trimmed_point(), 15)).vref * 1e3, abs=1e-3)
    assert model.main([str(path), "fifteen"]) == 2
    assert model.main([str(path), "16"]) == 2


@pytest.mark.parametrize("vrefs, centre", [
    ({-1: 0.1692, 0: 0.1701, 1: 0.1709}, 0),
    ({-1: 0.1709, 0: 0.1701, 1: 0.1692}, 0),
    ({-1: 0.1688, 0: 0.1696, 1: 0.1703}, 1),
    ({-1: 0.1703, 0: 0.1696, 1: 0.1688}, -1),
    ({-1: 0.1690, 0: 0.1695, 1: 0.1705}, 0),
])
def test_centring_code_is_nearest_the_target_and_the_lower_on_a_tie(vrefs, centre):
    assert model.centring_code(vrefs) == centre


def test_centring_code_of_no_codes_fails():
    with pytest.raises(model.ModelError):
        model.centring_code({})


# ---------------------------------------------------------------------------
# Model records
# ---------------------------------------------------------------------------

def record_points():
    return [trimmed_point(celsius=0.0, r3=40e3), trimmed_point(), trimmed_point(celsius=70.0, r3=50e3)]


def test_records_interpolate_the_segments():
    cold, _, hot = record_points()
    hot = replace(hot, segments=[2 * value for value in hot.segments])
    middle = records.point_at([cold, hot], 35.0)
    assert middle.segments == pytest.approx([1.5 * value for value in cold.segments], rel=1e-12)
    assert middle.r3 == pytest.approx(45e3, rel=1e-12)


def test_record_rows_of_each_code():
    points = record_points()
    rows = records.code_rows(points, (-16, 15))
    for code in (-16, 15):
        typical = model.at_code(points[1], code)
        assert rows[code]["vref"] == pytest.approx(model.solve(typical).vref, abs=1e-12)
        assert rows[code]["current_b"] == pytest.approx(typical.current_b, rel=1e-12)
        ends = [model.solve(model.at_code(point, code)).vref for point in (points[0], points[2])]
        assert rows[code]["drift"] >= abs(ends[1] - ends[0]) - 1e-12
    assert rows[15]["current_b"] / rows[-16]["current_b"] == pytest.approx(230 / 168, rel=1e-12)


def test_record_codes_about_the_centre():
    points = record_points()
    centre, near = records.centred_codes(points)
    vrefs = {code: model.solve(model.at_code(points[1], code)).vref for code in model.TRIM_CODES}
    assert all(abs(vrefs[centre] - model.TRIM_TARGET) <= abs(vref - model.TRIM_TARGET) for vref in vrefs.values())
    assert list(near) == [code for code in range(centre - 2, centre + 3) if code in model.TRIM_CODES]


def test_m5b_sensitivity_takes_the_whole_of_i_b():
    trimmed = trimmed_point()
    untrimmed = ideal_point(ratio_b=trimmed.current_b / trimmed.generator)
    assert records.sensitivities(trimmed)[0]["M5b (I_b)"] == pytest.approx(
        records.sensitivities(untrimmed)[0]["M5b (I_b)"], rel=1e-6)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def record(point):
    return {
        "celsius": point.celsius, "r1": point.r1, "r2": point.r2, "r3": point.r3, "rs": point.rs,
        "generator": point.generator, "ratio_a_veb": point.ratio_a_veb.tolist(), "ratio_a": point.ratio_a.tolist(),
        "ratio_b": point.ratio_b, "units": point.units, "segments": list(point.segments),
        "junction": {"veb": point.junction.veb.tolist(), "emitter": point.junction.emitter.tolist(),
                     "base": point.junction.base.tolist()},
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    points = [trimmed_point(celsius=0.0), trimmed_point(celsius=70.0)]
    path.write_text(json.dumps({"points": [record(point) for point in points]}))
    loaded = model.load_parameters(path)
    assert [point.celsius for point in loaded] == [0.0, 70.0]
    assert loaded[1].segments == points[1].segments
    for code in (0, 15):
        expected = model.solve(model.at_code(points[1], code)).vref
        assert model.solve(model.at_code(loaded[1], code)).vref == pytest.approx(expected, abs=1e-12)


def test_parameter_file_without_segments_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"points": [record(ideal_point())]}))
    with pytest.raises(model.ModelError, match="5 expected"):
        model.load_parameters(path)


@pytest.mark.parametrize("case, message", [
    ("model_parameters_text.json", "not JSON"),
    ("model_parameters_no_points.json", "no points"),
    ("model_parameters_missing_key.json", "ratio_b"),
    ("model_parameters_not_number.json", "not a number"),
    ("model_parameters_negative_resistor.json", "r1 is"),
    ("model_parameters_falling_temperature.json", "do not rise"),
    ("model_parameters_segments_missing.json", "segments"),
    ("model_parameters_segments_short.json", "4 trim segments"),
    ("model_parameters_segments_text.json", "not a number"),
    ("model_parameters_segments_negative.json", "negative current"),
])
def test_garbled_parameter_file_fails(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_parameters(CASES / case)


def test_dead_segment_loads_as_zero():
    assert model.load_parameters(CASES / "model_parameters_segments_dead.json")[0].segments[3] == 0.0


def test_case_files_load_once_their_fault_is_mended(tmp_path):
    data = json.loads((CASES / "model_parameters_segments_negative.json").read_text())
    data["points"][0]["segments"][3] = 0.02
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    assert model.load_parameters(path)[0].segments == (0.16, 0.08, 0.04, 0.02, 0.01)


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


def test_switch_noise_reaches_vref_as_m5b_does():
    point = ideal_point()
    flat = np.full(FREQUENCY.shape, 1e-14)
    shares, _ = model.noise_shares(point, sources(current_b={"m5b": flat, "m4": flat, "switches": 2 * flat}))
    _, into_vref, _ = model.transfers(point)
    assert shares["switches"][0] == pytest.approx(into_vref ** 2 * 4e-28, rel=1e-6)
    assert shares["switches"] == pytest.approx(4 * shares["m5b"], rel=1e-12)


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
