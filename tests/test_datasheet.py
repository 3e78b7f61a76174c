# Datasheet generator tests

import hashlib
import json

import matplotlib.image
import numpy as np
import pytest

CORNERS = ("tt", "ss_cold", "ff_hot")
VCMS = ("0.9", "1.05", "1.2")
OFFSETS = (-1.5, 0.4, 2.2, -0.8, 1.1)

LIMITS = """kind = "models"
kit = "sky130"

[[corner]]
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

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "wake_time"
figure = "wake.wake_us"
max = 2.0
unit = "us"
about = "Wake-up time"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 66
unit = "dB"
at = {vcm = 1.05}
about = "DC open-loop gain"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 4
unit = "mV"
samples = 5
statistic = "sigma"
about = "Offset sigma"

[[spec]]
name = "cmrr"
figure = "ac.cmrr_db"
min = 46
unit = "dB"
at = {vcm = [0.9, 1.05, 1.2]}
about = "CMRR at DC"

[[spec]]
name = "model_agreement"
figure = "model.wake_error_pct"
max = 15
unit = "%"
about = "Model wake-up time against the transistors"

[[spec]]
name = "psrr_100k"
figure = "ac.psrr_100k_db"
min = 30
unit = "dB"
stretch = true
about = "PSRR+ at 100 kHz"
"""

MAIN = """include = "{limits}"

[library]
cells = ["pb_core", "pb_sleep", "pb_kick"]
schematic = "netlist/{{cell}}.spice"

[[cell]]
name = "pb_core"
layout = "build/layout/pb_core.gds"
parasitics = "c"

[[spec]]
name = "output_noise"
figure = "noise.noise_uv"
max = 150
unit = "uV"
about = "Output noise estimate"
"""

CORE = """kind = "analog"
kit = "sky130"

[library]
cells = ["pb_core"]
layout = "build/layout/pb_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "core_gain"
figure = "core_ac.gain_db"
min = 66
unit = "dB"
at = {vcm = 1.05}
about = "DC open-loop gain of the core"
"""

# The drawn core's configuration with the macro's cells and row
MACRO = CORE.replace('cells = ["pb_core"]', 'cells = ["punch_buffer", "pb_core", "pb_sleep", "pb_kick"]')
MACRO = MACRO.replace("pb_core.gds", "{cell}.gds")
MACRO = MACRO[:MACRO.index("[[spec]]")] + """[[spec]]
name = "macro_wake_time"
figure = "wake.wake_us"
max = 2.0
unit = "us"
about = "Wake-up of the whole buffer drawn and extracted"
"""

MACRO_VALUES = """row,where,value,unit,netlist
macro_wake_time,tt vin=0.9,0.81,us,layout
macro_wake_time,tt vin=1.2,0.62,us,layout
"""

MACRO_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up of the whole buffer drawn and extracted | at most 2.0 | 0.81 | us | tt vin=0.9 | 0.62 | 0.81 | met |
"""

# Two pins, one on each side, and one across the macro
LEF = """MACRO punch_buffer
  CLASS BLOCK ;
  SIZE 190.000 BY 110.000 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 150.000 60.000 190.000 60.800 ;
    END
  END IN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 40.000 70.000 40.800 ;
    END
  END EN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 50.000 190.000 53.000 ;
    END
  END VSS
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 190.000 110.000 ;
  END
