# Wake-up figure tests

import matplotlib.image
import numpy as np
import pytest


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_figure(tmp_path, wake_raw, run, form):
    png = tmp_path / "wake.png"
    result = run("plot_wake.py", wake_raw[form], png, "--title", "tt, 1.8 V, 27 C")
    assert result.returncode == 0, result.stderr
    assert matplotlib.image.imread(png).shape[:2] == (400, 640)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_truncated(tmp_path, wake_raw, run, form):
    path = wake_raw[form]
    path.write_bytes(path.read_bytes()[:-100])
    png = tmp_path / "wake.png"
    result = run("plot_wake.py", path, png)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert not png.exists()


@pytest.mark.parametrize("case", ["missing-file", "missing-signal", "no-edge", "unsettled"])
def test_bad_input(tmp_path, record, write_raw, run, case):
    time, enable, out = record(1.05, 0.3, 4e-6 if case == "unsettled" else 0.3e-6)
    if case == "no-edge":
        enable = np.zeros_like(time)
    name = "v(vout)" if case == "missing-signal" else "v(out)"
    path = write_raw(tmp_path / "wake.raw", {"time": time, "v(en)": enable, name: out})
    if case == "missing-file":
        path.unlink()
    png = tmp_path / "wake.png"
    result = run("plot_wake.py", path, png)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not png.exists()
