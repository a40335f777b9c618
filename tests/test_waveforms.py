from pathlib import Path

import numpy as np
import pytest

from datasheet.waveforms import WaveformError, read_columns

CASES = Path(__file__).parent / "cases"


def test_known_columns():
    data = read_columns(CASES / "wrdata_sine.txt", ["time", "v(vout)", "i(vmeter)"])
    assert list(data) == ["time", "v(vout)", "i(vmeter)"]
    assert data["time"][1] == pytest.approx(250e-9)
    assert data["v(vout)"].max() == pytest.approx(1.25)
    assert data["v(vout)"].min() == pytest.approx(1.15)
    assert np.argmax(data["v(vout)"]) < np.argmin(data["v(vout)"])
    assert data["i(vmeter)"][2] == pytest.approx(20e-3)


def test_missing_file():
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_columns(CASES / "no_such_run.txt")


def test_missing_column():
    with pytest.raises(WaveformError, match="no column v\\(pg\\)"):
        read_columns(CASES / "wrdata_sine.txt", ["time", "v(pg)"])


def test_short_line():
    with pytest.raises(WaveformError, match=":3: 2 fields, 3 expected"):
        read_columns(CASES / "wrdata_garbled.txt")


def test_not_a_number():
    with pytest.raises(WaveformError, match=":3: not a number"):
        read_columns(CASES / "wrdata_not_number.txt")


def test_no_header(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 1.2\n 1.0 1.3\n")
    with pytest.raises(WaveformError, match="no column names"):
        read_columns(path)


def test_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_columns(path)


def test_nan_sample(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(vout)\n 0 1.2\n 1e-9 nan\n")
    with pytest.raises(WaveformError, match="nan"):
        read_columns(path)


def test_scale_backwards(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(vout)\n 1e-9 1.2\n 0 1.2\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_columns(path)
