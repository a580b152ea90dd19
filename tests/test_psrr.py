# ---------------------------------------------------------------------------
# test_psrr.py    supply rejection and output impedance figures
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, psrr

CASES = Path(__file__).parent / "cases"

# psrr_rejection.txt: -60 dB floor, zero at 1 kHz, pole at 1 MHz
# psrr_zout.txt: 250 kohm, one pole at 20 kHz
FLOOR_DB = -60.0
ZERO_HZ  = 1e3
POLE_HZ  = 1e6
ZOUT_OHM = 250e3
ZOUT_HZ  = 20e3


def rejection_db(frequency):
    return FLOOR_DB + 10 * math.log10((1 + (frequency / ZERO_HZ) ** 2) / (1 + (frequency / POLE_HZ) ** 2))


def run_folder(folder, op="psrr_op.txt", rejection="psrr_rejection.txt", impedance="psrr_zout.txt"):
    for case, name in [(op, "op.txt"), ("psrr_powerup.txt", "powerup.txt"),
                       (rejection, "psrr.txt"), (impedance, "zout.txt")]:
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def printed_figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_rejection_points_and_sign(tmp_path):
    figures = psrr.run_figures(run_folder(tmp_path))
    assert figures["psrr_db_dc"] == pytest.approx(rejection_db(10.0), abs=1e-4)
    assert figures["psrr_db_1k"] == pytest.approx(rejection_db(1e3), abs=1e-4)
    assert figures["psrr_db_100k"] == pytest.approx(rejection_db(100e3), abs=1e-4)
    assert figures["psrr_db_1k"] == pytest.approx(-56.99, abs=0.01)


def test_one_pole_impedance(tmp_path):
    figures = psrr.run_figures(run_folder(tmp_path))
    assert figures["zout_kohm_dc"] == pytest.approx(ZOUT_OHM * 1e-3, rel=1e-6)
    assert figures["f_pole_khz"] == pytest.approx(ZOUT_HZ * 1e-3, rel=1e-3)


def test_rejection_between_samples_is_interpolated():
    frequency = np.array([10.0, 100.0, 1e4])
    assert psrr.value_at(frequency, np.array([-60.0, -60.0, -20.0]), 1e3) == pytest.approx(-40.0)


def test_command_prints_every_figure(tmp_path, capsys):
    assert psrr.main(["--dir", str(run_folder(tmp_path))]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == {"psrr_db_dc", "psrr_db_1k", "psrr_db_100k", "zout_kohm_dc", "f_pole_khz"}
    assert figures["f_pole_khz"] == pytest.approx(20.0, rel=1e-3)


# ---------------------------------------------------------------------------
# Refused and failed runs
# ---------------------------------------------------------------------------

def test_dead_operating_point_gives_no_figure(tmp_path, capsys):
    assert psrr.main(["--dir", str(run_folder(tmp_path, op="psrr_op_dead.txt"))]) == 0
    output = capsys.readouterr().out
    assert "not running" in output
    assert " = " not in output


def test_dead_powerup_gives_no_figure(tmp_path, capsys):
    run_folder(tmp_path)
    (tmp_path / "powerup.txt").write_text("time idd vdd pgate vref\n3e-3 4e-11 1.2 1.19 2e-6\n")
    assert psrr.main(["--dir", str(tmp_path)]) == 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["op.txt", "powerup.txt", "psrr.txt", "zout.txt"])
def test_missing_file_fails(tmp_path, missing):
    run_folder(tmp_path)
    (tmp_path / missing).unlink()
    assert psrr.main(["--dir", str(tmp_path)]) == 2


def test_garbled_impedance_fails(tmp_path):
    assert psrr.main(["--dir", str(run_folder(tmp_path, impedance="psrr_zout_garbled.txt"))]) == 2


def test_short_sweep_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        psrr.run_figures(run_folder(tmp_path, rejection="psrr_rejection_short.txt"))


def test_flat_impedance_has_no_pole(tmp_path):
    with pytest.raises(measure.MeasureError):
        psrr.run_figures(run_folder(tmp_path, impedance="psrr_zout_flat.txt"))


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert psrr.main([]) == 2
