# Conversion run tests

import shutil
import subprocess

import numpy as np
import pytest

from meas import conversions, rawfile
from meas.conversions import MeasureError, Schedule
from meas.oprecord import RecordError

VDD = 1.8
VPRE = 0.9
TAU = 0.4e-6
STEP = 1e-9

# Three conversions with known offsets and dips, the second after the shortest sleep
INPUTS = (1.15, 0.92, 1.04)
SLEEPS = (0.5e-6, 20e-9, 1.3e-6)
OFFSETS_MV = (0.5, -1.5, 2.5)
DIPS_MV = (10.0, 30.0, 20.0)
DIP_DELAY = 50e-9


def synthetic(schedule=None, offsets_mv=OFFSETS_MV, dips_mv=DIPS_MV):
    """Return time, EN, OUT and sensor of an ideal buffer settling from VPRE after each edge."""
    schedule = schedule or Schedule(INPUTS, SLEEPS)
    time = np.arange(0.0, schedule.stop + STEP / 2, STEP)
    sensor_points, enable_points = conversions.source_points(schedule, VDD)
    enable = np.interp(time, *zip(*enable_points))
    source = np.interp(time, *zip(*sensor_points))
    out = np.full(time.size, VPRE)
    edges = conversions.nominal_edges(schedule)
    for edge, fall, level, offset, dip in zip(edges, schedule.falls, schedule.inputs,
                                              offsets_mv, dips_mv):
        awake = (time >= edge) & (time < fall)
        target = level + offset * 1e-3
        out[awake] = target + (VPRE - target) * np.exp(-(time[awake] - edge) / TAU)
        out[np.argmin(np.abs(time - edge - DIP_DELAY))] = VPRE - dip * 1e-3
    return time, enable, out, source


def expected_errors_mv(schedule=None):
    schedule = schedule or Schedule(INPUTS, SLEEPS)
    decay = np.exp(-conversions.SAMPLE_DELAY / TAU)
    targets = schedule.inputs + np.array(OFFSETS_MV) * 1e-3
    outs = targets + (VPRE - targets) * decay
    return (outs - schedule.inputs) * 1e3


# Schedule

def test_schedule_is_seeded():
    first, again = conversions.make_schedule(200, 5), conversions.make_schedule(200, 5)
    other = conversions.make_schedule(200, 6)
    np.testing.assert_array_equal(first.inputs, again.inputs)
    np.testing.assert_array_equal(first.sleeps, again.sleeps)
    assert not np.array_equal(first.inputs, other.inputs)
    assert not np.array_equal(first.sleeps, other.sleeps)


def test_schedule_bounds():
    schedule = conversions.make_schedule(5000, 1)
    assert schedule.inputs.size == schedule.sleeps.size == 5000
    assert schedule.inputs.min() >= 0.9 and schedule.inputs.max() <= 1.2
    assert schedule.sleeps.min() >= 20e-9 and schedule.sleeps.max() <= 10e-6

    # Spread the sleeps over the decades, as a log-uniform draw does
    decades = np.histogram(np.log10(schedule.sleeps), bins=[np.log10(20e-9), -7, -6, -5])[0]
    assert decades[1] == pytest.approx(decades[2], rel=0.15)
    assert np.diff(schedule.rises).min() >= conversions.AWAKE + 20e-9 - 1e-15


def test_sleep_shorter_than_minimum_is_refused():
    with pytest.raises(MeasureError, match="shorter than 20 ns"):
        Schedule([1.0, 1.1], [1e-6, 19.9e-9])


def test_sources_step_the_sensor_while_asleep():
    schedule = Schedule([1.2, 0.9, 1.05], [1e-6, 20e-9, 20e-9])
    sensor, enable = conversions.source_points(schedule, VDD)
    assert np.all(np.diff([time for time, _ in enable]) > 0)
    assert np.all(np.diff([time for time, _ in sensor]) > 0)

    # Start each step after EN has fallen and end it before EN rises
    starts = [time for time, _ in sensor[1::2]]
    ends = [time for time, _ in sensor[2::2]]
    for start, end, fall, rise in zip(starts, ends, schedule.falls[:-1], schedule.rises[1:]):
        assert fall + conversions.ENABLE_EDGE < start and end <= rise + 1e-15
    assert [value for _, value in sensor[2::2]] == [0.9, 1.05]


