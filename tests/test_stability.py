# ---------------------------------------------------------------------------
# test_stability.py    loop break, loop gain and step of the buffer bench
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, stability

CASES = Path(__file__).parent / "cases"


def rewired(name):
    return stability.rewire((CASES / name).read_text())


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[0] == name]


# ---------------------------------------------------------------------------
# Netlist rewiring
# ---------------------------------------------------------------------------

def test_flat_feedback_fingers_move_to_the_new_port():
    text, ports, moved = rewired("stability_flat.spice")
    assert sorted(moved) == ["X1:2", "X2:2", "X3:2"]
    assert ports[-1] == "buf_fb" and ports[:4] == ["vdd", "vss", "vref", "vref_buf"]
    assert lines_of(text, ".subckt")[0].split()[-1] == "buf_fb"
    assert lines_of(text, "X2")[0].split()[1:5] == ["ntail", "buf_fb", "net_510_7", "ntail"]
    # the continuation is joined, and the other side of the pair stays on vref
    assert lines_of(text, "X3")[0].split()[1:5] == ["net_510_7", "buf_fb", "ntail", "ntail"]
    assert lines_of(text, "X4")[0].split()[2] == "vref"
    # output devices and coupling capacitors stay on vref_buf
    assert lines_of(text, "X7")[0].split()[1] == "vref_buf"
    assert lines_of(text, "C1")[0].split()[1] == "vref_buf"
    assert text.count("buf_fb") == 4


def test_hierarchical_feedback_pin_moves_to_the_new_port():
    text, ports, moved = rewired("stability_hierarchy.spice")
    assert moved == ["Xbuffer:5"]
    assert ports == ["vdd", "vss", "vref", "vref_buf", "trim4", "trim3", "trim2", "trim1", "trim0", "buf_fb"]
    assert lines_of(text, "Xbuffer")[0].split()[4:7] == ["vref", "buf_fb", "vref_buf"]
    # inside the buffer nothing changes
    assert lines_of(text, "Xinn")[0].split()[1:4] == ["nmir", "inn", "ntail"]


@pytest.mark.parametrize("name", [
    "stability_no_feedback.spice", "stability_nfet_gate.spice", "stability_split_fingers.spice",
    "stability_pieces.spice", "stability_shorted_pin.spice", "absent.spice",
])
def test_netlist_without_one_clear_feedback_set_fails(name):
    with pytest.raises((measure.MeasureError, FileNotFoundError)):
        rewired(name)


def test_netlist_without_top_cell_fails():
    with pytest.raises(measure.MeasureError):
        stability.rewire((CASES / "stability_flat.spice").read_text(), top="nokit_top")


def test_bench_line_follows_the_port_order():
    line = stability.dut_line(["vref_buf", "buf_fb", "vss", "vdd", "vref"] + list(measure.TRIM_PINS))
    assert line == "xdut vref_buf fb 0 vdd vref trim4 trim3 trim2 trim1 trim0 ilmref"


def test_unknown_port_fails():
    with pytest.raises(measure.MeasureError):
        stability.dut_line(["vdd", "vss", "vref", "vref_buf", "enable", "buf_fb"])


# ---------------------------------------------------------------------------
# Loop gain by Tian's method
# ---------------------------------------------------------------------------

# A transconductance g(s) = G0 / (1 + s/P2) drives the output node, which
# has its own resistance and capacitance. The feedback node carries gate
# capacitance and a leak. The return ratio is g(s) (Za || Zb), two poles.
G0, P2 = 1e-6, 2 * math.pi * 12e3
RA, CA = 5e9, 20e-12
RB, CB = 50e9, 5e-12


