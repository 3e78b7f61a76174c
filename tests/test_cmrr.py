# CMRR equation tests

import math
from pathlib import Path

import numpy as np
import pytest

from meas import cmrr
from meas.oprecord import RecordError

# A follower core in small signal (S), unequal values everywhere
VALUES = {
    "M1": (10e-6, 0.10e-6, 2.0e-6), "M2": (10e-6, 0.10e-6, 2.0e-6),
    "M3": (11e-6, 0.12e-6, 0.0), "M4": (11e-6, 0.12e-6, 0.0),
    "M5": (6e-6, 25e-6, 1.0e-6), "M6": (120e-6, 1.3e-6, 0.0),
    "M7": (95e-6, 0.9e-6, 2.0e-6), "M8": (13e-6, 0.15e-6, 0.0),
    "M9": (9.7e-6, 0.08e-6, 0.0), "M1R": (10.3e-6, 0.11e-6, 2.1e-6),
    "M3R": (10.8e-6, 0.12e-6, 0.0), "M5R": (3.2e-6, 12.1e-6, 0.5e-6),
    "FT": (0.0, 6e-3, 0.0), "FS": (0.0, 3e-2, 0.0),
}

# The replica as an exact half of the main stage, so its branch equals one main branch
HALF = dict(VALUES, M1R=VALUES["M1"], M3R=VALUES["M3"],
            M5R=tuple(value / 2 for value in VALUES["M5"]))


def groups(values=VALUES):
    return {name: {"gm": gm, "gds": gds, "gmbs": gmbs, "id": 1e-6}
            for name, (gm, gds, gmbs) in values.items()}


def nodal_output(values):
    """Solve the KCL of every core node, footers too, for a 1 V common-mode input."""
    g = {name: dict(zip(("gm", "gds", "gmbs"), item)) for name, item in values.items()}
    nodes = ["cs", "bias", "stg1", "out", "csr", "biasr", "g7", "tail", "sink"]
    index = {name: position for position, name in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))

    def mos(device, drain, gate, source):
        # Current from drain to source; None is ground, "vc" the input
        d = g[device]
        terms = [(gate, d["gm"]), (source, -(d["gm"] + d["gmbs"] + d["gds"])), (drain, d["gds"])]
        coefficients, constant = {}, 0.0
        for node, value in terms:
            if node == "vc":
                constant += value
            elif node is not None:
                coefficients[node] = coefficients.get(node, 0.0) + value
        return coefficients, constant

    def pmos(device, drain, gate):
        # Current from VDD into the drain
        d = g[device]
        coefficients = {gate: -d["gm"]}
        coefficients[drain] = coefficients.get(drain, 0.0) - d["gds"]
        return coefficients, 0.0

    footer_tail = ({"tail": g["FT"]["gds"]}, 0.0)
    footer_sink = ({"sink": g["FS"]["gds"]}, 0.0)
    m1, m2 = mos("M1", "bias", "vc", "cs"), mos("M2", "stg1", "vc", "cs")
    m5, m1r = mos("M5", "cs", "bias", "tail"), mos("M1R", "biasr", "vc", "csr")
    m5r, m7 = mos("M5R", "csr", "biasr", "tail"), mos("M7", "out", "g7", "sink")
    m9 = mos("M9", "g7", "g7", None)
    m3, m4, m6 = pmos("M3", "bias", "bias"), pmos("M4", "stg1", "bias"), pmos("M6", "out", "stg1")
    m3r, m8 = pmos("M3R", "biasr", "biasr"), pmos("M8", "g7", "biasr")

    # Sum the currents leaving each node
    for row, leaving, entering in (
            ("cs", [m5], [m1, m2]), ("bias", [m1], [m3]), ("stg1", [m2], [m4]),
            ("out", [m7], [m6]), ("csr", [m5r], [m1r]), ("biasr", [m1r], [m3r]),
            ("g7", [m9], [m8]), ("tail", [footer_tail], [m5, m5r]), ("sink", [footer_sink], [m7])):
        for sign, currents in ((1.0, leaving), (-1.0, entering)):
            for coefficients, constant in currents:
                for node, value in coefficients.items():
                    matrix[index[row], index[node]] += sign * value
                rhs[index[row]] -= sign * constant
    solution = np.linalg.solve(matrix, rhs)
    return solution[index["out"]], solution[index["bias"]], solution[index["stg1"]]


def test_common_mode_gain_matches_nodal_solution():
    out, bias, stg1 = nodal_output(HALF)
    _, common, _ = cmrr.equation(groups(HALF))
    assert stg1 == pytest.approx(bias, rel=1e-9)
    assert common == pytest.approx(out, rel=1e-9)


@pytest.mark.parametrize("imbalance", [1e-4, 1e-3, -3e-3])
def test_imbalanced_halves_match_nodal_solution(imbalance):
    # The output then follows the imbalance, not the common move of BIAS
    values = dict(HALF, M2=(10e-6 * (1 + imbalance), 0.10e-6 * (1 - imbalance), 2.0e-6),
                  M4=(11e-6 * (1 - imbalance), 0.12e-6 * (1 + imbalance), 0.0))
    out, bias, stg1 = nodal_output(values)
    _, common, _ = cmrr.equation(groups(values))
    assert abs(stg1 - bias) > 10 * abs(imbalance * bias)
    assert common == pytest.approx(out, rel=2e-3)


