# Operating-point record writer

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
KINDS = ("follower", "sleep", "loop")

# Limits of the records
HEADROOM_UT = 5.0
DEVICE_LIMIT_A = 1e-9
RELATIVE_TOLERANCE = 0.01
CURRENT_TOLERANCE_UA = 0.1
OUT_TOLERANCE_V = 1e-3

# Lines of the log
CORNER_LINE = re.compile(r"^(\S+) (\S+):")
CIRCUIT_LINE = re.compile(r"^Circuit: \* run at (.+?)\s*$")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
TABLE_HEADER = re.compile(r"^\s*BSIM\w*:")
MODEL_PREFIX = "msky130_fd_pr__"

FOLLOWER_VALUES = ("stg1_minus_bias_mv", "vds1_ut", "vds2_ut", "out_minus_in_mv", "supply_ua")
FOLLOWER_BLOCKS = {
    "vin": (re.compile(r"^vin\s*=\s*(?P<vin>.*?)\s*$"), FOLLOWER_VALUES),
}
LOOP_BLOCKS = {
    "vdd": (re.compile(r"^vdd\s*=\s*(?P<vdd>.*?)\s*$"), ("up_ua", "down_ua")),
    "start": (re.compile(r"^start bias\s*=\s*(?P<bias>.*?)\s+out\s*=\s*(?P<out>.*?)\s*$"),
              ("supply_ua", "out_v")),
}
LOOP_STARTS = 4

TITLES = {
    "follower": "Follower operating point",
    "sleep": "Sleep device currents",
    "loop": "Bias loop operating points",
}
INTRODUCTIONS = {
    "follower": (
        "The buffer follows IN at each input of the testbench with EN high. "
        f"A row is marked when M1 or M2 has less than {HEADROOM_UT:g} Ut of "
        "drain-source voltage."),
    "sleep": (
        "The buffer is held in sleep with EN low until the supply current has settled. "
        "Every device that conducts more than 1 nA is listed, largest first, and the "
        "supply current is the total drawn from VDD."),
    "loop": (
        "The supply is swept up and then down with EN high, and the buffer is then "
        "released from four forced starts of BIAS and OUT at the corner supply. "
        "The buffer has one operating point when the four starts end within 1 % "
        "or 0.1 uA (whichever is larger) of each other in supply current and within "
        "1 mV in OUT, and the two sweeps agree within the same current tolerance "
        "at every supply."),
}


class RecordError(ValueError):
    """A log from which no record can be written."""


@dataclass
class Block:
    label: str
    line: int
    keys: dict
    values: dict = field(default_factory=dict)


@dataclass
class Device:
    name: str
    current: float
    vgs: float
    vds: float


@dataclass
class Corner:
    name: str
    conditions: str
    results: dict


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: cannot parse number '{text[:40]}'") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: value '{text}' is not finite")
    return value


def parse_number(text, corner, line):
    return finite_number(text, f"{corner}, line {line}")


def read_text(path, error=RecordError):
    """Return a text file, raising error for one that is missing or unreadable."""
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None


def read_log(path):
    path = Path(path)
    text = read_text(path)
    if not text.strip():
        raise RecordError(f"{path}: empty log")
    return text


def split_corners(text, kind):
    """Return the numbered lines of each corner, refusing ngspice errors."""
    bench = f"op_{kind}"
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if "Error" in line or "ERROR" in line:
            where = f"{current}, line {number}" if current else f"line {number}"
            raise RecordError(f"{where}: ngspice error '{line.strip()[:80]}'")

        # Start a corner at the line the sign-off tool prints
        match = CORNER_LINE.match(line)
        if match and match.group(1).startswith("op_"):
            name, corner = match.groups()
            if name != bench:
                raise RecordError(f"line {number}: corner line of {name}, expected {bench}")
            if corner not in CORNERS:
                raise RecordError(f"line {number}: unknown corner '{corner}'")
            if corner in sections:
                raise RecordError(f"line {number}: corner {corner} appears twice")
            current = corner
            sections[corner] = []
            continue

        if current is None:
            if line.strip():
                raise RecordError(f"line {number}: log does not begin with a {bench} corner line")
            continue
        sections[current].append((number, line))

    missing = [corner for corner in CORNERS if corner not in sections]
    if missing:
        raise RecordError(f"no {', '.join(missing)} corner in the log")
    return sections