END punch_buffer
"""

# Wake-up times that rise, fall and rise again over the corners, so that the least and
# the greatest are neither the first nor the last line
WAKE = {"tt": 0.9, "ss_cold": 1.7, "ff_hot": 0.4}
GAIN = {"tt": 70.5, "ss_cold": 73.9, "ff_hot": 68.6}
CMRR = {("tt", "0.9"): 69.1, ("tt", "1.05"): 71.7, ("tt", "1.2"): 74.3,
        ("ss_cold", "0.9"): 95.9, ("ss_cold", "1.05"): 89.9, ("ss_cold", "1.2"): 77.4,
        ("ff_hot", "0.9"): 65.1, ("ff_hot", "1.05"): 66.2, ("ff_hot", "1.2"): 67.3}
PSRR = {"tt": 26.8, "ss_cold": 25.7, "ff_hot": 26.9}
NOISE = {"tt": 121.0, "ss_cold": 99.5, "ff_hot": 147.2}


def sigma():
    return float(np.std(OFFSETS, ddof=1))


def main_values():
    lines = ["row,where,value,unit,netlist"]
    lines += [f"wake_time,{corner},{WAKE[corner]},us,schematic" for corner in CORNERS]
    lines += [f"dc_gain,{corner} vcm=1.05,{GAIN[corner]},dB,schematic" for corner in CORNERS]
    lines.append(f'offset_sigma,"tt, sigma of {len(OFFSETS)} samples",{sigma()!r},mV,schematic')
    lines += [f"cmrr,{corner} vcm={vcm},{value},dB,schematic" for (corner, vcm), value in CMRR.items()]
    lines += [f"psrr_100k,{corner} vcm=1.05,{PSRR[corner]},dB,schematic" for corner in CORNERS]
    lines += [f"output_noise,{corner},{NOISE[corner]},uV,schematic" for corner in CORNERS]
    return "\n".join(lines) + "\n"


MAIN_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake-up time | at most 2 | 1.7 | us | ss_cold | 0.4 | 1.7 | met on the schematic |
| DC open-loop gain | at least 66 | 68.6 | dB | ff_hot vcm=1.05 | 68.6 | 73.9 | met on the schematic |
| Offset sigma | at most 4 | 1.5 | mV | tt, sigma of 5 samples | 1.5 | 1.5 | met on the schematic |
| CMRR at DC | at least 46 | 65.1 | dB | ff_hot vcm=0.9 | 65.1 | 95.9 | met on the schematic |
| Model wake-up time against the transistors | at most 15 |  | % |  |  |  | not measured |
| PSRR+ at 100 kHz | at least 30 | 25.7 | dB | ss_cold vcm=1.05 | 25.7 | 26.9 | missed on the schematic (stretch) |
| Output noise estimate | at most 150 | 147.2 | uV | ff_hot | 99.5 | 147.2 | met on the schematic |
"""

# Core gains fall and then rise, the other order from the wake-up times
CORE_VALUES = """row,where,value,unit,netlist
core_gain,tt vcm=1.05,73.2,dB,layout
core_gain,tt vcm=1.05,68.1,dB,layout
core_gain,tt vcm=1.05,70.9,dB,layout
"""

CORE_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain of the core | at least 66 | 68.1 | dB | tt vcm=1.05 | 68.1 | 73.2 | met |
"""


def wake_vectors(record, tau, pins=False):
    time, enable, out = record(final=1.05, start=0.9, tau=tau)
    vectors = {"time": time, "v(en)": enable, "v(out)": out}
    if pins:
        vectors.update({"v(in)": np.full_like(time, 1.05), "v(vpre)": np.full_like(time, 0.9)})
    return vectors


def drawn_run(folder, values, table):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {}}))
    return folder


@pytest.fixture
def runs(tmp_path, write_raw, record):
    """Write two configurations and their run folders, and return the arguments."""
    limits = tmp_path / "punch_buffer.limits.toml"
    limits.write_text(LIMITS)
    main_config = tmp_path / "punch_buffer.toml"
    main_config.write_text(MAIN.format(limits=limits))
    core_config = tmp_path / "pb_core.toml"
    core_config.write_text(CORE)

    # Whole buffer
    main = tmp_path / "run" / "punch_buffer"
    spec = main / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(main_values())
    (spec / "table.md").write_text(MAIN_TABLE)
    (main / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    frequency = np.logspace(0, 9, 181)
    for corner in CORNERS:
        for vcm in VCMS:
            folder = spec / "ac" / f"{corner}_vcm_{vcm}"
            folder.mkdir(parents=True)
            gain = GAIN[corner] - 2 * (float(vcm) - 1.05)
            (folder / "run.log").write_text(f"loop_1hz_db = {gain:e}\ngain_db = {gain:.10e}\n")
            loop = gain - 20 * np.log10(np.sqrt(1 + (frequency / 100) ** 2))
            write_raw(folder / "ac_loop.raw", {"frequency": frequency, "loop_db": loop,
                                               "loop_deg": -np.degrees(np.arctan(frequency / 100))})
        model = spec / "model" / corner
        model.mkdir(parents=True)
        write_raw(model / "wake_transistor.raw", wake_vectors(record, 0.2e-6))
        write_raw(model / "wake_model.raw", wake_vectors(record, 0.22e-6))
        (spec / "wake" / corner).mkdir(parents=True)
        write_raw(spec / "wake" / corner / "wake.raw", wake_vectors(record, 0.2e-6, pins=True))
    for sample, offset in enumerate(OFFSETS, 1):
        folder = spec / "offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\noffset_mv = {offset:.9e}\n")

    # Drawn core and macro
    core = drawn_run(tmp_path / "run" / "pb_core", CORE_VALUES, CORE_TABLE)
    macro_config = tmp_path / "pb_macro.toml"
    macro_config.write_text(MACRO)
    macro = drawn_run(tmp_path / "run" / "pb_macro", MACRO_VALUES, MACRO_TABLE)
    lef = tmp_path / "punch_buffer.lef"
    lef.write_text(LEF)

    doc = tmp_path / "doc"
    doc.mkdir()
    arguments = [main, "--config", main_config, "--core-run", core, "--core-config", core_config,
                 "--macro-run", macro, "--macro-config", macro_config, "--lef", lef,
                 "--doc", doc, "--date", "2025-06-02", "--commit", "1a2b3c4"]
    return {"main": main, "core": core, "lef": lef, "doc": doc, "arguments": arguments}


OUTPUTS = ("datasheet_tables.rst", "datasheet_figures.rst", "datasheet_wake.png",
           "datasheet_pins.png", "datasheet_loop.png", "datasheet_offset.png",
           "datasheet_common_mode.png")


def table_rows(text):
    """Return {row: cells} of the list tables in a generated file."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.setdefault(current[0], []).append(current)
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return rows


