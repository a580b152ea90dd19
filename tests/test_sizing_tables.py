# ---------------------------------------------------------------------------
# test_sizing_tables.py    tests of the sizing-table arithmetic
# ---------------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

import script_module

CASES = Path(__file__).resolve().parent / "cases"

sizing = script_module.load("sizing_tables")

TableError = sizing.TableError

VT = 0.025852      # kT/q at 27 C (V)
SLOPE = 0.04       # n*VT of the synthetic weak-inversion curves (V)

# ---------------------------------------------------------------------------
# Synthetic curves
# ---------------------------------------------------------------------------


def weak_curve(floor=1e-12, vgs=None, density=None, polarity="p"):
    """A curve with density = floor * exp(VGS/SLOPE), gm/ID = 1/SLOPE."""
    if vgs is None:
        vgs = np.arange(0, 0.5 + 1e-9, 0.005)
    if density is None:
        density = floor * np.exp(vgs / SLOPE)
    model = "pfet_01v8" if polarity == "p" else "nfet_01v8"
    device = sizing.MosDevice(model, 25.0, 4.0)
    early = {0.3: np.full(len(vgs), 30.0), 0.9: np.full(len(vgs), 90.0)}
    return sizing.MosCurve(device, "tt", 27.0, vgs, density, np.full(len(vgs), 1 / SLOPE),
                           0.05 + 0.1 * vgs, early)


def pnp_sweep(order=1):
    """Rows with VEB = VT ln(IC/IS) and beta = 10 (IC/10 nA)^0.1."""
    collector = 1e-9 * 10.0 ** (np.arange(65) / 16)
    beta = 10.0 * (collector / 1e-8) ** 0.1
    base = collector / beta
    rows = [{"ie": ic + ib, "ic": ic, "ib": ib, "veb": VT * math.log(ic / 1e-16), "beta": b}
            for ic, ib, b in zip(collector, base, beta)]
    return rows[::order]


# ---------------------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("text, value", [
    ("1.41", 1.41), ("215", 215.0), ("10u", 10e-6), ("20m", 20e-3), ("5meg", 5e6),
    ("2k", 2e3), ("1e-6", 1e-6), ("1.5E3", 1.5e3), ("-4n", -4e-9), ("22pF", 22e-12),
    ("3mil", 76.2e-6), (".5", 0.5), ("7f", 7e-15),
])
def test_spice_number(text, value):
    assert sizing.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "{w}", "w*2", "u5"])
def test_spice_number_garbled(text):
    with pytest.raises(TableError):
        sizing.spice_number(text)


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------


def test_read_wrdata():
    data = sizing.read_wrdata(CASES / "sizing_wrdata.txt")
    assert list(data) == ["v-sweep", "v(g)", "v(d)", "@m.xm.msky130_fd_pr__pfet_01v8[id]"]
    assert data["v(g)"] == pytest.approx([0.0, -0.005, -0.01])
    assert data["@m.xm.msky130_fd_pr__pfet_01v8[id]"] == pytest.approx([1.25e-12, 2.5e-12, 5e-12])
    assert sizing.column(data, "V(D)", "case")[2] == -0.6


def test_column_missing():
    data = sizing.read_wrdata(CASES / "sizing_wrdata.txt")
    with pytest.raises(TableError, match="v\\(x\\) missing"):
        sizing.column(data, "v(x)", "case")


@pytest.mark.parametrize("name", [
    "sizing_wrdata_short_row.txt", "sizing_wrdata_text.txt", "sizing_wrdata_nan.txt",
    "sizing_wrdata_header_only.txt", "sizing_wrdata_empty.txt", "sizing_wrdata_repeated.txt",
    "sizing_wrdata_absent.txt",
])
def test_read_wrdata_garbled(name):
    with pytest.raises(TableError):
        sizing.read_wrdata(CASES / name)


# ---------------------------------------------------------------------------
# Saturation voltage
# ---------------------------------------------------------------------------