def test_unequal_replica_stays_close_to_nodal_solution():
    out, _, _ = nodal_output(VALUES)
    _, common, _ = cmrr.equation(groups())
    assert common == pytest.approx(out, rel=0.02)


def test_common_mode_gain_without_replica_sink():
    values = dict(HALF, M8=(0.0, 0.15e-6, 0.0))
    out, _, _ = nodal_output(values)
    _, common, loop = cmrr.equation(groups(values))
    degeneration = 1 + 32e-6 / 4e-3
    assert loop == pytest.approx(2 + 6 / degeneration / 11.12, rel=1e-9)
    assert common == pytest.approx(out, rel=1e-9)
    assert common > 0


def test_differential_gain_known_value():
    values = dict(VALUES, M2=(10e-6, 0.1e-6, 2e-6), M4=(11e-6, 0.1e-6, 0.0),
                  M6=(100e-6, 1e-6, 0.0), M7=(95e-6, 1e-6, 0.0), FS=(0.0, 1e30, 0.0))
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
    ("xcore.xm1a", "M1"), ("xcore.xmr1a", "M1R"), ("xcore.xm5a", "M5"), ("xcore.xmr5", "M5R"),
    ("xcore.xm6r", "M6"), ("xcore.xm6an", "M6"), ("xsleep.xm14", "FS"),
    ("xcore.xm9", "M9"), ("xsleep.xm12", None), ("xcore.xrz", None),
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


NETLISTS = Path(__file__).resolve().parent.parent / "netlist"


def renumbered_cells():
    """Return the core and power-down netlists with every instance renumbered, as
    extraction leaves them, and {hand-written device: renumbered device}."""
    text = "".join((NETLISTS / f"{block}.spice").read_text() for block in ("pb_core", "pb_sleep"))
    renamed, lines = {}, []
    block = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = {"pb_core": "xcore", "pb_sleep": "xsleep"}[words[1]]
        if words and words[0][0] in "Xx" and block:
            new = f"X{len(renamed)}"
            renamed[f"{block}.{words[0].lower()}"] = f"{block}.{new.lower()}"
            line = " ".join([new] + words[1:])
        lines.append(line)
    return "\n".join(lines) + "\n", renamed


def operating_log(vins, values=VALUES, split=False, renamed=None):
    renamed = renamed or {}
    footers = {group: name for name, group in cmrr.FOOTERS.items()}
    lines = []
    for vin in vins:
        lines.append(f"vin = {vin}")
        devices = []
        for group, (gm, gds, gmbs) in values.items():
            if group in footers:
                name = renamed.get(footers[group], footers[group])
                devices.append((name, {"gm": gm, "gds": gds, "gmbs": gmbs, "id": 1e-6}))
                continue
            prefix = "xcore.xmr" if group.endswith("R") else "xcore.xm"
            units = ("a", "b") if split else ("a",)
            for unit in units:
                share = 1 / len(units)
                name = f"{prefix}{group[1]}{unit}"
                devices.append((renamed.get(name, name),
                                {"gm": gm * share, "gds": gds * share, "gmbs": gmbs * share,
                                 "id": 1e-6}))
        lines += show_table(devices)
    return "\n".join(lines) + "\n"


def test_parallel_units_are_summed():
    points = cmrr.read_operating_points(operating_log([1.05], split=True), "tt")
    assert points[1.05]["M6"]["gm"] == pytest.approx(120e-6, rel=1e-5)
    assert points[1.05]["M5R"]["gds"] == pytest.approx(12.1e-6, rel=1e-5)


def test_extracted_devices_are_matched_by_nets():
    print("operating point: renumbered devices grouped by their nets in the cells")
    cells, renamed = renumbered_cells()
    text = operating_log([1.05], renamed=renamed)
    assert "xcore.xm6a" not in text
    points = cmrr.read_operating_points(text, "tt", cmrr.device_names(cells, "tt"))
    assert points[1.05]["M6"]["gm"] == pytest.approx(120e-6, rel=1e-5)
    assert points[1.05]["M5R"]["gds"] == pytest.approx(12.1e-6, rel=1e-5)
    assert points[1.05]["FS"]["gds"] == pytest.approx(3e-2, rel=1e-5)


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
    (tmp_path / f"cells_{corner}.spice").write_text(
        "".join((NETLISTS / f"{block}.spice").read_text() for block in ("pb_core", "pb_sleep")))
    (tmp_path / f"ac_{corner}.txt").write_text(ac_text(corner, cmrr_values))
    return config


def test_record_names_commit_and_difference(tmp_path):
    config = write_case(tmp_path, "tt", [0.9, 1.2], {0.9: 50.0, 1.2: 70.0})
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


def test_operating_point_without_ac_figures_fails(tmp_path):
    config = write_case(tmp_path, "tt", [0.9, 1.05, 1.2], {0.9: 50.0, 1.2: 70.0})
    status = cmrr.main([str(config), str(tmp_path), str(tmp_path / "cmrr.rst"), "--corners",
                        "tt", "--date", "2026-01-02", "--commit", "abc1234"])
    assert status == 1
