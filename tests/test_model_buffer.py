# ---------------------------------------------------------------------------
# test_model_buffer.py    buffer offset and noise of the model, known answers
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ilmref import measure, model, modelbench

CASES = Path(__file__).parent / "cases"

FREQUENCY = np.logspace(1, 5, 81)
BANDWIDTH = 1e5 - 10
FLAT = np.full(FREQUENCY.shape, 1e-14)

PFET = "msky130_fd_pr__pfet_01v8"
NFET = "msky130_fd_pr__nfet_g5v0d10v5"
SWITCH = "msky130_fd_pr__nfet_01v8"


def ideal_point():
    veb = np.arange(0.30, 0.90, 0.0005)
    emitter = 1e-17 * np.exp(veb / (model.BOLTZMANN * 300.15 / 1.602176634e-19))
    return model.Point(celsius=27.0, r1=720e3, r2=4.86e6, r3=45e3, rs=930e3, generator=180e-9,
                       ratio_a_veb=[0.3, 1.5], ratio_a=[2.2, 2.2], ratio_b=1.0,
                       junction=model.Junction(veb=veb, emitter=emitter, base=emitter * 1e-9))


def sources():
    return model.NoiseSources(frequency=FREQUENCY, current_b={"m5b": FLAT, "m4": FLAT}, current_a={"m5a": FLAT},
                              base1=FLAT, collector1=FLAT, base2=FLAT, collector2=FLAT, capacitance=2e-12)


def flat_density(uv):
    """Flat density in V/rtHz that integrates to uv over the band."""
    return np.full(FREQUENCY.shape, uv * 1e-6 / math.sqrt(BANDWIDTH))


def buffer(gain=1.0, offset=-60e-6, **shares):
    shares = shares or {"pair": flat_density(30.0), "load": flat_density(40.0)}
    return model.Buffer(offset=offset, frequency=FREQUENCY, gain=np.full(FREQUENCY.shape, gain), shares=shares)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_vref_shares_pass_through_the_gain_squared(gain):
    vref = {"q1": np.full(FREQUENCY.shape, 4e-16), "r1": np.full(FREQUENCY.shape, 1e-16)}
    shares = model.buffer_noise_shares(vref, FREQUENCY, buffer(gain))
    assert shares["q1"] == pytest.approx(vref["q1"] * gain ** 2, rel=1e-12)
    assert shares["r1"] == pytest.approx(vref["r1"] * gain ** 2, rel=1e-12)
    assert model.integrated(FREQUENCY, shares["pair"]) == pytest.approx(900e-12, rel=1e-9)
    assert model.integrated(FREQUENCY, shares["load"]) == pytest.approx(1600e-12, rel=1e-9)


def test_a_share_named_by_both_fails():
    with pytest.raises(model.ModelError, match="pair"):
        model.buffer_noise_shares({"pair": FLAT ** 2}, FREQUENCY, buffer())


def test_buffer_off_the_noise_grid_fails():
    with pytest.raises(model.ModelError):
        model.buffer_noise_shares({"q1": FLAT ** 2}, FREQUENCY * 1.01, buffer())


@pytest.mark.parametrize("changes", [
    {"gain": np.full(10, 1.0)},
    {"gain": np.full(FREQUENCY.shape, np.nan)},
    {"gain": np.full(FREQUENCY.shape, -1.0)},
    {"offset": math.inf},
    {"frequency": FREQUENCY[::-1]},
    {"shares": {}},
    {"shares": {"pair": np.full(10, 1e-8)}},
])
def test_malformed_buffer_fails(changes):
    values = dict(offset=0.0, frequency=FREQUENCY, gain=np.ones(FREQUENCY.shape), shares={"pair": flat_density(1.0)})
    values.update(changes)
    with pytest.raises(model.ModelError):
        model.Buffer(**values)


def test_buffer_current_into_vref_reaches_vref_as_m5b_does():
    point = ideal_point()
    noise = model.NoiseSources(frequency=FREQUENCY, current_b={"m5b": FLAT, "m4": FLAT, "buffer": 3 * FLAT},
                               current_a={"m5a": FLAT}, base1=FLAT, collector1=FLAT, base2=FLAT, collector2=FLAT)
    shares, _ = model.noise_shares(point, noise)
    assert shares["buffer"] == pytest.approx(9 * shares["m5b"], rel=1e-12)


