# ---------------------------------------------------------------------------
# test_noise_shares.py    device groups of the output noise, known answers
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure

CASES = Path(__file__).parent / "cases"

FREQUENCY = np.logspace(1, 5, 81)
BANDWIDTH = 1e5 - 10

PNP = "qsky130_fd_pr__pnp_05v5_w3p40l3p40"
PFET = "msky130_fd_pr__pfet_01v8"
PFET_LVT = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
SWITCH = "msky130_fd_pr__nfet_01v8"


def device(letter, path, inner):
    """Name ngspice gives a kit device of the reference."""
    return f"{letter}.xdut.{path}.{inner}"


def heads(path, uv):
    return {f"r.xdut.{path}.x0.rend1": (uv, 0.0), f"r.xdut.{path}.x0.rend2": (uv, 0.0)}


# band total and flicker part in uV of every noisy device, by its ngspice
# name. Both netlists give the same shares:
#   q1 5 (flicker sqrt 5), q2 2, m5b 10 with the sign segment 4.8, m5a 1.5,
#   m4 0.5, m3 7, m1 2, m2 2.5, other 1.5 with the trim switches and inverter
#   1.2, the buffer's pair 3, load 2, tail 1 and output 1, and heads of 1, 1,
#   0.5, 0.5 and 2 uV^2 in r1, r2, r3, rs and rz.
FLAT = {
    device("q", "x0", PNP): (3.0, 1.0),
    device("q", "x7", PNP): (4.0, 2.0),
    device("q", "x3", PNP): (2.0, 0.5),
    device("m", "x10", PFET): (6.0, 3.0),
    device("m", "x11", PFET): (6.4, 3.0),
    device("m", "x12", PFET): (1.5, 1.0),
    device("m", "x13", PFET): (0.3, 0.1),
    device("m", "x14", PFET): (0.4, 0.1),
    device("m", "x15", PFET): (7.0, 5.0),
    device("m", "x20", NFET): (1.0, 0.5),
    device("m", "x21", NFET): (1.0, 0.5),
    device("m", "x22", NFET): (1.0, 0.5),
    device("m", "x23", NFET): (1.0, 0.5),
    device("m", "x30", NFET): (2.5, 2.0),
    device("m", "x40", PFET): (0.0, 0.0),
    device("m", "x41", NFET): (0.0, 0.0),
    device("m", "x50", PFET): (1.2, 1.0),
    device("m", "x51", PFET_LVT): (0.5, 0.4),
    device("m", "x70", PFET): (4.8, 2.0),
    **{device("m", f"x{index}", PFET): (0.0, 0.0) for index in (71, 72, 73, 74)},
    device("m", "x80", SWITCH): (0.4, 0.1),
    **{device("m", f"x{index}", SWITCH): (0.0, 0.0) for index in (81, 82, 83, 84)},
    device("m", "x85", PFET): (0.6, 0.3),
    device("m", "x86", SWITCH): (0.2, 0.1),
    "rsrc": (0.0, 0.0),
    **{f"rtrim{bit}": (0.0, 0.0) for bit in range(5)},
    "r.xref_short.x0.rend1": (0.0, 0.0),
    "r.xref_long.x0.rend2": (0.0, 0.0),
    **heads("x42", 0.0),
    **heads("x60", 0.5), **heads("x61", 0.5),
    **heads("x62", 0.5), **heads("x63", 0.5),
    **heads("x64", 0.5),
    **heads("x65", 0.5),
    device("m", "x90", PFET): (1.0, 0.5),
    device("m", "x91", PFET): (0.6, 0.3),
    device("m", "x92", PFET): (1.8, 1.0),
    device("m", "x93", PFET): (2.4, 1.0),
    device("m", "x94", NFET): (1.2, 0.5),
    device("m", "x95", NFET): (1.6, 0.5),
    device("m", "x96", SWITCH): (0.8, 0.3),
    device("m", "x97", SWITCH): (0.0, 0.0),
    **{name: value for index in range(100, 104) for name, value in heads(f"x{index}", 0.5).items()},
}

