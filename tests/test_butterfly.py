"""Tests of measure/butterfly.py on curves with known noise margins.

Expected values, for PWL curves (output VDD below a, 0 above b) of the half holding 1 (hi,
corners a_h, b_h) and of the half holding 0 (lo, a_l, b_l), at VDD = 1.2 V: the gap between
the curves along the 45-degree diagonals is piecewise linear, so the largest square sits at a
corner of one curve. Through the corner (a_h, VDD) of hi, if VDD - a_h >= b_l, the square runs
from x = 0 to a_h: side a_h. Through the corner (0, b_l) of lo, the square ends on the slope
y = k (b_h - x) of hi, k = VDD / (b_h - a_h): side (k b_h - b_l) / (1 + k) when that lies
in [a_h, b_h]. The lobe is the larger of the two.
  plain (0.4, 0.8) both: 0.4 and (3*0.8 - 0.8)/4 = 0.4 -> 0.4
  hi (0.5, 0.7), lo (0.3, 0.5): 0.5 and (6*0.7 - 0.5)/7 = 3.7/7 = 0.52857
  hi (0.3, 0.5), lo (0.5, 0.7): 0.3 and (6*0.5 - 0.7)/7 = 2.3/7 = 0.32857
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from make_vtc_cases import make, pwl  # noqa: E402
from measure.butterfly import ButterflyError, butterfly, from_files, lobe, main, read_vtc  # noqa: E402

TIGHT = 1e-6


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make(tmp_path_factory.mktemp("vtc"))


def test_plain_pair_all_sweeps_agree(cases):
    result = from_files(cases, "plain")
    assert result["lobe_l"] == pytest.approx(0.4, abs=TIGHT)
    assert result["lobe_r"] == pytest.approx(0.4, abs=TIGHT)
    assert result["snm"] == pytest.approx(0.4, abs=TIGHT)


def test_hysteresis_takes_the_branches_of_the_stored_state(cases):
    result = from_files(cases, "hyst")
    assert result["lobe_l"] == pytest.approx(3.7 / 7, abs=TIGHT)
    assert result["lobe_r"] == pytest.approx(3.7 / 7, abs=TIGHT)
    lu, ld = pwl(0.5, 0.7, True), pwl(0.3, 0.5, False)
    # the wrong branches (down sweep as hi, up sweep as lo) give 2.3/7, and one sweep
    # direction for both halves gives 0.5: neither is the answer
    wrong = lobe(pwl(0.3, 0.5, True), pwl(0.5, 0.7, False))
    one_way = lobe(lu, pwl(0.5, 0.7, False))
    assert wrong == pytest.approx(2.3 / 7, abs=TIGHT)
    assert one_way == pytest.approx(0.5, abs=TIGHT)
    assert lobe(lu, ld) == pytest.approx(3.7 / 7, abs=TIGHT)


@pytest.mark.parametrize("name, lobe_l, lobe_r", [("left_small", 2.3 / 7, 3.7 / 7), ("right_small", 3.7 / 7, 2.3 / 7)])
def test_unequal_lobes_pick_the_smaller(cases, name, lobe_l, lobe_r):
    result = from_files(cases, name)
    assert result["lobe_l"] == pytest.approx(lobe_l, abs=TIGHT)
    assert result["lobe_r"] == pytest.approx(lobe_r, abs=TIGHT)
    assert result["snm"] == pytest.approx(2.3 / 7, abs=TIGHT)


def test_scales_with_the_curves():
    """Halving every voltage halves the margin: the result is in the curves' units."""
    half = [(x / 2, y / 2) for x, y in (pwl(0.4, 0.8, True), pwl(0.4, 0.8, False))] * 2
    assert butterfly(*half)["snm"] == pytest.approx(0.2, abs=TIGHT)