def synthetic_loop(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    g = G0 / (1 + s / P2)
    za = RA / (1 + s * RA * CA)
    zb = RB / (1 + s * RB * CB)
    # voltage run: 1 V in the series probe, out = fb + 1
    fb = -(1 / za) / (g + 1 / za + 1 / zb)
    out = fb + 1
    # current run: 1 A into fb, through the probe into out or into fb's own load
    node = 1 / (g + 1 / za + 1 / zb)
    forward = node / zb
    return out, fb, 1 - forward, forward, g * za * zb / (za + zb)


def exact_margin():
    """Crossover and phase margin of G0 R / ((1 + s/P1)(1 + s/P2)), solved in closed form."""
    resistance = RA * RB / (RA + RB)
    p1 = 1 / (resistance * (CA + CB))
    dc = G0 * resistance
    # (1 + x/p1^2)(1 + x/p2^2) = dc^2 with x = w^2
    a, b, c = 1 / (p1 * P2) ** 2, 1 / p1 ** 2 + 1 / P2 ** 2, 1 - dc ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / P2))
    return omega / (2 * math.pi), margin, 20 * math.log10(dc)


FREQUENCY = np.logspace(1, 7, 121)


def test_tian_formula_gives_the_return_ratio():
    out, fb, returned, forward, truth = synthetic_loop(FREQUENCY)
    gain = stability.tian_loop_gain(out, fb, returned, forward)
    assert np.allclose(gain, truth, rtol=1e-9)


@pytest.mark.parametrize("change", ["voltage sign", "current sign", "current swapped", "voltage doubled"])
def test_tian_formula_tells_a_slip(change):
    out, fb, returned, forward, truth = synthetic_loop(FREQUENCY)
    if change == "voltage sign":
        out = -out
    elif change == "current sign":
        returned = -returned
    elif change == "current swapped":
        returned, forward = forward, returned
    else:
        out = 2 * out
    gain = stability.tian_loop_gain(out, fb, returned, forward)
    assert not np.allclose(gain, truth, rtol=0.05)


def test_two_pole_loop_gives_known_margin_and_crossover():
    crossover, margin, _ = exact_margin()
    assert 40 < margin < 80 and 1e3 < crossover < 1e5
    out, fb, returned, forward, _ = synthetic_loop(FREQUENCY)
    figures = stability.loop_figures(FREQUENCY, stability.tian_loop_gain(out, fb, returned, forward))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["fc_khz"] == pytest.approx(crossover * 1e-3, rel=0.01)
    low = np.abs(synthetic_loop(FREQUENCY[:1])[4][0])
    assert figures["t_low_db"] == pytest.approx(20 * math.log10(low), abs=1e-6)


def test_positive_feedback_fails():
    *_, truth = synthetic_loop(FREQUENCY)
    with pytest.raises(measure.MeasureError):
        stability.loop_figures(FREQUENCY, -truth)


@pytest.mark.parametrize("scale", [1e-4, 1e6])
def test_loop_that_never_crosses_fails(scale):
    *_, truth = synthetic_loop(FREQUENCY)
    gain = truth * scale if scale < 1 else truth * np.where(FREQUENCY < 1e6, scale, scale * 1e6)
    with pytest.raises(measure.MeasureError):
        stability.loop_figures(FREQUENCY, gain)