def test_saturation_weak_inversion():
    vds = np.arange(0, 1.0 + 1e-9, 0.001)
    current = 1e-9 * (1 - np.exp(-vds / VT))
    expected = -VT * math.log(1 - 0.95 * (1 - math.exp(-1 / VT)))
    assert sizing.saturation_voltage(vds, current) == pytest.approx(expected, abs=2e-4)
    assert sizing.saturation_voltage(vds, current, share=0.5) == pytest.approx(VT * math.log(2), abs=2e-4)


def test_saturation_square_law():
    overdrive = 0.2
    vds = np.arange(0, 1.0 + 1e-9, 0.001)
    current = np.where(vds < overdrive, 2 * overdrive * vds - vds ** 2, overdrive ** 2)
    expected = overdrive * (1 - math.sqrt(0.05))
    assert sizing.saturation_voltage(vds, current) == pytest.approx(expected, abs=2e-4)


def test_saturation_scales_with_full():
    vds = np.arange(0, 1.0 + 1e-9, 0.001)
    current = 1e-9 * vds
    assert sizing.saturation_voltage(vds, current, full=1.0) == pytest.approx(0.95, abs=1e-6)
    assert sizing.saturation_voltage(vds, current, full=0.5) == pytest.approx(0.475, abs=1e-6)


@pytest.mark.parametrize("vds, current, full", [
    (np.linspace(0, 1, 11), -1e-9 * np.linspace(0, 1, 11), 1.0),
    (np.linspace(0, 1, 11), np.zeros(11), 1.0),
    (np.linspace(0, 1, 11), 1e-9 * np.linspace(0, 1, 11), 1.5),
    (np.linspace(1, 0, 11), 1e-9 * np.linspace(1, 0, 11), 1.0),
    (np.array([0.0]), np.array([0.0]), 0.0),
])
def test_saturation_refuses(vds, current, full):
    with pytest.raises(TableError):
        sizing.saturation_voltage(vds, current, full=full)


# ---------------------------------------------------------------------------
# Density interpolation
# ---------------------------------------------------------------------------


def test_at_density_weak_inversion():
    row = weak_curve().at_density(1e-9)
    assert row["status"] == sizing.ROW_TABLE
    assert row["vgs"] == pytest.approx(SLOPE * math.log(1000), abs=1e-6)
    assert row["gm_id"] == pytest.approx(25.0)
    assert row["vdsat"] == pytest.approx(0.05 + 0.1 * SLOPE * math.log(1000), abs=1e-6)
    assert row["va_0.3"] == pytest.approx(30.0) and row["va_0.9"] == pytest.approx(90.0)
    assert row["density"] == 1e-9


def test_at_density_rises_with_density():
    curve = weak_curve()
    low, high = curve.at_density(2e-11), curve.at_density(5e-10)
    assert high["vgs"] - low["vgs"] == pytest.approx(SLOPE * math.log(25), abs=1e-6)


def test_at_density_outside():
    curve = weak_curve()
    assert curve.at_density(5e-13)["status"] == sizing.ROW_BELOW
    assert curve.at_density(1e-3)["status"] == sizing.ROW_ABOVE


def test_off_current_in_the_middle():
    # leakage that falls with VGS before the channel takes over
    vgs = np.arange(0, 0.5 + 1e-9, 0.005)
    density = 1e-12 * np.exp(vgs / SLOPE) + 1e-10 * np.exp(-vgs / 0.02)
    curve = weak_curve(vgs=vgs, density=density)
    floor = curve.floor()
    assert 0 < floor < len(vgs) - 1
    assert curve.off_density == pytest.approx(density.min())
    assert curve.at_density(0.9 * density.min())["status"] == sizing.ROW_BELOW
    # 5e-11 A/sq is met twice; the channel branch above the floor is the table point
    row = curve.at_density(5e-11)
    assert row["vgs"] > vgs[floor]
    assert row["vgs"] == pytest.approx(SLOPE * math.log(50), abs=2e-3)


