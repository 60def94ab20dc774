"""Reader tests."""

import numpy as np
import pytest

from measure import MeasureError
from measure.wrdata import read_settings, read_table, setting

# first rows of an ngspice 45 AC file, as written with wr_singlescale and wr_vecnames
AC_TEXT = """\
 frequency         v(iout)           v(iout)          
 1.0000000000e+02  6.0509218458e-05  1.1101290647e-02 
 1.0115794543e+02  6.1536105337e-05  1.1229827334e-02 
"""

TRAN_TEXT = """\
 time              i(vdd_sense)      v(xdut.inner)     v(xdut.vq)       
 0.0000000000e+00  0.0000000000e+00  0.0000000000e+00  0.0000000000e+00 
 1.0000000000e-08  0.0000000000e+00  6.5726406663e-15  7.1641783920e-07 
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_complex_columns_are_paired(tmp_path):
    table = read_table(write(tmp_path, "ac.dat", AC_TEXT))
    assert table.scale_name == "frequency"
    assert table.names() == ["v(iout)"]
    assert table.scale[1] == pytest.approx(101.15794543)
    assert table["v(iout)"][0] == pytest.approx(6.0509218458e-05 + 1.1101290647e-02j)


def test_real_columns_keep_their_order(tmp_path):
    table = read_table(write(tmp_path, "supply.dat", TRAN_TEXT))
    assert table.names() == ["i(vdd_sense)", "v(xdut.inner)", "v(xdut.vq)"]
    assert not np.iscomplexobj(table["v(xdut.vq)"])
    assert table["v(xdut.vq)"][1] == pytest.approx(7.1641783920e-07)


def test_unknown_vector_is_refused(tmp_path):
    table = read_table(write(tmp_path, "ac.dat", AC_TEXT))
    with pytest.raises(MeasureError, match="no vector v\\(out\\)"):
        table["v(out)"]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" frequency         v(iout)           v(iout)          \n", "no data rows"),
    (" 1.0e+02  6.0e-05  1.1e-02\n", "no vector names"),
    (AC_TEXT + " 1.02e+02  6.2e-05\n", "line 4"),
    (AC_TEXT + " 1.02e+02  6.2e-05  abc\n", "line 4"),
    (AC_TEXT + " 1.02e+02  nan  1.0e-02\n", "NaN"),
    (AC_TEXT + " 1.00e+01  6.2e-05  1.0e-02\n", "ascending"),
    (AC_TEXT + " 1.0115794543e+02  6.2e-05  1.0e-02\n", "line 4 repeats frequency 101.158"),
    (TRAN_TEXT + "\n 1.0000000000e-08  0.0  0.0  0.0\n", "line 5 repeats time 1e-08"),
    (" time  v(a)  time  v(b)\n 0 1 0 2\n 1 1 1 2\n", "wr_singlescale"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_table(write(tmp_path, "bad.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "absent.dat")


def test_settings_are_read(tmp_path):
    path = write(tmp_path, "stimulus.txt", "frequency = 9015.71\nstart = 0.00183101\nperiods = 10\n")
    settings = read_settings(path)
    assert settings == {"frequency": 9015.71, "start": 0.00183101, "periods": 10}
    with pytest.raises(MeasureError, match="no value for stop"):
        setting(settings, "stop", path)


@pytest.mark.parametrize("text", ["frequency 9015.71\n", "frequency = \n", "= 3\n", "frequency = nan\n", ""])
def test_garbled_settings_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        read_settings(write(tmp_path, "stimulus.txt", text))