HIERARCHY = {
    device("q", "xcore.xq1a", PNP): (3.0, 1.0),
    device("q", "xcore.xq1b", PNP): (4.0, 2.0),
    device("q", "xcore.xq2", PNP): (2.0, 0.5),
    device("m", "xmirror.xm5b1", PFET): (6.0, 3.0),
    device("m", "xmirror.xm5b2", PFET): (6.4, 3.0),
    device("m", "xmirror.xm5a", PFET): (1.5, 1.0),
    device("m", "xbias.xm4a", PFET): (0.3, 0.1),
    device("m", "xbias.xm4b", PFET): (0.4, 0.1),
    device("m", "xbias.xm3", PFET): (7.0, 5.0),
    device("m", "xbias.xpair.xm1a", NFET): (1.0, 0.5),
    device("m", "xbias.xpair.xm1b", NFET): (1.0, 0.5),
    device("m", "xbias.xpair.xm1c", NFET): (1.0, 0.5),
    device("m", "xbias.xpair.xm1d", NFET): (1.0, 0.5),
    device("m", "xbias.xpair.xm2", NFET): (2.5, 2.0),
    device("m", "xstartup.xm6", PFET): (1.2, 1.0),
    device("m", "xstartup.xm7", PFET_LVT): (0.5, 0.4),
    device("m", "xtrim.xmsign", PFET): (4.8, 2.0),
    **{device("m", f"xtrim.xmt{bit}", PFET): (0.0, 0.0) for bit in range(4)},
    device("m", "xtrim.xssign", SWITCH): (0.4, 0.1),
    **{device("m", f"xtrim.xst{bit}", SWITCH): (0.0, 0.0) for bit in range(4)},
    device("m", "xtrim.xminvp", PFET): (0.6, 0.3),
    device("m", "xtrim.xminvn", SWITCH): (0.2, 0.1),
    "rsrc": (0.0, 0.0),
    **{f"rtrim{bit}": (0.0, 0.0) for bit in range(5)},
    **heads("xcore.xr1_1", 0.5), **heads("xcore.xr1_2", 0.5),
    **heads("xcore.xr2_1", 0.5), **heads("xcore.xr2_2", 0.5),
    **heads("xcore.xr3", 0.5),
    **heads("xbias.xrs", 0.5),
    device("m", "xbuffer.xmtail", PFET): (1.0, 0.5),
    device("m", "xbuffer.xmsrc", PFET): (0.6, 0.3),
    device("m", "xbuffer.xminn", PFET): (1.8, 1.0),
    device("m", "xbuffer.xminp", PFET): (2.4, 1.0),
    device("m", "xbuffer.xmla", NFET): (1.2, 0.5),
    device("m", "xbuffer.xmlb", NFET): (1.6, 0.5),
    device("m", "xbuffer.xmout", SWITCH): (0.8, 0.3),
    **{name: value for index in range(1, 5) for name, value in heads(f"xbuffer.xrz_{index}", 0.5).items()},
}

# band power of each resistor chain through its transfer impedance (uV^2),
# which with the heads above gives r1 5, r2 3, r3 2, rs 1 and rz 3 uV
CHAIN_POWER = {"r1": 24.0, "r2": 8.0, "r3": 3.5, "rs": 0.5, "rz": 7.0}

SHARES = {"q1_uv": 5.0, "q1_flicker_uv": math.sqrt(5.0), "q2_uv": 2.0, "m5b_uv": 10.0, "m5a_uv": 1.5,
          "m4_uv": 0.5, "m3_uv": 7.0, "m1_uv": 2.0, "m2_uv": 2.5, "pair_uv": 3.0, "load_uv": 2.0, "tail_uv": 1.0,
          "output_uv": 1.0, "r1_uv": 5.0, "r2_uv": 3.0, "r3_uv": 2.0, "rs_uv": 1.0, "rz_uv": 3.0, "other_uv": 1.5}


