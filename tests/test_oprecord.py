# Operating-point record tests

import re

import pytest

CORNERS = ("tt", "ss_cold", "ff_hot")
CONDITIONS = {
    "tt": "tt, 1.8 v, 27 c",
    "ss_cold": "ss, 1.62 v, -40 c, res high, cap high",
    "ff_hot": "ff, 1.98 v, 85 c, res low, cap low",
}
FOLLOWER_NAMES = ("stg1_minus_bias_mv", "vds1_ut", "vds2_ut", "out_minus_in_mv", "supply_ua")
DATE = "2025-06-02"
COMMIT = "1a2b3c4"


def corner_log(kind, corner, body):
    """Return one corner as the sign-off tool and ngspice print it."""
    return "\n".join([
        f"op_{kind} {corner}: summary=1..2",
        "Not a sign-off. Schematic of pb_core, pb_sleep, pb_kick",
        "",
        "Note: Compatibility modes selected: hs a",
        "",
        f"Circuit: * run at {CONDITIONS[corner]}",
        "",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "",
        "Using SPARSE 1.3 as Direct Linear Solver",
        body,
        "Note: Simulation executed from .control section ",
        "",
    ])


def follower_body(points):
    lines = []
    for vin, *values in points:
        lines += ["", "No. of Data Rows : 1", f"vin = {vin}"]
        lines += [f"{name} = {value:.10e}" for name, value in zip(FOLLOWER_NAMES, values)]
    return "\n".join(lines)


def sleep_body(supply_na, devices):
    lines = ["", "No. of Data Rows : 211", f"ipd_na = {supply_na:.10e}"]

    # Print the show tables three devices wide, as ngspice does
    for first in range(0, len(devices), 3):
        group = devices[first:first + 3]
        models = [name.split(".")[2] for name, *_ in group]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(f"{name:>21}" for name, *_ in group))
        lines.append("      model " + " ".join(f"{'xdut.' + model + ':nshor':>21}" for model in models))
        for index, label in enumerate(("id", "vgs", "vds"), 1):
            values = " ".join(f"{device[index]:>21.6g}" for device in group)
            lines.append(f"{label:>11} {values}")
        lines.append("")
    return "\n".join(lines)


def loop_body(sweeps, starts):
    lines = ["", "No. of Data Rows : 201"]
    for vdd, up, down in sweeps:
        lines += [f"up                  =  {-up * 1e-6:e}", f"down                =  {-down * 1e-6:e}",
                  f"vdd = {vdd}", f"up_ua = {up:.10e}", f"down_ua = {down:.10e}"]
    for bias, out, supply, out_v in starts:
        lines += ["No. of Data Rows : 2017", f"start bias = {bias} out = {out}",
                  f"supply_ua = {supply:.10e}", f"out_v = {out_v:.10e}"]
    return "\n".join(lines)


FOLLOWER = {
    "tt": [(0.9, -13.1234, 24.5056, 23.9982, -0.33276, 46.1797),
           (1.2, -14.9694, 14.4785, 13.8997, -0.39264, 46.4881)],
    "ss_cold": [(1.05, -27.0009, 11.5515, 10.2075, -0.72946, 9.2165)],
    "ff_hot": [(1.2, -1.7938, 20.9655, 20.9074, -0.05063, 93.5341)],
}
SLEEP_DEVICES = [
    ("m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt", 5e-9, 0.1234, 0.9272),
    ("m.xdut.xkick.xm24.msk", -2.5e-9, -1.8, 0.3614),
    ("m.xdut.xsleep.xm3.ms", 1.1e-9, 0.9, 1.6),
    ("m.xdut.xsleep.xm4.ms", 0.9e-9, 1.8, 1.2),
    ("m.xdut.xkick.xm9.msky", 2.3e-13, 0.0, 1.8),
]
SLEEP_LISTED = [
    ["xcore.xm1a", "5.000", "0.123", "0.927"],
    ["xkick.xm24", "-2.500", "-1.800", "0.361"],
    ["xsleep.xm3", "1.100", "0.900", "1.600"],
]
LOOP_SWEEPS = [(1.2, 2.3676, 2.4476), (1.4, 9.5084, 9.5084), (1.8, 46.2986, 46.5301)]
LOOP_STARTS = [(0, 0, 46.3721, 1.04968), (0, 1.8, 46.2601, 1.04991),
               (1.6, 0, 46.4301, 1.04920), (1.6, 1.8, 46.4012, 1.04968)]


