# ---------------------------------------------------------------------------
# test_modelbench.py    block netlist and comparison of the model bench
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, model, modelbench

CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "model_cells.spice").read_text()
GRID = np.arange(0.0, 71.0, 5.0)


def test_units_counted_by_base_net():
    assert modelbench.core_units(modelbench.subcircuit_text(CELLS, "ilmref_core")) == 3


@pytest.mark.parametrize("old, new", [
    ("XQ2  vss nb   ia", "XQ2  vss vref ia"),
    ("XQ1a vss vref ia", "XQ1a vss nb ia"),
    ("XQ1c vss vref ia", "XQ1c vss ia ia"),
])
def test_odd_pair_fails(old, new):
    with pytest.raises(modelbench.BenchError):
        modelbench.core_units(modelbench.subcircuit_text(CELLS.replace(old, new), "ilmref_core"))


def test_resistors_come_from_the_blocks_alone():
    # 1 kohm per unit length plus 100 ohm of heads; the drawn top is ignored
    values = modelbench.block_resistances(CELLS, 10.1e3, 100.1e3)
    assert values == pytest.approx({"r1": 50.1e3, "r2": 100.2e3, "r3": 20.1e3, "rs": 140.2e3})


def test_missing_block_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.block_resistances(CELLS.replace("ilmref_bias", "other_bias"), 10.1e3, 100.1e3)


def test_worst_error_keeps_sign_and_place_in_both_orders():
    simulated = np.full(GRID.shape, 0.170)
    above, below = simulated.copy(), simulated.copy()
    above[2], above[9] = 0.1703, 0.1696
    below[2], below[9] = 0.1697, 0.1704
    assert modelbench.worst_error(GRID, above, simulated) == pytest.approx((-0.4e-3, 45.0))
    assert modelbench.worst_error(GRID, below, simulated) == pytest.approx((0.4e-3, 45.0))
    assert modelbench.worst_error(GRID, simulated, above) == pytest.approx((0.4e-3, 45.0))


@pytest.mark.parametrize("celsius", [GRID[:10], np.arange(10.0, 81.0, 5.0)])
def test_short_or_shifted_grid_fails(celsius):
    curve = np.full(celsius.shape, 0.17)
    with pytest.raises(measure.MeasureError):
        modelbench.worst_error(celsius, curve, curve)


def test_unequal_curves_fail():
    with pytest.raises(modelbench.BenchError):
        modelbench.worst_error(GRID, np.full(15, 0.17), np.full(14, 0.17))


def test_command_without_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main(["model"]) == 2
    assert modelbench.main(["other"]) == 2


# ---------------------------------------------------------------------------
# Noise summary
# ---------------------------------------------------------------------------

def test_device_groups_from_summary():
    vectors = modelbench.read_raw(CASES / "model_noise_raw.txt")
    groups = modelbench.device_groups(vectors, "case")
    assert set(groups) == {"m4", "m5b", "rs"}
    assert groups["m4"] == pytest.approx([3e-12, 3e-12, 0.6e-12])
    assert groups["m5b"] == pytest.approx([4e-12, 4e-12, 0.8e-12])


def test_unplaced_device_fails():
    vectors = modelbench.read_raw(CASES / "model_noise_raw.txt")
    vectors["onoise.m.xother.xm9.msky130_fd_pr__pfet_01v8"] = vectors.pop(
        "onoise.m.xmirror.xm5b.msky130_fd_pr__pfet_01v8")
    with pytest.raises(modelbench.BenchError):
        modelbench.device_groups(vectors, "case")


@pytest.mark.parametrize("name, factor", [
    ("onoise.m.xbias.xm4.msky130_fd_pr__pfet_01v8", 2.0),
    ("onoise_spectrum", 0.5),
])
def test_shares_that_do_not_add_up_fail(name, factor):
    vectors = modelbench.read_raw(CASES / "model_noise_raw.txt")
    vectors[name] = vectors[name] * factor
    with pytest.raises(modelbench.BenchError):
        modelbench.device_groups(vectors, "case")