# Measurement

def test_synthetic_record():
    time, enable, out, source = synthetic()
    found = conversions.measure(time, enable, out, source, VDD)
    schedule = Schedule(INPUTS, SLEEPS)

    conversions.check_edges(found["edges"], schedule)
    np.testing.assert_allclose(found["edges"], schedule.rises + 1e-9, atol=1e-15)
    np.testing.assert_allclose(found["inputs"], INPUTS, atol=1e-12)
    np.testing.assert_allclose(found["errors_mv"], expected_errors_mv(), atol=1e-6)
    np.testing.assert_allclose(found["lowest"], VPRE - np.array(DIPS_MV) * 1e-3, atol=1e-12)
    np.testing.assert_allclose(found["at_edges"], VPRE, atol=1e-12)


def test_uneven_steps():
    time, enable, out, source = synthetic()

    # Keep a random subset of points, and every point of a dip, as a variable step would
    keep = np.random.default_rng(3).random(time.size) < 0.3
    keep[[0, -1]] = True
    keep[out < VPRE - 1e-6] = True
    found = conversions.measure(time[keep], enable[keep], out[keep], source[keep], VDD)
    np.testing.assert_allclose(found["errors_mv"], expected_errors_mv(), atol=5e-3)
    np.testing.assert_allclose(found["lowest"], VPRE - np.array(DIPS_MV) * 1e-3, atol=1e-12)


def test_sample_delay_matters():
    time, enable, out, source = synthetic()
    early = conversions.measure(time, enable, out, source, VDD, delay=1e-6)["errors_mv"]
    assert np.all(np.abs(early - expected_errors_mv()) > 1.0)


@pytest.mark.parametrize("change, message", [
    (lambda t, e, o, s: (t[:-1500], e[:-1500], o[:-1500], s[:-1500]), "before the sample of conversion 3"),
    (lambda t, e, o, s: (t, e, np.where(t > 2e-6, np.nan, o), s), "not finite"),
    (lambda t, e, o, s: (t[::-1], e, o, s), "time does not increase"),
    (lambda t, e, o, s: (t, e, o[:-1], s), "differ in length"),
    (lambda t, e, o, s: (t, np.zeros_like(e), o, s), "never rises"),
], ids=["cut-short", "nan", "time-backwards", "length", "no-edge"])
def test_bad_record_fails(change, message):
    with pytest.raises(MeasureError, match=message):
        conversions.measure(*change(*synthetic()), VDD)


def test_awake_shorter_than_sample_fails():
    time, enable, out, source = synthetic()
    edge = conversions.nominal_edges(Schedule(INPUTS, SLEEPS))[1]
    enable = np.where((time > edge + 1.5e-6) & (time < edge + 2.1e-6), 0.0, enable)
    with pytest.raises(MeasureError, match="EN falls before the sample of conversion 2"):
        conversions.measure(time, enable, out, source, VDD)


def test_edges_must_match_the_schedule():
    time, enable, out, source = synthetic()
    found = conversions.measure(time, enable, out, source, VDD)
    with pytest.raises(MeasureError, match="3 enable edges, the schedule 4"):
        conversions.check_edges(found["edges"], Schedule(INPUTS + (1.0,), SLEEPS + (1e-6,)))
    with pytest.raises(MeasureError, match="edge of conversion 2"):
        conversions.check_edges(found["edges"], Schedule(INPUTS, (0.5e-6, 25e-9, 1.3e-6)))


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated_raw_file_fails(tmp_path, write_raw, binary):
    time, enable, out, source = synthetic()
    vectors = {"time": time, "v(en)": enable, "v(out)": out, "v(src)": source}
    path = write_raw(tmp_path / "conversions.raw", vectors, binary=binary)
    assert conversions.load(path)[0].size == time.size
    path.write_bytes(path.read_bytes()[:-5000])
    with pytest.raises(rawfile.RawError, match="truncated|garbled"):
        conversions.load(path)