def vector_names(name, prefix):
    """ngspice vector of a device and the separator of its parts."""
    separator = "." if name.startswith("m.") else "_"
    return f"{prefix}{separator}{name}", separator


def noise_plots(devices, total_scale=1.0):
    """Plots noise2 and noise1 of flat spectra with the given band totals."""
    summary, densities = {}, {"scale": FREQUENCY}
    total = 0.0
    for name, (uv, flicker) in devices.items():
        whole, separator = vector_names(name, "onoise_total")
        summary[whole] = np.array([uv * 1e-6])
        summary[f"{whole}{separator}1overf"] = np.array([flicker * 1e-6])
        summary[f"{whole}{separator}thermal"] = np.array([math.sqrt(max(uv ** 2 - flicker ** 2, 0)) * 1e-6])
        summary["inoise_total" + whole[len("onoise_total"):]] = np.array([uv * 1e-3])
        spectrum, _ = vector_names(name, "onoise")
        densities[spectrum] = np.full(FREQUENCY.size, uv * 1e-6 / math.sqrt(BANDWIDTH))
        densities[f"{spectrum}{separator}1overf"] = np.full(FREQUENCY.size, flicker * 1e-6 / math.sqrt(BANDWIDTH))
        total += uv ** 2
    summary["onoise_total"] = np.array([math.sqrt(total) * 1e-6 * total_scale])
    summary["inoise_total"] = np.array([1.0])
    summary["scale"] = summary[next(name for name in summary if name.endswith("_thermal"))]
    densities["onoise_spectrum"] = np.full(FREQUENCY.size, math.sqrt(total) * 1e-6 / math.sqrt(BANDWIDTH))
    densities["inoise_spectrum"] = np.full(FREQUENCY.size, 1.0)
    return summary, densities


def chain_densities():
    return {name: np.full(FREQUENCY.size, power * 1e-12 / BANDWIDTH) for name, power in CHAIN_POWER.items()}


CASES_OF = {"noise_cells_flat.spice": FLAT, "noise_cells_hierarchy.spice": HIERARCHY}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("netlist", sorted(CASES_OF))
def test_shares_of_every_group(netlist):
    summary, densities = noise_plots(CASES_OF[netlist])
    shares, _ = measure.noise_shares(summary, densities, (CASES / netlist).read_text(), chain_densities())
    assert list(shares) == list(SHARES)
    for name, value in SHARES.items():
        assert shares[name] == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("netlist", sorted(CASES_OF))
def test_group_densities_add_in_power(netlist):
    summary, densities = noise_plots(CASES_OF[netlist])
    _, groups = measure.noise_shares(summary, densities, (CASES / netlist).read_text(), chain_densities())
    assert tuple(groups) == measure.SHARE_GROUPS
    for group in measure.SHARE_GROUPS:
        expected = SHARES[f"{group}_uv"] * 1e-6 / math.sqrt(BANDWIDTH)
        assert groups[group] == pytest.approx(np.full(FREQUENCY.size, expected), rel=1e-9), group


def test_groups_of_the_flat_netlist():
    devices = measure.netlist_devices((CASES / "noise_cells_flat.spice").read_text())
    groups = measure.device_groups(devices)
    assert groups["xdut.x10"] == "m5b" and groups["xdut.x11"] == "m5b"
    assert groups["xdut.x13"] == "m4" and groups["xdut.x14"] == "m4"
    assert groups["xdut.x15"] == "m3"
    assert [groups[f"xdut.x{index}"] for index in (20, 21, 22, 23)] == ["m1"] * 4
    assert groups["xdut.x30"] == "m2"
    assert [groups[f"xdut.x{index}"] for index in (60, 61, 62, 63, 64, 65)] == ["r1", "r1", "r2", "r2", "r3", "rs"]
    assert [groups[f"xdut.x{index}"] for index in (40, 41, 42, 50, 51, 52)] == ["other"] * 6
    assert [groups[f"xdut.x{index}"] for index in (70, 71, 72, 73, 74)] == ["m5b"] * 5
    assert [groups[f"xdut.x{index}"] for index in (80, 81, 82, 83, 84, 85, 86)] == ["other"] * 7


