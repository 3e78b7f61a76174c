# Datasheet tables and figures

import argparse
import csv
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

# Put the project root on the path so the script runs from any folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import oprecord, rawfile, wake  # noqa: E402
from meas.oprecord import (RecordError, add_stamp_arguments, check_stamp,  # noqa: E402
                           list_table, write_atomic)

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Unit", "Status")
LOOP_VCM = "1.05"
PNG_BUDGET = 60_000
DPI = 100
PALETTE = 64
PIN_SIGNALS = ("v(en)", "v(out)", "v(in)", "v(vpre)")
BLOCKS = ("pb_core", "pb_sleep", "pb_kick")
SIDES = {"W": "west", "E": "east", "S": "south", "N": "north"}
TWELVE_BIT_ROWS = {"wake_time_fine", "wake_time_fine_mismatch", "output_noise", "sensor_error_fine",
                   "static_spread"}

AC_FOLDER = re.compile(r"^(?P<corner>.+)_vcm_(?P<vcm>[0-9.]+)$")
OFFSET_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")
SAMPLES = re.compile(r"sigma of (\d+) samples")


class DatasheetError(ValueError):
    """A sign-off run from which no datasheet can be written."""


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    stretch: bool
    limit: str = ""
    status: str = ""
    values: list = field(default_factory=list)


@dataclass
class Configuration:
    path: Path
    corners: list
    rows: dict
    drawn: set


@dataclass
class Run:
    folder: Path
    configuration: Configuration
    verdict: str


# Inputs

def read_text(path):
    return oprecord.read_text(path, DatasheetError)


def read_configuration(path):
    """Return the corners, rows and drawn cells of a configuration and its includes."""
    corners, rows, drawn = [], {}, set()
    seen = set()

    def visit(file):
        file = Path(file)
        if not file.is_absolute():
            file = ROOT / file
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads(read_text(file))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: cannot read configuration ({error})") from None
        if "include" in data:
            visit(data["include"])
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for spec in data.get("spec", []):
            rows[spec["name"]] = Row(spec["name"], spec.get("about", spec["name"]),
                                     spec["figure"], spec.get("unit", ""),
                                     bool(spec.get("stretch", False)))
        if "layout" in data.get("library", {}):
            drawn.update(data["library"].get("cells", []))
        drawn.update(cell["name"] for cell in data.get("cell", []) if "layout" in cell)

    visit(path)
    return Configuration(Path(path), corners, rows, drawn)


def number(text, where):
    try:
        return oprecord.finite_number(text, where)
    except RecordError as error:
        raise DatasheetError(str(error)) from None


def corner_of(where, corners, place):
    corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
    if corner not in corners:
        raise DatasheetError(f"{place}: '{where}' names no corner of the configuration")
    return corner


def read_values(path, configuration):
    """Attach every line of values.csv to its row."""
    text = read_text(path)
    reader = csv.DictReader(io.StringIO(text))
    missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)} column")
    for line, entry in enumerate(reader, 2):
        place = f"{path}, line {line}"
        if any(entry[column] is None for column in VALUE_COLUMNS):
            raise DatasheetError(f"{place}: line is short")
        row = configuration.rows.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{place}: row '{entry['row']}' is not in {configuration.path}")
        if entry["unit"] != row.unit:
            raise DatasheetError(f"{place}: unit '{entry['unit']}' of {row.name}, "
                                 f"the configuration says '{row.unit}'")
        corner = corner_of(entry["where"], configuration.corners, place)
        row.values.append((entry["where"], corner, number(entry["value"], place),
                           entry["netlist"]))


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path, configuration):
    """Attach the limit and status of table.md to each row, matched by its words."""
    lines = [line for line in read_text(path).splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = table_cells(lines[0])
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)} column")
    by_about = {row.about: row for row in configuration.rows.values()}
    for line in lines[2:]:
        cells = dict(zip(header, table_cells(line)))
        row = by_about.get(cells.get("Row"))
        if row is None:
            raise DatasheetError(f"{path}: row '{cells.get('Row')}' is not in "
                                 f"{configuration.path}")
        if cells["Unit"] != row.unit:
            raise DatasheetError(f"{path}: unit '{cells['Unit']}' of {row.name}, "
                                 f"the configuration says '{row.unit}'")
        row.limit, row.status = cells["Limit"], cells["Status"]
    for row in configuration.rows.values():
        if not row.status:
            raise DatasheetError(f"{path}: no line for row {row.name}")