def test_main_prints_millivolts(cases, capsys):
    assert main([str(cases), "right_small", "read_snm"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["read_snm_mv"]) == pytest.approx(328.571, abs=1e-3)
    assert float(lines["lobe_l_mv"]) == pytest.approx(528.571, abs=1e-3)
    assert float(lines["lobe_r_mv"]) == pytest.approx(328.571, abs=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ButterflyError, match="no such file"):
        read_vtc(tmp_path / "none.dat")
    with pytest.raises(ButterflyError):
        from_files(tmp_path, "none")


def test_empty_file_fails(tmp_path):
    (tmp_path / "e.dat").write_text("")
    with pytest.raises(ButterflyError, match="too few"):
        read_vtc(tmp_path / "e.dat")
    (tmp_path / "h.dat").write_text(" v-sweep v(in) v(out)\n")
    with pytest.raises(ButterflyError, match="too few"):
        read_vtc(tmp_path / "h.dat")


def test_garbled_file_fails(tmp_path, cases):
    text = (cases / "plain_lu.dat").read_text().splitlines()
    bad = tmp_path / "g.dat"
    bad.write_text("\n".join(text[:50] + ["0.1 nan-ish 0.2"] + text[51:]) + "\n")
    with pytest.raises(ButterflyError, match="not a row of numbers"):
        read_vtc(bad)
    bad.write_text("\n".join(text[:50] + ["0.1 0.2"] + text[51:]) + "\n")
    with pytest.raises(ButterflyError, match="columns"):
        read_vtc(bad)
    bad.write_text("\n".join(text[:50] + ["0.1 0.2 nan"] + text[51:]) + "\n")
    with pytest.raises(ButterflyError, match="not finite"):
        read_vtc(bad)


def test_no_bistability_fails():
    """Gain below one: the curves cross once, in the middle, and close no lobe."""
    vin = np.linspace(0.0, 1.2, 601)
    vout = 1.0 - 0.8 / 1.2 * vin
    up, down = (vin, vout), (vin[::-1], vout[::-1])
    with pytest.raises(ButterflyError, match="not bistable"):
        butterfly(up, down, up, down)


def test_identical_curves_fail():
    """Gain one all the way: the curves lie on each other, no lobe at all."""
    up, down = pwl(0.0, 1.2, True), pwl(0.0, 1.2, False)
    with pytest.raises(ButterflyError, match="no lobe"):
        lobe(up, down)


def test_sweep_in_the_wrong_direction_fails():
    with pytest.raises(ButterflyError, match="expected up"):
        lobe(pwl(0.4, 0.8, False), pwl(0.4, 0.8, False))
    with pytest.raises(ButterflyError, match="expected down"):
        lobe(pwl(0.4, 0.8, True), pwl(0.4, 0.8, True))


def test_output_that_never_flips_fails():
    vin = np.linspace(0.0, 1.2, 601)
    stuck = (vin, np.full_like(vin, 1.2))
    with pytest.raises(ButterflyError, match="does not flip"):
        lobe(stuck, pwl(0.4, 0.8, False))


def test_post_script_fails_without_a_number(tmp_path):
    """benches/snm_post.py on a folder with no curves exits non-zero and prints no figure."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "snm_post.py"), str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_post_script_reads_a_run_folder(tmp_path, cases):
    for part in ("lu", "ld", "ru", "rd"):
        (tmp_path / f"read_{part}.dat").write_text((cases / f"left_small_{part}.dat").read_text())
        (tmp_path / f"hold_{part}.dat").write_text((cases / f"plain_{part}.dat").read_text())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "snm_post.py"), str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["read_snm_mv"]) == pytest.approx(328.571, abs=1e-3)
    assert float(lines["lobe_l_mv"]) == pytest.approx(328.571, abs=1e-3)
    assert float(lines["lobe_r_mv"]) == pytest.approx(528.571, abs=1e-3)
    assert float(lines["hold_snm_mv"]) == pytest.approx(400.0, abs=1e-3)