def test_groups_of_the_flat_buffer():
    groups = measure.device_groups(measure.netlist_devices((CASES / "noise_cells_flat.spice").read_text()))
    assert [groups[f"xdut.x{index}"] for index in (92, 93)] == ["pair"] * 2
    assert [groups[f"xdut.x{index}"] for index in (94, 95)] == ["load"] * 2
    assert groups["xdut.x90"] == "tail"
    assert groups["xdut.x91"] == groups["xdut.x96"] == "output"
    assert groups["xdut.x97"] == "other"
    assert [groups[f"xdut.x{index}"] for index in (100, 101, 102, 103)] == ["rz"] * 4


def test_groups_of_the_buffer_block():
    devices = measure.netlist_devices((CASES / "noise_cells_hierarchy.spice").read_text())
    groups = measure.device_groups(devices)
    assert devices["xdut.xbuffer.xmla"][1] == ["xdut.xbuffer.mir"] * 2 + ["vss", "vss"]
    assert groups["xdut.xbuffer.xminn"] == groups["xdut.xbuffer.xminp"] == "pair"
    assert groups["xdut.xbuffer.xmla"] == groups["xdut.xbuffer.xmlb"] == "load"
    assert groups["xdut.xbuffer.xmtail"] == "tail"
    assert groups["xdut.xbuffer.xmsrc"] == groups["xdut.xbuffer.xmout"] == "output"
    assert [groups[f"xdut.xbuffer.xrz_{index}"] for index in range(1, 5)] == ["rz"] * 4


@pytest.mark.parametrize("old, new", [
    # load gate on a labelled net, as if the mirror node were shorted to n1
    ("X94 net_410_22 net_410_22 vss vss", "X94 n1 n1 vss vss"),
    # output nfet driving vref in place of vref_buf
    ("X96 vref_buf n1 vss vss", "X96 vref n1 vss vss"),
    # pair with its well on its tail
    ("X93 ntail vref n1 vdd", "X93 ntail vref n1 ntail"),
])
def test_buffer_device_off_its_nets_is_unplaced(old, new):
    text = (CASES / "noise_cells_flat.spice").read_text()
    assert old in text
    groups = measure.device_groups(measure.netlist_devices(text.replace(old, new)))
    assert groups[f"xdut.{old.split()[0].lower()}"] is None


def test_groups_of_the_trim_block():
    devices = measure.netlist_devices((CASES / "noise_cells_hierarchy.spice").read_text())
    groups = measure.device_groups(devices)
    assert devices["xdut.xtrim.xssign"][1] == ["nsign", "xdut.xtrim.inv", "vref", "vss"]
    assert [groups[f"xdut.xtrim.xmt{bit}"] for bit in range(4)] == ["m5b"] * 4
    assert groups["xdut.xtrim.xmsign"] == "m5b"
    assert [groups[f"xdut.xtrim.xst{bit}"] for bit in range(4)] == ["other"] * 4
    assert groups["xdut.xtrim.xminvp"] == groups["xdut.xtrim.xminvn"] == "other"


def test_inner_nets_of_blocks_take_the_nets_of_the_top_cell():
    devices = measure.netlist_devices((CASES / "noise_cells_hierarchy.spice").read_text())
    assert devices["xdut.xcore.xq2"] == ("sky130_fd_pr__pnp_05v5_w3p40l3p40", ["vss", "nb", "ia"])
    assert devices["xdut.xbias.xpair.xm1b"][1] == ["xdut.xbias.xpair.m1_1", "ngate", "vss", "vss"]


