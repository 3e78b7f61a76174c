# CMRR of the self-biased stage, equation against simulation

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from meas.crossrecord import FIGURE_LINE, corner_table, parse_figures, read_corners
from meas.noise import core_labels, extracted_blocks, simulated_from
from meas.oprecord import (RecordError, add_stamp_arguments, check_stamp, fixed, heading,
                           list_table, read_log, read_show, write_atomic)

VIN_LINE = re.compile(r"^vin\s*=\s*(\S+)\s*$")
LABELS = ("gm", "gds", "gmbs", "id")

# Device groups of the core, replica names first
REPLICA = re.compile(r"^xcore\.xmr(\d)[a-z]*$")
MAIN = re.compile(r"^xcore\.xm(\d)[a-z]*$")
FOOTERS = {"xsleep.xm13": "FT", "xsleep.xm14": "FS"}
BLOCKS = {"xcore": "pb_core", "xsleep": "pb_sleep"}
NETLISTS = Path(__file__).resolve().parent.parent / "netlist"
GROUPS = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M1R", "M3R", "M5R", "FT", "FS")

DERIVATION = """\
The first stage sets its own tail current, so its common-mode gain is not that
of a pair on a current source. A common-mode step vc on both gates lifts the
common source CS, and the tail M5, which runs in triode, passes more current
through its drain conductance gds5. That current flows through the diode M3, so
BIAS falls, and BIAS is the gate of M5. The loop's own feedback takes back part
of the change. With one side of the pair (gm1, gmb1, gds1), the diode
conductance gp = gm3 + gds3 and gs1 = gm1 + gmb1 + gds1, one branch changes by

.. math::

   i_1 = \\frac{g_{m1} v_c}{1 + g_{s1} F / g_{ds5} + g_{ds1} / g_p},
   \\qquad F = 2 + \\frac{g_{m5}}{g_p},
   \\qquad v_{cs} = \\frac{F i_1}{g_{ds5}}

where the 2 is the plain pair on a triode tail and gm5/gp is the self-bias
loop, and BIAS moves by -i1/gp. STG1 follows from the other half, M2 and M4:

.. math::

   v_{stg1} = \\frac{g_{m4} i_1 / g_p - (g_{m2} v_c - g_{s2} v_{cs})}{g_{ds2} + g_{ds4}}

In a perfectly matched stage this is exactly the move of BIAS. The numerator is
the difference of two nearly equal currents, so the small systematic
imbalance of the two halves (their drains sit a few mV apart) is divided by
gds2 + gds4 and decides what STG1 does.

The second stage turns STG1 into a current gm6 v_stg1, but the sink M7 is fed
by the replica of the first stage, whose input is IN too. The replica's one
branch carries its whole tail, so its loop factor is F_R = 1 + gm5R/gpR and

.. math::

   i_R = \\frac{g_{m1R} v_c}{1 + g_{s1R} F_R / g_{ds5R} + g_{ds1R} / g_{pR}}

BIASR moves by -iR/gpR, M8 passes gm8 iR/gpR into the diode M9, and M7 sinks
gm7/(gm9 + gds9 + gds8) of it. The output moves by

.. math::

   v_o = \\frac{-g_{m6} v_{stg1} - g_{m7} g_{m8} i_R / (g_{pR} (g_{m9} + g_{ds9} + g_{ds8}))}
              {g_{ds6} + g_{ds7}}

so a common-mode step that only moves BIAS and BIASR together is cancelled at
the output, and what is left is the imbalance of the first stage. The
differential gain is A = gm2/(gds2 + gds4) times gm6/(gds6 + gds7), and
CMRR = A vc / abs(vo). The footers degenerate M5, M5R and M7, and are folded
into their gm and gds. The TAIL footer carries two branches of the main stage
and one of the replica, so M5 sees 2/3 of its conductance and M5R 1/3.
"""


@dataclass
class Point:
    corner: str
    vcm: float
    groups: dict
    simulated: dict
    differential: float = 0.0
    common: float = 0.0
    loop: float = 0.0

    @property
    def cmrr_db(self):
        return decibel(self.differential) - decibel(self.common)


def group_of(name):
    """Return the device group of a core device or footer name, or None."""
    if name in FOOTERS:
        return FOOTERS[name]
    match = REPLICA.match(name)
    if match:
        return f"M{match.group(1)}R"
    match = MAIN.match(name)
    if match:
        return f"M{match.group(1)}"
    return None


