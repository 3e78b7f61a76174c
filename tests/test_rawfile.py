# Raw file reader tests

import shutil
import subprocess

import numpy as np
import pytest

from meas import rawfile

RC_DECK = """* rc check
vin a 0 pulse(0 1.8 1u 10n 10n 3u 10u)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 10n 6u
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
set nobreak
set width=200
set numdgt=12
print v(a) v(b) > rc_print.txt
.endc
.end
"""


def sample_vectors():
    time = np.linspace(0, 1e-6, 101)
    return {"time": time, "v(en)": 1.8 * (time > 0.2e-6), "v(out)": 1.05 - 0.7 * np.exp(-time / 1e-7)}


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip(tmp_path, write_raw, binary):
    vectors = sample_vectors()
    path = write_raw(tmp_path / "a.raw", vectors, binary=binary)
    plot = rawfile.read_raw(path)

    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(en)", "v(out)"]
    for name, vector in vectors.items():
        np.testing.assert_allclose(plot[name], vector, rtol=1e-14, atol=0)

    # Look names up without regard to case, and bare node names as voltages
    np.testing.assert_array_equal(plot["V(OUT)"], plot["v(out)"])
    np.testing.assert_array_equal(plot["En"], plot["v(en)"])


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_complex(tmp_path, write_raw, binary):
    frequency = np.logspace(3, 7, 9)
    response = 1 / (1 + 1j * frequency / 1e5)
    path = write_raw(tmp_path / "ac.raw", {"frequency": frequency + 0j, "v(b)": response},
                     binary=binary, plotname="AC Analysis")
    plot = rawfile.read_raw(path)

    assert not np.iscomplexobj(plot.scale)
    np.testing.assert_allclose(plot.scale, frequency, rtol=1e-14)
    np.testing.assert_allclose(plot["v(b)"], response, rtol=1e-14)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_two_plots(tmp_path, write_raw, binary):
    path = tmp_path / "two.raw"
    write_raw(path, sample_vectors(), binary=binary)
    write_raw(path, {"time": np.arange(3.0), "v(x)": np.ones(3)}, binary=binary, append=True)

    plots = rawfile.read_plots(path)
    assert [plot.points for plot in plots] == [101, 3]
    assert rawfile.read_raw(path, ["v(x)"]).names == ["time", "v(x)"]


def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawError, match="no such file"):
        rawfile.read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="empty"):
        rawfile.read_raw(path)


def test_missing_signal(tmp_path, write_raw):
    path = write_raw(tmp_path / "a.raw", sample_vectors())
    with pytest.raises(rawfile.SignalNotFound, match="v\\(vout\\)"):
        rawfile.read_raw(path, ["v(vout)"])
    with pytest.raises(rawfile.SignalNotFound):
        rawfile.read_raw(path)["v(in)"]


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 101", b"No. Points: many", "No. Points"),
    (b"Flags: real", b"Flags: odd", "neither real nor complex"),
    (b"Title:", b"Tilte", "cannot parse header"),
    (b"\t2\tv(out)\tvoltage", b"\tv(out)", "variable line 2"),
    (b"No. Points: 101\n", b"", "No. Points"),
], ids=["points", "flags", "title", "variable", "no-points"])
def test_bad_header(tmp_path, write_raw, old, new, message):
    path = write_raw(tmp_path / "a.raw", sample_vectors())
    content = path.read_bytes()
    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(rawfile.RawError, match=message):
        rawfile.read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("* a deck\nr1 a b 1k\n")
    with pytest.raises(rawfile.RawError, match="cannot parse header"):
        rawfile.read_raw(path)


def test_header_only(tmp_path, write_raw):
    path = write_raw(tmp_path / "a.raw", sample_vectors())
    content = path.read_bytes()
    path.write_bytes(content[:content.index(b"Variables:")])
    with pytest.raises(rawfile.RawError, match="ends inside the header"):
        rawfile.read_raw(path)


@pytest.mark.parametrize("cut", [8, 24, 1001], ids=["one-value", "one-point", "most"])
def test_truncated_binary(tmp_path, write_raw, cut):
    path = write_raw(tmp_path / "a.raw", sample_vectors())
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(rawfile.RawError, match="truncated binary"):
        rawfile.read_raw(path)


@pytest.mark.parametrize("cut", [3, 30, 2000], ids=["mid-value", "one-value", "most"])
def test_truncated_ascii(tmp_path, write_raw, cut):
    path = write_raw(tmp_path / "a.raw", sample_vectors(), binary=False)
    content = path.read_bytes().rstrip()
    path.write_bytes(content[:-cut])
    with pytest.raises(rawfile.RawError, match="truncated ASCII|garbled"):
        rawfile.read_raw(path)


def test_garbled_ascii_value(tmp_path, write_raw):
    path = write_raw(tmp_path / "a.raw", sample_vectors(), binary=False)
    lines = path.read_text().splitlines(keepends=True)
    index = lines.index(" 50\t5.000000000000000e-07\n")
    lines[index + 2] = "\t1.04x9e+00\n"
    path.write_text("".join(lines))
    with pytest.raises(rawfile.RawError, match="garbled value '1.04x9e\\+00' at point 50"):
        rawfile.read_raw(path)


def test_garbled_binary_value(tmp_path, write_raw):
    vectors = sample_vectors()
    path = write_raw(tmp_path / "a.raw", vectors)
    content = bytearray(path.read_bytes())
    offset = len(content) - 101 * 3 * 8 + (40 * 3 + 2) * 8
    content[offset:offset + 8] = b"\xff" * 8
    path.write_bytes(bytes(content))
    with pytest.raises(rawfile.RawError, match="v\\(out\\) at point 40 is not finite"):
        rawfile.read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_trailing_garbage(tmp_path, write_raw, binary):
    path = write_raw(tmp_path / "a.raw", sample_vectors(), binary=binary)
    path.write_bytes(path.read_bytes() + b"\x00\x01garbage\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read_plots(path)


def read_print(path):
    """Return the columns of an ngspice print listing."""
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].isdigit():
            rows.append([float(field) for field in fields[1:]])
    return np.array(rows)


def test_ngspice_rc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # Run the deck in its own folder
    (tmp_path / "rc.cir").write_text(RC_DECK)
    result = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    # Compare both formats with each other and with the printed listing
    binary = rawfile.read_raw(tmp_path / "rc_binary.raw")
    ascii = rawfile.read_raw(tmp_path / "rc_ascii.raw")
    printed = read_print(tmp_path / "rc_print.txt")
    assert binary.names == ascii.names == ["time", "v(a)", "v(b)"]
    assert binary.points == ascii.points == len(printed) > 100
    for column, name in enumerate(binary.names):
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-300)
        np.testing.assert_allclose(binary[name], printed[:, column], rtol=1e-11, atol=1e-20)

    # Check the physics roughly, one time constant after the step
    level = np.interp(2e-6, binary.scale, binary["v(b)"])
    assert level == pytest.approx(1.8 * (1 - np.exp(-1)), rel=0.01)
