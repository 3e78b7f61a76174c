# CMRR equation tests

import math

import numpy as np
import pytest

from meas import cmrr
from meas.oprecord import RecordError

# A follower core in small signal (S), unequal values everywhere
VALUES = {
    "M1": (10e-6, 0.10e-6, 2.0e-6), "M2": (10e-6, 0.10e-6, 2.0e-6),
    "M3": (11e-6, 0.12e-6, 0.0), "M4": (11e-6, 0.12e-6, 0.0),
    "M5": (6e-6, 25e-6, 1.0e-6), "M6": (120e-6, 1.3e-6, 0.0),
    "M7": (95e-6, 0.9e-6, 0.0), "M8": (13e-6, 0.15e-6, 0.0),
    "M9": (9.7e-6, 0.08e-6, 0.0), "M1R": (10e-6, 0.1e-6, 2.0e-6),
    "M3R": (11e-6, 0.12e-6, 0.0), "M5R": (3e-6, 12.5e-6, 0.5e-6),
}


def groups(values=VALUES):
    return {name: {"gm": gm, "gds": gds, "gmbs": gmbs, "id": 1e-6}
            for name, (gm, gds, gmbs) in values.items()}


def nodal_output(values):
    """Solve the KCL of every core node for a 1 V common-mode input."""
    g = {name: dict(zip(("gm", "gds", "gmbs"), item)) for name, item in values.items()}
    nodes = ["cs", "bias", "stg1", "out", "csr", "biasr", "g7"]
    index = {name: position for position, name in enumerate(nodes)}
    matrix = np.zeros((7, 7))
    rhs = np.zeros(7)

    def add(row, coefficients, constant=0.0, sign=1.0):
        for node, value in coefficients.items():
            matrix[index[row], index[node]] += sign * value
        rhs[index[row]] -= sign * constant

    def nmos(device, drain, source, gate_node=None, gate_in=False):
        # Current from drain to source, as coefficients and a constant from vc
        d = g[device]
        coefficients = {source: -(d["gm"] + d["gmbs"] + d["gds"]), drain: d["gds"]}
        if gate_node:
            coefficients[gate_node] = coefficients.get(gate_node, 0) + d["gm"]
        return coefficients, d["gm"] if gate_in else 0.0

    def drop_source(coefficients):
        return {node: value for node, value in coefficients.items() if node != "ground"}

    # Pair, tails and sink, each a current out of its drain node
    m1 = nmos("M1", "bias", "cs", gate_in=True)
    m2 = nmos("M2", "stg1", "cs", gate_in=True)
    m1r = nmos("M1R", "biasr", "csr", gate_in=True)
    m5 = ({"bias": g["M5"]["gm"], "cs": g["M5"]["gds"]}, 0.0)
    m5r = ({"biasr": g["M5R"]["gm"], "csr": g["M5R"]["gds"]}, 0.0)
    m7 = ({"g7": g["M7"]["gm"], "out": g["M7"]["gds"]}, 0.0)
    m9 = ({"g7": g["M9"]["gm"] + g["M9"]["gds"]}, 0.0)

    # PMOS devices, each a current into its drain node
    m3 = ({"bias": -(g["M3"]["gm"] + g["M3"]["gds"])}, 0.0)
    m4 = ({"bias": -g["M4"]["gm"], "stg1": -g["M4"]["gds"]}, 0.0)
    m6 = ({"stg1": -g["M6"]["gm"], "out": -g["M6"]["gds"]}, 0.0)
    m3r = ({"biasr": -(g["M3R"]["gm"] + g["M3R"]["gds"])}, 0.0)
    m8 = ({"biasr": -g["M8"]["gm"], "g7": -g["M8"]["gds"]}, 0.0)

    # Sum the currents leaving each node
    for row, leaving, entering in (
            ("cs", [m5], [m1, m2]), ("bias", [m1], [m3]), ("stg1", [m2], [m4]),
            ("out", [m7], [m6]), ("csr", [m5r], [m1r]), ("biasr", [m1r], [m3r]),
            ("g7", [m9], [m8])):
        for coefficients, constant in leaving:
            add(row, drop_source(coefficients), constant, 1.0)
        for coefficients, constant in entering:
            add(row, drop_source(coefficients), constant, -1.0)
    solution = np.linalg.solve(matrix, rhs)
    return solution[index["out"]], solution[index["bias"]], solution[index["stg1"]]


def test_common_mode_gain_matches_nodal_solution():
    out, bias, stg1 = nodal_output(VALUES)
    _, common, _ = cmrr.equation(groups())
    assert stg1 == pytest.approx(bias, rel=1e-9)
    assert common == pytest.approx(out, rel=1e-9)


def test_common_mode_gain_without_replica_sink():
    values = dict(VALUES, M8=(0.0, 0.15e-6, 0.0))
    out, _, _ = nodal_output(values)
    _, common, loop = cmrr.equation(groups(values))
    assert loop == pytest.approx(2 + 6 / 11.12, rel=1e-9)
    assert common == pytest.approx(out, rel=1e-9)
    assert common > 0


def test_differential_gain_known_value():
    values = dict(VALUES, M2=(10e-6, 0.1e-6, 2e-6), M4=(11e-6, 0.1e-6, 0.0),
                  M6=(100e-6, 1e-6, 0.0), M7=(95e-6, 1e-6, 0.0))
    differential, _, _ = cmrr.equation(groups(values))
    assert differential == pytest.approx(2500, rel=1e-12)


