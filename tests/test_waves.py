from pathlib import Path

import numpy as np
import pytest

from verso.waves import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_columns_by_name():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    assert waves.names == ("time", "v(outp)", "v(outn)", "v(clk)", "i(vdda)")
    assert np.allclose(waves.time, [0, 1e-13, 3e-13, 7e-13], rtol=0, atol=1e-20)
    assert np.allclose(waves.column("v(outp)") - waves.column("v(outn)"), [0, 2e-6, 6e-6, 14e-6])
    assert np.allclose(waves.column("vdda#branch"), waves.column("i(vdda)"))
    assert "V(OUTP)" in waves


def test_missing_column():
    waves = read_wrdata(CASES / "wrdata_good.txt")
    with pytest.raises(WaveformError, match=r"no column 'i\(vddd\)'"):
        waves.column("i(vddd)")


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read_wrdata(tmp_path / "sine.txt")


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty waveform file"),
    ("wrdata_header_only.txt", "fewer than two rows"),
    ("wrdata_no_header.txt", "must name the columns starting with 'time'"),
    ("wrdata_ragged.txt", r":3: 4 fields where the header names 5"),
    ("wrdata_blank_line.txt", r":3: 0 fields where the header names 5"),
    ("wrdata_text.txt", r":3: not a number: '-2.5000O000e-03'"),
    ("wrdata_nan.txt", r":3: v\(outn\) is nan"),
    ("wrdata_time_back.txt", r":4: time 1e-13 does not increase"),
    ("wrdata_time_repeat.txt", r":4: time 1e-13 does not increase"),
    ("wrdata_repeated_column.txt", r"repeated column names i\(vdda\) vdda#branch"),
])
def test_garbled_file(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)