def test_garbled_raw_file_fails(tmp_path, write_raw):
    time, enable, out, source = synthetic()
    path = write_raw(tmp_path / "conversions.raw", {"time": time, "v(en)": enable, "v(out)": out,
                                                    "v(src)": source}, binary=False)
    text = path.read_text()
    path.write_text(text.replace(f"\t{out[4000]:.15e}\n", "\t9.0000x0e-01\n", 1))
    with pytest.raises(rawfile.RawError, match="garbled"):
        conversions.load(path)


# Worst picks

@pytest.mark.parametrize("values, index", [
    ([0.2, -3.0, 2.0], 1), ([2.0, 0.2, -3.0], 2), ([-3.0, 2.0], 0), ([2.0, -3.0], 1),
    ([3.0, -1.0], 0), ([-1.0, 3.0], 1),
])
def test_worst_is_farthest_from_zero(values, index):
    assert conversions.worst_index(values) == index
    assert conversions.statistics(np.array(values))["worst"] == values[index]


@pytest.mark.parametrize("dips", [(10.0, 30.0, 20.0), (30.0, 10.0, 20.0), (20.0, 10.0, 30.0)])
def test_lowest_out_in_any_order(dips):
    found = conversions.measure(*synthetic(dips_mv=dips), VDD)
    np.testing.assert_allclose(found["lowest"], VPRE - np.array(dips) * 1e-3, atol=1e-12)


@pytest.mark.parametrize("errors", [[0.1, -2.5, 1.2, 0.3], [0.3, 1.2, -2.5, 0.1]])
def test_binned_worst_in_both_orders(errors):
    errors = np.array(errors)
    rows = conversions.binned_rows(np.array([30.0, 40.0, 45.0, 35.0]), (20, 50), errors,
                                   np.zeros(4), "ns")
    assert rows == [["20 to 50 ns", "4", "-0.2250", "-2.5000", "0.000"]]


def test_value_outside_the_bins_fails():
    with pytest.raises(RecordError, match="1 values lie outside"):
        conversions.binned_rows(np.array([30.0, 60.0]), (20, 50), np.zeros(2), np.zeros(2), "ns")


# Record

