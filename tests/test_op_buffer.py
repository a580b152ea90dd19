# ---------------------------------------------------------------------------
# test_op_buffer.py    output buffer figures of the op session
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure

CASES = Path(__file__).parent / "cases"

# files of a run at tt, 27 C, 1.2 V with one mismatch draw, whose vref_buf
# search added code -3 to the points of the Vref search
RUN_FILES = {
    "op.txt":            "buffer_op_op.txt",
    "buffer_sink.txt":   "buffer_op_sink.txt",
    "buffer_source.txt": "buffer_op_source.txt",
    "buffer_defeat.txt": "buffer_op_defeat.txt",
    "trim_search.txt":   "buffer_op_trim_search.txt",
    "buffer_search.txt": "buffer_op_buffer_search.txt",
    "powerup.txt":       "buffer_op_powerup.txt",
}
COLD_FILES = {
    "op.txt":            "buffer_cold_op.txt",
    "buffer_sink.txt":   "buffer_cold_sink.txt",
    "buffer_source.txt": "buffer_cold_source.txt",
    "buffer_defeat.txt": "buffer_cold_defeat.txt",
    "powerup.txt":       "trim_powerup.txt",
}


def run_folder(folder, files, **replaced):
    for name, case in (files | replaced).items():
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def point(vref_buf, **columns):
    values = {"idd": 1.25e-6, "vdd": 1.2, "pgate": 0.45, "vref": 0.170, "vsrc": 1.2, "celsius": 27.0,
              "vref_buf": vref_buf} | columns
    return {name: np.array([value]) for name, value in values.items()}


def buffer_points(**changes):
    points = {
        "op":     point(0.1703),
        "sink":   point(0.17035, iload=-100e-9),
        "source": point(0.17025, iload=100e-9),
        "defeat": point(1.2, idd=1.0e-6, vsd_tail=0.0, vsd_out=2e-6),
    }
    for label, columns in changes.items():
        points[label] = points[label] | {name: np.array([value]) for name, value in columns.items()}
    return points


def figures(**changes):
    points = buffer_points(**changes)
    return measure.buffer_figures(points["op"], points["sink"], points["source"], points["defeat"])


# ---------------------------------------------------------------------------
# Buffer points
# ---------------------------------------------------------------------------

def test_points_give_offset_load_and_current():
    result = figures()
    assert result["vref_buf_mv"] == pytest.approx(170.3)
    assert result["buf_offset_mv"] == pytest.approx(0.3)
    assert result["buf_load_mv"] == pytest.approx(0.1)
    assert result["vref_buf_sink_mv"] == pytest.approx(170.35)
    assert result["vref_buf_source_mv"] == pytest.approx(170.25)
    assert result["buf_current_na"] == pytest.approx(250.0)
    assert result["idd_core_ua"] == pytest.approx(1.0)
    assert result["power_uw"] == pytest.approx(1.5)
    assert result["power_core_uw"] == pytest.approx(1.2)


def test_offset_below_vref_reads_negative():
    assert figures(op={"vref_buf": 0.1698})["buf_offset_mv"] == pytest.approx(-0.2)


@pytest.mark.parametrize("sink, source", [(0.17035, 0.17025), (0.17025, 0.17035)])
def test_load_move_is_positive_either_way(sink, source):
    result = figures(sink={"vref_buf": sink}, source={"vref_buf": source})
    assert result["buf_load_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("changes", [
    # loads swapped, doubled or missing
    {"sink": {"iload": 100e-9}, "source": {"iload": -100e-9}},
    {"source": {"iload": 200e-9}},
    {"sink": {"iload": 0.0}},
    # defeat left current in the buffer
    {"defeat": {"vsd_out": 25e-6}},
    {"defeat": {"vsd_tail": -25e-6}},
    {"defeat": {"idd": 1.3e-6}},
    # a point away from the op point's conditions
    {"source": {"vsrc": 1.1}},
    {"defeat": {"celsius": 0.0}},
])
def test_wrong_point_fails(changes):
    with pytest.raises(measure.MeasureError):
        figures(**changes)


@pytest.mark.parametrize("label, column, value", [
    ("op", "idd", 5e-9), ("sink", "vref", 0.002), ("source", "pgate", 1.15), ("defeat", "idd", 0.0),
])
def test_dead_point_is_refused(label, column, value):
    with pytest.raises(measure.NotRunning):
        figures(**{label: {column: value}})