def test_off_current_at_the_start():
    curve = weak_curve(floor=3e-11)
    assert curve.floor() == 0
    assert curve.off_density == pytest.approx(3e-11)


def test_at_density_refuses():
    vgs = np.arange(0, 0.5 + 1e-9, 0.005)
    bumpy = 1e-12 * np.exp(vgs / SLOPE)
    bumpy[50] = bumpy[52]
    with pytest.raises(TableError, match="not rising"):
        weak_curve(vgs=vgs, density=bumpy).at_density(1e-9)
    negative = 1e-12 * np.exp(vgs / SLOPE)
    negative[3] = -1e-12
    with pytest.raises(TableError, match="not positive"):
        weak_curve(vgs=vgs, density=negative).at_density(1e-9)
    with pytest.raises(TableError):
        weak_curve().at_density(0.0)
    with pytest.raises(TableError):
        weak_curve().at_vgs(0.6)


def test_mos_rows_marks_densities_below_the_off_current():
    curve = weak_curve(floor=3e-11, vgs=np.arange(0, 0.8 + 1e-9, 0.005))
    rows, notes, failures = sizing.mos_rows(curve)
    assert failures == []
    assert len(rows) == len(sizing.DENSITIES)
    below = [row["density"] for row in rows if row["status"] == sizing.ROW_BELOW]
    assert below == pytest.approx([1e-11, 2e-11])
    assert len(notes) == 1 and "3e-11" in notes[0] and "2 densities" in notes[0]
    line = sizing.mos_line(curve, rows[0])
    assert line.split(",")[3] == sizing.ROW_BELOW
    assert line.split(",")[4:] == [""] * 5


def test_mos_rows_top_of_sweep():
    # reaches 1e-6 A/sq but not 2e-6: marked, no failure
    top = weak_curve(floor=1e-12, vgs=np.arange(0, SLOPE * math.log(1.5e6), 0.005))
    rows, _, failures = sizing.mos_rows(top)
    assert failures == []
    assert [row["status"] for row in rows].count(sizing.ROW_ABOVE) == 3
    # stops short of 1e-6 A/sq: a failure
    short = weak_curve(floor=1e-12, vgs=np.arange(0, SLOPE * math.log(5e5), 0.005))
    _, _, failures = sizing.mos_rows(short)
    assert any("1e-06 A/sq not reached" in failure for failure in failures)


def test_mos_rows_unreadable_point():
    curve = weak_curve(vgs=np.arange(0, 0.8 + 1e-9, 0.005))
    curve.vdsat[40:60] = np.nan
    _, _, failures = sizing.mos_rows(curve)
    assert failures and all("no vdsat" in failure for failure in failures)


def test_mos_curve_from_a_nested_sweep():
    device = sizing.MosDevice("pfet_01v8", 25.0, 4.0)
    gate = np.arange(0, sizing.VGS_STOP + 1e-9, sizing.VGS_STEP)
    drain = np.arange(0, sizing.VDS_STOP + 1e-9, sizing.VDS_STEP)
    gg, dd = np.meshgrid(gate, drain)
    current = device.squares * 1e-12 * np.exp(gg / SLOPE) * (1 - np.exp(-dd / VT)) * (1 + dd / 50)
    probe = lambda q: sizing.mos_probe("pfet_01v8", "xm", q)
    data = {"v(g)": -gg.ravel(), "v(d)": -dd.ravel(), probe("id"): -current.ravel(),
            probe("gm"): current.ravel() / SLOPE,
            probe("gds"): (device.squares * 1e-12 * np.exp(gg / SLOPE) / 50).ravel()}
    curve = sizing.mos_curve(device, "tt", 27.0, data, "case")
    row = curve.at_density(1e-9 * (1 - math.exp(-0.6 / VT)) * (1 + 0.6 / 50))
    assert row["vgs"] == pytest.approx(SLOPE * math.log(1000), abs=1e-4)
    assert row["gm_id"] == pytest.approx(1 / SLOPE, rel=1e-6)
    assert row["density"] == pytest.approx(1e-9 * (1 - math.exp(-0.6 / VT)) * (1 + 0.6 / 50))
    assert row["va_0.3"] == pytest.approx(50.3, rel=1e-3)

    del data[probe("gds")]
    with pytest.raises(TableError, match="missing"):
        sizing.mos_curve(device, "tt", 27.0, data, "case")


