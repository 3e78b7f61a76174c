# Wake-up extractor tests

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import EDGE, exponential_record, kick_record, pulse
from meas import rawfile, wake

TOLERANCE = 1e-3

# RC settling with KICK for 200 ns and 1 pC drawn through VPRE's ammeter, 10 uA for 100 ns
WAKE_DECK = """* wake check
ven en 0 pulse(0 1.8 1u 1n 1n 100u 200u)
vkick kick 0 pwl(0 0 1.0005u 0 1.0015u 1.8 1.2005u 1.8 1.2015u 0)
bdrive drive 0 v = 0.3 + 0.75*v(en)/1.8
r1 drive out 1k
c1 out 0 200p
ipre 0 pre pulse(0 10u 1.1u 1n 1n 99n 100u)
vpre pre 0 0
.control
set num_threads=1
tran 1n 6u 0 1n
write wake.raw v(en) v(out) v(kick) i(vpre)
.endc
.end
"""

# Record of the release tests: OUT rests at 0.9 V, KICK ends 200 ns after the edge
REST = 0.9
KICK_END = EDGE + 0.2e-6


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


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines())}


def test_script_prints_its_figures(wake_raw, run):
    time, enable, out, _, _ = rawfile.read_raw(wake_raw["binary"]).vectors.values()
    reference = wake.wake_time(time, enable, out) * 1e6
    for path in wake_raw.values():
        result = run("wake.py", "--raw", path)
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert [line.split(" = ")[0] for line in lines] == [
            "wake_us", "wake_fine_us", "kick_rise_mv", "excursion_mv", "vpre_charge_pc"]
        assert lines[0] == f"wake_us = {reference:.6f}"
        printed = figures(result.stdout)
        assert printed["wake_us"] == pytest.approx(expected(0.3, 1.05, 0.2e-6) * 1e6, rel=0.01)
        assert printed["wake_fine_us"] == pytest.approx(expected(0.3, 1.05, 0.2e-6, 0.22e-3) * 1e6, rel=0.01)
        assert printed["kick_rise_mv"] == pytest.approx(750 * (1 - math.exp(-1)), rel=0.01)
        assert printed["excursion_mv"] == 0.0
        assert printed["vpre_charge_pc"] == pytest.approx(1.0, rel=1e-3)


