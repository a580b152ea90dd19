# ---------------------------------------------------------------------------
# test_trim.py    trim search file and trim code figures
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure

CASES = Path(__file__).parent / "cases"


def read_search(name):
    return measure.read_table(CASES / name, measure.SEARCH_COLUMNS)


def pin_levels(codes, supply=1.2):
    words = np.where(codes < 0, codes + 32, codes)
    return {pin: supply * ((words >> bit) & 1) for pin, bit in zip(measure.TRIM_PINS, (4, 3, 2, 1, 0))}


def trim_table(vref, codes=None):
    codes = np.arange(-16, 16) if codes is None else np.asarray(codes)
    count = codes.size
    return {"scale": codes.astype(float), "code": codes.astype(float), "idd": np.full(count, 1e-6),
            "vdd": np.full(count, 1.19999), "pgate": np.full(count, 0.45), "vref": np.asarray(vref, dtype=float),
            "vsrc": np.full(count, 1.2), **pin_levels(codes)}


def ramp(step=0.8e-3):
    return 0.170 + step * np.arange(-16, 16)


# ---------------------------------------------------------------------------
# Search file
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, code, vref_mv, points", [
    ("trim_search_neighbour.txt", 0, 170.063, 2),
    ("trim_search_estimate.txt", -4, 170.193, 3),
    # the code before the last step is the nearer one
    ("trim_search_previous.txt", 5, 169.7, 3),
    # the target lies beyond code -16
    ("trim_search_end.txt", -16, 171.0, 2),
])
def test_search_gives_code_and_vref(name, code, vref_mv, points):
    figures = measure.search_figures(read_search(name))
    assert figures["trim_code"] == code
    assert figures["vref_trimmed_mv"] == pytest.approx(vref_mv, abs=1e-9)
    assert figures["search_points"] == points


@pytest.mark.parametrize("name", [
    "trim_search_two_found.txt", "trim_search_unfinished.txt", "trim_search_not_nearest.txt",
    "trim_search_short.txt", "trim_search_repeated.txt", "trim_search_first_not_zero.txt",
    "trim_search_pins.txt", "trim_search_cold.txt", "trim_search_supply.txt",
])
def test_wrong_search_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.search_figures(read_search(name))


@pytest.mark.parametrize("name", ["trim_search_garbled.txt", "trim_search_no_found.txt", "trim_search_absent.txt"])
def test_garbled_or_missing_search_file_fails(name):
    with pytest.raises(measure.MeasureError):
        read_search(name)


def test_dead_search_point_is_refused():
    with pytest.raises(measure.NotRunning):
        measure.search_figures(read_search("trim_search_dead.txt"))


def test_pins_give_twos_complement_code():
    codes = np.arange(-16, 16)
    assert measure.pin_codes({"vsrc": np.full(32, 1.95), **pin_levels(codes, 1.95)}).tolist() == codes.tolist()


def test_pin_between_levels_fails():
    table = {"vsrc": np.array([1.2]), **pin_levels(np.array([3]))}
    table["trim2"] = np.array([0.6])
    with pytest.raises(measure.MeasureError):
        measure.pin_codes(table)


# ---------------------------------------------------------------------------
# Op bench
# ---------------------------------------------------------------------------

def with_columns(text, **columns):
    """A wrdata table with columns added at the same value on every row."""
    lines = text.splitlines()
    lines[0] += "".join(f" {name}" for name in columns)
    lines[1:] = [line + "".join(f" {value:.10e}" for value in columns.values()) for line in lines[1:]]
    return "\n".join(lines) + "\n"


def buffer_points(folder, op):
    """Load and defeat points of the buffer beside an op point, at its supply and temperature."""
    text = (CASES / op).read_text()
    header, values = text.split("\n")[0].split(), text.split("\n")[1].split()
    point = dict(zip(header, values))
    body = "\n".join(text.split("\n")[:2])
    (folder / "buffer_sink.txt").write_text(with_columns(body, iload=-100e-9))
    (folder / "buffer_source.txt").write_text(with_columns(body, iload=100e-9))
    defeat = body.replace(point["idd"], f"{float(point['idd']) - 0.26e-6:.10e}")
    (folder / "buffer_defeat.txt").write_text(with_columns(defeat, vsd_tail=1e-15, vsd_out=2e-6))


def op_folder(folder, op, search=None):
    shutil.copy(CASES / op, folder / "op.txt")
    shutil.copy(CASES / "trim_powerup.txt", folder / "powerup.txt")
    buffer_points(folder, op)
    if search is not None:
        shutil.copy(CASES / search, folder / measure.SEARCH_FILE)
        search_text = (CASES / search).read_text()
        (folder / measure.BUFFER_SEARCH_FILE).write_text(with_columns(search_text, vref_buf=0.17))
    return folder


