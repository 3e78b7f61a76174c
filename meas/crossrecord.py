# Crossing record writer

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from meas.oprecord import (RecordError, add_stamp_arguments, check_stamp, finite_number, fixed,
                           heading, list_table, read_log, write_atomic)

# Lines of the log
RUN_LINE = re.compile(r"^== run (\S+) (\S+)((?: --\S+ \S+)*)\s*$")
SAMPLES = re.compile(r"--samples (\d+)")
EXIT_LINE = re.compile(r"^== exit (-?\d+)\s*$")
ELIDED = re.compile(r"\s+and \d+ more$")
FIGURE_LINE = re.compile(r"^(\S+) (\S+)(?: (\S+=\S+))?( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\S+), (.+?): (.*)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?:Schematic of (.+?)|Extracted netlists|Configured netlists);")
EXTRACTED = "every block"
SPREAD = re.compile(r"^(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")
RANGE = re.compile(r"^(\S+?)\.\.(\S+)$")

# Limits held at every common mode and input, beside the rows
INPUT_RANGE_LIMITS = {
    "ac": [("gain_db", 66, "loop gain", "dB"), ("cmrr_db", 46, "CMRR", "dB")],
    "op_follower": [("vds1_ut", 5, "M1 drain-source voltage", "Ut"),
                    ("vds2_ut", 5, "M2 drain-source voltage", "Ut")],
}

# Figures shown for each testbench, with their headings
COLUMNS = {
    "op_follower": [("vds1_ut", "M1 Vds (Ut)"), ("vds2_ut", "M2 Vds (Ut)"),
                    ("stg1_minus_bias_mv", "STG1 - BIAS (mV)"), ("supply_ua", "supply (uA)")],
    "ac": [("gain_db", "gain (dB)"), ("pm_deg", "PM (deg)"), ("fu_mhz", "f_u (MHz)"),
           ("cmrr_db", "CMRR (dB)"), ("psrr_100k_db", "PSRR+ 100 kHz (dB)")],
    "wake": [("wake_us", "wake (us)"), ("wake_fine_us", "wake to 0.22 mV (us)"),
             ("kick_rise_mv", "rise in KICK (mV)"), ("excursion_mv", "excursion (mV)"),
             ("vpre_charge_pc", "VPRE charge (pC)"), ("out_min_v", "OUT min (V)"),
             ("biasr_release_mv", "BIASR at release (mV)"),
             ("g7_release_mv", "G7 at release (mV)"), ("idd_ua", "supply (uA)")],
    "sleep": [("ipd_na", "sleep current (nA)")],
    "convert": [("error_mv", "worst error (mV)")],
    "sensor": [("in_charge_fc", "IN charge (fC)"), ("node_error_mv", "node error (mV)")],
    "static": [("spread_mv", "spread (mV)")],
    "noise": [("noise_uv", "noise (uV rms)")],
}
# Figure spread under mismatch for each testbench, with its heading and unit
MISMATCH = {
    "wake": ("wake_us", "Wake-up under mismatch", "us"),
    "offset": ("offset_mv", "Input offset under mismatch", "mV"),
}
TITLES = {
    "op_follower": "Follower operating point, IN from 0.9 to 1.2 V",
    "ac": "Loop gain, margin and rejection",
    "wake": "Wake-up",
    "sleep": "Power-down current",
    "convert": "Three conversions",
    "sensor": "Sensor node behind 100 kOhm",
    "static": "Static error over the input range",
    "noise": "Output noise estimate",
}


@dataclass
class Run:
    bench: str
    corner: str
    samples: int
    line: int
    options: str
    points: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    schematic: str = ""
    status: int | None = None


def parse_value(text, where):
    """Return a number, a (low, high) range or a (low, high, sigma) spread."""
    for pattern in (SPREAD, RANGE):
        match = pattern.match(text)
        if match:
            return tuple(parse_value(part, where) for part in match.groups())
    return finite_number(text, where)


def parse_figures(text, where):
    # A long summary line ends in "and N more" where figures were left out of it
    figures = {}
    text = ELIDED.sub("", text.strip())
    for item in re.split(r",\s*(?=[A-Za-z_]\w*=)", text):
        name, sign, value = item.partition("=")
        if not sign or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise RecordError(f"{where}: cannot parse figure '{item[:40]}'")
        figures[name] = parse_value(value.strip(), where)
    return figures


