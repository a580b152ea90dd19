# ---------------------------------------------------------------------------
# test_datasheet_plots.py    datasheet plots from small bench runs
# ---------------------------------------------------------------------------

import shutil
import struct
from pathlib import Path

import pytest

import script_module

CASES = Path(__file__).resolve().parent / "cases"

plots = script_module.load("datasheet_plots")

PNG_LIMIT = 200_000   # bytes
PNG_SIZE  = (500, 320)


# ---------------------------------------------------------------------------
# Run folders from the cases
# ---------------------------------------------------------------------------

def run(folder, files, cells="plots_cells.spice"):
    folder.mkdir(parents=True)
    for case, name in files.items():
        shutil.copy(CASES / case, folder / name)
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def temp_runs(folder):
    header, *rows = (CASES / "plots_temp.txt").read_text().splitlines()
    for corner in plots.CORNERS:
        for supply in plots.SUPPLIES:
            point = run(folder / f"{corner}_vdd_{supply}", {})
            for row in rows:
                celsius = round(float(row.split()[1]))
                (point / f"temp_{celsius}c.txt").write_text(f"{header}\n{row}\n")
    return folder


@pytest.fixture
def runs(tmp_path):
    base = tmp_path / "runs"
    folders = {"temp": temp_runs(base / "temp"), "line": base / "line", "startup": base / "startup"}
    for corner in plots.CORNERS:
        run(folders["line"] / corner, {"plots_line.txt": "line.txt"})
    for ramp, _ in plots.RAMPS:
        run(folders["startup"] / f"tt_ramp_{ramp}_vdd_1.1", {"plots_startup.txt": "startup.txt"})
    folders["noise"] = run(base / "noise" / "tt", {"plots_spectrum.txt": "spectrum.txt",
                                                   "plots_share_spectrum.txt": "share_spectrum.txt"})
    for corner in plots.TRIM_CORNERS:
        run(base / "trim" / corner, {"plots_trim.txt": "trim.txt"})
    folders["trim"] = base / "trim"
    folders["psrr"] = run(base / "psrr" / "tt", {"psrr_op.txt": "op.txt", "psrr_powerup.txt": "powerup.txt",
                                                 "psrr_rejection.txt": "psrr.txt", "psrr_zout.txt": "zout.txt"})
    folders["loop"] = run(base / "stability" / "tt_cl_2e-11", {"plots_loop_gain.txt": "loop_gain_sink.txt"})
    shutil.copy(CASES / "plots_loop_gain.txt", folders["loop"] / "loop_gain_source.txt")
    return folders


def arguments(runs, out, *extra):
    options = [str(out)]
    for name, folder in runs.items():
        options += [f"--{name}", str(folder)]
    return options + list(extra)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ---------------------------------------------------------------------------
# Plots written
# ---------------------------------------------------------------------------

def test_every_plot_is_written_small(runs, tmp_path):
    out = tmp_path / "doc"
    assert plots.main(arguments(runs, out)) == 0
    names = {path.name for path in out.iterdir()}
    assert names == {"vref_temperature.png", "vref_supply.png", "noise_spectrum.png", "startup.png", "psrr.png",
                     "vref_trim.png", "buffer_loop_gain.png"}
    for path in out.iterdir():
        assert path.stat().st_size < PNG_LIMIT
        assert png_size(path) == PNG_SIZE


def test_only_writes_the_chosen_plots(runs, tmp_path):
    out = tmp_path / "doc"
    assert plots.main(arguments(runs, out, "--only", "line", "psrr")) == 0
    assert {path.name for path in out.iterdir()} == {"vref_supply.png", "psrr.png"}


def test_main_noise_shares_are_the_largest(runs):
    shares = plots.noise_data(runs["noise"])["shares"]
    assert list(shares) == ["m5b", "m5a", "m1", "m4", "m3"]


def test_runs_are_marked_extracted(runs):
    assert plots.temp_data(runs["temp"])["source"] == "extracted"
    shutil.copy(CASES / "plots_cells_schematic.spice", runs["psrr"] / "cells.spice")
    assert plots.psrr_data(runs["psrr"])["source"] == "schematic"


# ---------------------------------------------------------------------------
# Missing or garbled runs
# ---------------------------------------------------------------------------

def fails(runs, tmp_path, capsys, word):
    out = tmp_path / "doc"
    assert plots.main(arguments(runs, out)) == 2
    assert word in capsys.readouterr().err
    assert not out.exists()


def test_missing_share_spectrum_fails(runs, tmp_path, capsys):
    (runs["noise"] / "share_spectrum.txt").unlink()
    fails(runs, tmp_path, capsys, "share_spectrum.txt: missing")


def test_garbled_share_spectrum_fails(runs, tmp_path, capsys):
    shutil.copy(CASES / "plots_share_spectrum_short_row.txt", runs["noise"] / "share_spectrum.txt")
    fails(runs, tmp_path, capsys, "share_spectrum.txt: line 4")


def test_missing_temperature_point_fails(runs, tmp_path, capsys):
    (runs["temp"] / "ff_hot_vdd_1.95" / "temp_35c.txt").unlink()
    fails(runs, tmp_path, capsys, "temp_35c.txt: missing")


def test_missing_corner_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs["line"] / "sf")
    fails(runs, tmp_path, capsys, "line.txt: missing")


def test_dead_psrr_run_fails(runs, tmp_path, capsys):
    shutil.copy(CASES / "psrr_op_dead.txt", runs["psrr"] / "op.txt")
    fails(runs, tmp_path, capsys, "not running")


def test_garbled_impedance_fails(runs, tmp_path, capsys):
    shutil.copy(CASES / "psrr_zout_garbled.txt", runs["psrr"] / "zout.txt")
    fails(runs, tmp_path, capsys, "zout.txt")


def test_mixed_netlists_fail(runs, tmp_path, capsys):
    shutil.copy(CASES / "plots_cells_schematic.spice", runs["line"] / "tt" / "cells.spice")
    fails(runs, tmp_path, capsys, "mix")


def test_trim_curve_is_sorted_by_code(runs):
    codes, vref = plots.trim_data(runs["trim"])["curves"]["tt"]
    assert list(codes) == list(range(-16, 16))
    assert vref[0] * 1e3 < 160.0 < 180.0 < vref[-1] * 1e3


def test_trim_run_missing_a_code_fails(runs, tmp_path, capsys):
    path = runs["trim"] / "ss_cold" / "trim.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    fails(runs, tmp_path, capsys, "every code")


def test_missing_load_of_the_loop_gain_fails(runs, tmp_path, capsys):
    (runs["loop"] / "loop_gain_source.txt").unlink()
    assert plots.main(arguments(runs, tmp_path / "doc", "--only", "loop")) == 2
    assert "loop_gain_source.txt" in capsys.readouterr().err


def test_loop_gain_falling_frequency_fails(runs, tmp_path, capsys):
    path = runs["loop"] / "loop_gain_sink.txt"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    assert plots.main(arguments(runs, tmp_path / "doc", "--only", "loop")) == 2