def device_names(cells, corner):
    """Return {simulated device: hand-written device} of the core and the power-down
    block, matched by their nets, since extraction renumbers the devices."""
    names = {}
    for prefix, block in BLOCKS.items():
        schematic = read_log(NETLISTS / f"{block}.spice")
        labels = core_labels(cells, schematic, block)
        if not labels:
            raise RecordError(f"{corner}: the simulated cells hold no devices of {block}")
        names.update({f"{prefix}.{name}": f"{prefix}.x{label.lower()}"
                      for name, label in labels.items() if label[0] == "M"})
    return names


def read_operating_points(text, corner, names=None):
    """Return {vin: {group: {label: sum}}} from a follower operating-point log, with the
    simulated devices renamed by names."""
    names = names or {}
    blocks = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        match = VIN_LINE.match(line)
        if match:
            try:
                current = float(match.group(1))
            except ValueError:
                raise RecordError(f"{corner}, line {number}: bad vin '{match.group(1)}'") from None
            if current in blocks:
                raise RecordError(f"{corner}, line {number}: vin {current:g} twice")
            blocks[current] = []
            continue
        if current is not None:
            blocks[current].append((number, line))
    if not blocks:
        raise RecordError(f"{corner}: no vin block in the operating-point log")

    points = {}
    for vin, lines in blocks.items():
        groups = {}
        for name, values in read_show(lines, corner, LABELS):
            group = group_of(names.get(name, name))
            if group is None:
                continue
            sums = groups.setdefault(group, dict.fromkeys(LABELS, 0.0))
            for label in LABELS:
                sums[label] += values[label]
        missing = [group for group in GROUPS if group not in groups]
        if missing:
            raise RecordError(f"{corner}, vin {vin:g}: no device of {', '.join(missing)}")
        points[vin] = groups
    return points


def read_ac(text, corner):
    """Return {vcm: figures} from the sign-off output of the ac testbench."""
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != "ac":
            continue
        bench, name, at, mismatch, body = match.groups()
        if name != corner or not at or not at.startswith("vcm=") or mismatch:
            raise RecordError(f"{corner}, line {number}: unexpected ac line")
        figures = parse_figures(body, f"{corner}, line {number}")
        for key in ("gain_db", "cmrr_db"):
            if key not in figures:
                raise RecordError(f"{corner}, line {number}: no {key}")
        points[float(at[4:])] = figures
    if not points:
        raise RecordError(f"{corner}: no ac figures")
    return points


def degenerated(groups, device, conductance):
    """Return (gm, gds) of a device whose source sees the given conductance to ground."""
    values = groups[device]
    factor = 1 + (values["gm"] + values["gmbs"] + values["gds"]) / conductance
    return values["gm"] / factor, values["gds"] / factor


def equation(groups):
    """Return (differential gain, common-mode gain, loop factor F) of the follower core."""
    value = lambda group, label: groups[group][label]

    # The TAIL footer carries two main branches and the replica's one
    gm5, gds5 = degenerated(groups, "M5", value("FT", "gds") * 2 / 3)
    gm5r, gds5r = degenerated(groups, "M5R", value("FT", "gds") / 3)
    gm7, gds7 = degenerated(groups, "M7", value("FS", "gds"))

    gp = value("M3", "gm") + value("M3", "gds")
    gs1 = value("M1", "gm") + value("M1", "gmbs") + value("M1", "gds")
    loop = 2 + gm5 / gp
    branch = value("M1", "gm") / (1 + gs1 * loop / gds5 + value("M1", "gds") / gp)
    common_source = branch * loop / gds5

    # STG1 from the M2 and M4 half, which carries the imbalance of the two halves
    gs2 = value("M2", "gm") + value("M2", "gmbs") + value("M2", "gds")
    stage = ((value("M4", "gm") * branch / gp - (value("M2", "gm") - gs2 * common_source))
             / (value("M2", "gds") + value("M4", "gds")))

    # Replica branch, one branch for the whole tail
    gp_replica = value("M3R", "gm") + value("M3R", "gds")
    gs_replica = value("M1R", "gm") + value("M1R", "gmbs") + value("M1R", "gds")
    loop_replica = 1 + gm5r / gp_replica
    replica = value("M1R", "gm") / (1 + gs_replica * loop_replica / gds5r
                                     + value("M1R", "gds") / gp_replica)

    # Output step from both devices of the second stage
    load = value("M6", "gds") + gds7
    source = -value("M6", "gm") * stage
    diode = value("M9", "gm") + value("M9", "gds") + value("M8", "gds")
    sink = gm7 * value("M8", "gm") * replica / (gp_replica * diode)
    common = (source - sink) / load
    differential = (value("M2", "gm") / (value("M2", "gds") + value("M4", "gds"))
                    * value("M6", "gm") / load)
    return differential, common, loop