# ---------------------------------------------------------------------------
# Figures of the model bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_buffer_figures_add_the_own_noise_to_vref_through_the_gain(tmp_path, gain):
    point = ideal_point()
    solution = model.solve(point)
    vref = modelbench.noise_figures(point, sources(), tmp_path)
    figures = modelbench.buffer_figures(point, solution, sources(), buffer(gain), tmp_path)
    assert figures["buf_offset_mv"] == pytest.approx(-0.06, rel=1e-9)
    assert figures["buf_vref_mv"] == pytest.approx(solution.vref * 1e3 - 0.06, rel=1e-12)
    assert figures["buf_own_uv"] == pytest.approx(50.0, rel=1e-9)
    assert figures["buf_pair_uv"] == pytest.approx(30.0, rel=1e-9)
    assert figures["buf_vn_uv"] == pytest.approx(math.hypot(gain * vref["vn_uv"], 50.0), rel=1e-6)
    header = (tmp_path / "model_buffer_noise.txt").read_text().splitlines()[0].split()
    assert header[0] == "frequency" and {"pair", "load", "q1", "m5b"} <= set(header)


# ---------------------------------------------------------------------------
# Noise summaries of the buffer
# ---------------------------------------------------------------------------

def summary(parts):
    """Noise summary vectors with flat densities, each part given in units of 1e-12."""
    vectors = {"frequency": np.array([10.0, 100.0])}
    for name, value in parts.items():
        vectors[name] = np.full(2, value * 1e-12)
    vectors["onoise_spectrum"] = np.full(2, math.sqrt(sum(value ** 2 for value in parts.values())) * 1e-12)
    return vectors


BUFFER_RUN = {
    f"onoise.m.xbuffer.xminp.{PFET}": 3.0, f"onoise.m.xbuffer.xminn.{PFET}": 4.0,
    f"onoise.m.xbuffer.xmla.{NFET}": 1.2, f"onoise.m.xbuffer.xmlb.{NFET}": 1.6,
    f"onoise.m.xbuffer.xmtail.{PFET}": 1.0,
    f"onoise.m.xbuffer.xmsrc.{PFET}": 0.6, f"onoise.m.xbuffer.xmout.{SWITCH}": 0.8,
    "onoise_r.xbuffer.xrz_1.x0.rend1": 0.5, "onoise_r.xbuffer.xrz_4.x0.rend2": 0.5,
    f"onoise.m.xbias.xm4.{PFET}": 0.3, f"onoise.m.xmirror.xm5b.{PFET}": 0.4,
    "onoise_r.xref_short_0p35.x0.rend1": 0.0, "onoise_rtrim0": 0.0,
}


def test_buffer_run_places_each_part_and_the_bias():
    groups = modelbench.device_groups(summary(BUFFER_RUN), "case", buffer_run=True)
    assert set(groups) == {"pair", "load", "tail", "output", "rz", "bias"}
    expected = {"pair": 5.0, "load": 2.0, "tail": 1.0, "output": 1.0, "rz": math.sqrt(0.5), "bias": 0.5}
    for group, value in expected.items():
        assert groups[group] == pytest.approx(np.full(2, value * 1e-12), rel=1e-9), group


def test_buffer_tail_is_not_a_trim_segment_in_a_mirror_run():
    parts = {f"onoise.m.xmirror.xm5b.{PFET}": 3.0, f"onoise.m.xbuffer.xmtail.{PFET}": 4.0}
    groups = modelbench.device_groups(summary(parts), "case")
    assert groups["m5b"] == pytest.approx(np.full(2, 3e-12), rel=1e-9)
    assert groups["buffer"] == pytest.approx(np.full(2, 4e-12), rel=1e-9)


def test_unknown_device_inside_the_buffer_fails():
    parts = dict(BUFFER_RUN, **{f"onoise.m.xbuffer.xmextra.{PFET}": 0.1})
    with pytest.raises(modelbench.BenchError, match="xmextra"):
        modelbench.device_groups(summary(parts), "case", buffer_run=True)


