# Noise estimate tests

import math
import re

import numpy as np
import pytest

from meas import noise

POLE_HZ = 2e6
WHITE = 50e-9
CELSIUS = 27.0
FREQUENCY = np.logspace(0, 9, 181)

CELLS = """* The cells of bench noise
* pb_core, extracted by Magic
.subckt pb_core INP INM OUT BIAS BIASR STG1 TAIL SINK VDD VSS
X0 OUT STG1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X29 zero STG1 VSS sky130_fd_pr__res_high_po_0p35 l=6
X189 zero OUT sky130_fd_pr__cap_mim_m3_1 l=28 w=25
.ends pb_core
"""

LOG = """
Circuit: * run at tt, 1.8 v, 27 c

Doing analysis at TEMP = {celsius:f} and TNOM = 27.000000

Using {solver} as Direct Linear Solver

No. of Data Rows : 181
"""


def follower_gain(frequency=FREQUENCY):
    return 1 / np.sqrt(1 + (frequency / POLE_HZ) ** 2)


def white_through_pole(density, low, high):
    """Return the rms of white noise through one pole, from low to high."""
    return density * math.sqrt(POLE_HZ * (math.atan(high / POLE_HZ) - math.atan(low / POLE_HZ)))


def write_run(folder, write_raw, rz_scale=1.0, source_scale=1.0, drop=(), solver="SPARSE 1.3"):
    """Write a noise run folder with a source resistor, one device and Rz."""
    folder.mkdir(parents=True, exist_ok=True)
    gain = follower_gain()
    source = source_scale * math.sqrt(4 * noise.BOLTZMANN * (CELSIUS + 273.15) * 10e3) * gain
    device = WHITE * gain
    rz = rz_scale * 10e-9 * (FREQUENCY / POLE_HZ) * gain ** 2
    generators = {
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8": device,
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__pfet_01v8.id": device,
        "onoise_r.xdut.xcore.x29.x0.rbody": rz,
        "onoise_r.xdut.xcore.x29.x0.rbody_thermal": rz,
        "onoise_rsrc": source,
        "onoise_rsrc_1overf": np.zeros_like(source),
        "onoise_rsrc_thermal": source,
    }
    for name in drop:
        generators.pop(name)

    # Sum the whole of each generator, as ngspice does
    wholes = [density for name, density in generators.items()
              if not name.endswith(("_thermal", "_1overf", ".id"))]
    output = np.sqrt(np.sum([density ** 2 for density in wholes], axis=0))
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": output / gain, **generators,
               "onoise_spectrum": output}
    write_raw(folder / "noise.raw", vectors, plotname="Noise Spectral Density Curves")
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.log").write_text(LOG.format(celsius=CELSIUS, solver=solver))
    return folder


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# Integration

def test_white_band():
    density = np.full_like(FREQUENCY, 40e-9)
    power = noise.band_power(FREQUENCY, density, 3.3, 4.7e5)
    assert power == pytest.approx(40e-9 ** 2 * (4.7e5 - 3.3), rel=1e-12)


def test_flicker_band():
    density = np.sqrt(1e-12 / FREQUENCY)
    power = noise.band_power(FREQUENCY, density, 10, 1e4)
    assert power == pytest.approx(1e-12 * math.log(1e3), rel=1e-12)


def test_single_pole_band():
    density = WHITE * follower_gain()
    rms = math.sqrt(noise.band_power(FREQUENCY, density, 1, 1e9))
    assert rms == pytest.approx(white_through_pole(WHITE, 1, 1e9), rel=2e-3)


def test_bandwidth():
    assert noise.closed_loop_bandwidth(FREQUENCY, follower_gain()) == pytest.approx(POLE_HZ, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.5, 1e3), (10, 2e9), (1e3, 1e3)])
def test_band_outside_sweep(low, high):
    with pytest.raises(noise.NoiseError):
        noise.band_power(FREQUENCY, np.ones_like(FREQUENCY), low, high)


# Figures of one run