def test_sink_that_tracks_the_source_cancels_the_common_mode():
    # Common-mode gain is linear in gm8, so two points find the gm8 that cancels it
    at_zero = cmrr.equation(groups(dict(VALUES, M8=(0.0, 0.15e-6, 0.0))))[1]
    at_one = cmrr.equation(groups(dict(VALUES, M8=(1e-6, 0.15e-6, 0.0))))[1]
    gm8 = at_zero / (at_zero - at_one) * 1e-6
    differential, common, _ = cmrr.equation(groups(dict(VALUES, M8=(gm8, 0.15e-6, 0.0))))
    assert abs(common) < 1e-9 * abs(at_zero)
    assert cmrr.decibel(differential) - cmrr.decibel(common) > 200
    assert cmrr.decibel(0.0) == -math.inf


@pytest.mark.parametrize("name, group", [
    ("xcore.xm1a", "M1"), ("xcore.xm1ra", "M1R"), ("xcore.xm5a", "M5"), ("xcore.xm5r", "M5R"),
    ("xcore.xm9", "M9"), ("xsleep.xm13", None), ("xcore.xrz", None),
])
def test_device_groups(name, group):
    assert cmrr.group_of(name) == group


def show_table(devices):
    """Print devices as ngspice's show does, three a table."""
    lines = []
    for first in range(0, len(devices), 3):
        group = devices[first:first + 3]
        lines.append(" BSIM4v5: Berkeley Short Channel IGFET Model-4")
        lines.append("     device " + " ".join(f"{'m.xdut.' + name + '.msky130_fd_pr__x':>30}"
                                            for name, _ in group))
        lines.append("      model " + " ".join(f"{'nshort':>30}" for _ in group))
        for label in cmrr.LABELS:
            lines.append(f"{label:>11} " + " ".join(f"{values[label]:>30.6g}" for _, values in group))
        lines.append("")
    return lines


def operating_log(vins, values=VALUES, split=False):
    lines = []
    for vin in vins:
        lines.append(f"vin = {vin}")
        devices = []
        for group, (gm, gds, gmbs) in values.items():
            number = group[1]
            suffix = "r" if group.endswith("R") else ""
            units = ("a", "b") if split else ("a",)
            for unit in units:
                share = 1 / len(units)
                devices.append((f"xcore.xm{number}{suffix}{unit}",
                                {"gm": gm * share, "gds": gds * share, "gmbs": gmbs * share,
                                 "id": 1e-6}))
        lines += show_table(devices)
    return "\n".join(lines) + "\n"


def test_parallel_units_are_summed():
    points = cmrr.read_operating_points(operating_log([1.05], split=True), "tt")
    assert points[1.05]["M6"]["gm"] == pytest.approx(120e-6, rel=1e-5)
    assert points[1.05]["M5R"]["gds"] == pytest.approx(12.5e-6, rel=1e-5)


def test_missing_group_fails():
    values = {name: item for name, item in VALUES.items() if name != "M9"}
    with pytest.raises(RecordError, match="M9"):
        cmrr.read_operating_points(operating_log([1.05], values), "tt")


def test_garbled_table_fails():
    text = operating_log([1.05]).replace("1e-06", "1e-0x", 1)
    with pytest.raises(RecordError):
        cmrr.read_operating_points(text, "tt")


def ac_text(corner, cmrr_values):
    return "\n".join(f"ac {corner} vcm={vcm}: gain_db=72.1, pm_deg=70, cmrr_db={value}"
                     for vcm, value in cmrr_values.items()) + "\nrow dc_gain, met\n"


def test_ac_of_another_corner_fails():
    with pytest.raises(RecordError):
        cmrr.read_ac(ac_text("ss_cold", {1.05: 60}), "tt")


def write_case(tmp_path, corner, vins, cmrr_values):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / f"op_{corner}.log").write_text(operating_log(vins))
    (tmp_path / f"ac_{corner}.txt").write_text(ac_text(corner, cmrr_values))
    return config


def test_record_names_commit_and_difference(tmp_path):
    config = write_case(tmp_path, "tt", [0.9, 1.05, 1.2], {0.9: 50.0, 1.2: 70.0})
    record = tmp_path / "cmrr.rst"
    status = cmrr.main([str(config), str(tmp_path), str(record), "--corners", "tt",
                        "--date", "2026-01-02", "--commit", "abc1234"])
    assert status == 0
    text = record.read_text()
    differential, common, _ = cmrr.equation(groups())
    expected = cmrr.decibel(differential) - cmrr.decibel(common)
    assert "commit abc1234" in text
    assert f"     - {expected:.1f}\n     - 50.0\n     - {expected - 50:.1f}" in text
    assert f"     - {expected:.1f}\n     - 70.0\n     - {expected - 70:.1f}" in text


def test_common_mode_without_operating_point_fails(tmp_path):
    config = write_case(tmp_path, "tt", [1.05], {0.9: 50.0})
    status = cmrr.main([str(config), str(tmp_path), str(tmp_path / "cmrr.rst"), "--corners",
                        "tt", "--date", "2026-01-02", "--commit", "abc1234"])
    assert status == 1


def test_missing_log_fails(tmp_path):
    config = write_case(tmp_path, "tt", [1.05], {1.05: 50.0})
    (tmp_path / "op_tt.log").unlink()
    status = cmrr.main([str(config), str(tmp_path), str(tmp_path / "cmrr.rst"), "--corners",
                        "tt", "--date", "2026-01-02", "--commit", "abc1234"])
    assert status == 1
