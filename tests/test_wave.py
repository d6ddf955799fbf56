"""Tests of measure/wave.py and measure/spicelog.py: known answers, both orders, bad inputs."""
import numpy as np
import pytest

from measure import spicelog, wave


def ramp_table(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_read_wrdata_known_table(tmp_path):
    p = ramp_table(tmp_path, " time v(a) v(b)\n 0 0 1\n 1e-9 0.5 0.5\n 2e-9 1 0\n")
    tab = wave.read_wrdata(p, ["v(a)", "v(B)"])
    assert list(tab["v(a)"]) == [0, 0.5, 1]
    assert tab["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", [
    "",                                          # empty
    " time v(a)\n 0 0\n",                        # one row only
    " v(a) time\n 0 0\n 1 1\n 2 2\n",            # time not first
    " time v(a)\n 0 0\n 1e-9 x\n 2e-9 1\n",      # not a number
    " time v(a)\n 0 0\n 1e-9\n 2e-9 1\n",        # short row
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n",      # time backwards
    " time v(a)\n 0 0\n 1e-9 nan\n 2e-9 1\n",    # not finite
    " time v(a) time v(b)\n 0 0 0 0\n 1 1 1 1\n 2 2 2 2\n",   # no single scale
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(ramp_table(tmp_path, text))


def test_read_wrdata_missing_file_and_vector(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(tmp_path / "none.txt")
    p = ramp_table(tmp_path, " time v(a)\n 0 0\n 1 1\n 2 2\n")
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(p, ["v(q15)"])


def test_crossing_rise_and_fall_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert wave.crossing(t, v, 0.5, "rise") == pytest.approx(0.5)
    assert wave.crossing(t, v, 0.5, "fall") == pytest.approx(2.5)
    # a swapped edge gives the other time, not the same one
    assert wave.crossing(t, v, 0.25, "fall") == pytest.approx(2.75)
    with pytest.raises(wave.WaveError):
        wave.crossing(t, v, 0.5, "rise", after=1.0)
    with pytest.raises(wave.WaveError):
        wave.crossing(t, v, 0.5, "up")


def test_crossing_window_takes_first_inside():
    t = np.arange(0, 10.0)
    v = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1], float)
    assert wave.crossing(t, v, 0.5, "rise", after=2.0) == pytest.approx(2.5)
    assert wave.crossing(t, v, 0.5, "rise", after=2.6, before=5.0) == pytest.approx(4.5)
    with pytest.raises(wave.WaveError):
        wave.crossing(t, v, 0.5, "rise", after=2.6, before=4.0)


def test_sample_and_window():
    t = np.array([0.0, 2.0])
    v = np.array([0.0, 1.0])
    assert wave.sample(t, v, 0.5) == pytest.approx(0.25)
    with pytest.raises(wave.WaveError):
        wave.sample(t, v, 3.0)
    # a short pulse between two record points is seen only through the points inside
    t = np.array([0.0, 1.0, 1.1, 1.2, 3.0])
    v = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert wave.high_spans(t, v, 0.5, 0.5, 2.0)
    assert not wave.high_spans(t, v, 0.5, 1.5, 2.5)
    with pytest.raises(wave.WaveError):
        wave.high_spans(t, v, 0.5, 2.0, 4.0)


def test_word_value():
    assert wave.word_value([1, 0, 1, 1]) == 13
    assert wave.word_value([0, 0, 0, 1]) == 8


def test_check_log_clean_and_failures(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Circuit: x\nNo. of Data Rows : 300\ntran_points = 300\n")
    assert "Data Rows" in spicelog.check_log(good)
    bad = {
        "a.log": "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
        "b.log": "Note: Transient op started\nNote: Transient op finished successfully\n",
        "c.log": "Error: unknown subckt: x1 a b katmar_foo\n",
        "d.log": "",
    }
    for name, text in bad.items():
        p = tmp_path / name
        p.write_text(text)
        with pytest.raises(spicelog.SpiceRunError):
            spicelog.check_log(p)
    with pytest.raises(spicelog.SpiceRunError):
        spicelog.check_log(good, returncode=1)
    with pytest.raises(spicelog.SpiceRunError):
        spicelog.check_log(tmp_path / "missing.log")