def test_op_bench_adds_trimmed_vref_at_27c(tmp_path):
    figures = measure.bench_figures("op", op_folder(tmp_path, "trim_op_27c.txt", "trim_search_neighbour.txt"))
    assert figures["vref_mv"] == pytest.approx(170.063)
    assert figures["vref_trimmed_mv"] == pytest.approx(170.063)
    assert figures["trim_code"] == 0


def test_op_bench_away_from_27c_has_no_trimmed_vref(tmp_path):
    figures = measure.bench_figures("op", op_folder(tmp_path, "trim_op_0c.txt"))
    assert figures["vref_mv"] == pytest.approx(168.862)
    assert "vref_trimmed_mv" not in figures and "trim_code" not in figures


def test_op_bench_at_27c_without_search_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("op", op_folder(tmp_path, "trim_op_27c.txt"))


def test_op_bench_with_search_away_from_27c_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("op", op_folder(tmp_path, "trim_op_0c.txt", "trim_search_cold.txt"))


def test_search_at_code_0_must_match_the_op_figure(tmp_path):
    # code 0 of this search reads 173.312 mV against 170.063 mV
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("op", op_folder(tmp_path, "trim_op_27c.txt", "trim_search_estimate.txt"))


# ---------------------------------------------------------------------------
# Trim bench
# ---------------------------------------------------------------------------

def test_ramp_gives_ends_and_step():
    figures = measure.trim_figures(measure.read_table(CASES / "trim_ramp.txt", measure.TRIM_COLUMNS))
    assert figures["vref_lowest_mv"] == pytest.approx(170.0 - 16 * 0.8)
    assert figures["vref_highest_mv"] == pytest.approx(170.0 + 15 * 0.8)
    assert figures["vref_code0_mv"] == pytest.approx(170.0)
    assert figures["step_min_mv"] == pytest.approx(0.8)
    assert figures["step_max_mv"] == pytest.approx(0.8)
    assert figures["step_mean_mv"] == pytest.approx(0.8)


def test_reversed_step_reads_negative():
    vref = ramp()
    # code 0 falls 0.3 mV below code -1
    vref[16:] -= 1.1e-3
    figures = measure.trim_figures(trim_table(vref))
    assert figures["step_min_mv"] == pytest.approx(-0.3)
    assert figures["step_min_code"] == 0
    assert figures["step_max_mv"] == pytest.approx(0.8)


@pytest.mark.parametrize("small, large", [(5, -7), (-7, 5)])
def test_unequal_steps_pick_smallest_and_largest(small, large):
    steps = np.full(31, 0.8e-3)
    steps[small + 15] = 0.5e-3
    steps[large + 15] = 1.1e-3
    vref = 0.1574 + np.concatenate([[0.0], np.cumsum(steps)])
    figures = measure.trim_figures(trim_table(vref))
    assert figures["step_min_mv"] == pytest.approx(0.5)
    assert figures["step_min_code"] == small
    assert figures["step_max_mv"] == pytest.approx(1.1)
    assert figures["step_max_code"] == large


def test_rows_in_any_order_give_the_same_figures():
    order = np.random.default_rng(7).permutation(32)
    codes = np.arange(-16, 16)[order]
    vref = ramp()
    vref[21] += 0.2e-3
    shuffled = measure.trim_figures(trim_table(vref[order], codes))
    assert shuffled == measure.trim_figures(trim_table(vref))
    assert shuffled["step_max_code"] == 5 and shuffled["step_min_code"] == 6


def test_missing_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(measure.read_table(CASES / "trim_missing_code.txt", measure.TRIM_COLUMNS))


def test_repeated_code_fails():
    codes = np.arange(-16, 16)
    codes[20] = 3
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_table(ramp(), codes))


def test_pins_that_disagree_with_code_fail():
    table = trim_table(ramp())
    table["trim0"] = table["trim0"].copy()
    table["trim0"][18] = 1.2 - table["trim0"][18]
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(table)


@pytest.mark.parametrize("name", ["trim_short_row.txt", "trim_text.txt", "trim_absent.txt"])
def test_garbled_or_missing_trim_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, measure.TRIM_COLUMNS)


def test_dead_code_is_refused():
    table = trim_table(ramp())
    table["idd"] = table["idd"].copy()
    table["idd"][0] = 2e-9
    with pytest.raises(measure.NotRunning):
        measure.trim_figures(table)