def test_known_answer(tmp_path, write_raw, run):
    folder = write_run(tmp_path / "tt", write_raw)
    result = run("noise.py", "measure", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    source = math.sqrt(4 * noise.BOLTZMANN * (CELSIUS + 273.15) * 10e3)
    assert values["bandwidth_mhz"] == pytest.approx(POLE_HZ / 1e6, rel=1e-3)
    assert values["rsrc_noise_uv"] == pytest.approx(white_through_pole(source, 1, 1e9) * 1e6,
                                                    rel=2e-3)
    assert values["poly_noise_uv"] > 0
    device = white_through_pole(WHITE, 1, 1e9)
    assert values["noise_uv"] > device * 1e6
    assert values["noise_bw_uv"] < values["noise_uv"]


def test_run_folder_from_environment(tmp_path, write_raw, run):
    folder = write_run(tmp_path / "tt", write_raw)
    result = run("noise.py", "measure", env={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert "noise_uv" in figures(result.stdout)


@pytest.mark.parametrize("case, message", [
    ("zero", "makes no noise"),
    ("missing", "no noise of the poly resistor"),
])
def test_poly_resistor_must_make_noise(tmp_path, write_raw, run, case, message):
    if case == "zero":
        folder = write_run(tmp_path / "tt", write_raw, rz_scale=0.0)
    else:
        folder = write_run(tmp_path / "tt", write_raw,
                           drop=("onoise_r.xdut.xcore.x29.x0.rbody",
                                 "onoise_r.xdut.xcore.x29.x0.rbody_thermal"))
    result = run("noise.py", "measure", folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert not result.stdout.strip()


def test_no_poly_resistor_in_core(tmp_path, write_raw, run):
    folder = write_run(tmp_path / "tt", write_raw)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("X29 zero STG1 VSS sky130_fd_pr__res_high_po_0p35 l=6\n", ""))
    result = run("noise.py", "measure", folder)
    assert result.returncode != 0
    assert "no poly resistor" in result.stderr


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "not-noise"])
def test_bad_raw(tmp_path, write_raw, run, case):
    folder = write_run(tmp_path / "tt", write_raw)
    raw = folder / "noise.raw"
    if case == "missing":
        raw.unlink()
    elif case == "truncated":
        raw.write_bytes(raw.read_bytes()[:-500])
    elif case == "garbled":
        raw.write_bytes(raw.read_bytes().replace(b"No. Points: 181", b"No. Points: many"))
    else:
        write_raw(raw, {"time": FREQUENCY, "onoise_spectrum": FREQUENCY,
                        "inoise_spectrum": FREQUENCY})
    result = run("noise.py", "measure", folder)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not result.stdout.strip()


@pytest.mark.parametrize("case, message", [
    ("klu", "KLU"),
    ("source", "4kTR"),
    ("no-log", "no such file"),
])
def test_insane_run(tmp_path, write_raw, run, case, message):
    folder = write_run(tmp_path / "tt", write_raw, source_scale=2.0 if case == "source" else 1.0,
                       solver="KLU" if case == "klu" else "SPARSE 1.3")
    if case == "no-log":
        (folder / "run.log").unlink()
    result = run("noise.py", "measure", folder)
    assert result.returncode != 0
    assert message in result.stderr


# Record

def test_record(tmp_path, write_raw, run):
    for corner in noise.CORNERS:
        write_run(tmp_path / "runs" / corner, write_raw)
    path = tmp_path / "noise.rst"
    result = run("noise.py", "record", tmp_path / "runs", path, "--date", "2025-06-02",
                 "--commit", "1a2b3c4")
    assert result.returncode == 0, result.stderr
    text = path.read_text()
    assert "commit 1a2b3c4" in text and "2025-06-02" in text
    assert "1.76 mV" in text
    for corner in noise.CORNERS:
        assert f"   * - {corner}\n" in text
    assert "Rz" in text and "source resistor" in text


def test_record_missing_corner(tmp_path, write_raw, run):
    write_run(tmp_path / "runs" / "tt", write_raw)
    path = tmp_path / "noise.rst"
    result = run("noise.py", "record", tmp_path / "runs", path, "--date", "2025-06-02",
                 "--commit", "1a2b3c4")
    assert result.returncode != 0
    assert "ss_cold" in result.stderr
    assert not path.exists()


@pytest.mark.parametrize("drawn, sentence", [
    (("pb_core",), "pb_core from its extracted layout, and pb_sleep and pb_kick from their netlists"),
    (("pb_core", "pb_sleep", "pb_kick"),
     "pb_core, pb_sleep and pb_kick from their extracted layouts"),
    ((), "pb_core, pb_sleep and pb_kick from their netlists"),
])
def test_simulated_blocks_are_named(drawn, sentence):
    print(f"noise record: blocks drawn {drawn}")
    assert noise.simulated_from(drawn) == sentence
