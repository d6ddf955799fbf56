"""Tests of measure/offset.py and benches/sa_offset_post.py on staircases with known trips.

The tables of tests/cases/make_offset_cases.py step vin from +51.25 mV by -2.5 mV a cycle,
so that every multiple of 2.5 mV lies midway between two steps: an instance tripping at
+7.5 mV reads SO at +8.75 mV and SOB at +6.25 mV, and must give +7.5 mV (not -7.5, 15 or
3.75). Undecided cycles between the bracketing steps widen the bracket: with cycles 17 and
18 (+8.75, +6.25) undecided the bracket is +11.25..+3.75, still +7.5; with cycle 23
(-6.25) undecided the bracket is -3.75..-8.75, so -6.25. Undecided cycles away from the trip
leave it where it is (the earlier in-deck count, which took each as half an SO, moved it by
half a step).
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from make_offset_cases import make, write_table  # noqa: E402
from measure.offset import SO, SOB, UNDECIDED, OffsetError, decide, measure_file, spread, trip_point  # noqa: E402
from measure.wave import WaveError  # noqa: E402

MV = 1e-3
TIGHT = 1e-9
CYCLES = 40
DELAY = 0.6e-9
POST = ROOT / "benches" / "sa_offset_post.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make(tmp_path_factory.mktemp("offset"))


def measure(folder, name, instances):
    return measure_file(folder / f"{name}.dat", instances, CYCLES, DELAY)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


# --- trip_point on decision lists ---------------------------------------------------------

def test_trip_midway_between_bracketing_steps():
    vin = np.array([10.0, 5.0, 0.0, -5.0]) * MV
    assert trip_point(vin, [SO, SO, SOB, SOB])["trip"] == pytest.approx(2.5 * MV, abs=TIGHT)
    assert trip_point(vin, [SO, SOB, SOB, SOB])["trip"] == pytest.approx(7.5 * MV, abs=TIGHT)
    assert trip_point(vin, [SO, SO, SO, SOB])["trip"] == pytest.approx(-2.5 * MV, abs=TIGHT)


def test_trip_on_a_rising_staircase_reads_sob_first():
    vin = np.array([-5.0, 0.0, 5.0, 10.0]) * MV
    assert trip_point(vin, [SOB, SOB, SOB, SO])["trip"] == pytest.approx(7.5 * MV, abs=TIGHT)
    with pytest.raises(OffsetError, match="swapped"):
        trip_point(vin, [SO, SO, SO, SOB])


def test_undecided_in_gap_widens_the_bracket_and_far_ones_do_not_move_it():
    vin = np.array([15.0, 10.0, 5.0, 0.0, -5.0]) * MV
    one = trip_point(vin, [SO, UNDECIDED, UNDECIDED, SOB, SOB])
    assert one["trip"] == pytest.approx(7.5 * MV, abs=TIGHT)
    assert (one["gap"], one["far"]) == (2, 0)
    odd = trip_point(vin, [SO, SO, UNDECIDED, SOB, SOB])
    assert odd["trip"] == pytest.approx(5.0 * MV, abs=TIGHT)
    assert (odd["gap"], odd["far"]) == (1, 0)
    two = trip_point(vin, [UNDECIDED, SO, SOB, SOB, UNDECIDED])
    assert two["trip"] == pytest.approx(7.5 * MV, abs=TIGHT)
    assert (two["gap"], two["far"]) == (0, 2)


@pytest.mark.parametrize("dec, match", [
    ([SO, SO, SO, SO], "never changes"),
    ([SOB, SOB, SOB, SOB], "never changes"),
    ([UNDECIDED] * 4, "never changes"),
    ([SO, SOB, SO, SOB], "changes 3 times"),
    ([SO, SOB, UNDECIDED, SO], "changes 2 times"),
    ([SOB, SOB, SO, SO], "swapped"),
])
def test_trip_fails_without_one_change(dec, match):
    with pytest.raises(OffsetError, match=match):
        trip_point(np.array([10.0, 5.0, 0.0, -5.0]) * MV, dec)


@pytest.mark.parametrize("vin, dec", [
    ([10.0, 5.0, 5.0, -5.0], [SO, SO, SOB, SOB]),     # a repeated step
    ([10.0, 5.0, 6.0, -5.0], [SO, SO, SOB, SOB]),     # not one way
    ([10.0, 5.0, 0.0], [SO, SO, SOB, SOB]),           # lengths differ
    ([10.0, math.nan, 0.0, -5.0], [SO, SO, SOB, SOB]),
    ([10.0, 5.0, 0.0, -5.0], [SO, 2, SOB, SOB]),      # not a decision
])
def test_trip_fails_on_bad_steps(vin, dec):
    with pytest.raises(OffsetError):
        trip_point(np.array(vin) * MV, dec)


def test_decide_levels_and_undecided():
    half = 0.6
    got = decide([0.1, 1.2, 1.2, 0.1, 0.59, 0.61], [1.2, 0.1, 1.2, 0.1, 0.61, 0.59], half)
    assert list(got) == [SO, SOB, UNDECIDED, UNDECIDED, SO, SOB]


# --- spread ----------------------------------------------------------------------------

def test_spread_of_a_known_set():
    got = spread(np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * MV)
    assert got["mean"] == pytest.approx(3.0 * MV, abs=TIGHT)
    # sample sigma sqrt(10/4); the population sigma would be sqrt(2)
    assert got["sigma"] == pytest.approx(math.sqrt(2.5) * MV, abs=TIGHT)
    assert got["maxabs"] == pytest.approx(5.0 * MV, abs=TIGHT)


@pytest.mark.parametrize("trips, worst", [
    ([3.0, -9.0], 9.0), ([-9.0, 3.0], 9.0),     # the negative one is the worst, both orders
    ([9.0, -3.0], 9.0), ([-3.0, 9.0], 9.0),     # the positive one is the worst, both orders
])
def test_spread_maxabs_in_both_orders(trips, worst):
    assert spread(np.array(trips) * MV)["maxabs"] == pytest.approx(worst * MV, abs=TIGHT)


@pytest.mark.parametrize("trips", [[], [1.0 * MV], [1.0 * MV, math.inf]])
def test_spread_fails_on_too_few_or_bad(trips):
    with pytest.raises(OffsetError):
        spread(trips)


# --- whole tables ---------------------------------------------------------------------

def test_known_staircase_gives_the_trips(cases):
    got = measure(cases, "known", 4)
    assert np.allclose(got["trips"], np.array([7.5, -7.5, 15.0, -2.5]) * MV, atol=1e-6 * MV)
    assert got["step"] == pytest.approx(-2.5 * MV, abs=1e-6 * MV)
    assert got["mean"] == pytest.approx(3.125 * MV, abs=1e-6 * MV)
    assert got["sigma"] == pytest.approx(np.std([7.5, -7.5, 15.0, -2.5], ddof=1) * MV, abs=1e-6 * MV)
    assert got["maxabs"] == pytest.approx(15.0 * MV, abs=1e-6 * MV)
    assert (got["unresolved"], got["far"]) == (0, 0)


def test_undecided_cycles_in_tables(cases):
    gap = measure(cases, "undecided_gap", 2)
    assert np.allclose(gap["trips"], np.array([7.5, -6.25]) * MV, atol=1e-6 * MV)
    assert (gap["unresolved"], gap["far"]) == (3, 0)
    far = measure(cases, "undecided_far", 2)
    assert np.allclose(far["trips"], np.array([7.5, -7.5]) * MV, atol=1e-6 * MV)
    assert (far["unresolved"], far["far"]) == (2, 2)


@pytest.mark.parametrize("name, match", [
    ("never_changes", "instance 2: the decision never changes"),
    ("changes_twice", "instance 2: the decision changes 2 times"),
    ("swapped", "instance 2: .*swapped"),
])
def test_tables_without_one_trip_fail(cases, name, match):
    with pytest.raises(OffsetError, match=match):
        measure(cases, name, 2)


def test_table_checks_cycles_and_instances(cases, tmp_path):
    with pytest.raises(OffsetError, match="39 sampled SAE cycles"):
        measure_file(write_table(tmp_path / "short.dat", [0.0075, -0.0075], cycles=39), 2, CYCLES, DELAY)
    with pytest.raises(OffsetError, match="no v\\(so5\\)"):
        measure(cases, "known", 5)
    with pytest.raises(OffsetError, match="two instances"):
        measure(cases, "known", 1)


@pytest.mark.parametrize("text", ["", " time v(sae_i)\n 0 0\n 1e-9 garbage\n 2e-9 0\n", "not a table at all\n"])
def test_empty_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "sa_offset.dat"
    path.write_text(text)
    with pytest.raises(WaveError):
        measure_file(path, 2, CYCLES, DELAY)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        measure_file(tmp_path / "sa_offset.dat", 2, CYCLES, DELAY)


# --- the post script --------------------------------------------------------------------

def test_post_prints_the_figures_of_a_known_run(tmp_path):
    trips = [(-1) ** i * 2.5 * (i % 7) * MV for i in range(30)]
    write_table(tmp_path / "sa_offset.dat", trips)
    out = run_post(tmp_path)
    assert out.returncode == 0, out.stderr
    figures = {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.stdout.splitlines() if "=" in ln)}
    assert figures["sa_offset_mean_mv"] == pytest.approx(np.mean(trips) / MV, abs=1e-3)
    assert figures["sa_offset_sigma_mv"] == pytest.approx(np.std(trips, ddof=1) / MV, abs=1e-3)
    assert figures["sa_offset_maxabs_mv"] == pytest.approx(15.0, abs=1e-3)
    assert figures["sa_vin_step_mv"] == pytest.approx(-2.5, abs=1e-3)
    assert (figures["sa_unresolved"], figures["sa_unresolved_far"], figures["sa_instances"]) == (0, 0, 30)


@pytest.mark.parametrize("make_input", ["missing", "empty", "garbled", "never_changes", "29_instances"])
def test_post_fails_loudly_and_prints_no_figure(tmp_path, make_input):
    path = tmp_path / "sa_offset.dat"
    trips = [0.0075] * 30
    if make_input == "empty":
        path.write_text("")
    elif make_input == "garbled":
        write_table(path, trips)
        lines = path.read_text().splitlines()
        lines[500] = lines[500][: len(lines[500]) // 2]
        path.write_text("\n".join(lines) + "\n")
    elif make_input == "never_changes":
        write_table(path, trips[:29] + [0.2])
    elif make_input == "29_instances":
        write_table(path, trips, instances=29)
    out = run_post(tmp_path)
    assert out.returncode != 0
    assert "=" not in out.stdout
    assert "error:" in out.stderr
