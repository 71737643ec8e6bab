import pytest

from vetrel import raw

RAW = """Title: quiescent
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvout\tvoltage
\t2\tv(xdut.vref)\tvoltage
\t3\tvhold#branch\tcurrent
Values:
 0\t0.000000e+00
\t0.0
\t0.0
\t1e-9
 1\t1.000000e-03
\t1.0
\t0.355
\t-2e-9
"""


def test_last_point_known_answer():
    assert raw.last_point(RAW) == {"vout": 1.0, "xdut.vref": pytest.approx(0.355)}


def test_truncated_raw_fails():
    with pytest.raises(ValueError, match="value lines"):
        raw.last_point(RAW.rsplit("\n", 3)[0])


def test_garbled_raw_fails():
    with pytest.raises(ValueError, match="not an ASCII raw file"):
        raw.last_point("vout = 1.0\n")


def test_last_current_known_answer():
    assert raw.last_current(RAW, "vhold") == pytest.approx(-2e-9)


def test_missing_current_fails():
    with pytest.raises(ValueError, match="no branch current of vdraw"):
        raw.last_current(RAW, "vdraw")


def test_current_at_known_answer():
    assert raw.current_at(RAW, "vhold", 0.5e-3) == pytest.approx(1e-9)
    assert raw.current_at(RAW, "vhold", 1e-3) == pytest.approx(-2e-9)


def test_current_before_start_fails():
    with pytest.raises(ValueError, match="starts after"):
        raw.current_at(RAW, "vhold", -1.0)


def test_columns_known_answer():
    found = raw.columns(RAW)
    assert found["time"] == [0.0, 1e-3]
    assert found["v(xdut.vref)"] == [0.0, pytest.approx(0.355)]
    assert found["vhold#branch"] == [1e-9, -2e-9]


def test_columns_of_a_cut_file_fail():
    with pytest.raises(ValueError):
        raw.columns(RAW.rsplit("\n", 3)[0])
