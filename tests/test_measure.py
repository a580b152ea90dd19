# ---------------------------------------------------------------------------
# test_measure.py    bench figures on signals with known answers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from ilmref import measure

CASES = Path(__file__).parent / "cases"

RUNNING = {"idd": 2e-6, "vdd": 1.2, "pgate": 0.35, "vref": 0.170}


def write_table(path, scale_name, scale, columns):
    names = [scale_name] + list(columns)
    lines = [" ".join(names)]
    for index, value in enumerate(scale):
        row = [value] + [np.broadcast_to(columns[name], np.shape(scale))[index] for name in columns]
        lines.append(" ".join(f"{item:.12e}" for item in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def running_columns(points, **overrides):
    columns = {name: np.full(points, value) for name, value in RUNNING.items()}
    columns.update(overrides)
    return columns


# ---------------------------------------------------------------------------
# Data files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["measure_short_row.txt", "measure_nan.txt", "measure_text.txt", "measure_complex.txt",
                                  "measure_no_vref.txt", "measure_empty.txt", "measure_absent.txt"])
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, measure.OP_COLUMNS)


def test_table_reads_columns_by_name(tmp_path):
    path = write_table(tmp_path / "t.txt", "temp-sweep", [0.0, 35.0],
                       {"vref": np.array([0.1, 0.2]), "idd": np.array([1e-6, 3e-6])})
    table = measure.read_table(path, ("idd", "vref"))
    assert table["scale"].tolist() == [0.0, 35.0]
    assert table["vref"].tolist() == [0.1, 0.2]
    assert table["idd"].tolist() == [1e-6, 3e-6]


# ---------------------------------------------------------------------------
# Running windows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("column, value", [("idd", 5e-9), ("idd", 10e-6), ("pgate", 1.15),
                                           ("vref", 0.002), ("vref", 0.6)])
def test_dead_or_runaway_point_is_refused(column, value):
    table = running_columns(15)
    table[column] = table[column].copy()
    table[column][7] = value
    with pytest.raises(measure.NotRunning):
        measure.check_running(table)


def test_running_point_passes():
    measure.check_running(running_columns(3))


# ---------------------------------------------------------------------------
# Temperature and line
# ---------------------------------------------------------------------------