def test_script_reads_signoff_dir(wake_raw, run):
    result = run("wake.py", env={"SIGNOFF_DIR": str(wake_raw["binary"].parent)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("wake_us = ")


def test_script_options(tmp_path, record, write_raw, run):
    time, enable, out = record(1.6, 0.9, 0.25e-6)
    path = write_raw(tmp_path / "renamed.raw", {
        "time": time, "v(pd_n)": enable, "v(vbuf)": out, "v(start)": kick_record(time),
        "i(vref)": pulse(time, EDGE + 1e-6, 50e-9, -40e-6)})
    result = run("wake.py", "--raw", path, "--out", "V(VBUF)", "--enable", "v(pd_n)",
                 "--kick", "v(start)", "--vpre-current", "i(vref)",
                 "--tolerance", "2e-3", "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["wake_us"] * 1e-6 == pytest.approx(expected(0.9, 1.6, 0.25e-6, 2e-3), rel=0.01)
    assert printed["vpre_charge_pc"] == pytest.approx(2.0, rel=1e-3)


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
    path = write_raw(tmp_path / "wake.raw", {"time": time, "v(en)": enable, "v(out)": out,
                                             "v(xdut.kick)": kick_record(time),
                                             "i(vpre)": np.zeros_like(time)})
    result = run("wake.py", "--raw", path)
    assert result.returncode != 0
    assert "wake_us" not in result.stdout
    assert "error" in result.stderr


@pytest.mark.parametrize("missing", ["v(xdut.kick)", "i(vpre)"])
def test_script_missing_release_signal(tmp_path, record, write_raw, run, missing):
    time, enable, out = record(1.05, 0.3, 0.3e-6)
    vectors = {"time": time, "v(en)": enable, "v(out)": out,
               "v(xdut.kick)": kick_record(time), "i(vpre)": np.zeros_like(time)}
    del vectors[missing]
    result = run("wake.py", "--raw", write_raw(tmp_path / "wake.raw", vectors))
    assert result.returncode != 0
    assert result.stdout == ""
    assert missing in result.stderr


def test_ngspice_wake(tmp_path, run):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "wake.cir").write_text(WAKE_DECK)
    simulation = subprocess.run(["ngspice", "-b", "wake.cir"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    assert simulation.returncode == 0, simulation.stderr

    # Expect the RC time constant times ln(0.75 V / 1 mV), no excursion and 1 pC
    result = run("wake.py", "--kick", "v(kick)", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["wake_us"] * 1e-6 == pytest.approx(expected(0.3, 1.05, 0.2e-6), rel=0.01)
    assert printed["excursion_mv"] == 0.0
    assert printed["vpre_charge_pc"] == pytest.approx(1.0, rel=0.02)


def release_record(final, bumps, dip_in_kick=-0.2, step_time=1e-9):
    """Return a wake record from REST to final with triangle bumps (instant, height) after KICK.

    OUT dips by dip_in_kick while KICK lasts, which the excursion must not count.
    """
    time = np.arange(0.0, 8e-6 + step_time / 2, step_time)
    enable = np.interp(time, [0, EDGE - 0.5e-9, EDGE + 0.5e-9, 8e-6], [0, 0, 1.8, 1.8])
    out = REST + (final - REST) * np.clip((time - KICK_END) / 0.3e-6, 0, 1)
    out += np.interp(time, [EDGE, EDGE + 0.1e-6, KICK_END], [0, dip_in_kick, 0], left=0, right=0)
    for instant, height in bumps:
        out += np.interp(time, [instant - 50e-9, instant, instant + 50e-9], [0, height, 0], left=0, right=0)
    return time, enable, out, kick_record(time), np.zeros_like(time)


@pytest.mark.parametrize("final, bumps, excursion", [
    (1.05, [(2e-6, 0.030), (2.5e-6, -0.160)], 0.030),
    (1.05, [(2e-6, 0.010), (2.5e-6, -0.170)], 0.020),
    (1.05, [(KICK_END + 0.1e-6, -0.080)], 0.030),
    (0.85, [(2e-6, -0.020), (2.5e-6, 0.055)], 0.020),
    (0.85, [(2e-6, -0.005), (2.5e-6, 0.075)], 0.025),
    (0.9, [(2e-6, 0.012)], 0.012),
], ids=["above", "below", "early", "falling-below", "falling-above", "no-step"])
def test_excursion_from_the_band(final, bumps, excursion):
    print(f"excursion: OUT from 0.9 to {final} V with bumps {bumps}, expect {excursion * 1e3:g} mV")
    figures = wake.release(*release_record(final, bumps))
    assert figures["kick_end"] == pytest.approx(KICK_END, abs=1e-9)
    assert figures["rest"] == pytest.approx(REST)
    assert figures["excursion"] == pytest.approx(excursion, abs=1e-6)


@pytest.mark.parametrize("bumps, height", [
    ([(EDGE + 0.05e-6, 0.030), (EDGE + 0.15e-6, 0.012)], 0.030),
    ([(EDGE + 0.05e-6, 0.012), (EDGE + 0.15e-6, 0.030)], 0.030),
    ([(EDGE - 0.3e-6, 0.050), (KICK_END + 0.1e-6, 0.060)], 0.0),
], ids=["first-higher", "second-higher", "outside-kick"])
def test_rise_during_kick(bumps, height):
    print(f"rise: bumps {bumps} on a 200 mV dip, expect {height * 1e3:g} mV above rest during KICK")
    time, enable, out, kick, current = release_record(1.05, [], dip_in_kick=0.0)
    for instant, bump in bumps:
        out = out + np.interp(time, [instant - 20e-9, instant, instant + 20e-9], [0, bump, 0], left=0, right=0)
    if bumps[0][0] < EDGE:
        # a bump before the edge must be gone before OUT is read at rest
        out = np.where(time < EDGE - 0.2e-6, out, np.maximum(out, REST))
        out[time < EDGE - 0.2e-6] = REST
    assert wake.release(time, enable, out, kick, current)["rise"] == pytest.approx(height, abs=1e-6)


def test_fine_band_settles_later():
    print("settling: 0.22 mV band on an RC step comes later than the 1 mV band by tau ln(1/0.22)")
    figures = wake.release(*release_record(1.05, [], dip_in_kick=0.0))
    assert figures["wake_fine"] > figures["wake"]


@pytest.mark.parametrize("start, final, bump, expected_mv", [
    (0.9, 1.05, 0.0012, 1.2),
    (0.9, 1.05, -0.0030, 0.0),
    (1.2, 0.9, -0.0005, 0.5),
    (1.2, 0.9, 0.0020, 0.0),
], ids=["rising-over", "rising-under", "falling-over", "falling-under"])
def test_overshoot_past_the_final_value(start, final, bump, expected_mv):
    print(f"overshoot: OUT from {start} to {final} V, a {bump * 1e3:g} mV bump 1 us after the edge")
    time, enable, out = exponential_record(final=final, start=start, tau=0.05e-6)
    out = out + np.interp(time, [EDGE + 0.9e-6, EDGE + 1e-6, EDGE + 1.1e-6], [0, bump, 0], left=0, right=0)
    assert wake.overshoot(time, enable, out)[1] == pytest.approx(expected_mv * 1e-3, abs=2e-6)


def test_excursion_inside_the_band():
    print("excursion: OUT ramps from 0.9 to 1.05 V, a 200 mV dip during KICK only")
    assert wake.release(*release_record(1.05, []))["excursion"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, charge", [
    (3e-12, -2e-12, 3e-12),
    (1e-12, -5e-12, 4e-12),
    (-2e-12, 1e-12, 2e-12),
    (-1e-12, 6e-12, 5e-12),
], ids=["drawn", "returned", "negative", "negative-returned"])
def test_charge_peak_of_running_integral(first, second, charge):
    print(f"charge: {first * 1e12:g} pC, then {second * 1e12:g} pC, expect {charge * 1e12:g} pC")
    time, enable, out, kick, _ = release_record(1.05, [])
    current = (pulse(time, EDGE + 0.1e-6, 100e-9, first / 100e-9)
               + pulse(time, EDGE + 1e-6, 200e-9, second / 200e-9)
               + pulse(time, EDGE - 0.5e-6, 100e-9, 50e-6)
               + pulse(time, EDGE + 2.5e-6, 100e-9, -50e-6))
    assert wake.release(time, enable, out, kick, current)["charge"] == pytest.approx(charge, rel=1e-3)


def test_charge_window_clips_a_pulse():
    print("charge: 10 uA from 1.9 to 2.1 us after the edge counts 1 pC")
    time, enable, out, kick, _ = release_record(1.05, [])
    current = pulse(time, EDGE + 1.9e-6, 200e-9, 10e-6)
    assert wake.release(time, enable, out, kick, current)["charge"] == pytest.approx(1e-12, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("kick-high", "KICK never falls"),
    ("kick-before", "KICK never falls"),
    ("moving", "too short for it to rest"),
    ("short", "charge window"),
    ("early-edge", "cannot be seen at rest"),
])
def test_release_refuses(case, message):
    print(f"release: {case} must fail")
    time, enable, out, kick, current = release_record(1.05, [])
    if case == "kick-high":
        kick = np.full_like(time, 1.8)
    elif case == "kick-before":
        kick = kick_record(time, edge=EDGE - 0.5e-6)
    elif case == "moving":
        out = out + np.interp(time, [0, EDGE], [0.05, 0], right=0)
    elif case == "short":
        keep = time <= EDGE + 1.5e-6
        time, enable, out, kick, current = (array[keep] for array in (time, enable, out, kick, current))
    elif case == "early-edge":
        keep = time >= EDGE - 50e-9
        time, enable, out, kick, current = (array[keep] for array in (time, enable, out, kick, current))
    with pytest.raises(wake.WakeError, match=message):
        wake.release(time, enable, out, kick, current)