def decibel(value):
    if value == 0:
        return -math.inf
    return 20 * math.log10(abs(value))


def compare(corner, operating, ac):
    """Pair each operating point with the ac figures at its common mode, and solve it."""
    by_vcm = {round(vin, 9): groups for vin, groups in operating.items()}
    missing = sorted(set(by_vcm) - {round(vcm, 9) for vcm in ac})
    if missing:
        raise RecordError(f"{corner}: no ac figures at vcm {', '.join(f'{vin:g}' for vin in missing)}")
    points = []
    for vcm, figures in sorted(ac.items()):
        groups = by_vcm.get(round(vcm, 9))
        if groups is None:
            raise RecordError(f"{corner}: no operating point at vcm {vcm:g}")
        points.append(Point(corner, vcm, groups, figures, *equation(groups)))
    return points


def render(points, corners, date, commit, simulated):
    lines = heading("CMRR of the self-biased stage", "=")
    lines += DERIVATION.splitlines() + [""]
    lines += heading("Equation against the ac testbench", "-")
    lines += [f"This record was written by ``make cmrr`` on {date} at commit {commit}, from "
              f"the follower operating points and the ac testbench, which simulated {simulated}. The "
              "difference is the equation less the simulation.", ""]
    rows = []
    for point in points:
        rows.append([point.corner, f"{point.vcm:g}", fixed(point.loop, 2),
                     fixed(decibel(point.differential), 1), fixed(point.simulated["gain_db"], 1),
                     fixed(point.cmrr_db, 1), fixed(point.simulated["cmrr_db"], 1),
                     fixed(point.cmrr_db - point.simulated["cmrr_db"], 1)])
    lines += list_table(["corner", "vcm (V)", "F", "A eq. (dB)", "A sim. (dB)", "CMRR eq. (dB)",
                         "CMRR sim. (dB)", "difference (dB)"], rows)

    # List the small-signal values behind each row
    lines += heading("Small-signal values", "-")
    lines += ["Each group sums its parallel units (uS).", ""]
    lines += corner_table({point.corner for point in points}, corners)
    header = ["corner", "vcm (V)"] + [f"{group} gm/gds" for group in GROUPS]
    rows = [[point.corner, f"{point.vcm:g}"]
            + [f"{fixed(point.groups[group]['gm'] * 1e6, 2)}/"
               f"{fixed(point.groups[group]['gds'] * 1e6, 3)}" for group in GROUPS]
            for point in points]
    lines += list_table(header, rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="cmrr.py", description="Compare the CMRR equation of punch-buffer with simulation.")
    parser.add_argument("config", help="configuration that the runs used")
    parser.add_argument("folder", help="folder with op_CORNER.log and ac_CORNER.txt of each corner")
    parser.add_argument("record", help="reStructuredText record to write")
    parser.add_argument("--corners", required=True, help="corners, separated by spaces")
    add_stamp_arguments(parser)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        check_stamp(arguments)
        corners = read_corners(arguments.config)
        names = arguments.corners.split()
        if not names:
            raise RecordError("no corner given")

        # Read every corner before anything is written
        points, drawn = [], set()
        folder = Path(arguments.folder)
        for corner in names:
            if corner not in corners:
                raise RecordError(f"corner {corner} is not in {arguments.config}")
            cells = read_log(folder / f"cells_{corner}.spice")
            drawn.add(extracted_blocks(cells))
            operating = read_operating_points(read_log(folder / f"op_{corner}.log"), corner,
                                              device_names(cells, corner))
            ac = read_ac(read_log(folder / f"ac_{corner}.txt"), corner)
            for point in compare(corner, operating, ac):
                print(f"cmrr.py: {corner} vcm {point.vcm:g}: equation "
                      f"{fixed(point.cmrr_db, 1)} dB, simulation "
                      f"{fixed(point.simulated['cmrr_db'], 1)} dB", file=sys.stderr)
                points.append(point)

        if len(drawn) != 1:
            raise RecordError("the corners simulated different blocks from their layouts")
        write_atomic(arguments.record, render(points, corners, arguments.date,
                                              arguments.commit.strip(), simulated_from(drawn.pop())))
    except RecordError as error:
        print(f"cmrr.py: error: {error}", file=sys.stderr)
        return 1

    print(f"cmrr.py: wrote {arguments.record}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