def test_datasheet(runs, run):
    result = run("datasheet.py", *runs["arguments"])
    assert result.returncode == 0, result.stderr
    for name in OUTPUTS:
        path = runs["doc"] / name
        assert path.exists(), name
        if name.endswith(".png"):
            assert path.stat().st_size < 60_000
            assert matplotlib.image.imread(path).shape[1] == 640

    text = (runs["doc"] / "datasheet_tables.rst").read_text()
    assert "commit 1a2b3c4" in text and "2025-06-02" in text
    assert "``signoff run" in text and "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    rows = table_rows(text)

    # Row, limit, least, typical, greatest, unit, simulated, status
    assert rows["Wake-up time"] == [["Wake-up time", "at most 2", "0.4", "0.9", "1.7", "us",
                                     "extracted core", "met"]]
    assert rows["DC open-loop gain of the core"] == [[
        "DC open-loop gain of the core", "at least 66", "68.1", "68.1 to 73.2", "73.2", "dB",
        "extracted layout", "met"]]
    assert rows["CMRR at DC"][0][2:5] == ["65.1", "69.1 to 74.3", "95.9"]
    assert rows["PSRR+ at 100 kHz"][0][-1] == "missed (stretch)"
    assert rows["Model wake-up time against the transistors"] == [[
        "Model wake-up time against the transistors", "at most 15", "", "", "", "%", "model",
        "not measured"]]
    assert rows["Offset sigma"][0][3] == f"{sigma():.5g}"

    assert rows["Wake-up of the whole buffer drawn and extracted"][0][-2:] == [
        "extracted macro", "met"]

    # Pin, direction, use, side, metal, width
    assert "The macro measures 190 by 110 um." in text
    assert rows["IN"] == [["IN", "input", "signal", "east", "met4", "0.8"]]
    assert rows["EN"] == [["EN", "input", "signal", "west", "met4", "0.8"]]
    assert rows["VSS"] == [["VSS", "inout", "ground", "west and east", "met4", "3"]]

    figures = (runs["doc"] / "datasheet_figures.rst").read_text()
    assert figures.count("at commit 1a2b3c4") == 5
    assert "behavioural model (dashed)" in figures
    assert "The wake testbench at ss_cold." in figures


def test_twelve_bit_rows_have_their_own_table(runs, run):
    print("datasheet: the noise row of the 12-bit mode stands in its own table, after the others")
    result = run("datasheet.py", *runs["arguments"])
    assert result.returncode == 0, result.stderr
    text = (runs["doc"] / "datasheet_tables.rst").read_text()
    title = text.index("punch_buffer, 12-bit mode rows")
    assert text.index("   * - PSRR+ at 100 kHz") < title < text.index("   * - Output noise estimate")
    assert text.count("   * - Output noise estimate") == 1
    assert table_rows(text)["Output noise estimate"][0][2:5] == ["99.5", "121", "147.2"]


def test_without_model(runs, run):
    for corner in CORNERS:
        (runs["main"] / "spec" / "model" / corner / "wake_model.raw").unlink()
    result = run("datasheet.py", *runs["arguments"], "--no-model")
    assert result.returncode == 0, result.stderr
    assert "has not run" in (runs["doc"] / "datasheet_figures.rst").read_text()