def test_share_spectrum_file(tmp_path):
    summary, densities = noise_plots(FLAT)
    _, groups = measure.noise_shares(summary, densities, (CASES / "noise_cells_flat.spice").read_text(),
                                     chain_densities())
    path = tmp_path / measure.SHARE_SPECTRUM
    measure.write_share_spectrum(path, FREQUENCY, groups)
    lines = path.read_text().splitlines()
    assert lines[0].split() == ("frequency q1 q2 m5b m5a m4 m3 m1 m2 pair load tail output "
                                "r1 r2 r3 rs rz other").split()
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    assert rows.shape == (FREQUENCY.size, 19)
    assert rows[:, 0] == pytest.approx(FREQUENCY, rel=1e-8)
    assert rows[:, 3] == pytest.approx(np.full(FREQUENCY.size, 10e-6 / math.sqrt(BANDWIDTH)), rel=1e-8)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def shares_of(devices, netlist="noise_cells_flat.spice", **options):
    summary, densities = noise_plots(devices, **options)
    return measure.noise_shares(summary, densities, (CASES / netlist).read_text(), chain_densities())


def test_unplaced_device_fails():
    devices = dict(FLAT, **{device("m", "x16", PFET): (0.1, 0.0)})
    with pytest.raises(measure.MeasureError, match="1 noisy devices in no group, first m.xdut.x16"):
        shares_of(devices, "noise_cells_unplaced.spice")


@pytest.mark.parametrize("netlist, count, first", [
    ("noise_cells_trim_lost_label.spice", 2, "x73"),
    ("noise_cells_trim_switch_on_ia.spice", 1, "x82"),
])
def test_trim_device_that_no_rule_places_fails(netlist, count, first):
    with pytest.raises(measure.MeasureError, match=f"{count} noisy devices in no group, first m.xdut.{first}"):
        shares_of(FLAT, netlist)


@pytest.mark.parametrize("name", [device("m", "x99", PFET), "rload", "r.xextra.x0.rend1"])
def test_device_missing_from_the_netlist_fails(name):
    with pytest.raises(measure.MeasureError, match="no group"):
        shares_of(dict(FLAT, **{name: (0.1, 0.0)}))


def test_empty_group_fails():
    devices = {name: value for name, value in FLAT.items() if ".x3." not in name}
    with pytest.raises(measure.MeasureError, match="q2"):
        shares_of(devices, "noise_cells_no_q2.spice")


def test_shares_short_of_the_total_fail():
    with pytest.raises(measure.MeasureError, match="add up"):
        shares_of(FLAT, total_scale=1.05)


def test_q1_without_flicker_part_fails():
    summary, densities = noise_plots(FLAT)
    del summary["onoise_total_" + device("q", "x7", PNP) + "_1overf"]
    with pytest.raises(measure.MeasureError, match="flicker"):
        measure.noise_shares(summary, densities, (CASES / "noise_cells_flat.spice").read_text(), chain_densities())


def test_spectra_of_other_devices_fail():
    summary, densities = noise_plots(FLAT)
    del densities["onoise." + device("m", "x12", PFET)]
    with pytest.raises(measure.MeasureError, match="differ"):
        measure.noise_shares(summary, densities, (CASES / "noise_cells_flat.spice").read_text(), chain_densities())


def test_summary_without_devices_fails():
    summary = {"scale": np.array([1e-6]), "onoise_total": np.array([1e-6]), "inoise_total": np.array([1.0])}
    _, densities = noise_plots(FLAT)
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(summary, densities, (CASES / "noise_cells_flat.spice").read_text(), chain_densities())


# ---------------------------------------------------------------------------
# Whole bench from its run folder
# ---------------------------------------------------------------------------

def write_table(path, scale_name, scale, columns):
    lines = [" ".join([scale_name] + list(columns))]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{item:.12e}" for item in [value] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")


def write_output(folder, files, devices, transfer):
    """Noise files of one output, every resistor chain through the same transfer impedance."""
    for name in measure.RESISTORS + measure.BUFFER_RESISTORS:
        write_table(folder / f"{files}impedance_{name}", "frequency", FREQUENCY,
                    {"z": np.full(FREQUENCY.size, transfer)})
    summary, densities = noise_plots(devices)
    vn = summary["onoise_total"][0]
    write_table(folder / f"{files}noise.txt", "onoise_total", [vn], {"vn": [vn], "fstart": [10.0], "fstop": [1e5]})
    write_table(folder / f"{files}spectrum.txt", "frequency", FREQUENCY, {"density": densities["onoise_spectrum"]})
    write_table(folder / f"{files}devices_total.txt", "onoise_total", [vn],
                {name: values for name, values in summary.items() if name != "scale"})
    write_table(folder / f"{files}devices_density.txt", "frequency", FREQUENCY,
                {name: values for name, values in densities.items() if name != "scale"})