def good_bodies(kind):
    if kind == "follower":
        return {corner: follower_body(FOLLOWER[corner]) for corner in CORNERS}
    if kind == "sleep":
        return {corner: sleep_body(0.948, SLEEP_DEVICES) for corner in CORNERS}
    return {corner: loop_body(LOOP_SWEEPS, LOOP_STARTS) for corner in CORNERS}


def write_log(path, kind, bodies):
    path.write_text("".join(corner_log(kind, corner, bodies[corner]) for corner in bodies))
    return path


def make_record(run, tmp_path, kind, bodies):
    log = write_log(tmp_path / f"op_{kind}.log", kind, bodies)
    record = tmp_path / f"op_{kind}.rst"
    result = run("oprecord.py", kind, log, record, "--date", DATE, "--commit", COMMIT)
    return result, record


def tables(text):
    """Return the rows of every list table of a record, by corner."""
    found = {}
    lines = text.splitlines()
    corner = None
    for index, line in enumerate(lines):
        underline = lines[index + 1] if index + 1 < len(lines) else ""
        if line and underline and set(underline) == {"-"} and len(underline) == len(line):
            corner = line.split()[0]
            found[corner] = []
        elif line.startswith(".. list-table::"):
            found[corner].append([])
        elif line.startswith("   * - "):
            found[corner][-1].append([line[7:]])
        elif line.startswith("     -"):
            found[corner][-1][-1].append(line[7:])
    return found


def test_follower(tmp_path, run):
    result, record = make_record(run, tmp_path, "follower", good_bodies("follower"))
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert f"``make op-follower`` on {DATE} at commit {COMMIT}" in text
    assert "ss_cold (ss, 1.62 V, -40 C, res high, cap high)" in text

    found = tables(text)
    assert list(found) == list(CORNERS)
    assert found["tt"][0] == [
        ["vin (V)", "STG1 - BIAS (mV)", "M1 Vds (Ut)", "M2 Vds (Ut)", "OUT - IN (mV)",
         "supply (uA)", "headroom"],
        ["0.9", "-13.12", "24.51", "24.00", "-0.333", "46.18", "ok"],
        ["1.2", "-14.97", "14.48", "13.90", "-0.393", "46.49", "ok"],
    ]
    assert found["ss_cold"][0][1] == ["1.05", "-27.00", "11.55", "10.21", "-0.729", "9.22", "ok"]
    assert found["ff_hot"][0][1] == ["1.2", "-1.79", "20.97", "20.91", "-0.051", "93.53", "ok"]


def test_follower_headroom(tmp_path, run):
    bodies = good_bodies("follower")
    bodies["tt"] = follower_body([(0.9, -13.0, 4.9, 20.0, -0.3, 46.0),
                                  (1.05, -13.0, 20.0, 4.9, -0.3, 46.0),
                                  (1.2, -13.0, 5.1, 5.1, -0.3, 46.0)])
    result, record = make_record(run, tmp_path, "follower", bodies)
    assert result.returncode == 0, result.stderr
    marks = [row[-1] for row in tables(record.read_text())["tt"][0][1:]]
    assert marks == ["below 5 Ut", "below 5 Ut", "ok"]


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_sleep(tmp_path, run, order):
    devices = sorted(SLEEP_DEVICES, key=lambda device: abs(device[1]), reverse=order == "descending")
    bodies = {corner: sleep_body(0.948, devices) for corner in CORNERS}
    result, record = make_record(run, tmp_path, "sleep", bodies)
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert "The supply current is 0.948 nA." in text

    # Expect 1.1 nA listed and 0.9 nA left out
    for corner in CORNERS:
        rows = tables(text)[corner][0]
        assert rows[0] == ["device", "id (nA)", "vgs (V)", "vds (V)"]
        assert rows[1:] == SLEEP_LISTED


