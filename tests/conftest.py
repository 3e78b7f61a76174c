# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

EDGE = 1.2e-6
STOP = 8e-6
KICK = 0.2e-6


def write_raw_file(path, vectors, binary=True, plotname="Transient Analysis", append=False):
    """Write vectors (name to array, scale first) as ngspice does with write."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])

    # Write the header as "Key: value" lines, then the variable table with
    # one line per vector (tab, index, tab, name, tab, type), scale first
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: * test record",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")

    if binary:
        # Write the binary section as little-endian doubles point by point, every
        # vector once per point, complex data as real then imaginary part
        table = np.column_stack(columns).astype(complex if complex_data else float)
        if complex_data:
            table = np.stack((table.real, table.imag), axis=-1)
        body = ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    else:
        # Write the ASCII section as the point index, then one tab-indented value
        # a line in %.15e (complex as "real,imaginary"), a blank line after each point
        def number(value):
            if complex_data:
                return f"{value.real:.15e},{value.imag:.15e}"
            return f"{value:.15e}"

        lines.append("Values:")
        for point in range(points):
            values = [number(column[point]) for column in columns]
            lines.append(f" {point}\t{values[0]}")
            lines.extend(f"\t{value}" for value in values[1:])
            lines.append("")
        body = ("\n".join(lines) + "\n").encode()

    with open(path, "ab" if append else "wb") as file:
        file.write(body)
    return Path(path)


def exponential_record(final, start, tau, step_time=1e-9, edge=EDGE, stop=STOP):
    """Return time, EN and OUT for a single exponential settling after EN rises."""
    time = np.arange(0.0, stop + step_time / 2, step_time)
    enable = np.interp(time, [0, edge - 0.5e-9, edge + 0.5e-9, stop], [0, 0, 1.8, 1.8])
    since = np.clip(time - edge, 0, None)
    out = final + (start - final) * np.exp(-since / tau)
    return time, enable, out


def pulse(time, start, width, height, edge=1e-9):
    """Return a trapezoid of height whose area is height times width."""
    corners = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    return np.interp(time, corners, [0, height, height, 0])


def kick_record(time, edge=EDGE, length=KICK, vdd=1.8):
    """Return KICK, high for length after the enable edge."""
    return pulse(time, edge, length, vdd)


def run_script(name, *arguments, env=None):
    """Run a script of meas/ and return the completed process."""
    environment = dict(os.environ, **(env or {}))
    return subprocess.run(
        [sys.executable, str(ROOT / "meas" / name), *map(str, arguments)],
        capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


@pytest.fixture
def write_raw():
    return write_raw_file


@pytest.fixture
def record():
    return exponential_record


@pytest.fixture
def run():
    return run_script


@pytest.fixture
def wake_raw(tmp_path):
    """Write a good wake record in both formats and return the two paths.

    OUT rises inside its band, and VPRE's pin gives 10 uA for 100 ns after the edge (1 pC).
    """
    time, enable, out = exponential_record(final=1.05, start=0.3, tau=0.2e-6)
    vectors = {"time": time, "v(en)": enable, "v(out)": out,
               "v(xdut.kick)": kick_record(time), "i(vpre)": pulse(time, EDGE + 50e-9, 100e-9, 10e-6)}
    return {
        "binary": write_raw_file(tmp_path / "wake.raw", vectors, binary=True),
        "ascii": write_raw_file(tmp_path / "wake_ascii.raw", vectors, binary=False),
    }
