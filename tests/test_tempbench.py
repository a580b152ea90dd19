# ---------------------------------------------------------------------------
# test_tempbench.py    resistor coefficients of the temperature bench
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from ilmref import tempbench

CASES = Path(__file__).parent / "cases"
HEADER = (CASES / "tempbench_header.spice").read_text()
PARAMETERS = (CASES / "tempbench_parameters.spice").read_text()
INCLUDE = "/kit/continuous/parameters_res_high.spice"


def test_factor_is_one_at_tnom_and_follows_card():
    assert tempbench.sheet_factor(2000.0, 25.0) == pytest.approx(1.0)
    # tc1 = -2.47e-3 and tc2 = 2.7e-6 at 2000 ohm per square
    assert tempbench.sheet_factor(2000.0, 70.0) == pytest.approx(1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2)
    assert tempbench.sheet_factor(2000.0, 0.0) == pytest.approx(1 + 2.47e-3 * 25 + 2.7e-6 * 25 ** 2)


def test_higher_sheet_has_steeper_coefficient():
    assert tempbench.sheet_factor(2300.0, 70.0) < tempbench.sheet_factor(1700.0, 70.0)


def test_corner_sheet_uses_corner_factor():
    assert tempbench.corner_sheet(PARAMETERS, HEADER) == pytest.approx(2300.0)
    assert tempbench.corner_sheet(PARAMETERS, HEADER.replace("corner_factor=1", "corner_factor=0")) == \
        pytest.approx(2000.0)


def test_session_header_scales_only_xhigh_po(tmp_path):
    text, sheet = tempbench.session_header(HEADER, INCLUDE, PARAMETERS, 70, tmp_path)
    assert sheet == pytest.approx(2300.0)
    assert ".temp 70" in text and ".temp 0" not in text
    assert INCLUDE not in text
    scaled = (tmp_path / "parameters_res_scaled.spice").read_text()
    factor = tempbench.sheet_factor(2300.0, 70.0)
    assert f".param xhigh_po_scale = {factor:.9f}\n" in scaled
    assert "{(2000.0+corner_factor*300.0)*xhigh_po_scale}" in scaled
    assert "{319.8+corner_factor*0.0}" in scaled


def test_point_control_moves_scale_and_temperature_after_the_reset():
    lines = tempbench.point_control(2300.0, 0, "op").splitlines()
    assert lines == [f"alterparam xhigh_po_scale = {tempbench.sheet_factor(2300.0, 0.0):.9f}",
                     "reset",
                     f"option temp = 0 reltol = {tempbench.POINT_RELTOL:g}",
                     "op"]
    # cold body is high, hot body is low
    assert tempbench.sheet_factor(2300.0, 0.0) > 1.0 > tempbench.sheet_factor(2300.0, 70.0)


@pytest.mark.parametrize("header, parameters", [
    (HEADER.replace(".temp 0\n", ""), PARAMETERS),
    (HEADER, PARAMETERS.replace("xhigh_po_rs", "xhigh_po_sheet")),
    (HEADER, PARAMETERS.replace("+corner_factor*300.0", "*1.1")),
    (HEADER.replace(".param corner_factor=1\n", ""), PARAMETERS),
])
def test_missing_or_odd_card_fails(tmp_path, header, parameters):
    with pytest.raises(tempbench.BenchError):
        tempbench.session_header(header, INCLUDE, parameters, 70, tmp_path)


def test_command_without_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tempbench.main([]) == 2


def test_command_with_header_lacking_resistor_card_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(INCLUDE, "/kit/continuous/models_fet.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert tempbench.main([]) == 2


def test_command_with_unknown_bench_fails():
    assert tempbench.main(["noise"]) == 2