def test_drift_is_peak_to_peak_in_mv():
    temperature = np.linspace(0, 70, 15)
    # bow of exactly 1.0 mV at 35 C, zero at both ends
    vref = 0.170 + 1e-3 * np.sin(np.pi * temperature / 70)
    table = {"scale": temperature, "celsius": temperature, **running_columns(15, vref=vref)}
    assert measure.temp_figures(table)["drift_mv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("temperature", [np.linspace(0, 70, 8), np.linspace(10, 70, 15), np.linspace(0, 60, 15)])
def test_short_temperature_sweep_fails(temperature):
    table = {"scale": temperature, "celsius": temperature, **running_columns(temperature.size)}
    with pytest.raises(measure.MeasureError):
        measure.temp_figures(table)


def test_dead_temperature_point_refuses_drift():
    temperature = np.linspace(0, 70, 15)
    idd = np.full(15, 2e-6)
    idd[0] = 1e-9
    table = {"scale": temperature, "celsius": temperature, **running_columns(15, idd=idd)}
    with pytest.raises(measure.NotRunning):
        measure.temp_figures(table)


def test_line_is_slope_over_supply_span():
    supply = np.linspace(1.1, 1.95, 35)
    vref = 0.170 + 2.5e-3 * (supply - 1.1)
    table = {"scale": supply, **running_columns(35, vref=vref, vdd=supply, pgate=supply - 0.85)}
    assert measure.line_figures(table)["reg_mv_per_v"] == pytest.approx(2.5, rel=1e-9)


def test_line_sign_does_not_matter():
    supply = np.linspace(1.1, 1.95, 35)
    vref = 0.170 - 2.5e-3 * (supply - 1.1)
    table = {"scale": supply, **running_columns(35, vref=vref, vdd=supply, pgate=supply - 0.85)}
    assert measure.line_figures(table)["reg_mv_per_v"] == pytest.approx(2.5, rel=1e-9)


def test_line_short_of_floor_fails():
    supply = np.linspace(1.2, 1.95, 31)
    table = {"scale": supply, **running_columns(31, vdd=supply, pgate=supply - 0.85)}
    with pytest.raises(measure.MeasureError):
        measure.line_figures(table)


# ---------------------------------------------------------------------------
# Operating point and noise
# ---------------------------------------------------------------------------

def op_table(**overrides):
    values = dict(RUNNING, vds2=0.25, vsd5a=0.44, igen=360e-9, ia=900e-9, ib=360e-9,
                  ie1=250e-9, ib1=20e-9, ie2=50e-9, ib2=5e-9, v_nb=0.160, v_ia=0.800)
    values.update(overrides)
    return {"scale": np.array([1.2]), **{name: np.array([value]) for name, value in values.items()}}


def test_op_figures_units():
    figures = measure.op_figures(op_table())
    assert figures["vref_mv"] == pytest.approx(170.0)
    assert figures["idd_ua"] == pytest.approx(2.0)
    assert figures["vds_m2_mv"] == pytest.approx(250.0)
    assert figures["vsd_m5a_mv"] == pytest.approx(440.0)


def test_split_figures_ratios():
    figures = measure.split_figures(op_table())
    assert figures["igen_na"] == pytest.approx(360.0)
    assert figures["ia_over_i"] == pytest.approx(2.5)
    assert figures["s_na"] == pytest.approx(300.0)
    assert figures["s_ratio"] == pytest.approx(300 / 900)
    assert figures["ib_over_ib1"] == pytest.approx(18.0)
    assert figures["beta"] == pytest.approx(275 / 25)
    assert figures["veb2_mv"] == pytest.approx(640.0)
    # I(R1) = 600 + 380 + 5 nA through 160 mV, I(R3) = 380 nA through 10 mV
    assert figures["base_mv"] == pytest.approx(160 * 25 / 985 + 10 * 20 / 380)


@pytest.mark.parametrize("figures", [measure.op_figures, measure.split_figures])
def test_op_dead_circuit_is_refused(figures):
    with pytest.raises(measure.NotRunning):
        figures(op_table(idd=3e-9, pgate=1.19, vref=1e-6))


# Reference resistors of 10 and 100 kOhm give 1 kOhm per um and no head, so a
# unit of l = 100 reads 100 kOhm.
ONE_UNIT_CHAINS = """.subckt top vdd vss vref
XR1 nb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=100
XR2 ia nb vss sky130_fd_pr__res_xhigh_po_1p41 l=100
XR3 vref nb vss sky130_fd_pr__res_xhigh_po_1p41 l=100
XRs nsrc vss vss sky130_fd_pr__res_xhigh_po_1p41 l=100
.ends top
"""


def noise_inputs(density, vn=None, band=(10.0, 1e5), transfer=50e3):
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), 81)
    spectrum = {"scale": frequency, "density": np.broadcast_to(density(frequency), frequency.shape).copy()}
    if vn is None:
        vn = np.sqrt(measure.band_power(frequency, spectrum["density"] ** 2))
    noise = {"scale": np.array([vn]), "vn": np.array([vn]), "fstart": np.array([band[0]]),
             "fstop": np.array([band[1]])}
    op = {"scale": np.array([1.2]), **{name: np.array([value]) for name, value in RUNNING.items()}}
    op.update(rshort=np.array([10e3]), rlong=np.array([100e3]))
    impedances = {name: {"scale": frequency, "z": np.full(frequency.size, transfer)} for name in measure.RESISTORS}
    return op, noise, spectrum, impedances, ONE_UNIT_CHAINS


