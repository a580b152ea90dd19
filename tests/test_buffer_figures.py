# ---------------------------------------------------------------------------
# test_buffer_figures.py    vref_buf drift, line and start-up, known answers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, tempbench

CASES = Path(__file__).parent / "cases"

RUNNING = {"idd": 2e-6, "vdd": 1.2, "pgate": 0.35, "vref": 0.170}
OFFSET = -60e-6


def running_columns(points, **overrides):
    columns = {name: np.full(points, value) for name, value in RUNNING.items()}
    columns.update(overrides)
    return columns


def write_table(path, scale_name, scale, columns):
    lines = [" ".join([scale_name] + list(columns))]
    for index, value in enumerate(scale):
        row = [value] + [np.broadcast_to(columns[name], np.shape(scale))[index] for name in columns]
        lines.append(" ".join(f"{item:.12e}" for item in row))
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Temperature and line
# ---------------------------------------------------------------------------

def temp_table(buffer, vref=lambda celsius: 0.170 + 0.5e-3 * np.sin(np.pi * celsius / 70)):
    temperature = np.linspace(0, 70, 15)
    return {"scale": temperature, "celsius": temperature,
            **running_columns(15, vref=vref(temperature), vref_buf=vref(temperature) + buffer(temperature))}


@pytest.mark.parametrize("slope, expected", [(1e-5, 1.4), (-2e-5, 0.7), (-1e-5, 0.0)])
def test_buffer_drift_adds_the_offset_slope(slope, expected):
    # vref rises 0.7 mV from 0 to 70 C
    table = temp_table(lambda celsius: OFFSET + slope * celsius, lambda celsius: 0.170 + 1e-5 * celsius)
    assert measure.buffer_temp_figures(table)["buf_drift_mv"] == pytest.approx(expected, abs=1e-9)
    assert measure.temp_figures(table)["drift_mv"] == pytest.approx(0.7, rel=1e-9)