def test_mos_curve_with_a_hole():
    device = sizing.MosDevice("nfet_01v8", 20.0, 4.0)
    gate, drain = np.meshgrid(np.arange(0, 0.02, sizing.VGS_STEP), np.arange(0, 0.03, sizing.VDS_STEP))
    values = np.ones(gate.size - 1)
    data = {"v(g)": gate.ravel()[1:], "v(d)": drain.ravel()[1:]}
    data.update({sizing.mos_probe("nfet_01v8", "xm", q): values for q in ("id", "gm", "gds")})
    with pytest.raises(TableError):
        sizing.mos_curve(device, "tt", 27.0, data, "case")


# ---------------------------------------------------------------------------
# PNP lookup
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("order", [1, -1])
def test_pnp_at_collector_current(order):
    row = sizing.pnp_at(pnp_sweep(order), 3e-8)
    assert row["ic"] == 3e-8
    assert row["veb"] == pytest.approx(VT * math.log(3e-8 / 1e-16), abs=1e-9)
    assert row["beta"] == pytest.approx(10.0 * 3.0 ** 0.1, rel=1e-9)
    assert row["ie"] == pytest.approx(3e-8 * (1 + 1 / row["beta"]), rel=1e-6)


def test_pnp_at_emitter_current():
    rows = pnp_sweep()
    emitter = rows[20]["ie"] * 1.3
    row = sizing.pnp_at(rows, emitter, key="ie")
    assert row["ie"] == emitter
    assert row["ic"] + row["ib"] == pytest.approx(emitter, rel=1e-4)
    assert row["veb"] > rows[20]["veb"]


def test_pnp_at_neighbours_in_both_orders():
    rows = [{"ie": 1.1e-8, "ic": 1e-8, "ib": 1e-9, "veb": 0.50, "beta": 10.0},
            {"ie": 1.05e-7, "ic": 1e-7, "ib": 5e-9, "veb": 0.56, "beta": 20.0}]
    for ordered in (rows, rows[::-1]):
        row = sizing.pnp_at(ordered, math.sqrt(1e-8 * 1e-7))
        assert row["veb"] == pytest.approx(0.53)
        assert row["beta"] == pytest.approx(math.sqrt(10.0 * 20.0))


def test_pnp_at_refuses():
    rows = pnp_sweep()
    with pytest.raises(TableError, match="outside"):
        sizing.pnp_at(rows, 5e-10)
    with pytest.raises(TableError, match="outside"):
        sizing.pnp_at(rows, 2e-5)
    with pytest.raises(TableError, match="not rising"):
        sizing.pnp_at([rows[3], dict(rows[3])], 1e-8)


def test_pnp_rows():
    steps = sizing.PNP_FORCE_DECADES * sizing.PNP_FORCE_STEPS + 1
    x = np.arange(steps) / sizing.PNP_FORCE_STEPS
    emitter = sizing.PNP_FORCE_START * 10.0 ** x
    data = {"v(x)": x, "v(e)": 0.5 + 0.06 * x, "i(vc)": emitter * 0.9, "i(vb)": emitter * 0.1}
    rows = sizing.pnp_rows(data, "case")
    assert rows[16]["ie"] == pytest.approx(1e-8)
    assert rows[16]["beta"] == pytest.approx(9.0)

    with pytest.raises(TableError, match="not positive"):
        sizing.pnp_rows(dict(data, **{"i(vb)": -data["i(vb)"]}), "case")
    with pytest.raises(TableError, match="points"):
        sizing.pnp_rows({name: values[:-1] for name, values in data.items()}, "case")


# ---------------------------------------------------------------------------
# Cells and corners
# ---------------------------------------------------------------------------