def test_band_power_flat_and_flicker():
    frequency = np.logspace(1, 5, 81)
    assert measure.band_power(frequency, np.full(81, 4e-16)) == pytest.approx(4e-16 * (1e5 - 10), rel=1e-9)
    assert measure.band_power(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * np.log(1e4), rel=1e-9)
    assert measure.band_power(frequency, 1e-20 * frequency) == pytest.approx(0.5e-20 * (1e10 - 100), rel=1e-9)


def test_noise_adds_resistor_thermal_noise():
    # 20 nV/rtHz flat from the simulator, four 100 kOhm bodies each through 50 kOhm
    figures = measure.noise_figures(*noise_inputs(lambda f: 20e-9), 27.0)
    simulated = 20e-9 * np.sqrt(1e5 - 10)
    resistor = np.sqrt(4 * 4 * measure.BOLTZMANN * 300.15 / 100e3 * 50e3 ** 2 * (1e5 - 10))
    assert figures["vn_sim_uv"] == pytest.approx(simulated * 1e6, rel=1e-6)
    assert figures["vn_res_uv"] == pytest.approx(resistor * 1e6, rel=1e-6)
    assert figures["vn_uv"] == pytest.approx(np.hypot(simulated, resistor) * 1e6, rel=1e-6)


def test_noise_hotter_corner_is_noisier():
    cold = measure.noise_figures(*noise_inputs(lambda f: 20e-9), 0.0)
    hot = measure.noise_figures(*noise_inputs(lambda f: 20e-9), 70.0)
    assert hot["vn_res_uv"] / cold["vn_res_uv"] == pytest.approx(np.sqrt(343.15 / 273.15), rel=1e-6)


def test_noise_wrong_band_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(*noise_inputs(lambda f: 20e-9, band=(1.0, 1e5)), 27.0)


def test_noise_total_disagreeing_with_spectrum_fails():
    with pytest.raises(measure.MeasureError):
        measure.noise_figures(*noise_inputs(lambda f: 20e-9, vn=2 * 20e-9 * np.sqrt(1e5)), 27.0)


def test_noise_of_dead_circuit_is_refused():
    op, noise, spectrum, impedances, netlist = noise_inputs(lambda f: 20e-9)
    op["idd"] = np.array([2e-9])
    with pytest.raises(measure.NotRunning):
        measure.noise_figures(op, noise, spectrum, impedances, netlist, 27.0)


def test_noise_resistor_values_follow_the_references():
    op, noise, spectrum, impedances, netlist = noise_inputs(lambda f: 20e-9)
    figures = measure.noise_figures(op, noise, spectrum, impedances, netlist, 27.0)
    op.update(rshort=np.array([20e3]), rlong=np.array([200e3]))
    doubled = measure.noise_figures(op, noise, spectrum, impedances, netlist, 27.0)
    assert figures["r2_kohm"] == pytest.approx(100.0)
    assert doubled["r2_kohm"] == pytest.approx(200.0)
    assert doubled["vn_res_uv"] == pytest.approx(figures["vn_res_uv"] / np.sqrt(2), rel=1e-9)


# ---------------------------------------------------------------------------
# Resistor chains of a netlist
# ---------------------------------------------------------------------------

# references of 1.2 and 10.2 kOhm: 100 ohm per um and 200 ohm of heads a unit
@pytest.mark.parametrize("name", ["chains_hierarchy.spice", "chains_flat.spice"])
def test_chain_resistances_of_schematic_and_extraction(name):
    values = measure.chain_resistances((CASES / name).read_text(), 1.2e3, 10.2e3)
    assert values["r2"] == pytest.approx(3 * (200 + 100 * 50))
    assert values["r1"] == pytest.approx(2 * (200 + 100 * 50))
    assert values["r3"] == pytest.approx(200 + 100 * 20)
    assert values["rs"] == pytest.approx(2 * (200 + 100 * 70))