def test_buffer_drift_of_a_fixed_offset_is_the_drift_of_vref():
    table = temp_table(lambda celsius: np.full(celsius.size, OFFSET))
    assert measure.buffer_temp_figures(table)["buf_drift_mv"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("vref_buf", [0.0, 1.1, 0.185])
def test_flat_buffer_off_vref_is_refused(vref_buf):
    # a dead buffer is flat, which would pass as no drift at all
    table = temp_table(lambda celsius: np.zeros(celsius.size))
    table["vref_buf"] = np.full(15, vref_buf)
    with pytest.raises(measure.NotRunning, match="vref_buf"):
        measure.buffer_temp_figures(table)


def test_one_point_off_vref_is_refused():
    table = temp_table(lambda celsius: np.full(celsius.size, OFFSET))
    table["vref_buf"][9] += 12e-3
    with pytest.raises(measure.NotRunning):
        measure.buffer_temp_figures(table)


def test_buffer_drift_needs_the_whole_sweep():
    table = temp_table(lambda celsius: np.full(celsius.size, OFFSET))
    short = {name: values[:10] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        measure.buffer_temp_figures(short)


@pytest.mark.parametrize("columns", [tempbench.POINT_COLUMNS, tempbench.LINE_COLUMNS])
def test_point_or_sweep_without_vref_buf_fails(tmp_path, columns):
    names = [name for name in columns if name != "vref_buf"]
    path = write_table(tmp_path / "points.txt", "v-sweep", [1.1, 1.2],
                       {name: np.array([0.17, 0.17]) for name in names})
    with pytest.raises(measure.MeasureError, match="vref_buf"):
        measure.read_table(path, columns)


def line_table(slope, buffer_slope):
    supply = np.linspace(1.1, 1.95, 35)
    vref = 0.170 + slope * (supply - 1.1)
    return {"scale": supply, **running_columns(35, vref=vref, vref_buf=vref + OFFSET + buffer_slope * (supply - 1.1),
                                               vdd=supply, pgate=supply - 0.85)}


@pytest.mark.parametrize("slope, buffer_slope, expected", [(2e-3, 1e-3, 3.0), (2e-3, -1e-3, 1.0),
                                                            (-2e-3, -1e-3, 3.0), (-2e-3, 1e-3, 1.0)])
def test_buffer_line_is_slope_of_vref_buf(slope, buffer_slope, expected):
    table = line_table(slope, buffer_slope)
    assert measure.buffer_line_figures(table)["buf_line_mv_per_v"] == pytest.approx(expected, rel=1e-9)
    assert measure.line_figures(table)["reg_mv_per_v"] == pytest.approx(2.0, rel=1e-9)


def test_buffer_line_off_vref_is_refused():
    table = line_table(2e-3, 0.0)
    table["vref_buf"] = table["vref_buf"] + 0.02
    with pytest.raises(measure.NotRunning):
        measure.buffer_line_figures(table)


def test_refused_buffer_prints_why_and_gives_no_figure(capsys):
    table = line_table(2e-3, 0.0)
    table["vref_buf"] = np.zeros(35)
    assert measure.following_buffer_figures(lambda: measure.buffer_line_figures(table)) == {}
    output = capsys.readouterr().out
    assert "vref_buf" in output and " = " not in output


def test_following_buffer_figures_pass_other_errors_on():
    def garbled():
        raise measure.MeasureError("garbled")
    with pytest.raises(measure.MeasureError):
        measure.following_buffer_figures(garbled)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def settling(time, crossings, errors, final, tau):
    """Waveform that is off its final value by errors[k] percent 1 ms after crossing k."""
    values = np.zeros_like(time)
    bounds = [0.0, 26e-3, time[-1] + 1.0]
    for begin, end, crossing, error in zip(bounds, bounds[1:], crossings, errors):
        phase = (time >= begin) & (time < end)
        elapsed = np.clip(time[phase] - crossing, 0, None)
        values[phase] = final * (1 - error / 100 * np.exp(-(elapsed - 1e-3) / tau))
    return values


def startup_tables(vref_errors, buffer_errors, step=5e-6):
    time = np.arange(0, 40e-3, step)
    supply = np.interp(time, [0, 10e-6, 14e-3, 16e-3, 26e-3, 26.01e-3, 40e-3], [0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    crossings = (10e-6 * 1.099 / 1.2, 26e-3 + 10e-6 * 1.099 / 1.2)
    powered = supply > 0.5
    vref = np.where(powered, settling(time, crossings, vref_errors, 0.170, 0.2e-3), 0.0)
    vref_buf = np.where(powered, settling(time, crossings, buffer_errors, 0.170 + OFFSET, 0.4e-3), 0.0)
    columns = running_columns(time.size, vref=vref, vdd=supply, pgate=supply - 0.85)
    columns["idd"] = np.where(supply > 1.0, 2e-6, 0.0)
    table = {"scale": time, "vsrc": supply, **columns}
    return table, {"scale": time, "vref": vref, "vref_buf": vref_buf}


@pytest.mark.parametrize("first, second", [(8.0, 0.5), (0.5, 8.0)])
def test_buffer_startup_takes_its_own_worst_phase(first, second):
    table, buffer = startup_tables((0.2, 0.1), (first, second))
    figures = measure.buffer_startup_figures(table, buffer)
    assert figures["buf_error_pct"] == pytest.approx(8.0, rel=0.02)
    assert figures["buf_error_pct_phase1"] == pytest.approx(first, rel=0.02)
    assert figures["buf_error_pct_phase2"] == pytest.approx(second, rel=0.02)


def test_buffer_startup_does_not_read_vref():
    table, buffer = startup_tables((3.0, 3.0), (0.4, 0.2))
    figures = measure.buffer_startup_figures(table, buffer)
    assert figures["buf_error_pct"] == pytest.approx(0.4, rel=0.02)
    assert measure.startup_figures(table)["error_pct"] == pytest.approx(3.0, rel=0.02)


def test_buffer_stuck_at_the_end_of_a_phase_is_refused():
    table, buffer = startup_tables((0.2, 0.1), (0.4, 0.2))
    late = buffer["scale"] > 27e-3
    buffer["vref_buf"] = np.where(late, 0.45, buffer["vref_buf"])
    with pytest.raises(measure.NotRunning, match="vref_buf"):
        measure.buffer_startup_figures(table, buffer)


@pytest.mark.parametrize("change", ["time", "vref", "length"])
def test_buffer_record_off_the_start_up_record_fails(change):
    table, buffer = startup_tables((0.2, 0.1), (0.4, 0.2))
    if change == "time":
        buffer["scale"] = buffer["scale"] * (1 + 1e-9)
    elif change == "vref":
        buffer["vref"] = buffer["vref"] + 1e-6
    else:
        buffer = {name: values[:-1] for name, values in buffer.items()}
    with pytest.raises(measure.MeasureError, match=measure.BUFFER_FILE):
        measure.buffer_startup_figures(table, buffer)


def write_startup(folder, vref_errors, buffer_errors):
    table, buffer = startup_tables(vref_errors, buffer_errors)
    write_table(folder / "startup.txt", "time", table["scale"],
                {name: table[name] for name in measure.STARTUP_COLUMNS})
    write_table(folder / measure.BUFFER_FILE, "time", buffer["scale"],
                {"vref": buffer["vref"], "vref_buf": buffer["vref_buf"]})


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_startup_command_prints_both_outputs(tmp_path, capsys):
    write_startup(tmp_path, (0.3, 0.1), (0.6, 2.0))
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["error_pct"] == pytest.approx(0.3, rel=0.02)
    assert figures["buf_error_pct"] == pytest.approx(2.0, rel=0.02)
    assert figures["buf_error_pct_phase1"] == pytest.approx(0.6, rel=0.02)


def test_startup_command_keeps_vref_figures_of_a_dead_buffer(tmp_path, capsys):
    write_startup(tmp_path, (0.3, 0.1), (0.6, 2.0))
    path = tmp_path / measure.BUFFER_FILE
    rows = path.read_text().splitlines()
    # vref_buf at 0 V, a buffer that never started
    path.write_text("\n".join([rows[0]] + [" ".join(row.split()[:2] + ["0.0"]) for row in rows[1:]]) + "\n")
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    figures = printed(output)
    assert "error_pct" in figures
    assert not any(name.startswith("buf_") for name in figures)
    assert "vref_buf not following" in output


@pytest.mark.parametrize("case", [None, "startup_buffer_garbled.txt", "startup_buffer_no_vref_buf.txt"])
def test_startup_command_fails_without_a_readable_buffer_record(tmp_path, case):
    write_startup(tmp_path, (0.3, 0.1), (0.6, 2.0))
    path = tmp_path / measure.BUFFER_FILE
    if case is None:
        path.unlink()
    else:
        path.write_text((CASES / case).read_text())
    assert measure.main(["startup", "--dir", str(tmp_path)]) == 2
