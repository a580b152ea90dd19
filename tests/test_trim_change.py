# ---------------------------------------------------------------------------
# test_trim_change.py    settling after trim code changes
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ilmref import measure

STEP = 1e-6
CHANGES = (2e-3, 3e-3, 4e-3)
LEVELS = (0.170, 0.182, 0.1575, 0.170)     # code 0, +15, -16, 0


def change_table(taus=(2e-6, 2e-6, 2e-6), kicks=(0.02, -0.02, 0.02), pins=None, stop=5e-3):
    """vref that settles exponentially to each level after each change."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vref = np.full(time.shape, LEVELS[0])
    for change, level, tau, kick in zip(CHANGES, LEVELS[1:], taus, kicks):
        after = time >= change
        start = level + kick
        vref[after] = level + (start - level) * np.exp(-(time[after] - change) / tau)
    sign = np.where((time >= CHANGES[1]) & (time < CHANGES[2]), 1.2, 0.0)
    low = np.where((time >= CHANGES[0]) & (time < CHANGES[1]), 1.2, 0.0)
    if pins is not None:
        sign, low = pins(time)
    return {"scale": time, "vsrc": np.full(time.shape, 1.2), "vdd": np.full(time.shape, 1.2),
            "vref": vref, "pgate": np.full(time.shape, 0.45), "idd": np.full(time.shape, 1e-6),
            "sign": sign, "low": low}


def settle_time(kick, level, tau):
    """Time for a kick to decay to the settling band."""
    return tau * np.log(abs(kick) / (measure.SETTLE_BAND * level))


def test_settle_times_and_levels():
    figures = measure.trim_change_figures(change_table())
    for number, level in enumerate(LEVELS[1:], start=1):
        assert figures[f"vref_mv_phase{number}"] == pytest.approx(level * 1e3, abs=1e-6)
        expected = settle_time(0.02, level, 2e-6) * 1e6
        assert figures[f"settle_us_phase{number}"] == pytest.approx(expected, abs=STEP * 1e6)
        assert figures[f"kick_pct_phase{number}"] == pytest.approx(2.0 / level, rel=1e-3)
    assert figures["return_uv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("taus, slowest", [((2e-6, 8e-6, 2e-6), 2), ((8e-6, 2e-6, 2e-6), 1)])
def test_worst_settle_is_the_slowest_phase(taus, slowest):
    figures = measure.trim_change_figures(change_table(taus=taus))
    assert figures["settle_us"] == figures[f"settle_us_phase{slowest}"]
    assert figures["settle_us"] == pytest.approx(settle_time(0.02, LEVELS[slowest], 8e-6) * 1e6, abs=1.0)


def test_kick_inside_the_band_settles_at_once():
    figures = measure.trim_change_figures(change_table(kicks=(0.001, -0.001, 0.001)))
    assert figures["settle_us"] == 0.0


def test_pins_of_one_change_count_once():
    # trim4 rises 1 us after the low pins fall
    def pins(time):
        sign = np.where((time >= CHANGES[1] + 1e-6) & (time < CHANGES[2]), 1.2, 0.0)
        low = np.where((time >= CHANGES[0]) & (time < CHANGES[1]), 1.2, 0.0)
        return sign, low
    figures = measure.trim_change_figures(change_table(pins=pins))
    assert "vref_mv_phase4" not in figures
    assert figures["vref_mv_phase2"] == pytest.approx(LEVELS[2] * 1e3, abs=1e-3)


def test_code_that_does_not_return_shows():
    table = change_table()
    table["vref"][table["scale"] >= CHANGES[2]] += 0.5e-3
    assert measure.trim_change_figures(table)["return_uv"] == pytest.approx(500.0, abs=1e-3)


def test_run_without_code_change_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_change_figures(change_table(pins=lambda time: (0 * time, 0 * time)))


def test_short_phase_fails():
    with pytest.raises(measure.MeasureError):
        measure.trim_change_figures(change_table(stop=4.2e-3))


def test_dead_reference_is_refused():
    table = change_table()
    table["idd"][:] = 1e-12
    with pytest.raises(measure.NotRunning):
        measure.trim_change_figures(table)


def test_missing_pin_column_fails(tmp_path):
    (tmp_path / "trim_change.txt").write_text("time vsrc vdd vref pgate idd sign\n0 1 1 0.17 0.4 1e-6 0\n"
                                              "1e-6 1 1 0.17 0.4 1e-6 0\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_figures("trim_change", tmp_path)