def test_point_with_two_rows_fails():
    points = buffer_points()
    points["sink"] = {name: np.repeat(values, 2) for name, values in points["sink"].items()}
    with pytest.raises(measure.MeasureError):
        measure.buffer_figures(points["op"], points["sink"], points["source"], points["defeat"])


# ---------------------------------------------------------------------------
# Code searched on vref_buf
# ---------------------------------------------------------------------------

def read_search(name, columns=measure.BUFFER_SEARCH_COLUMNS):
    return measure.read_table(CASES / name, columns)


def test_search_adds_a_point_past_the_vref_code():
    result = measure.buffer_search_figures(read_search("buffer_op_buffer_search.txt"),
                                           read_search("buffer_op_trim_search.txt", measure.SEARCH_COLUMNS))
    assert result["buf_trim_code"] == -2
    assert result["vref_buf_trimmed_mv"] == pytest.approx(170.32153113)
    assert result["buf_search_points"] == 4
    assert result["buf_added_points"] == 1


def test_search_within_the_shared_points_adds_none():
    # at the shared points of this run, vref_buf crosses 170 mV between -1 and -2
    shared = read_search("buffer_op_trim_search.txt", measure.SEARCH_COLUMNS)
    table = {name: values.copy() for name, values in shared.items()}
    table["vref_buf"] = np.array([0.17155, 0.16950, 0.17030])
    table["found"] = np.array([0.0, 0.0, 1.0])
    result = measure.buffer_search_figures(table, shared)
    assert result["buf_trim_code"] == -1
    assert result["vref_buf_trimmed_mv"] == pytest.approx(170.3)
    assert result["buf_added_points"] == 0


@pytest.mark.parametrize("name", ["buffer_search_failed_point.txt", "buffer_search_short.txt",
                                  "buffer_search_not_nearest.txt", "buffer_search_not_shared.txt"])
def test_wrong_buffer_search_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.buffer_search_figures(read_search(name),
                                      read_search("buffer_op_trim_search.txt", measure.SEARCH_COLUMNS))


def test_search_without_vref_buf_column_fails():
    with pytest.raises(measure.MeasureError):
        read_search("trim_search_neighbour.txt")


# ---------------------------------------------------------------------------
# Op bench
# ---------------------------------------------------------------------------

def test_op_bench_at_27c_gives_every_buffer_figure(tmp_path):
    result = measure.bench_figures("op", run_folder(tmp_path, RUN_FILES))
    assert result["vref_mv"] == pytest.approx(171.55824896)
    assert result["buf_offset_mv"] == pytest.approx(0.415951, abs=1e-6)
    assert result["buf_load_mv"] == pytest.approx(0.0722788, abs=1e-7)
    assert result["buf_current_na"] == pytest.approx(261.382, abs=1e-3)
    assert result["trim_code"] == -2 and result["buf_trim_code"] == -2
    assert result["vref_buf_trimmed_mv"] == pytest.approx(170.32153113)


def test_op_bench_away_from_27c_has_no_search(tmp_path):
    result = measure.bench_figures("op", run_folder(tmp_path, COLD_FILES))
    assert result["vref_buf_mv"] == pytest.approx(168.762)
    assert result["buf_offset_mv"] == pytest.approx(-0.1)
    assert result["buf_load_mv"] == pytest.approx(0.075)
    assert result["buf_current_na"] == pytest.approx(204.2)
    assert "buf_trim_code" not in result and "trim_code" not in result


@pytest.mark.parametrize("name", ["buffer_sink.txt", "buffer_source.txt", "buffer_defeat.txt",
                                  "buffer_search.txt"])
def test_op_bench_without_a_buffer_file_fails(tmp_path, name):
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("op", run_folder(tmp_path, RUN_FILES, **{name: None}))


@pytest.mark.parametrize("name, case", [
    ("buffer_sink.txt", "buffer_cold_sink_no_rows.txt"),
    ("buffer_source.txt", "buffer_cold_source_two_rows.txt"),
    ("buffer_defeat.txt", "buffer_cold_defeat_garbled.txt"),
])
def test_op_bench_with_failed_or_garbled_point_fails(tmp_path, name, case):
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("op", run_folder(tmp_path, COLD_FILES, **{name: case}))


def test_op_bench_with_buffer_search_away_from_27c_fails(tmp_path):
    folder = run_folder(tmp_path, COLD_FILES, **{"buffer_search.txt": "buffer_op_buffer_search.txt"})
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("op", folder)