def run_folder(folder, monkeypatch, vref_buf=0.16994):
    """Files of a noise run on the flat netlist.

    The references give 100 kOhm per um for 1p41 and 300 kOhm per um for
    0p35, both without heads. Every chain reaches vref through 10 kOhm and
    vref_buf through 20 kOhm, and every device reaches vref_buf twice as
    strongly as vref, so every share of vref_buf is twice that of vref.
    """
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    running = {"idd": [2e-6], "vdd": [1.2], "pgate": [0.35], "vref": [0.170]}
    write_table(folder / "powerup.txt", "time", [3e-3], running)
    write_table(folder / "op.txt", "src", [1.2], dict(running, vref_buf=[vref_buf], rshort=[1e6], rlong=[10e6],
                                                      rshort_0p35=[3e6], rlong_0p35=[30e6]))
    write_output(folder, "", FLAT, 1e4)
    write_output(folder, measure.BUFFER_FILES, {name: (2 * uv, 2 * flicker) for name, (uv, flicker) in FLAT.items()},
                 2e4)
    shutil.copy(CASES / "noise_cells_flat.spice", folder / "cells.spice")
    shutil.copy(CASES / "noise_log_sparse.log", folder / "run.log")


def bench_figures(folder, capsys):
    assert measure.main(["noise", "--dir", str(folder)]) == 0
    output = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}, output


def test_bench_with_klu_analyses_in_its_log_prints_no_figure(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch)
    shutil.copy(CASES / "noise_log_klu.log", tmp_path / "run.log")
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 2
    assert "vn_uv" not in capsys.readouterr().out


def test_bench_prints_shares_and_writes_spectrum(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch)
    figures, _ = bench_figures(tmp_path, capsys)
    assert figures["q1_uv"] == pytest.approx(5.0, rel=1e-5)
    assert figures["m5b_uv"] == pytest.approx(10.0, rel=1e-5)
    assert figures["pair_uv"] == pytest.approx(3.0, rel=1e-5)

    # 4kT/R of each chain through 10 kOhm, beside its heads
    assert figures["rz_kohm"] == pytest.approx(4 * 300 * 50.16, rel=1e-5)
    for name, heads_power in (("r1", 1.0), ("r2", 1.0), ("r3", 0.5), ("rs", 0.5), ("rz", 2.0)):
        thermal = 4 * measure.BOLTZMANN * 300.15 / (figures[f"{name}_kohm"] * 1e3) * 1e8 * BANDWIDTH
        assert figures[f"{name}_uv"] == pytest.approx(math.sqrt(thermal * 1e12 + heads_power), rel=1e-5)

    # the heads move from the simulated noise to their chains, and the groups
    # add up in power to the total
    groups = sum(figures[f"{group}_uv"] ** 2 for group in measure.SHARE_GROUPS)
    assert groups == pytest.approx(figures["vn_uv"] ** 2, rel=1e-5)
    lines = (tmp_path / measure.SHARE_SPECTRUM).read_text().splitlines()
    assert len(lines) == FREQUENCY.size + 1


def test_bench_prints_the_shares_of_vref_buf(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch)
    figures, _ = bench_figures(tmp_path, capsys)
    for name in ("vn_uv", "vn_sim_uv", "vn_res_uv") + tuple(f"{group}_uv" for group in measure.SHARE_GROUPS):
        assert figures[f"buf_{name}"] == pytest.approx(2 * figures[name], rel=1e-5), name
    assert not any(name.startswith("buf_") and name.endswith("_kohm") for name in figures)
    lines = (tmp_path / f"{measure.BUFFER_FILES}{measure.SHARE_SPECTRUM}").read_text().splitlines()
    assert len(lines) == FREQUENCY.size + 1