def test_read_cells():
    instances = sizing.read_cells([CASES / "sizing_cells.spice"])
    names = [(i.cell, i.name) for i in instances]
    assert names == [("tiny", "Xpair"), ("tiny", "Xload"), ("tiny_pair", "XMA"), ("tiny_pair", "XMB"),
                     ("tiny_load", "XQ1"), ("tiny_load", "XR1"), ("tiny_load", "XC1"), ("unused", "XMU")]
    by_name = {i.name: i for i in instances}
    assert not by_name["Xpair"].kit and by_name["Xpair"].model == "tiny_pair"
    mirror = by_name["XMA"]
    assert mirror.kit and mirror.model == "pfet_01v8"
    assert mirror.nodes == ["mid", "mid", "vdd", "vdd"]
    assert mirror.params["nf"] == "20" and mirror.params["ps"] == "561.6"
    assert by_name["XMB"].params == {"w": "20", "l": "8", "ad": "5.8", "as": "5.8",
                                     "pd": "40.58", "ps": "40.58"}
    assert by_name["XR1"].params["l"] == "20u"
    assert by_name["XQ1"].model == "pnp_05v5_W3p40L3p40"


def test_mos_device_is_one_finger():
    by_name = {i.name: i for i in sizing.read_cells([CASES / "sizing_cells.spice"])}
    mirror = sizing.mos_device(by_name["XMA"])
    assert (mirror.model, mirror.w, mirror.l, mirror.polarity) == ("pfet_01v8", 25.0, 4.0, "p")
    assert mirror.name == "pfet_01v8_w25_l4"
    single = sizing.mos_device(by_name["XMB"])
    assert (single.w, single.l, single.polarity) == (20.0, 8.0, "n")
    with pytest.raises(TableError, match="nf = 0"):
        sizing.mos_device(sizing.Instance("c", "XM9", ["a", "b", "c", "d"], "nfet_01v8",
                                          {"w": "1", "l": "1", "nf": "0"}, True))
    with pytest.raises(TableError, match="no l"):
        sizing.mos_device(sizing.Instance("c", "XM9", ["a", "b", "c", "d"], "nfet_01v8", {"w": "1"}, True))


def test_placements():
    instances = sizing.read_cells([CASES / "sizing_cells.spice"])
    placed = sizing.placements(instances, "tiny")
    paths = [".".join(path) for path, _ in placed]
    assert paths == ["Xpair.XMA", "Xpair.XMB", "Xload.XQ1", "Xload.XR1", "Xload.XC1"]
    probes = sizing.top_probes(placed)
    assert probes["xdut.Xpair.XMA"]["id"] == "@m.xdut.xpair.xma.msky130_fd_pr__pfet_01v8[id]"
    assert probes["xdut.Xload.XQ1"]["ie"] == "@q.xdut.xload.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]"
    assert "xdut.Xload.XR1" not in probes


@pytest.mark.parametrize("name, top", [
    ("sizing_cells_no_model.spice", "broken"),
    ("sizing_cells_missing_child.spice", "tiny"),
    ("sizing_cells.spice", "nokit_top"),
])
def test_cells_refused(name, top):
    with pytest.raises(TableError):
        sizing.placements(sizing.read_cells([CASES / name]), top)


def test_read_corners():
    corners = sizing.read_corners(CASES / "sizing_limits.toml")
    assert corners == [sizing.Corner("tt", "tt", 1.2, 27.0),
                       sizing.Corner("ss_cold", "ss", 1.1, 0.0, "high", "high")]


@pytest.mark.parametrize("name", ["sizing_limits_bad_process.toml", "sizing_limits_incomplete.toml",
                                  "sizing_limits_absent.toml", "sizing_wrdata.txt"])
def test_read_corners_refused(name):
    with pytest.raises(TableError):
        sizing.read_corners(CASES / name)


def test_kit_header_refuses_unknown_corner():
    with pytest.raises(TableError):
        sizing.kit_header("nokit")
    with pytest.raises(TableError):
        sizing.kit_header("tt", res="nominal")
    with pytest.raises(TableError):
        sizing.kit_header("tt", res="high", cap="typical")


