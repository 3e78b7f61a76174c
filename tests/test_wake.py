# Wake-up extractor tests

import math
import shutil
import subprocess

import numpy as np
import pytest

from meas import rawfile, wake

TOLERANCE = 1e-3

WAKE_DECK = """* wake check
ven en 0 pulse(0 1.8 1u 1n 1n 100u 200u)
bdrive drive 0 v = 0.3 + 0.75*v(en)/1.8
r1 drive out 1k
c1 out 0 200p
.control
set num_threads=1
tran 1n 6u 0 1n
write wake.raw v(en) v(out)
.endc
.end
"""


def expected(start, final, tau, tolerance=TOLERANCE):
    return tau * math.log(abs(start - final) / tolerance)


@pytest.mark.parametrize("step_time", [1e-9, 40e-9], ids=["1ns", "40ns"])
@pytest.mark.parametrize("start, final, tau", [
    (0.3, 1.05, 0.3e-6),
    (1.6, 1.05, 0.2e-6),
], ids=["rising", "falling"])
def test_exponential(record, start, final, tau, step_time):
    time, enable, out = record(final, start, tau, step_time)
    assert wake.wake_time(time, enable, out) == pytest.approx(expected(start, final, tau), rel=0.01)


def test_uneven_steps(record):
    time, enable, out = record(1.05, 0.3, 0.3e-6)

    # Keep a random subset of samples, as a variable-step simulator would
    keep = np.random.default_rng(7).random(time.size) < 0.2
    keep[[0, -1]] = True
    measured = wake.wake_time(time[keep], enable[keep], out[keep])
    assert measured == pytest.approx(expected(0.3, 1.05, 0.3e-6), rel=0.01)


def test_tolerance_option(record):
    time, enable, out = record(1.05, 0.3, 0.3e-6)
    measured = wake.wake_time(time, enable, out, tolerance=0.25e-3)
    assert measured == pytest.approx(expected(0.3, 1.05, 0.3e-6, 0.25e-3), rel=0.01)


def test_enable_falls_first(record):
    time, enable, out = record(1.05, 0.3, 0.3e-6)

    # Start with EN high and drop it before the rising edge
    enable = np.where(time < 0.5e-6, 1.8, enable)
    assert wake.wake_time(time, enable, out) == pytest.approx(expected(0.3, 1.05, 0.3e-6), rel=0.01)


def test_vdd_option(record):
    time, enable, out = record(1.05, 0.3, 0.3e-6)

    # Give EN a slow ramp so the threshold sets the edge
    enable = np.interp(time, [0, 1.0e-6, 1.4e-6, 8e-6], [0, 0, 1.8, 1.8])
    assert wake.measure(time, enable, out)[1] == pytest.approx(1.2e-6, rel=1e-6)
    assert wake.measure(time, enable, out, vdd=1.2)[1] == pytest.approx(1.1333e-6, rel=1e-4)


def test_two_enable_edges():
    time = np.arange(0, 8e-6 + 0.5e-9, 1e-9)
    enable = np.interp(time, [0, 1e-6, 1.001e-6, 3e-6, 3.001e-6, 3.5e-6, 3.501e-6, 8e-6],
                       [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])

    # Settle, droop while EN is low, then settle again from the second edge
    first = 1.05 - 0.75 * np.exp(-np.clip(time - 1.0005e-6, 0, None) / 0.2e-6)
    droop = np.interp(time, [3e-6, 3.5005e-6], [0, -0.02])
    second = 0.02 * np.exp(-np.clip(time - 3.5005e-6, 0, None) / 0.2e-6)
    out = np.where(time < 3e-6, first, np.where(time < 3.5005e-6, 1.05 + droop, 1.05 - second))

    measured = wake.wake_time(time, enable, out)
    assert measured == pytest.approx(3.5e-6 + expected(1.03, 1.05, 0.2e-6) - 1e-6, rel=0.01)


def test_last_crossing_counts(record):
    time, enable, out = record(1.05, 0.3, 0.3e-6)

    # Add a 5 mV triangle from 5.0 to 5.2 us, back inside the band at 5.18 us
    out = out + np.interp(time, [5.0e-6, 5.1e-6, 5.2e-6], [0, 5e-3, 0], left=0, right=0)
    assert wake.wake_time(time, enable, out) == pytest.approx(5.18e-6 - 1.2e-6, rel=1e-3)