def test_sleep_none_above(tmp_path, run):
    devices = [device for device in SLEEP_DEVICES if abs(device[1]) < 1e-9]
    bodies = good_bodies("sleep")
    bodies["ss_cold"] = sleep_body(0.049, devices)
    result, record = make_record(run, tmp_path, "sleep", bodies)
    assert result.returncode == 0, result.stderr
    found = tables(record.read_text())
    assert found["ss_cold"][0][1:] == [["no device above 1 nA", "", "", ""]]
    assert found["tt"][0][1:] == SLEEP_LISTED


def test_loop_one_point(tmp_path, run):
    result, record = make_record(run, tmp_path, "loop", good_bodies("loop"))
    assert result.returncode == 0, result.stderr
    text = record.read_text()
    assert text.count("Verdict: one operating point.") == 3
    assert "more than one" not in text

    sweeps, starts = tables(text)["tt"]
    assert sweeps[0] == ["VDD (V)", "up (uA)", "down (uA)", "up - down (uA)"]
    assert sweeps[1] == ["1.2", "2.368", "2.448", "-0.080"]
    assert starts[0] == ["BIAS start (V)", "OUT start (V)", "supply (uA)", "OUT (V)"]
    assert starts[2] == ["0", "1.8", "46.260", "1.0499"]


@pytest.mark.parametrize("case, expected", [
    ("current", "The start at BIAS 1.6 V and OUT 0 V ends 228.740 uA above"),
    ("out", "The start at BIAS 0 V and OUT 1.8 V ends 1.610 mV above"),
    ("sweep", "The sweeps differ by 0.300 uA at VDD 1.4 V."),
])
def test_loop_more_than_one(tmp_path, run, case, expected):
    sweeps, starts = list(LOOP_SWEEPS), list(LOOP_STARTS)
    if case == "current":
        starts[2] = (1.6, 0, 275.0, 1.04920)
    elif case == "out":
        starts[1] = (0, 1.8, 46.2601, 1.05081)
    else:
        sweeps[1] = (1.4, 9.5084, 9.8084)
    bodies = good_bodies("loop")
    bodies["ff_hot"] = loop_body(sweeps, starts)
    result, record = make_record(run, tmp_path, "loop", bodies)
    assert result.returncode == 0, result.stderr

    verdicts = [line for line in record.read_text().splitlines() if line.startswith("Verdict")]
    assert verdicts[:2] == ["Verdict: one operating point."] * 2
    assert verdicts[2].startswith("Verdict: more than one operating point.")
    assert expected in verdicts[2]


GARBLED = {"follower": "supply_ua", "sleep": "ipd_na", "loop": "out_v"}


def damage(text, kind, case):
    """Spoil a good log in one of the ways the script must refuse."""
    if case == "empty":
        return ""
    if case == "no-corner":
        return text[:text.index(f"op_{kind} ff_hot:")]
    if case == "error":
        return text.replace("op_{0} ss_cold: summary=1..2\n".format(kind),
                            "op_{0} ss_cold: summary=1..2\nError: no such vector\n".format(kind))
    if case == "garbled":
        pattern = re.compile(rf"^({GARBLED[kind]} = \d)\.", re.MULTILINE)
        return pattern.sub(r"\1.O", text, count=1)
    return text


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"),
    ("empty", "empty log"),
    ("no-corner", "no ff_hot corner"),
    ("error", "ngspice error"),
    ("garbled", "cannot parse number"),
])
@pytest.mark.parametrize("kind", ["follower", "sleep", "loop"])
def test_bad_log(tmp_path, run, kind, case, message):
    log = write_log(tmp_path / "op.log", kind, good_bodies(kind))
    spoiled = damage(log.read_text(), kind, case)
    assert spoiled != log.read_text() or case == "missing"
    log.write_text(spoiled)
    if case == "missing":
        log.unlink()

    record = tmp_path / "op.rst"
    result = run("oprecord.py", kind, log, record, "--date", DATE, "--commit", COMMIT)
    assert result.returncode != 0
    assert message in result.stderr
    assert not record.exists()


def test_bad_device_table(tmp_path, run):
    bodies = good_bodies("sleep")
    bodies["tt"] = bodies["tt"].replace("5e-09", "5e-O9", 1)
    result, record = make_record(run, tmp_path, "sleep", bodies)
    assert result.returncode != 0
    assert "tt, line" in result.stderr and "cannot parse number" in result.stderr
    assert not record.exists()