def test_reference_resistor_on_the_output_fails():
    vectors = modelbench.read_raw(CASES / "model_noise_raw.txt")
    vectors["onoise_r.xref_short.x0.rend1"] = vectors["onoise_spectrum"] * 0.5
    vectors["onoise.m.xbias.xm4.msky130_fd_pr__pfet_01v8"] = np.sqrt(
        vectors["onoise.m.xbias.xm4.msky130_fd_pr__pfet_01v8"] ** 2 - vectors["onoise_r.xref_short.x0.rend1"] ** 2)
    with pytest.raises(modelbench.BenchError):
        modelbench.device_groups(vectors, "case")


@pytest.mark.parametrize("case", ["model_noise_short_raw.txt", "model_noise_text_raw.txt", "model_parameters_text.json",
                                  "missing.raw"])
def test_garbled_or_missing_raw_fails(case):
    with pytest.raises(modelbench.BenchError):
        modelbench.read_raw(CASES / case)


def test_repeated_block_counts_once():
    core = modelbench.subcircuit_text(CELLS, "ilmref_core")
    twice = CELLS + core
    assert modelbench.subcircuit_text(twice, "ilmref_core") == core
    assert modelbench.block_resistances(twice, 10.1e3, 100.1e3)["r2"] == pytest.approx(100.2e3)


def test_differing_copies_fail():
    core = modelbench.subcircuit_text(CELLS, "ilmref_core").replace("l=20", "l=30")
    with pytest.raises(modelbench.BenchError):
        modelbench.subcircuit_text(CELLS + core, "ilmref_core")


# ---------------------------------------------------------------------------
# Trim segments
# ---------------------------------------------------------------------------

# I = 180 nA through 1 MOhm at code 0, 0.9 nA a finger. Each point is read
# against its own drop, and trim1 runs at half the generator current.
CODE_ZERO = {"current_b": 180e-9, "drop": 0.18}
RS = 1e6


