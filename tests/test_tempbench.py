# ---------------------------------------------------------------------------
# test_tempbench.py    resistor coefficients of the temperature bench
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, tempbench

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


def test_point_control_keeps_the_sparse_solver_for_noise_sessions():
    lines = tempbench.point_control(2300.0, 27, "noise", solver="sparse").splitlines()
    assert lines[2] == f"option temp = 27 reltol = {tempbench.POINT_RELTOL:g} sparse"
    assert "klu" not in "".join(lines)


def test_point_control_moves_scale_and_temperature_after_the_reset():
    lines = tempbench.point_control(2300.0, 0, "op").splitlines()
    assert lines == [f"alterparam xhigh_po_scale = {tempbench.sheet_factor(2300.0, 0.0):.9f}",
                     "reset",
                     f"option temp = 0 reltol = {tempbench.POINT_RELTOL:g} klu",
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


# ---------------------------------------------------------------------------
# Trimmed drift
# ---------------------------------------------------------------------------

FILES = {celsius: f"temp_{celsius}c.txt" for celsius in tempbench.TEMPERATURES}
TRIMMED_FILES = {celsius: f"trimmed_{celsius}c.txt" for celsius in tempbench.TEMPERATURES}


def drift_lines(supply):
    return tempbench.drift_analyses(2300.0, supply, FILES, TRIMMED_FILES).splitlines()


@pytest.mark.parametrize("supply", [1.1, 1.95])
def test_drift_deck_searches_at_27c_between_the_passes(supply):
    lines = drift_lines(supply)
    include = lines.index(f".include {tempbench.TRIM_SEARCH}")
    assert [line for line in lines if line.startswith(".include")] == [lines[include]]
    assert lines[include - 5:include] == [f"alterparam xhigh_po_scale = {tempbench.sheet_factor(2300.0, 27.0):.9f}",
                                          "alterparam supply_dc = 1.2",
                                          "reset",
                                          f"option temp = 27 reltol = {tempbench.POINT_RELTOL:g} klu",
                                          ".endc"]
    assert lines[include + 1:include + 5] == [".control",
                                              f"alterparam supply_dc = {supply:g}",
                                              f"alterparam xhigh_po_scale = {tempbench.sheet_factor(2300.0, 0.0):.9f}",
                                              "reset"]

    before, after = lines[:include], lines[include:]
    assert [line.split()[1] for line in before if line.startswith("wrdata")] == list(FILES.values())
    assert [line.split()[1] for line in after if line.startswith("wrdata")] == list(TRIMMED_FILES.values())
    # every trimmed point resets, which applies the trim_code that the search leaves
    assert after.count("reset") == len(TRIMMED_FILES)
    assert not any("trim_code" in line or line.startswith("alter ") for line in lines)


def test_search_include_moves_pins_and_leaves_code():
    text = tempbench.TRIM_SEARCH.read_text()
    for pin in measure.TRIM_PINS:
        assert f"alter e{pin} gain = $&search_bit{pin[-1]}" in text
    assert "alterparam trim_code = $&search_found" in text
    assert "option klu reltol = 1e-5" in text
    assert "let search_target   = 0.170" in text
    assert "wrdata trim_search.txt" in text


def trimmed_points(code, supply, bow=1.2e-3):
    temperature = np.linspace(0, 70, 15)
    words = code + 32 if code < 0 else code
    pins = {pin: np.full(15, supply * ((words >> bit) & 1)) for pin, bit in zip(measure.TRIM_PINS, (4, 3, 2, 1, 0))}
    return {"scale": temperature, "celsius": temperature, "point": temperature, "idd": np.full(15, 1e-6),
            "vdd": np.full(15, supply - 1e-5), "pgate": np.full(15, supply - 0.75),
            "vref": 0.170 + bow * np.sin(np.pi * temperature / 70), "vsrc": np.full(15, supply), **pins}


SEARCH = measure.read_table(CASES / "trim_search_estimate.txt", measure.SEARCH_COLUMNS)


def test_trimmed_drift_at_the_code_found():
    figures = measure.trimmed_temp_figures(trimmed_points(-4, 1.1), SEARCH, 1.1)
    assert figures["drift_trimmed_mv"] == pytest.approx(1.2, rel=1e-6)
    assert figures["trim_code"] == -4


@pytest.mark.parametrize("code, supply", [(0, 1.1), (4, 1.1), (-4, 1.2)])
def test_trimmed_points_at_other_code_or_supply_fail(code, supply):
    with pytest.raises(measure.MeasureError):
        measure.trimmed_temp_figures(trimmed_points(code, supply), SEARCH, 1.1)


def test_missing_row_supply_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.corner_supply()


@pytest.mark.parametrize("log, failed", [
    ("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 77\n", False),
    ("Error: no such vector vref_buf\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 4.1e-05, timestep = 1.25e-19: trouble with node \"vref_buf\"\n"
     "tran simulation(s) aborted\n", True),
    ("Warning: singular matrix:  check node xdut.ncc_open\n", False),
])
def test_failed_run_pattern_sees_aborted_analyses(log, failed):
    assert bool(tempbench.FAILED_RUN.search(log)) == failed