@pytest.mark.parametrize("name", ["chains_parallel.spice", "chains_no_r3.spice", "chains_other_model.spice",
                                  "chains_no_length.spice"])
def test_ambiguous_or_incomplete_chains_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.chain_resistances((CASES / name).read_text(), 1.2e3, 10.2e3)


@pytest.mark.parametrize("short, long", [(10.2e3, 1.2e3), (-1e3, 10e3)])
def test_garbled_reference_resistors_fail(short, long):
    with pytest.raises(measure.MeasureError):
        measure.chain_resistances((CASES / "chains_flat.spice").read_text(), short, long)


def test_generator_ratio_to_thermal_voltage():
    temperature = np.linspace(0, 70, 15)
    # n ln K of 4.0 at every temperature, so the ratio at 27 C is 4.0
    vrs = 4.0 * measure.thermal_voltage(temperature)
    temperature = np.append(temperature, 27.0)
    vrs = np.append(vrs, 4.0 * measure.thermal_voltage(27.0))
    table = {"scale": temperature, "vrs": vrs, "igen": vrs / 250e3, **running_columns(16)}
    figures = measure.generator_figures(table)
    assert figures["vrs_over_vt_27c"] == pytest.approx(4.0, rel=1e-9)
    assert figures["igen_na_70c"] > figures["igen_na_0c"]
    assert figures["igen_na_0c"] == pytest.approx(4.0 * measure.thermal_voltage(0.0) / 250e3 * 1e9)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_table(settle_error, restart_error, tau=0.2e-3, step=5e-6):
    """Two power-ups, each settling exponentially from its own error."""
    time = np.arange(0, 40e-3, step)
    supply = np.interp(time, [0, 10e-6, 14e-3, 16e-3, 26e-3, 26.01e-3, 40e-3],
                       [0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    final = 0.170
    vref = np.zeros_like(time)
    for begin, end, error in ((0.0, 26e-3, settle_error), (26e-3, 40e-3, restart_error)):
        crossing = begin + (26.01e-3 - 26e-3 if begin else 10e-6) * 1.099 / 1.2
        phase = (time >= begin) & (time < end)
        elapsed = np.clip(time[phase] - crossing, 0, None)
        # error of `error` percent exactly 1 ms after the crossing
        vref[phase] = final * (1 - error / 100 * np.exp(-(elapsed - 1e-3) / tau))
    columns = running_columns(time.size, vref=vref, vdd=supply, pgate=supply - 0.85)
    columns["idd"] = np.where(supply > 1.0, 2e-6, 0.0)
    columns["vref"] = np.where(supply > 0.5, vref, 0.0)
    return {"scale": time, "vsrc": supply, **columns}


@pytest.mark.parametrize("first, second", [(3.0, 0.5), (0.5, 3.0)])
def test_startup_takes_worst_phase(first, second):
    figures = measure.startup_figures(startup_table(first, second))
    assert figures["error_pct"] == pytest.approx(3.0, rel=0.02)
    assert figures["error_pct_phase1"] == pytest.approx(first, rel=0.02)
    assert figures["error_pct_phase2"] == pytest.approx(second, rel=0.02)


def test_startup_final_value_is_taken_before_the_supply_falls():
    table = startup_table(0.01, 0.01)

    # one sample 0.5 us into the fall, where vref has already dropped 0.2 %
    index = int(np.argmin(np.abs(table["scale"] - 14e-3))) + 1
    table = {name: np.insert(values, index, values[index - 1]) for name, values in table.items()}
    table["scale"][index] = table["scale"][index - 1] + 0.5e-6
    table["vsrc"][index] = 1.2 - 0.3e-3
    table["vref"][index] *= 0.998
    figures = measure.startup_figures(table)
    assert figures["error_pct_phase1"] == pytest.approx(0.01, rel=0.05)


def test_startup_unstarted_phase_is_refused():
    table = startup_table(0.5, 0.5)
    late = table["scale"] > 26e-3
    table["idd"] = np.where(late, 1e-9, table["idd"])
    table["vref"] = np.where(late, 1e-4, table["vref"])
    with pytest.raises(measure.NotRunning):
        measure.startup_figures(table)


def test_startup_short_settle_fails():
    table = startup_table(0.5, 0.5)
    keep = table["scale"] < 30e-3
    table = {name: values[keep] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(table)


def test_startup_supply_never_passing_fails():
    table = startup_table(0.5, 0.5)
    table["vsrc"] = np.minimum(table["vsrc"], 1.05)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(table)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def line_file(folder, vref, idd=2e-6, powerup_idd=2e-6):
    supply = np.linspace(1.1, 1.95, 35)
    write_table(folder / "line.txt", "v-sweep", supply,
                running_columns(35, vref=vref(supply), vdd=supply, pgate=supply - 0.85, idd=np.full(35, idd)))
    write_table(folder / "powerup.txt", "time", [3e-3], running_columns(1, idd=np.array([powerup_idd])))


def test_command_prints_figure(tmp_path, capsys):
    line_file(tmp_path, lambda supply: 0.170 + 2e-3 * (supply - 1.1))
    assert measure.main(["line", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "reg_mv_per_v = 2"


def test_command_refuses_dead_run_without_figure(tmp_path, capsys):
    line_file(tmp_path, lambda supply: np.full(supply.size, 1e-5), idd=2e-9)
    assert measure.main(["line", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "not running" in output
    assert " = " not in output


def test_command_refuses_dead_powerup_even_when_dc_runs(tmp_path, capsys):
    # the DC solver can find the running state although the power-up never started
    line_file(tmp_path, lambda supply: 0.170 + 2e-3 * (supply - 1.1), powerup_idd=4e-11)
    assert measure.main(["line", "--dir", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "not running" in output
    assert " = " not in output


def test_command_fails_without_powerup_record(tmp_path):
    line_file(tmp_path, lambda supply: 0.170 + 2e-3 * (supply - 1.1))
    (tmp_path / "powerup.txt").unlink()
    assert measure.main(["line", "--dir", str(tmp_path)]) == 2


def test_command_fails_on_missing_data(tmp_path):
    assert measure.main(["line", "--dir", str(tmp_path)]) == 2


@pytest.mark.parametrize("text", [None, "", "warm"])
def test_noise_needs_corner_temperature(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(measure.MeasureError):
        measure.corner_temperature()


def test_corner_temperature_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert measure.corner_temperature() == 70.0


def test_noise_without_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_text(tmp_path / "cells.spice")


# ---------------------------------------------------------------------------
# Solver of the noise run
# ---------------------------------------------------------------------------

SPARSE_LOG = (CASES / "noise_log_sparse.log").read_text()


def test_noise_log_with_klu_power_up_and_sparse_analyses_passes():
    measure.check_noise_solver(SPARSE_LOG)


def test_noise_log_with_klu_analyses_fails():
    with pytest.raises(measure.MeasureError, match="KLU"):
        measure.check_noise_solver((CASES / "noise_log_klu.log").read_text())


def test_noise_log_with_one_klu_analysis_fails():
    head, _, tail = SPARSE_LOG.rpartition("Using SPARSE 1.3")
    with pytest.raises(measure.MeasureError, match="KLU"):
        measure.check_noise_solver(head + "Using KLU" + tail)


@pytest.mark.parametrize("log", [
    SPARSE_LOG.replace(measure.RESET_LINE, "Circuit reloaded"),
    SPARSE_LOG.partition(measure.RESET_LINE)[0] + measure.RESET_LINE + "\n",
    SPARSE_LOG.replace("as Direct Linear Solver", "as solver"),
    "",
])
def test_noise_log_without_reset_or_solver_lines_fails(log):
    with pytest.raises(measure.MeasureError):
        measure.check_noise_solver(log)


def test_noise_bench_without_run_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="run.log"):
        measure.noise_bench(tmp_path)