def segment_folder(tmp_path):
    shutil.copytree(CASES / "model_segments", tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_segments_are_each_point_less_the_fixed_fingers(tmp_path):
    tables = modelbench.segment_tables(segment_folder(tmp_path), 27)
    fixed, segments = modelbench.segment_ratios(CODE_ZERO, tables, RS, 27)
    assert fixed == pytest.approx(168 / 200, rel=1e-9)
    assert segments == pytest.approx([32 / 200, 16 / 200, 8 / 200, 4 / 200, 2 / 200], rel=1e-9)


def test_segment_of_a_pin_that_did_not_switch_reads_zero(tmp_path):
    folder = segment_folder(tmp_path)
    shutil.copy(folder / "segment_27c_fixed", folder / "segment_27c_trim2")
    _, segments = modelbench.segment_ratios(CODE_ZERO, modelbench.segment_tables(folder, 27), RS, 27)
    assert segments[2] == pytest.approx(0.0, abs=1e-12)
    assert segments[:2] + segments[3:] == pytest.approx([32 / 200, 16 / 200, 4 / 200, 2 / 200], rel=1e-9)


def test_sign_segment_that_is_off_at_code_zero_reads_zero(tmp_path):
    tables = modelbench.segment_tables(segment_folder(tmp_path), 27)
    _, segments = modelbench.segment_ratios({"current_b": 151.2e-9, "drop": 0.18}, tables, RS, 27)
    assert segments[0] == pytest.approx(0.0, abs=1e-9)


def test_code_zero_below_the_fixed_fingers_fails(tmp_path):
    tables = modelbench.segment_tables(segment_folder(tmp_path), 27)
    with pytest.raises(modelbench.BenchError, match="trim4"):
        modelbench.segment_ratios({"current_b": 150e-9, "drop": 0.18}, tables, RS, 27)


@pytest.mark.parametrize("case", ["model_segment_two_rows.txt", "model_segment_text.txt", None])
def test_missing_or_garbled_segment_table_fails(tmp_path, case):
    folder = segment_folder(tmp_path)
    if case is None:
        (folder / "segment_27c_trim0").unlink()
    else:
        shutil.copy(CASES / case, folder / "segment_27c_trim0")
    with pytest.raises(measure.MeasureError):
        modelbench.segment_ratios(CODE_ZERO, modelbench.segment_tables(folder, 27), RS, 27)


def test_trim_devices_of_the_noise_summary_are_placed():
    vectors = modelbench.read_raw(CASES / "model_noise_raw.txt")
    m4 = "onoise.m.xbias.xm4.msky130_fd_pr__pfet_01v8"
    parts = {"onoise.m.xtrim.xmsign.msky130_fd_pr__pfet_01v8": 0.6, "onoise.m.xtrim.xst3.msky130_fd_pr__nfet_01v8": 0.1,
             "onoise.m.xtrim.xminvp.msky130_fd_pr__pfet_01v8": 0.1, "onoise.m.xstartup.xm6.msky130_fd_pr__pfet_01v8": 0.3,
             "onoise_rtrim0": 0.1}
    for name, share in parts.items():
        vectors[name] = vectors[m4] * share
    vectors[m4] = vectors[m4] * np.sqrt(1 - sum(share ** 2 for share in parts.values()))
    groups = modelbench.device_groups(vectors, "case")
    assert set(groups) == {"m4", "m5b", "rs", "switches", "startup"}
    assert groups["startup"] == pytest.approx(0.3 * np.array([3e-12, 3e-12, 0.6e-12]))
    assert groups["switches"] == pytest.approx(np.sqrt(0.02) * np.array([3e-12, 3e-12, 0.6e-12]))
    expected = np.sqrt(np.array([4e-12, 4e-12, 0.8e-12]) ** 2 + (0.6 * np.array([3e-12, 3e-12, 0.6e-12])) ** 2)
    assert groups["m5b"] == pytest.approx(expected)


# ---------------------------------------------------------------------------
# Trim figures
# ---------------------------------------------------------------------------

def trim_points(fingers):
    """Ideal points at 0, 27 and 70 C, 0.9 nA a finger, with the given segment fingers."""
    veb = np.arange(0.30, 0.90, 0.0005)
    points = []
    for celsius in (0.0, 27.0, 70.0):
        emitter = 1e-17 * np.exp(veb / measure.thermal_voltage(celsius))
        points.append(model.Point(celsius=celsius, r1=720e3, r2=4.86e6, r3=45e3, rs=930e3, generator=180e-9,
                                  ratio_a_veb=[0.3, 1.5], ratio_a=[2.2, 2.2], ratio_b=168 / 200,
                                  junction=model.Junction(veb=veb, emitter=emitter, base=emitter * 1e-9),
                                  segments=[count / 200 for count in fingers]))
    return points


def test_trim_figures_of_the_ideal_segments():
    figures = modelbench.trim_figures(trim_points((32, 16, 8, 4, 2)))
    # two fingers of 0.9 nA through R1 + R3 give 1.377 mV a code, and the
    # VEB2 share adds up to 1 %
    assert figures["step_min_mv"] == pytest.approx(1.38, abs=0.015)
    assert figures["step_max_mv"] == pytest.approx(1.38, abs=0.015)
    assert figures["vref_high_mv"] - figures["vref_low_mv"] == pytest.approx(31 * 1.38, abs=0.3)


@pytest.mark.parametrize("fingers, small, large", [
    ((32, 16, 8, 4, 3), 1, 3),
    ((32, 16, 8, 4, 1), 1, 3),
])
def test_trim_figures_pick_the_smallest_and_largest_step(fingers, small, large):
    # a wrong low segment makes the steps alternate between one and three fingers
    figures = modelbench.trim_figures(trim_points(fingers))
    assert figures["step_min_mv"] == pytest.approx(small * 0.689, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(large * 0.689, abs=0.02)