CONFIG = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
"""
CONVERT = ("convert {corner}: error1_mv=0.178, error2_mv=0.1911, error3_mv=0.193, error_mv=0.193, "
           "out_min_v=0.89416\n")


def write_corner(folder, name, errors, statuses=(0, 0, 0)):
    folder.mkdir(parents=True)
    for step, status in zip(conversions.STEPS, statuses):
        (folder / f"{step}.exit").write_text(f"{status}\n")
    (folder / "model.log").write_text("row model_agreement, met on the schematic: 0.05 % (at most 15)\n")
    (folder / "convert.log").write_text(CONVERT.format(corner=name))
    (folder / "conversions.log").write_text("conversions.py: error: an input lies outside the settled sweep\n")
    for table, values in (("conversions.csv", errors), ("three.csv", errors[:3])):
        rows = [{"conversion": index + 1, "sleep_ns": 20.0 + 100 * index, "input_v": 1.0 + 0.01 * index,
                 "edge_us": 3.0 * index, "out_v": 1.0, "error_mv": error, "static_mv": error,
                 "settling_mv": 0.0, "edge_out_v": 0.9 + 0.01 * index, "lowest_v": 0.9 - 0.001 * index}
                for index, error in enumerate(values)]
        conversions.write_rows(folder / table, rows)


def write_record(tmp_path, corners="tt ss_cold"):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    output = tmp_path / "conversions.rst"
    status = conversions.main(["record", str(config), str(tmp_path / "runs"), str(output),
                               "--corners", corners, "--date", "2026-01-02", "--commit", "abc1234"])
    return status, output.read_text() if output.exists() else ""


def test_record(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, -3.5, 1.5, 0.1])
    write_corner(tmp_path / "runs" / "ss_cold", "ss_cold", [0.3, 0.4, 0.2, 0.1])
    status, text = write_record(tmp_path)
    assert status == 0
    assert "on 2026-01-02 at commit abc1234" in text
    assert "   * - tt\n     - 4\n     - -0.4250" in text
    assert "     - -3.5000\n     - 2\n     - 1\n     - 0.193" in text
    assert "The worst error is -3.5000 mV at conversion 2" in text
    assert "model figures" in text and "no offset mismatch and no noise" in text


def test_failed_corner_is_written_with_its_reason(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, 0.1, 0.3])
    write_corner(tmp_path / "runs" / "ss_cold", "ss_cold", [0.2, 0.1, 0.3], statuses=(0, 0, 1))
    status, text = write_record(tmp_path)
    assert status == 0
    assert "   * - ss_cold\n     - failed" in text
    assert "The conversion run failed (exit 1, an input lies outside the settled sweep)." in text


def test_missed_row_still_counts_as_run(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, 0.1, 0.3], statuses=(1, 0, 0))
    folder = tmp_path / "runs" / "tt"
    (folder / "model.log").write_text("row model_agreement, missed on the schematic: 20 % (at most 15)\n")
    status, text = write_record(tmp_path, "tt")
    assert status == 0
    assert "failed" not in text
    assert "its wake-up row was missed on the schematic" in text


def test_corner_not_run_is_written(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, 0.1, 0.3])
    status, text = write_record(tmp_path)
    assert status == 0
    assert "The model fit was not run." in text


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("0.2,", "0.2x,", 1),
    lambda text: text + "4,1,1,1,1,1\n",
    lambda text: text.replace("conversion,", "index,"),
    lambda text: text.replace("\n2,", "\n7,", 1),
    lambda text: text.split("\n")[0] + "\n",
], ids=["number", "short-line", "header", "numbering", "empty"])
def test_garbled_table_fails(tmp_path, damage):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, 0.1, 0.3])
    table = tmp_path / "runs" / "tt" / "conversions.csv"
    table.write_text(damage(table.read_text()))
    status, text = write_record(tmp_path, "tt")
    assert status == 1 and text == ""


# Model run

CARD = """* default parameters of the model
.model punch_buffer_fit punch_buffer
"""


def test_model_run(tmp_path, run):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "ngspice or openvaf is not on PATH"

    # Compile the model with its default parameters
    folder = tmp_path / "tt"
    folder.mkdir()
    subprocess.run(["openvaf", str(conversions.ROOT / "model" / "punch_buffer.va"), "-o",
                    str(folder / "punch_buffer.osdi")], check=True, capture_output=True, timeout=120)
    (folder / "model_card.spice").write_text(CARD)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)

    result = run("conversions.py", "run", config, "tt", folder, "--count", "12")
    assert result.returncode == 0, result.stderr
    assert "12 conversions measured" in result.stderr
    rows = conversions.read_rows(folder / "conversions.csv")
    three = conversions.read_rows(folder / "three.csv")
    assert rows["conversion"].size == 12 and three["conversion"].size == 3
    np.testing.assert_allclose(three["input_v"], [1.2, 0.9, 1.05], atol=1e-9)
    np.testing.assert_allclose(rows["static_mv"] + rows["settling_mv"], rows["error_mv"], atol=1e-6)


def test_crash_after_a_missed_row_is_a_failure(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, 0.1, 0.3], statuses=(0, 2, 0))
    folder = tmp_path / "runs" / "tt"
    (folder / "convert.log").write_text(CONVERT.format(corner="tt")
                                        + "row function, missed on the schematic: 4 mV (at most 3)\n"
                                        + "SIGNOFF ERROR: ngspice was killed\n")
    status, text = write_record(tmp_path, "tt")
    assert status == 0
    assert "The convert testbench failed (exit 2, ngspice was killed)." in text
    assert "     - 0\n     - 0\n     - failed" in text


def test_failed_fit_names_its_reason_without_log_paths(tmp_path):
    write_corner(tmp_path / "runs" / "tt", "tt", [0.2, 0.1, 0.3], statuses=(1, 0, 1))
    folder = tmp_path / "runs" / "tt"
    (folder / "model.log").write_text(
        "model tt: the command of bench model exited with 1: modelbench.py: error: step_model: "
        "ngspice failed (Error), see /work/build/step_model.log; see build/command.log\n"
        "row model_agreement, not measured: 1 of 1 runs gave no value\n")
    status, text = write_record(tmp_path, "tt")
    assert status == 0
    assert "The model fit failed (exit 1, step_model: ngspice failed (Error))." in text
    assert "not measured" not in text and "/work/" not in text
    assert "   * - tt\n     - failed" in text