def check_refused(result, runs, message):
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr
    for name in OUTPUTS:
        assert not (runs["doc"] / name).exists(), name


def test_missing_run_folder(runs, run, tmp_path):
    arguments = list(runs["arguments"])
    arguments[0] = tmp_path / "nowhere"
    check_refused(run("datasheet.py", *arguments), runs, "no sign-off run folder")


@pytest.mark.parametrize("column", ["value", "netlist", "unit"])
def test_missing_column(runs, run, column):
    path = runs["main"] / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(column, "other")
    path.write_text("\n".join(lines) + "\n")
    check_refused(run("datasheet.py", *runs["arguments"]), runs, f"no {column} column")


@pytest.mark.parametrize("case, message", [
    ("value", "cannot parse number"),
    ("corner", "names no corner"),
    ("row", "is not in"),
    ("short", "line is short"),
])
def test_garbled_values(runs, run, case, message):
    path = runs["main"] / "spec" / "values.csv"
    text = path.read_text()
    if case == "value":
        text = text.replace("wake_time,ss_cold,1.7,", "wake_time,ss_cold,1.7us,")
    elif case == "corner":
        text = text.replace("wake_time,ss_cold,", "wake_time,ss_hot,")
    elif case == "row":
        text += "wake_time_typo,tt,1.0,us,schematic\n"
    else:
        text += "wake_time,tt\n"
    path.write_text(text)
    check_refused(run("datasheet.py", *runs["arguments"]), runs, message)


def test_garbled_status(runs, run):
    path = runs["core"] / "spec" / "table.md"
    path.write_text(path.read_text().replace("| met |", "| fine |"))
    check_refused(run("datasheet.py", *runs["arguments"]), runs, "cannot parse status")


@pytest.mark.parametrize("name", ["wake_model.raw", "wake_transistor.raw", "ac_loop.raw"])
def test_missing_raw(runs, run, name):
    if name == "ac_loop.raw":
        path = runs["main"] / "spec" / "ac" / "ss_cold_vcm_1.05" / name
    else:
        path = runs["main"] / "spec" / "model" / "ff_hot" / name
    path.unlink()
    check_refused(run("datasheet.py", *runs["arguments"]), runs, f"{name}: no such file")


def test_slowest_wake_without_vpre(runs, run, write_raw, record):
    print("pins figure: the slowest wake run wrote no VPRE, which must fail")
    write_raw(runs["main"] / "spec" / "wake" / "ss_cold" / "wake.raw", wake_vectors(record, 0.2e-6))
    check_refused(run("datasheet.py", *runs["arguments"]), runs, "v(in)")


def test_slowest_wake_is_read_from_its_own_folder(runs, run, write_raw, record):
    print("pins figure: the fastest corner's record is broken, the slowest is read")
    write_raw(runs["main"] / "spec" / "wake" / "ff_hot" / "wake.raw", wake_vectors(record, 0.2e-6))
    result = run("datasheet.py", *runs["arguments"])
    assert result.returncode == 0, result.stderr


def test_offset_samples_disagree(runs, run):
    path = runs["main"] / "spec" / "offset" / "tt_sample_3" / "run.log"
    path.write_text("offset_mv = 9.0\n")
    check_refused(run("datasheet.py", *runs["arguments"]), runs, "the samples give sigma")


def test_stale_run(runs, run, tmp_path):
    report = runs["main"] / "report.json"
    digest = hashlib.sha256(b"an older testbench").hexdigest()
    report.write_text(json.dumps({"verdict": "OPEN", "inputs": {"bench/ac.spice": digest}}))
    check_refused(run("datasheet.py", *runs["arguments"]), runs, "has changed since the run")


@pytest.mark.parametrize("case, message", [
    ("size", "no SIZE line"),
    ("layer", "lacks a direction, use, layer or rectangle"),
    ("inner", "reaches no side"),
])
def test_garbled_lef(runs, run, case, message):
    text = runs["lef"].read_text()
    if case == "size":
        text = text.replace("SIZE 190.000 BY 110.000 ;", "")
    elif case == "layer":
        text = text.replace("LAYER met4 ;\n        RECT 150.000", "RECT 150.000")
    else:
        text = text.replace("RECT 150.000 60.000 190.000", "RECT 150.000 60.000 189.000")
    runs["lef"].write_text(text)
    check_refused(run("datasheet.py", *runs["arguments"]), runs, message)