def read_runs(text):
    """Return every run of the log with its figures, row verdicts and exit status."""
    runs = []
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        match = RUN_LINE.match(line)
        if match:
            if current is not None and current.status is None:
                raise RecordError(f"{where}: run of {current.bench} at {current.corner} has no exit line")
            bench, corner, options = match.groups()
            samples = SAMPLES.search(options)
            current = Run(bench, corner, int(samples.group(1)) if samples else 0, number,
                          options.strip())
            runs.append(current)
            continue
        if current is None:
            if line.strip():
                raise RecordError(f"{where}: log does not begin with a run line")
            continue

        match = EXIT_LINE.match(line)
        if match:
            if current.status is not None:
                raise RecordError(f"{where}: second exit line for one run")
            current.status = int(match.group(1))
            continue
        if current.status is not None:
            if line.strip():
                raise RecordError(f"{where}: text after the exit line of a run")
            continue

        # Take the figures of this run's own testbench and corner
        if "ERROR" in line or "Error" in line:
            current.errors.append(line.strip())
            continue
        match = ROW_LINE.match(line)
        if match:
            current.rows.append(match.groups())
            continue
        match = NETLIST_LINE.match(line)
        if match:
            current.schematic = match.group(1) or EXTRACTED
            continue
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == current.bench:
            bench, corner, at, mismatch, body = match.groups()
            if corner != current.corner:
                raise RecordError(f"{where}: figures of {corner} in the run of {current.corner}")
            if bool(mismatch) != bool(current.samples):
                continue
            if (at or "") in current.points:
                raise RecordError(f"{where}: second figure line for {corner} {at or ''}")
            current.points[at or ""] = parse_figures(body, where)

    if current is not None and current.status is None:
        raise RecordError(f"run of {current.bench} at {current.corner} has no exit line")
    if not runs:
        raise RecordError("no run in the log")
    return runs


def read_configuration(path):
    """Return ({corner: conditions}, {row: (corners or None, stretch)}, cells without a
    layout) of a configuration and its includes."""
    corners, rows = {}, {}
    cells, drawn, seen = set(), set(), set()

    def visit(file):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{file}: cannot read configuration ({error})") from None
        if "include" in data:
            visit(data["include"])
        for corner in data.get("corner", []):
            passives = (f", res {corner['res']}, cap {corner['cap']}" if "res" in corner
                        else ", nominal passives")
            corners[corner["name"]] = (f"{corner['process']}, {corner['vdd']:g} V, "
                                       f"{corner['temp']:g} C{passives}")
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("corners"), bool(row.get("stretch", False)))
        library = data.get("library", {})
        cells.update(library.get("cells", []))
        if library.get("layout"):
            drawn.update(library.get("cells", []))
        drawn.update(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))

    visit(path)
    return corners, rows, cells - drawn


def read_corners(path):
    return read_configuration(path)[0]


def corner_table(names, corners):
    """Return a table of the conditions of the named corners, in configuration order."""
    used = sorted(names, key=list(corners).index)
    return list_table(["corner", "conditions"], [[name, corners[name]] for name in used], "Corners")


def shown(value, digits=3):
    if isinstance(value, tuple):
        return " to ".join(fixed(part, digits) for part in value[:2])
    return fixed(value, digits)


def failed(run):
    """Tell a run that did not finish from one that finished with a missed row."""
    missed = any(verdict.startswith("missed") for _, verdict, _ in run.rows)
    return not run.points or not (run.status == 0 or (run.status == 1 and missed))


def bench_section(bench, runs):
    columns = COLUMNS[bench]
    rows = []
    shown_points = {}
    for run in runs:
        if failed(run):
            rows.append([run.corner] + ["failed"] * len(columns))
            continue
        for at, figures in run.points.items():
            label = f"{run.corner} {at}".strip()

            # Show a point that two runs measured once, and only if they agree
            if label in shown_points:
                if shown_points[label] != figures:
                    raise RecordError(f"line {run.line}: {bench} at {label} differs from an "
                                      "earlier run of the same point")
                continue
            shown_points[label] = figures
            cells = []
            for name, _ in columns:
                if name not in figures:
                    raise RecordError(f"line {run.line}: {bench} at {label} printed no {name}")
                cells.append(shown(figures[name]))
            rows.append([label] + cells)
    header = ["corner"] + [title for _, title in columns]
    return heading(TITLES[bench], "-") + list_table(header, rows)


def mismatch_section(bench, runs):
    name, title, unit = MISMATCH[bench]
    lines = heading(title, "-")
    rows = []
    for run in runs:
        points = run.points.items() if not failed(run) else [("", {})]
        for at, figures in points:
            label = f"{run.corner} {at}".strip()
            spread = figures.get(name)
            if not isinstance(spread, tuple) or len(spread) != 3:
                rows.append([label, str(run.samples), "failed", "failed", "failed"])
                continue
            rows.append([label, str(run.samples), fixed(spread[0], 3), fixed(spread[1], 3),
                         fixed(spread[2], 3)])
    header = ["corner", "samples"] + [f"{word} ({unit})" for word in ("least", "greatest", "sigma")]
    return lines + list_table(header, rows)