@pytest.mark.parametrize("first, later", [(-100.0, -150.0), (-150.0, -100.0)])
def test_worst_of_several_crossings_is_taken(first, later):
    # |T| falls through 1 at 1 kHz, rises through it at 10 kHz, falls again at 100 kHz
    magnitude = np.interp(np.log10(FREQUENCY), [1, 3, 3.5, 4, 5, 7], [3, 0, -0.5, 0, 0.5, -2])
    phase = np.where(FREQUENCY < 3e3, first, later)
    phase = np.where(FREQUENCY < 20, -60.0, phase)
    figures = stability.loop_figures(FREQUENCY, 10 ** magnitude * np.exp(1j * np.radians(phase)))
    assert figures["pm_deg"] == pytest.approx(180 + min(first, later), abs=1e-6)
    assert figures["fc_khz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("phase_at_crossover, margin", [(120.0, -60.0), (-240.0, -60.0), (-124.0, 56.0)])
def test_margin_is_taken_over_a_whole_turn(phase_at_crossover, margin):
    # a loop without its compensation: the phase rises from 17 deg, |T| crosses 1 at 10 kHz
    magnitude = np.interp(np.log10(FREQUENCY), [1, 4, 7], [4, 0, -3])
    phase = np.interp(np.log10(FREQUENCY), [1, 4, 7], [17.0, phase_at_crossover, phase_at_crossover])
    figures = stability.loop_figures(FREQUENCY, 10 ** magnitude * np.exp(1j * np.radians(phase)))
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_loop_gain_file_has_magnitude_and_phase(tmp_path):
    *_, truth = synthetic_loop(FREQUENCY)
    stability.write_loop_gain(tmp_path / "loop.txt", FREQUENCY, truth)
    table = measure.read_table(tmp_path / "loop.txt", ("magnitude_db", "phase_deg"))
    assert np.allclose(table["magnitude_db"], 20 * np.log10(np.abs(truth)), atol=1e-5)
    assert table["phase_deg"][0] == pytest.approx(math.degrees(np.angle(truth[0])), abs=1e-3)
    assert table["phase_deg"][-1] < -150


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

TIME = np.linspace(0, 620e-6, 3101)


def second_order(damping, step=1e-3, natural=2 * math.pi * 8e3, base=0.170):
    elapsed = np.clip(TIME - stability.STEP_TIME, 0, None)
    if damping < 1:
        damped = natural * math.sqrt(1 - damping ** 2)
        shape = 1 - np.exp(-damping * natural * elapsed) * (
            np.cos(damped * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    else:
        # critically damped
        shape = 1 - (1 + natural * elapsed) * np.exp(-natural * elapsed)
    return base + step * shape


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_second_order_step_gives_its_overshoot(damping):
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    overshoot, made = stability.step_overshoot(TIME, second_order(damping), stability.STEP_TIME, 1e-3)
    assert overshoot == pytest.approx(expected, abs=0.05)
    assert made == pytest.approx(1e-3, rel=1e-4)


def test_falling_step_gives_the_same_overshoot():
    rising, _ = stability.step_overshoot(TIME, second_order(0.5), stability.STEP_TIME, 1e-3)
    falling, made = stability.step_overshoot(TIME, second_order(0.5, step=-1e-3), stability.STEP_TIME, -1e-3)
    assert falling == pytest.approx(rising) and made == pytest.approx(-1e-3, rel=1e-4)


def test_critically_damped_step_has_no_overshoot():
    overshoot, _ = stability.step_overshoot(TIME, second_order(1.0), stability.STEP_TIME, 1e-3)
    assert overshoot < 1e-6


@pytest.mark.parametrize("values, step", [
    (second_order(0.01), 1e-3),     # still ringing at the end
    (second_order(0.5, step=2e-3), 1e-3),
    (second_order(0.5, step=-1e-3), 1e-3),
    (np.full(TIME.size, 0.170), 1e-3),
])
def test_step_that_misses_or_never_settles_fails(values, step):
    with pytest.raises(measure.MeasureError):
        stability.step_overshoot(TIME, values, stability.STEP_TIME, step)


def test_step_without_samples_before_it_fails():
    late = TIME > 30e-6
    with pytest.raises(measure.MeasureError):
        stability.step_overshoot(TIME[late], second_order(0.5)[late], stability.STEP_TIME, 1e-3)


# ---------------------------------------------------------------------------
# Worst of the loads
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sink, source", [(66.5, 59.2), (59.2, 66.5)])
def test_worst_load_picks_the_lowest_margin_either_way(sink, source):
    load, value = stability.worst_load({"sink": sink, "source": source}, lowest=True)
    assert value == 59.2 and load == ("source" if source < sink else "sink")


@pytest.mark.parametrize("sink, source", [(9.3, 12.7), (12.7, 9.3)])
def test_worst_load_picks_the_highest_overshoot_either_way(sink, source):
    load, value = stability.worst_load({"sink": sink, "source": source}, lowest=False)
    assert value == 12.7 and load == ("source" if source > sink else "sink")


@pytest.mark.parametrize("worse", ["sink", "source"])
def test_figures_take_margin_and_crossover_of_the_worse_load(worse):
    better = "source" if worse == "sink" else "sink"
    loops = {worse: {"pm_deg": 50.0, "fc_khz": 3.0, "t_low_db": 55.0},
             better: {"pm_deg": 70.0, "fc_khz": 4.0, "t_low_db": 56.0}}
    steps = {worse: 5.0, better: 15.0}
    figures = stability.stability_figures(loops, steps)
    assert figures["pm_deg"] == 50.0 and figures["fc_khz"] == 3.0
    assert figures["overshoot_pct"] == 15.0
    assert figures[f"pm_deg_{better}"] == 70.0 and figures[f"overshoot_pct_{worse}"] == 5.0


def test_figures_of_one_load_alone_fail():
    with pytest.raises(measure.MeasureError):
        stability.stability_figures({"sink": {"pm_deg": 60.0, "fc_khz": 4.0, "t_low_db": 55.0}}, {"sink": 9.0})


# ---------------------------------------------------------------------------
# Run files
# ---------------------------------------------------------------------------

# the sink load of a run at tt, 27 C, 1.2 V, cl = 20 pF
RUN_FILES = {"op_sink.txt": "stability_run_op.txt", "voltage_sink.txt": "stability_run_voltage.txt",
             "current_sink.txt": "stability_run_current.txt", "step_sink.txt": "stability_run_step.txt"}


def run_folder(folder, left_out=None):
    for name, case in RUN_FILES.items():
        if name != left_out:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_run_files_give_the_figures_of_the_run(tmp_path):
    loop = stability.load_figures(run_folder(tmp_path), "sink")
    overshoot = stability.step_figure(tmp_path, "sink")
    assert loop["pm_deg"] == pytest.approx(66.529, abs=1e-3)
    assert loop["fc_khz"] == pytest.approx(4.41535, abs=1e-5)
    assert overshoot == pytest.approx(9.30439, abs=1e-5)
    assert (tmp_path / "loop_gain_sink.txt").is_file()


@pytest.mark.parametrize("name", list(RUN_FILES))
def test_missing_run_file_fails(tmp_path, name):
    folder = run_folder(tmp_path, left_out=name)
    with pytest.raises(measure.MeasureError):
        stability.load_figures(folder, "sink")
        stability.step_figure(folder, "sink")


def test_loop_figures_stand_without_the_step():
    loops = {load: {"pm_deg": margin, "fc_khz": 4.0, "t_low_db": 55.0}
             for load, margin in (("sink", 60.0), ("source", -25.0))}
    figures = stability.stability_figures(loops, None)
    assert figures["pm_deg"] == -25.0
    assert "overshoot_pct" not in figures and "overshoot_pct_sink" not in figures


def test_dead_point_is_refused(tmp_path):
    folder = run_folder(tmp_path)
    text = (folder / "op_sink.txt").read_text().splitlines()
    fields = text[1].split()
    fields[2] = "1.0000000000e-09"
    (folder / "op_sink.txt").write_text("\n".join([text[0], " ".join(fields)]) + "\n")
    with pytest.raises(measure.NotRunning):
        stability.load_figures(folder, "sink")


def test_ac_runs_after_the_reset_must_be_sparse():
    sparse = "Using SPARSE 1.3 as Direct Linear Solver\n"
    klu = "Using KLU as Direct Linear Solver\n"
    load = klu + sparse + sparse + klu
    before = klu + measure.RESET_LINE + "\n"
    stability.check_solver(before + load * len(stability.LOADS))
    for log in (before + (klu * 4) * len(stability.LOADS),
                before + (sparse * 4) * len(stability.LOADS),
                before + load * (len(stability.LOADS) - 1),
                before + (klu + klu + sparse + klu) + load,
                load * len(stability.LOADS)):
        with pytest.raises(measure.MeasureError):
            stability.check_solver(log)


@pytest.mark.parametrize("value", [None, "20p", "0", "-2e-11"])
def test_missing_or_odd_load_capacitance_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CL", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CL", value)
    with pytest.raises(measure.MeasureError):
        stability.load_capacitance()


def test_command_without_run_folder_fails(monkeypatch):
    for name in measure.COMMAND_FILES:
        monkeypatch.delenv(name, raising=False)
    assert stability.main([]) == 2