def conditions(lines):
    """Return the corner conditions from the circuit title, with units in capitals."""
    for _, line in lines:
        match = CIRCUIT_LINE.match(line)
        if match:
            text = re.sub(r"(\d) v\b", r"\1 V", match.group(1))
            return re.sub(r"(\d) c\b", r"\1 C", text)
    return ""


def read_blocks(lines, corner, kinds):
    """Return {label: [Block]} for the printed blocks that the openers of kinds start."""
    owners = {name: label for label, (_, names) in kinds.items() for name in names}
    blocks = {label: [] for label in kinds}
    current = None

    def finish(block):
        if block is None:
            return
        missing = [name for name in kinds[block.label][1] if name not in block.values]
        if missing:
            raise RecordError(f"{corner}, line {block.line}: {block.label} block has no "
                              f"{', '.join(missing)}")

    for number, line in lines:
        opened = None
        for label, (pattern, _) in kinds.items():
            opened = pattern.match(line)
            if opened:
                finish(current)
                keys = {key: parse_number(text, corner, number)
                        for key, text in opened.groupdict().items()}
                current = Block(label, number, keys)
                blocks[label].append(current)
                break
        if opened:
            continue

        # Take the values the current block expects
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in owners:
            continue
        name = match.group(1)
        if current is None or owners[name] != current.label:
            raise RecordError(f"{corner}, line {number}: {name} outside a {owners[name]} block")
        if name in current.values:
            raise RecordError(f"{corner}, line {number}: {name} twice in one block")
        current.values[name] = parse_number(match.group(2), corner, number)

    finish(current)
    return blocks


def read_single(lines, corner, name):
    found = [(number, match.group(2)) for number, line in lines
             if (match := VALUE_LINE.match(line)) and match.group(1) == name]
    if len(found) != 1:
        raise RecordError(f"{corner}: expected one {name} line, found {len(found)}")
    number, text = found[0]
    return parse_number(text, corner, number)


def short_name(name):
    """Return a device name without the testbench instance and the model element."""
    parts = name.split(".")
    if parts[0] == "m" and len(parts) > 1:
        parts = parts[1:]
    if parts[0] == "xdut" and len(parts) > 1:
        parts = parts[1:]

    # Drop the model element even where ngspice cut its name short
    last = parts[-1]
    if len(parts) > 1 and (last.startswith(MODEL_PREFIX) or MODEL_PREFIX.startswith(last)):
        parts = parts[:-1]
    return ".".join(parts)


def read_show(lines, corner, labels):
    """Return (name, {label: value}) for every device of the show tables of a corner."""
    devices = []
    table = None
    row_line = re.compile(rf"^\s*(device|model|{'|'.join(labels)})\s+(\S.*?)\s*$")

    def finish(table):
        if table is None:
            return []
        start, rows = table
        missing = [label for label in ("device", "model", *labels) if label not in rows]
        if missing:
            raise RecordError(f"{corner}, line {start}: device table has no {', '.join(missing)} row")
        count = len(rows["device"][1])
        if count > 3 or any(len(tokens) != count for _, tokens in rows.values()):
            raise RecordError(f"{corner}, line {start}: device table rows differ in length")
        values = {}
        for label in labels:
            number, tokens = rows[label]
            values[label] = [parse_number(text, corner, number) for text in tokens]
        return [(short_name(name), {label: values[label][index] for label in labels})
                for index, name in enumerate(rows["device"][1])]

    for number, line in lines:
        if TABLE_HEADER.match(line):
            devices += finish(table)
            table = (number, {})
            continue
        if table is None:
            continue

        # Collect rows until a line of another kind ends the table
        match = row_line.match(line)
        if not match:
            devices += finish(table)
            table = None
            continue
        label, text = match.groups()
        if label in table[1]:
            raise RecordError(f"{corner}, line {number}: {label} row twice in one device table")
        table[1][label] = (number, text.split())

    devices += finish(table)
    if not devices:
        raise RecordError(f"{corner}: no device table")
    return devices