def check_inputs(report, folder):
    """Refuse a run whose inputs have changed since it ran, so that the commit is right."""
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        try:
            current = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError:
            raise DatasheetError(f"{folder}: input {name} of the run is gone") from None
        if current != digest:
            raise DatasheetError(f"{folder}: {name} has changed since the run, run it again")


def read_run(folder, configuration_path):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no sign-off run folder")
    configuration = read_configuration(configuration_path)
    read_values(folder / "spec" / "values.csv", configuration)
    read_table(folder / "spec" / "table.md", configuration)
    try:
        report = json.loads(read_text(folder / "report.json"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{folder / 'report.json'}: cannot parse ({error})") from None
    check_inputs(report, folder)
    return Run(folder, configuration, str(report.get("verdict", "")))


def printed(path, name):
    """Return the one value that a log prints as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: expected one '{name} = ' line, found {len(found)}")
    return number(found[0], path)


def row_of(run, figure):
    rows = [row for row in run.configuration.rows.values() if row.figure == figure]
    if len(rows) != 1:
        raise DatasheetError(f"{run.configuration.path}: expected one row of {figure}, "
                             f"found {len(rows)}")
    return rows[0]


def offset_samples(run):
    """Return the offset of every mismatch sample, checked against the sigma row."""
    row = row_of(run, "offset.offset_mv")
    if len(row.values) != 1:
        raise DatasheetError(f"{row.name}: expected one value in values.csv")
    where, corner, sigma, _ = row.values[0]
    count = SAMPLES.search(where)
    if not count:
        raise DatasheetError(f"{row.name}: cannot read the sample count from '{where}'")

    folders = [path for path in sorted((run.folder / "spec" / "offset").glob(f"{corner}_sample_*"))
               if OFFSET_FOLDER.match(path.name)]
    if len(folders) != int(count.group(1)):
        raise DatasheetError(f"{run.folder}: {len(folders)} offset samples at {corner}, "
                             f"values.csv says {count.group(1)}")
    samples = np.array([printed(path / "run.log", "offset_mv") for path in folders])
    if not math.isclose(samples.std(ddof=1), sigma, rel_tol=1e-6):
        raise DatasheetError(f"{run.folder}: the samples give sigma {samples.std(ddof=1):.6g} mV, "
                             f"values.csv says {sigma:.6g} mV")
    return corner, samples, sigma


def ac_folders(run):
    found = {}
    for path in sorted((run.folder / "spec" / "ac").glob("*_vcm_*")):
        match = AC_FOLDER.match(path.name)
        if match:
            found[(match.group("corner"), match.group("vcm"))] = path
    return found


def loop_curves(run, corners):
    folders = ac_folders(run)
    curves = {}
    for corner in corners:
        folder = folders.get((corner, LOOP_VCM))
        if folder is None:
            raise DatasheetError(f"{run.folder}: no ac run at {corner} vcm={LOOP_VCM}")
        try:
            plot = rawfile.read_raw(folder / "ac_loop.raw", ("loop_db", "loop_deg"))
        except rawfile.RawError as error:
            raise DatasheetError(str(error)) from None
        curves[corner] = (np.real(plot.scale), np.real(plot["loop_db"]),
                          np.real(plot["loop_deg"]))
    return curves


def common_mode_points(run, corners):
    """Return {corner: [(vcm, loop gain, CMRR)]} from the ac runs and values.csv."""
    folders = ac_folders(run)
    cmrr_row = row_of(run, "ac.cmrr_db")
    cmrr = {}
    for where, corner, value, _ in cmrr_row.values:
        match = re.search(r"vcm=(\S+)", where)
        if match:
            cmrr[(corner, match.group(1))] = value
    points = {}
    for corner in corners:
        levels = sorted((vcm for name, vcm in folders if name == corner), key=float)
        if not levels:
            raise DatasheetError(f"{run.folder}: no ac run at {corner}")
        points[corner] = []
        for vcm in levels:
            if (corner, vcm) not in cmrr:
                raise DatasheetError(f"{run.folder}: values.csv has no CMRR at {corner} vcm={vcm}")
            gain = printed(folders[(corner, vcm)] / "run.log", "gain_db")
            points[corner].append((float(vcm), gain, cmrr[(corner, vcm)]))
    return points


def wake_records(run, corners, model):
    """Return {corner: [(label, time, enable, out)]}, transistors first."""
    records = {}
    for corner in corners:
        if model:
            folder = run.folder / "spec" / "model" / corner
            files = [("transistors", folder / "wake_transistor.raw"),
                     ("model", folder / "wake_model.raw")]
        else:
            files = [("transistors", run.folder / "spec" / "wake" / corner / "wake.raw")]
        records[corner] = []
        for label, path in files:
            try:
                time, enable, out = wake.load(path, "v(out)", "v(en)")
            except (rawfile.RawError, wake.WakeError) as error:
                raise DatasheetError(str(error)) from None
            records[corner].append((label, time, enable, out))
    return records


def slowest_wake(run):
    """Return where the wake_time row is slowest, and OUT, IN and VPRE of that run."""
    row = run.configuration.rows.get("wake_time")
    if row is None or not row.values:
        raise DatasheetError(f"{run.folder}: values.csv has no wake_time value")
    where, corner, _, _ = max(row.values, key=lambda value: value[2])
    point = where[len(corner):].strip()
    name = corner + (f"_{point.replace('=', '_')}" if point else "")
    path = run.folder / "spec" / "wake" / name / "wake.raw"
    try:
        time, *signals = wake.load_signals(path, PIN_SIGNALS)
    except (rawfile.RawError, wake.WakeError) as error:
        raise DatasheetError(str(error)) from None
    return where, time, signals


# Tables

def shown(value):
    return f"{value:.5g}"


def simulated(row, configuration):
    if row.figure.startswith("model."):
        return "model"
    if "punch_buffer" in configuration.drawn:
        return "extracted macro"
    if set(BLOCKS) <= configuration.drawn:
        return "extracted blocks"
    if row.values and all(netlist == "layout" for *_, netlist in row.values):
        return "extracted layout"
    if "pb_core" in configuration.drawn:
        return "extracted core"
    return "schematic"


def verdict(row):
    status = row.status.lower()
    for word in ("not measured", "met", "missed"):
        if status.startswith(word):
            text = word
            break
    else:
        raise DatasheetError(f"{row.name}: cannot parse status '{row.status}'")
    if row.stretch != ("stretch" in status):
        raise DatasheetError(f"{row.name}: status '{row.status}' and the configuration "
                             "disagree on the stretch row")
    return f"{text} (stretch)" if row.stretch else text


def summary(row):
    """Return the least, typical (tt) and greatest figure of a row."""
    if not row.values:
        return "", "", ""
    values = [value for *_, value, _ in row.values]
    typical = [value for _, corner, value, _ in row.values if corner == "tt"]
    if not typical:
        middle = "not run"
    elif min(typical) == max(typical):
        middle = shown(typical[0])
    else:
        middle = f"{shown(min(typical))} to {shown(max(typical))}"
    return shown(min(values)), middle, shown(max(values))


def row_table(run, title, names):
    header = ["Row", "Limit", "Least", "Typical (tt)", "Greatest", "Unit", "Simulated", "Status"]
    rows = []
    for row in run.configuration.rows.values():
        if row.name not in names:
            continue
        least, typical, greatest = summary(row)
        rows.append([row.about, row.limit, least, typical, greatest, row.unit,
                     simulated(row, run.configuration), verdict(row)])
    return list_table(header, rows, title)


def render_tables(runs, lef, date, commit, command):
    lines = [f".. Generated by meas/datasheet.py ({command}). Edit the script, not this file.", ""]
    lines += [f"The tables were read on {date} from the sign-off runs at commit {commit}. "
              "Least and greatest are taken over every corner, common mode, ramp and "
              "mismatch sample of a row, and the typical column gives the figures at tt. "
              "Extracted blocks means that pb_core, pb_sleep and pb_kick were each simulated "
              "from their own extracted layouts (capacitance only), joined by the top-level "
              "netlist. Extracted macro means that the whole buffer, with the wires between "
              "the blocks, was extracted flat from the macro's layout. A stretch row gates "
              "nothing.", ""]
    for run in runs:
        config = run.configuration.path
        title = f"{config.stem} (``signoff run {config}``, SIGNOFF {run.verdict})"
        names = set(run.configuration.rows)
        lines += row_table(run, title, names - TWELVE_BIT_ROWS)
        if names & TWELVE_BIT_ROWS:
            lines += row_table(run, f"{config.stem}, 12-bit mode rows", names & TWELVE_BIT_ROWS)
    lines += pin_table(*lef)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def read_lef(path):
    """Return the macro's size and, for each pin, its direction, use, metal, width and sides."""
    text = read_text(path)
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.MULTILINE)
    if not size:
        raise DatasheetError(f"{path}: no SIZE line")
    width, height = number(size.group(1), path), number(size.group(2), path)
    pins = []
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.MULTILINE | re.DOTALL):
        fields = dict(re.findall(r"^\s*(DIRECTION|USE|LAYER) (\S+) ;", body, re.MULTILINE))
        rects = [[number(value, f"{path} {name}") for value in rect]
                 for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
        if len(fields) != 3 or not rects:
            raise DatasheetError(f"{path}: pin {name} lacks a direction, use, layer or rectangle")
        sides = [side for side, touches in (
            ("W", lambda r: r[0] <= 0), ("E", lambda r: r[2] >= width),
            ("S", lambda r: r[1] <= 0), ("N", lambda r: r[3] >= height)) if any(map(touches, rects))]
        if not sides:
            raise DatasheetError(f"{path}: pin {name} reaches no side of the macro")
        track = min(min(r[2] - r[0], r[3] - r[1]) for r in rects)
        pins.append([name, fields["DIRECTION"].lower(), fields["USE"].lower(),
                     " and ".join(SIDES[side] for side in sides), fields["LAYER"], shown(track)])
    if not pins:
        raise DatasheetError(f"{path}: no PIN")
    return width, height, pins


def pin_table(lef, path):
    width, height, pins = lef
    lines = [f"The macro measures {shown(width)} by {shown(height)} um. Its pins, read from "
             f"the LEF that ``make layout`` writes ({path}):", ""]
    header = ["Pin", "Direction", "Use", "Side", "Metal", "Width (um)"]
    return lines + list_table(header, pins, "Macro pins")


# Figures

def png(figure):
    """Return the figure as a PNG of few colours, which keeps it small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = Image.open(io.BytesIO(buffer.getvalue())).convert("RGB").quantize(colors=PALETTE)
    buffer = io.BytesIO()
    image.save(buffer, format="png", optimize=True)
    return buffer.getvalue()


def draw_wake(records):
    corners = list(records)
    figure, axes = plt.subplots(len(corners), 1, sharex=True, figsize=(6.4, 1.0 + 1.2 * len(corners)))
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, corners):
        for label, time, enable, out in records[corner]:
            wake_seconds, edge, _ = wake.measure(time, enable, out)
            style = "-" if label == "transistors" else "--"
            axis.plot((time - edge) * 1e6, out, style, linewidth=1, color=COLORS.get(corner),
                      label=f"{label}, wake {wake_seconds * 1e6:.3f} us")
        axis.set_xlim(-0.2, 2.5)
        axis.set_ylabel(f"{corner}\nOUT (V)", fontsize=8)
        axis.legend(loc="lower right", fontsize=7)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[-1].set_xlabel("time from the EN edge (us)", fontsize=8)
    axes[0].set_title("Wake-up, IN at 1.05 V behind 10 kOhm, 4 pF", fontsize=9)
    figure.tight_layout()
    return png(figure)


def draw_pins(where, time, signals):
    enable, out, vin, vpre = signals
    _, edge, _ = wake.measure(time, enable, out)
    figure, axis = plt.subplots(figsize=(6.4, 2.8))
    shifted = (time - edge) * 1e6
    for trace, label, colour in ((out, "OUT", "tab:blue"), (vin, "IN pin", "tab:green"),
                                 (vpre, "VPRE pin", "tab:red")):
        axis.plot(shifted, trace, linewidth=1, color=colour, label=label)
    axis.set_xlim(-0.2, 2.5)
    axis.set_xlabel("time from the EN edge (us)", fontsize=8)
    axis.set_ylabel("voltage (V)", fontsize=8)
    axis.set_title(f"One wake-up at {where}, IN behind 10 kOhm, VPRE behind 1 kOhm with 10 pF",
                   fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    return png(figure)


def draw_loop(curves):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for corner, (frequency, loop_db, loop_deg) in curves.items():
        gain.semilogx(frequency, loop_db, linewidth=1, color=COLORS.get(corner), label=corner)
        phase.semilogx(frequency, loop_deg, linewidth=1, color=COLORS.get(corner))
    gain.axhline(0, color="gray", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("loop phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.set_title(f"Loop gain of the follower, vcm {LOOP_VCM} V, 4 pF", fontsize=9)
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    return png(figure)


def draw_offset(corner, samples, sigma, limit):
    figure, axis = plt.subplots(figsize=(6.4, 2.8))
    axis.hist(samples, bins=12, color="tab:blue", edgecolor="white", alpha=0.8)
    axis.set_xlabel("input offset (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.set_title(f"Input offset, {corner}, {samples.size} samples: mean {samples.mean():.2f} mV, "
                   f"sigma {sigma:.2f} mV, limit {limit:g} mV", fontsize=9)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    return png(figure)


def draw_common_mode(points, gain_limit, cmrr_limit):
    figure, (gain, cmrr) = plt.subplots(1, 2, figsize=(6.4, 2.8))
    for corner, values in points.items():
        vcm, loop, rejection = (np.array(column) for column in zip(*values))
        gain.plot(vcm, loop, "o-", markersize=3, linewidth=1, color=COLORS.get(corner), label=corner)
        cmrr.plot(vcm, rejection, "o-", markersize=3, linewidth=1, color=COLORS.get(corner))
    gain.axhline(gain_limit, color="gray", linestyle="--", linewidth=0.8, label="limit")
    cmrr.axhline(cmrr_limit, color="gray", linestyle="--", linewidth=0.8)
    gain.set_ylabel("DC loop gain (dB)", fontsize=8)
    cmrr.set_ylabel("CMRR at DC (dB)", fontsize=8)
    for axis in (gain, cmrr):
        axis.set_xlabel("input common mode (V)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    gain.legend(fontsize=7)
    figure.tight_layout()
    return png(figure)


def limit_value(row):
    match = re.fullmatch(r"at (?:least|most) (\S+)", row.limit)
    if not match:
        raise DatasheetError(f"{row.name}: cannot parse limit '{row.limit}'")
    return number(match.group(1), row.name)


FIGURES = {
    "wake": "Wake-up at tt, ss_cold and ff_hot",
    "pins": "OUT, IN and VPRE over the slowest wake-up of the wake testbench",
    "loop": f"Loop gain and phase of the closed follower at vcm {LOOP_VCM} V",
    "offset": "Input offset over the mismatch samples",
    "common_mode": "DC loop gain and CMRR against input common mode",
}


def render_figures(run, commit, command, model, slowest):
    config = run.configuration.path
    origin = f"From ``signoff run {config}`` at commit {commit}, drawn by ``{command}``."
    notes = {
        "wake": ("OUT after the enable edge with the transistors (solid) and the behavioural "
                 "model (dashed)." if model else
                 "OUT after the enable edge with the transistors alone, because the model "
                 "testbench has not run."),
        "pins": (f"The wake testbench at {slowest}. OUT dips while KICK holds it and Cc "
                 "recharges, and IN moves by the charge that the input pair draws."),
        "loop": "The Middlebrook probe of the ac testbench, with the 4 pF load.",
        "offset": "Follower output minus input at 1.05 V, one run a sample.",
        "common_mode": "Each common mode of the ac testbench, the row limits dashed.",
    }
    lines = [f".. Generated by meas/datasheet.py ({command}). Edit the script, not this file.", ""]
    for key, title in FIGURES.items():
        lines += [f".. figure:: datasheet_{key}.png", f"   :alt: {title}", "",
                  f"   {title}. {notes[key]} {origin}", ""]
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


def write_bytes(path, content):
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        temporary.write_bytes(content)
        temporary.replace(path)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot write ({error.strerror})") from None


# Command line

def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="datasheet.py", description="Write the generated parts of the punch-buffer datasheet.")
    parser.add_argument("run", nargs="?", default="build/signoff/punch_buffer",
                        help="sign-off run folder of the whole buffer")
    parser.add_argument("--config", default="signoff/punch_buffer.toml",
                        help="configuration of that run")
    parser.add_argument("--core-run", default="build/signoff/pb_core",
                        help="sign-off run folder of the drawn core")
    parser.add_argument("--core-config", default="signoff/pb_core.toml",
                        help="configuration of that run")
    parser.add_argument("--macro-run", default="build/signoff/pb_macro",
                        help="sign-off run folder of the drawn macro")
    parser.add_argument("--macro-config", default="signoff/pb_macro.toml",
                        help="configuration of that run")
    parser.add_argument("--lef", default="build/layout/punch_buffer.lef", help="LEF of the macro")
    parser.add_argument("--doc", default="doc", help="folder to write into")
    parser.add_argument("--command", default="make datasheet", help="command named in the outputs")
    parser.add_argument("--no-model", action="store_true",
                        help="draw the wake-up from the wake testbench, for a run without the model")
    add_stamp_arguments(parser)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        check_stamp(arguments)
        commit, model = arguments.commit.strip(), not arguments.no_model

        # Read every input before anything is written
        main_run = read_run(arguments.run, arguments.config)
        core_run = read_run(arguments.core_run, arguments.core_config)
        macro_run = read_run(arguments.macro_run, arguments.macro_config)
        for run in (main_run, core_run, macro_run):
            print(f"datasheet.py: {run.folder}: {len(run.configuration.rows)} rows, "
                  f"SIGNOFF {run.verdict}", file=sys.stderr)
        lef = read_lef(arguments.lef), arguments.lef
        records = wake_records(main_run, CORNERS, model)
        slowest, time, signals = slowest_wake(main_run)
        curves = loop_curves(main_run, CORNERS)
        corner, samples, sigma = offset_samples(main_run)
        points = common_mode_points(main_run, CORNERS)
        offset_row = row_of(main_run, "offset.offset_mv")
        gain_row = row_of(main_run, "ac.gain_db")
        cmrr_row = row_of(main_run, "ac.cmrr_db")

        # Draw and render in memory
        outputs = {
            "datasheet_tables.rst": render_tables([main_run, core_run, macro_run], lef, arguments.date,
                                                  commit, arguments.command).encode(),
            "datasheet_figures.rst": render_figures(main_run, commit, arguments.command,
                                                    model, slowest).encode(),
            "datasheet_wake.png": draw_wake(records),
            "datasheet_pins.png": draw_pins(slowest, time, signals),
            "datasheet_loop.png": draw_loop(curves),
            "datasheet_offset.png": draw_offset(corner, samples, sigma, limit_value(offset_row)),
            "datasheet_common_mode.png": draw_common_mode(points, limit_value(gain_row),
                                                          limit_value(cmrr_row)),
        }
        for name, content in outputs.items():
            if name.endswith(".png") and len(content) > PNG_BUDGET:
                raise DatasheetError(f"{name} is {len(content)} bytes, over {PNG_BUDGET}")

        # Write every output
        doc = Path(arguments.doc)
        for name, content in outputs.items():
            if name.endswith(".png"):
                write_bytes(doc / name, content)
            else:
                write_atomic(doc / name, content.decode())
            print(f"datasheet.py: wrote {doc / name} ({len(content)} bytes)", file=sys.stderr)
    except (DatasheetError, RecordError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