def input_range_misses(runs):
    """Return a sentence for every point below a limit held over the whole input range."""
    found = []
    for run in runs:
        if failed(run) or run.samples or run.bench not in INPUT_RANGE_LIMITS:
            continue
        for at, figures in run.points.items():
            label = f"{run.corner} {at}".strip()
            for name, limit, title, unit in INPUT_RANGE_LIMITS[run.bench]:
                if name not in figures:
                    raise RecordError(f"line {run.line}: {run.bench} at {label} printed no {name}")
                value = figures[name]
                least = value[0] if isinstance(value, tuple) else value
                if least < limit:
                    found.append(f"The {title} is {fixed(least, 2)} {unit} at {label}, "
                                 f"against at least {limit} {unit}.")
    return list(dict.fromkeys(found))


def misses(runs, rows):
    found = []
    for run in runs:
        label = f"{run.bench} at {run.corner}"
        if run.options:
            label += f" ({run.options})"
        if failed(run):
            reason = f": {run.errors[0]}" if run.errors else ""
            found.append(f"The run of {label} failed with exit {run.status}{reason}.")
        for row, verdict, detail in run.rows:
            corners, stretch = rows.get(row, (None, False))
            if not verdict.startswith("missed") or (corners and run.corner not in corners):
                continue
            kind = "Stretch row" if stretch else "Row"
            found.append(f"{kind} {row} was missed by {label}: {detail}.")
    return found


def render(runs, corners, rows, date, commit, command):
    lines = heading("Corner crossings", "=")
    netlists = sorted({run.schematic for run in runs if run.schematic})
    if not netlists:
        raise RecordError("no run says which blocks it simulated from their netlists")
    if netlists == [EXTRACTED]:
        simulated = "The runs simulated every block from its extracted layout."
    else:
        simulated = (f"The runs simulated {' and '.join(netlists)} from their netlists, and "
                     "every other block from its extracted layout.")
    lines += [f"This record was written by ``{command}`` on {date} at commit {commit}. "
              f"{simulated} A row verdict is listed under Misses only at the corners where "
              "the row holds.", ""]
    lines += corner_table({run.corner for run in runs}, corners)

    # Tabulate each testbench in the order of the log
    plain = [run for run in runs if not run.samples]
    for bench in dict.fromkeys(run.bench for run in plain):
        lines += bench_section(bench, [run for run in plain if run.bench == bench])
    sampled = [run for run in runs if run.samples]
    for bench in dict.fromkeys(run.bench for run in sampled):
        lines += mismatch_section(bench, [run for run in sampled if run.bench == bench])

    lines += heading("Loop gain, CMRR and headroom over the input range", "-")
    lines += ["The gain and CMRR limits, and 5 Ut of drain-source voltage for each pair "
              "device, are held here at every common mode of the ac testbench and every "
              "input of the follower run, where the rows judge only some of them.", ""]
    found = input_range_misses(runs)
    lines += [f"- {text}" for text in found] if found else ["Every point meets them."]
    lines.append("")

    lines += heading("Misses", "-")
    found = misses(runs, rows)
    lines += [f"- {text}" for text in found] if found else ["No row was missed and every run finished."]
    return "\n".join(lines).rstrip("\n") + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="crossrecord.py", description="Write the corner-crossing record of punch-buffer.")
    parser.add_argument("config", help="crossing configuration that the runs used")
    parser.add_argument("log", help="log of the runs")
    parser.add_argument("record", help="reStructuredText record to write")
    add_stamp_arguments(parser)
    parser.add_argument("--command", default="make corners", help="command that made the log")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        check_stamp(arguments)

        # Read every run before anything is written
        corners, rows, undrawn = read_configuration(arguments.config)
        runs = read_runs(read_log(arguments.log))
        if undrawn and any(run.schematic == EXTRACTED for run in runs):
            raise RecordError(f"a run simulated every block from its layout, but "
                              f"{', '.join(sorted(undrawn))} has none in {arguments.config}")
        unknown = sorted({run.corner for run in runs} - set(corners))
        if unknown:
            raise RecordError(f"corners not in {arguments.config}: {', '.join(unknown)}")
        for run in runs:
            if run.bench not in (MISMATCH if run.samples else COLUMNS):
                raise RecordError(f"no columns for testbench {run.bench}")
        for run in runs:
            state = "failed" if failed(run) else f"{len(run.points)} points"
            print(f"crossrecord.py: {run.bench} {run.corner}: {state}", file=sys.stderr)

        text = render(runs, corners, rows, arguments.date, arguments.commit.strip(),
                      arguments.command)
        write_atomic(arguments.record, text)
    except RecordError as error:
        print(f"crossrecord.py: error: {error}", file=sys.stderr)
        return 1

    print(f"crossrecord.py: wrote {arguments.record} with {len(misses(runs, rows))} misses",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