def read_devices(lines, corner):
    return [Device(name, values["id"], values["vgs"], values["vds"])
            for name, values in read_show(lines, corner, ("id", "vgs", "vds"))]


def read_follower(lines, corner):
    points = read_blocks(lines, corner, FOLLOWER_BLOCKS)["vin"]
    if not points:
        raise RecordError(f"{corner}: no vin block")
    return {"points": points}


def read_sleep(lines, corner):
    supply = read_single(lines, corner, "ipd_na")
    devices = [device for device in read_devices(lines, corner)
               if abs(device.current) > DEVICE_LIMIT_A]
    devices.sort(key=lambda device: abs(device.current), reverse=True)
    return {"supply_na": supply, "devices": devices}


def read_loop(lines, corner):
    blocks = read_blocks(lines, corner, LOOP_BLOCKS)
    if not blocks["vdd"]:
        raise RecordError(f"{corner}: no vdd block")
    if len(blocks["start"]) != LOOP_STARTS:
        raise RecordError(f"{corner}: expected {LOOP_STARTS} start blocks, "
                          f"found {len(blocks['start'])}")
    return {"sweeps": blocks["vdd"], "starts": blocks["start"]}


READERS = {"follower": read_follower, "sleep": read_sleep, "loop": read_loop}


def fixed(value, digits):
    """Format value with fixed decimals and no negative zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def current_tolerance(values):
    return max(RELATIVE_TOLERANCE * max(abs(value) for value in values), CURRENT_TOLERANCE_UA)


def describe(start, first=False):
    article = "The" if first else "the"
    return f"{article} start at BIAS {start.keys['bias']:g} V and OUT {start.keys['out']:g} V"


def loop_misses(sweeps, starts):
    """Return a sentence for every disagreement that shows a second operating point."""
    misses = []
    for sweep in sweeps:
        up, down = sweep.values["up_ua"], sweep.values["down_ua"]
        if abs(up - down) > current_tolerance((up, down)):
            misses.append(f"The sweeps differ by {fixed(abs(up - down), 3)} uA "
                          f"at VDD {sweep.keys['vdd']:g} V.")

    currents = [start.values["supply_ua"] for start in starts]
    low = min(range(len(starts)), key=currents.__getitem__)
    high = max(range(len(starts)), key=currents.__getitem__)
    if currents[high] - currents[low] > current_tolerance(currents):
        misses.append(f"{describe(starts[high], first=True)} ends "
                      f"{fixed(currents[high] - currents[low], 3)} uA above "
                      f"{describe(starts[low])} in supply current.")

    outs = [start.values["out_v"] for start in starts]
    low = min(range(len(starts)), key=outs.__getitem__)
    high = max(range(len(starts)), key=outs.__getitem__)
    if outs[high] - outs[low] > OUT_TOLERANCE_V:
        misses.append(f"{describe(starts[high], first=True)} ends "
                      f"{fixed((outs[high] - outs[low]) * 1e3, 3)} mV above "
                      f"{describe(starts[low])} in OUT.")
    return misses


def list_table(header, rows, title=""):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in (header, *rows):
        first, *rest = row
        lines.append(f"   * - {first}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in rest)
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def follower_section(results):
    rows = []
    for point in results["points"]:
        values = point.values
        low = min(values["vds1_ut"], values["vds2_ut"]) < HEADROOM_UT
        rows.append([
            f"{point.keys['vin']:g}",
            fixed(values["stg1_minus_bias_mv"], 2),
            fixed(values["vds1_ut"], 2),
            fixed(values["vds2_ut"], 2),
            fixed(values["out_minus_in_mv"], 3),
            fixed(values["supply_ua"], 2),
            f"below {HEADROOM_UT:g} Ut" if low else "ok",
        ])
    header = ["vin (V)", "STG1 - BIAS (mV)", "M1 Vds (Ut)", "M2 Vds (Ut)",
              "OUT - IN (mV)", "supply (uA)", "headroom"]
    return list_table(header, rows)


def sleep_section(results):
    lines = [f"The supply current is {fixed(results['supply_na'], 3)} nA.", ""]
    rows = [[device.name, fixed(device.current * 1e9, 3), fixed(device.vgs, 3),
             fixed(device.vds, 3)] for device in results["devices"]]
    if not rows:
        rows = [["no device above 1 nA", "", "", ""]]
    return lines + list_table(["device", "id (nA)", "vgs (V)", "vds (V)"], rows)


def loop_section(results):
    sweeps = [[f"{sweep.keys['vdd']:g}", fixed(sweep.values["up_ua"], 3),
               fixed(sweep.values["down_ua"], 3),
               fixed(sweep.values["up_ua"] - sweep.values["down_ua"], 3)]
              for sweep in results["sweeps"]]
    starts = [[f"{start.keys['bias']:g}", f"{start.keys['out']:g}",
               fixed(start.values["supply_ua"], 3), fixed(start.values["out_v"], 4)]
              for start in results["starts"]]
    lines = list_table(["VDD (V)", "up (uA)", "down (uA)", "up - down (uA)"], sweeps,
                       "Supply sweeps")
    lines += list_table(["BIAS start (V)", "OUT start (V)", "supply (uA)", "OUT (V)"], starts,
                        "Forced starts")
    misses = results["misses"]
    if misses:
        lines.append(" ".join(["Verdict: more than one operating point.", *misses]))
    else:
        lines.append("Verdict: one operating point.")
    return lines + [""]


SECTIONS = {"follower": follower_section, "sleep": sleep_section, "loop": loop_section}


def render(kind, corners, date, commit):
    lines = heading(TITLES[kind], "=")
    lines += [f"This record was written by ``make op-{kind}`` on {date} at commit {commit}.",
              "", INTRODUCTIONS[kind], ""]
    for corner in corners:
        title = f"{corner.name} ({corner.conditions})" if corner.conditions else corner.name
        lines += heading(title, "-")
        lines += SECTIONS[kind](corner.results)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def summary(kind, corner):
    results = corner.results
    if kind == "follower":
        low = sum(min(point.values["vds1_ut"], point.values["vds2_ut"]) < HEADROOM_UT
                  for point in results["points"])
        return f"{len(results['points'])} inputs, {low} below {HEADROOM_UT:g} Ut"
    if kind == "sleep":
        return (f"supply {fixed(results['supply_na'], 3)} nA, "
                f"{len(results['devices'])} devices above 1 nA")
    verdict = "more than one operating point" if results["misses"] else "one operating point"
    return f"{len(results['sweeps'])} supplies, {len(results['starts'])} starts, {verdict}"


def write_atomic(path, text):
    path = Path(path)
    try:
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
        with os.fdopen(handle, "w") as file:
            file.write(text)
        os.replace(temporary, path)
    except OSError as error:
        raise RecordError(f"{path}: cannot write ({error.strerror})") from None


def add_stamp_arguments(parser):
    """Add the date and commit that every record names."""
    parser.add_argument("--date", required=True, help="date of the run (YYYY-MM-DD)")
    parser.add_argument("--commit", required=True, help="git commit of the run")


def check_stamp(arguments):
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", arguments.date):
        raise RecordError(f"date '{arguments.date}' is not YYYY-MM-DD")
    if not arguments.commit.strip():
        raise RecordError("empty commit")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="oprecord.py", description="Write an operating-point record of punch-buffer.")
    parser.add_argument("kind", choices=KINDS, help="operating-point testbench")
    parser.add_argument("log", help="sign-off and ngspice log of the three corners")
    parser.add_argument("record", help="reStructuredText record to write")
    add_stamp_arguments(parser)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        check_stamp(arguments)

        # Read every corner before anything is written
        sections = split_corners(read_log(arguments.log), arguments.kind)
        corners = []
        for name in CORNERS:
            results = READERS[arguments.kind](sections[name], name)
            if arguments.kind == "loop":
                results["misses"] = loop_misses(results["sweeps"], results["starts"])
            corners.append(Corner(name, conditions(sections[name]), results))
            print(f"oprecord.py: {arguments.kind} {name}: {summary(arguments.kind, corners[-1])}",
                  file=sys.stderr)

        text = render(arguments.kind, corners, arguments.date, arguments.commit.strip())
        write_atomic(arguments.record, text)
    except RecordError as error:
        print(f"oprecord.py: error: {error}", file=sys.stderr)
        return 1

    print(f"oprecord.py: wrote {arguments.record}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