def test_already_settled(record):
    time, enable, out = record(1.05, 1.0502, 0.3e-6)
    assert wake.wake_time(time, enable, out) == 0.0


@pytest.mark.parametrize("case", ["low", "high", "late"])
def test_no_edge(record, case):
    time, enable, out = record(1.05, 0.3, 0.3e-6)
    enable = {"low": np.zeros_like(time), "high": np.full_like(time, 1.8),
              "late": 1.8 * (time > 7.5e-6)}[case]
    with pytest.raises(wake.WakeError):
        wake.wake_time(time, enable, out)


@pytest.mark.parametrize("case", ["slow", "ramp"])
def test_never_settles(record, case):
    time, enable, out = record(1.05, 0.3, 0.3e-6)
    if case == "slow":
        out = record(1.05, 0.3, 3e-6)[2]
    else:
        out = out + 2e-3 * time / 1e-6
    with pytest.raises(wake.WakeError, match="never settles"):
        wake.wake_time(time, enable, out)


def test_script_prints_one_line(wake_raw, run):
    time, enable, out = rawfile.read_raw(wake_raw["binary"]).vectors.values()
    reference = wake.wake_time(time, enable, out) * 1e6
    for path in wake_raw.values():
        result = run("wake.py", "--raw", path)
        assert result.returncode == 0, result.stderr
        assert result.stdout.splitlines() == [f"wake_us = {reference:.6f}"]
        assert float(result.stdout.split("=")[1]) == pytest.approx(
            expected(0.3, 1.05, 0.2e-6) * 1e6, rel=0.01)


def test_script_reads_signoff_dir(wake_raw, run):
    result = run("wake.py", env={"SIGNOFF_DIR": str(wake_raw["binary"].parent)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("wake_us = ")


def test_script_options(tmp_path, record, write_raw, run):
    time, enable, out = record(1.6, 0.9, 0.25e-6)
    path = write_raw(tmp_path / "renamed.raw", {"time": time, "v(pd_n)": enable, "v(vbuf)": out})
    result = run("wake.py", "--raw", path, "--out", "V(VBUF)", "--enable", "v(pd_n)",
                 "--tolerance", "2e-3", "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    measured = float(result.stdout.split("=")[1]) * 1e-6
    assert measured == pytest.approx(expected(0.9, 1.6, 0.25e-6, 2e-3), rel=0.01)


def damage(path, case):
    """Spoil a good raw file in one of the ways the tests expect to fail."""
    content = path.read_bytes()
    if case == "missing":
        path.unlink()
    elif case == "truncated":
        path.write_bytes(content[:len(content) * 2 // 3])
    elif case == "garbled":
        assert b"No. Points: 8001" in content
        path.write_bytes(content.replace(b"No. Points: 8001", b"No. Points: 80O1"))
    return path


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled"])
@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_script_bad_file(wake_raw, run, form, case):
    result = run("wake.py", "--raw", damage(wake_raw[form], case))
    assert result.returncode != 0
    assert "wake_us" not in result.stdout
    assert "error" in result.stderr


def test_script_bad_signal(wake_raw, run):
    result = run("wake.py", "--raw", wake_raw["binary"], "--out", "v(vout)")
    assert result.returncode != 0
    assert "wake_us" not in result.stdout
    assert "v(vout)" in result.stderr


@pytest.mark.parametrize("case", ["no-edge", "unsettled"])
def test_script_bad_record(tmp_path, record, write_raw, run, case):
    time, enable, out = record(1.05, 0.3, 0.3e-6 if case == "no-edge" else 4e-6)
    if case == "no-edge":
        enable = np.zeros_like(time)
    path = write_raw(tmp_path / "wake.raw", {"time": time, "v(en)": enable, "v(out)": out})
    result = run("wake.py", "--raw", path)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout
    assert "error" in result.stderr


def test_ngspice_wake(tmp_path, run):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "wake.cir").write_text(WAKE_DECK)
    simulation = subprocess.run(["ngspice", "-b", "wake.cir"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stderr

    # Expect the RC time constant times ln(0.75 V / 1 mV)
    result = run("wake.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    measured = float(result.stdout.split("=")[1]) * 1e-6
    assert measured == pytest.approx(expected(0.3, 1.05, 0.2e-6), rel=0.01)