# ---------------------------------------------------------------------------
# Files of the buffer run
# ---------------------------------------------------------------------------

def write_table(path, scale_name, scale, columns):
    lines = [" ".join([scale_name] + list(columns))]
    for index, value in enumerate(scale):
        lines.append(" ".join(f"{item:.12e}" for item in [value] + [columns[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tunknown" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


NETLIST = """.subckt ilmref_buffer vdd vss pgate inp inn out ntail n1 ncc
XRz_1 n1 rz_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=50
XRz_2 rz_1 ncc vss sky130_fd_pr__res_xhigh_po_0p35 l=50
.ends ilmref_buffer
"""


def buffer_folder(folder, offset=-57e-6):
    """Files of a buffer run: references of 300 kOhm per um without heads, so Rz is 30 MOhm."""
    (folder / "cells.spice").write_text(NETLIST)
    write_table(folder / "buffer_op.txt", "index", [0.0], {"rshort_0p35": [3e6], "rlong_0p35": [30e6],
                                                          "offset": [offset]})
    vectors = summary(BUFFER_RUN)
    frequency = np.logspace(1, 5, 81)
    vectors = {name: np.full(frequency.size, values[0]) for name, values in vectors.items()}
    vectors["frequency"] = frequency
    write_raw(folder / "noise_buffer.raw", vectors)
    write_table(folder / "buffer_gain", "frequency", frequency, {"gain": np.full(frequency.size, 0.9)})
    write_table(folder / "transfer_rz", "frequency", frequency, {"transfer": np.full(frequency.size, 1e5),
                                                                 "transfer_b": np.full(frequency.size, 1e-3)})
    return frequency


def test_buffer_sources_add_the_rz_body_to_its_heads(tmp_path):
    frequency = buffer_folder(tmp_path)
    thermal = 4 * model.BOLTZMANN * 300.15
    buffer, into_b = modelbench.buffer_sources(tmp_path, tmp_path / "cells.spice", frequency, None, thermal)
    assert buffer.offset == pytest.approx(-57e-6)
    assert buffer.gain == pytest.approx(np.full(frequency.size, 0.9))
    body = thermal / 30e6 * 1e10
    assert buffer.shares["rz"] == pytest.approx(np.sqrt(0.5e-24 + body), rel=1e-9)
    assert buffer.shares["pair"] == pytest.approx(np.full(frequency.size, 5e-12), rel=1e-9)
    assert into_b == pytest.approx(np.sqrt(thermal / 30e6) * 1e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["buffer_op.txt", "noise_buffer.raw", "buffer_gain", "transfer_rz"])
def test_buffer_run_without_a_file_fails(tmp_path, name):
    frequency = buffer_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((measure.MeasureError, model.ModelError)):
        modelbench.buffer_sources(tmp_path, tmp_path / "cells.spice", frequency, None, 1.66e-20)


def test_buffer_run_without_a_load_device_fails(tmp_path):
    frequency = buffer_folder(tmp_path)
    vectors = modelbench.read_raw(tmp_path / "noise_buffer.raw")
    for name in [name for name in vectors if ".xmla." in name or ".xmlb." in name]:
        del vectors[name]
    vectors["onoise_spectrum"] = np.sqrt(sum(values ** 2 for name, values in vectors.items()
                                             if name.startswith(("onoise.", "onoise_r"))))
    write_raw(tmp_path / "noise_buffer.raw", {"frequency": frequency} | {name: values for name, values in
                                                                          vectors.items() if name != "frequency"})
    with pytest.raises(modelbench.BenchError, match="load"):
        modelbench.buffer_sources(tmp_path, tmp_path / "cells.spice", frequency, None, 1.66e-20)


def test_buffer_run_off_the_noise_grid_fails(tmp_path):
    frequency = buffer_folder(tmp_path)
    write_table(tmp_path / "buffer_gain", "frequency", frequency[:-1], {"gain": np.full(frequency.size - 1, 0.9)})
    with pytest.raises(modelbench.BenchError, match="buffer_gain"):
        modelbench.buffer_sources(tmp_path, tmp_path / "cells.spice", frequency, None, 1.66e-20)