def test_bench_of_a_dead_buffer_prints_the_figures_of_vref_alone(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch, vref_buf=0.0)
    figures, output = bench_figures(tmp_path, capsys)
    assert figures["vn_uv"] > 0
    assert not any(name.startswith("buf_") for name in figures)
    assert "vref_buf not following" in output


@pytest.mark.parametrize("name", ["buffer_noise.txt", "buffer_spectrum.txt", "buffer_devices_total.txt",
                                  "buffer_devices_density.txt", "buffer_impedance_rz", "impedance_rz"])
def test_bench_without_a_file_of_vref_buf_fails(tmp_path, monkeypatch, name):
    run_folder(tmp_path, monkeypatch)
    (tmp_path / name).unlink()
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 2


def test_bench_without_the_narrow_references_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    path = tmp_path / "op.txt"
    header, values = path.read_text().splitlines()
    keep = [index for index, name in enumerate(header.split()) if not name.endswith("_0p35")]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in (header, values)) + "\n")
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 2


def test_bench_without_the_buffer_in_its_netlist_fails(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch)
    path = tmp_path / "cells.spice"
    lines = path.read_text().splitlines()
    buffer = {f"X{index}" for index in (*range(90, 98), *range(100, 105))}
    path.write_text("\n".join(line for line in lines if line.split()[0] not in buffer) + "\n")
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 2
    assert "n1 to ncc" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["noise_total_garbled.txt", "noise_total_short_row.txt",
                                  "noise_total_no_total.txt", "noise_total_header_only.txt", None])
def test_bench_with_missing_or_garbled_summary_fails(tmp_path, monkeypatch, case):
    run_folder(tmp_path, monkeypatch)
    if case is None:
        (tmp_path / "devices_total.txt").unlink()
    else:
        shutil.copy(CASES / case, tmp_path / "devices_total.txt")
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 2
    assert not (tmp_path / measure.SHARE_SPECTRUM).exists()


def test_bench_with_missing_spectra_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    (tmp_path / "devices_density.txt").unlink()
    assert measure.main(["noise", "--dir", str(tmp_path)]) == 2


def test_shares_without_a_buffer_group_fail():
    devices = {name: value for name, value in FLAT.items() if ".x94." not in name and ".x95." not in name}
    text = (CASES / "noise_cells_flat.spice").read_text()
    lines = [line for line in text.splitlines() if line.split()[0] not in ("X94", "X95")]
    summary, densities = noise_plots(devices)
    with pytest.raises(measure.MeasureError, match="load"):
        measure.noise_shares(summary, densities, "\n".join(lines), chain_densities())


# references of 73.5 and 736.5 kOhm: 7.367 kOhm per um less 0.17 kOhm, as the
# kit's body length of l - 0.0592 um gives for the 0p35 unit
@pytest.mark.parametrize("netlist", ["noise_cells_flat.spice", "chains_buffer_hierarchy.spice"])
def test_nulling_resistor_of_schematic_and_extraction(netlist):
    values = measure.buffer_chain({"rshort_0p35": np.array([73.5e3]), "rlong_0p35": np.array([736.5e3])},
                                  (CASES / netlist).read_text())
    length = 50.16 if netlist == "noise_cells_flat.spice" else 50.0
    assert list(values) == ["rz"]
    assert values["rz"] == pytest.approx(4 * (7366.67 * length - 166.7), rel=1e-5)


def test_pair_dummy_with_its_well_on_vdd_is_other():
    text = (CASES / "noise_cells_flat.spice").read_text()
    dummy = "X98 ntail ntail ntail vdd sky130_fd_pr__pfet_01v8 ad=2.7 pd=19 as=2.7 ps=19 w=18.75 l=4\n"
    text = text.replace(".ends", dummy + ".ends", 1)
    groups = measure.device_groups(measure.netlist_devices(text))
    assert groups["xdut.x98"] == "other"