def test_summary_points():
    placed = sizing.placements(sizing.read_cells([CASES / "sizing_cells.spice"]), "tiny")
    corners = [sizing.Corner("tt", "tt", 1.2, 27.0)]
    curves = {}
    for _, instance in placed:
        if sizing.is_mos(instance):
            curve = weak_curve(vgs=np.arange(0, 0.8 + 1e-9, 0.005))
            curve.device = sizing.mos_device(instance)
            curves[(curve.device, "tt", 27.0)] = curve
    pnp = {(sizing.PNP_MODEL, process, 27.0): pnp_sweep() for process in sizing.PROCESSES}
    devices = {
        "xdut.Xpair.XMA": {"id": -125e-9, "vgs": -0.3, "vds": -0.5},     # 500/4 with 20 fingers
        "xdut.Xpair.XMB": {"id": 2.5e-16, "vgs": 0.0, "vds": 0.4},      # below its off current
        "xdut.Xload.XQ1": {"ie": pnp_sweep()[20]["ie"]},
    }
    points = {"tt": {"idd": 2e-6, "vsg": 0.84, "vref": 0.17, "devices": devices}}
    lines, failures = sizing.summary_lines(placed, curves, pnp, corners, points)
    assert failures == []
    rows = {line.split()[0]: line.split() for line in lines if line.startswith(("Xpair.", "Xload."))}
    mirror = rows["Xpair.XMA"]
    assert mirror[3:6] == ["125", "1e-09", "sat"]
    assert float(mirror[7]) == pytest.approx(SLOPE * math.log(1000), abs=1e-3)
    assert rows["Xpair.XMB"][5] == "off"
    assert float(rows["Xload.XQ1"][5]) == pytest.approx(pnp_sweep()[20]["veb"] * 1e3, abs=0.05)

    devices["xdut.Xpair.XMA"]["id"] = -1.0
    _, failures = sizing.summary_lines(placed, curves, pnp, corners, points)
    assert any("above" in failure for failure in failures)


# ---------------------------------------------------------------------------
# Running check
# ---------------------------------------------------------------------------


def power_up(idd, pgate, vref, vdd=1.2):
    return {"time": np.array([0.0, 1e-3]), "i(vsup)": np.array([0.0, -idd]), "v(vdd)": np.array([0.0, vdd]),
            "v(xdut.pgate)": np.array([0.0, pgate]), "v(vref)": np.array([0.0, vref])}


def test_running():
    state = sizing.running(power_up(2e-6, 0.36, 0.170), "case")
    assert state["idd"] == pytest.approx(2e-6)
    assert state["vsg"] == pytest.approx(0.84)
    assert state["vref"] == pytest.approx(0.170)


@pytest.mark.parametrize("idd, pgate, vref", [
    (4e-11, 1.187, 7.8e-7),      # dead
    (-2e-6, 0.36, 0.170),        # current sign swapped
    (2e-6, 0.36, 0.017),         # vref a decade low
    (2e-6, 1.0, 0.170),          # pgate near vdd
])
def test_running_refuses(idd, pgate, vref):
    with pytest.raises(TableError, match="not running"):
        sizing.running(power_up(idd, pgate, vref), "case")


# ---------------------------------------------------------------------------
# One kit run
# ---------------------------------------------------------------------------


def kit_present():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    return shutil.which("ngspice") is not None and root.is_dir()


@pytest.mark.skipif(not kit_present(), reason="ngspice or the sky130A kit is not installed")
def test_pnp_sweep_in_ngspice(tmp_path):
    data = sizing.run_deck(tmp_path / "pnp", sizing.pnp_deck(sizing.PNP_MODEL, "tt", 27.0))
    row = sizing.pnp_at(sizing.pnp_rows(data, "tt"), 1e-7)
    assert 0.55 < row["veb"] < 0.70
    assert 8 < row["beta"] < 20
