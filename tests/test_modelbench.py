# ---------------------------------------------------------------------------
# test_modelbench.py    block netlist and comparison of the model bench
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, modelbench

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
