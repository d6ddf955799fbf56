"""model/katmar_model.py, model/make_bist_tables.py and the model bench's own measurements."""
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from model import katmar_model as km
from model import make_bist_tables as mbt

CASES = Path(__file__).resolve().parent / "cases"
TYPED = CASES / "model_inputs_typed.txt"

# known answers: V_sw = 1.2 - 0.75 = 0.45 V (not V/2, not V_trip)
P = km.Params(vdd=1.2, v_trip=0.75, nr=8, c_rbl=80e-15, c0=10e-15, c_bl=25e-15, i_cell=30e-6,
              i_cell_sigma=1e-12, t_clk_wl=0.5e-9, t_det=0.1e-9, t_sa=0.1e-9, dv_sa=0.12,
              tau_sa=0.03e-9, t_out=0.1e-9, offset_mean=0.0, offset_sigma=0.01,
              snm_mean=0.25, snm_sigma=0.01, wm_mean=0.35, wm_sigma=0.01)


def test_replica_delay():
    # (80 + 2 x 10) fF x 0.45 V / (8 x 30 uA) = 187.5 ps
    assert km.t_bl(P, 0) == pytest.approx(150e-12, rel=1e-9)
    assert km.t_bl(P, 2) == pytest.approx(187.5e-12, rel=1e-9)


def test_split():
    # 30 uA x (150 + 100) ps / 25 fF = 300 mV; code 2: 30 uA x 287.5 ps / 25 fF = 345 mV
    assert km.dv(P, 0) == pytest.approx(0.300, rel=1e-9)
    assert km.dv(P, 2) == pytest.approx(0.345, rel=1e-9)
    assert km.dv(P, 0, i_cell=15e-6) == pytest.approx(0.150, rel=1e-9)


def test_sense_amplifier_time():
    assert km.t_sa(P, 0.12) == pytest.approx(0.1e-9)
    assert km.t_sa(P, 0.12 / math.e) == pytest.approx(0.13e-9)
    assert km.t_sa(P, 0.24) < km.t_sa(P, 0.12)
    with pytest.raises(km.ModelError):
        km.t_sa(P, 0.0)


def test_access_time():
    # 0.5 + 0.15 + 0.1 + (0.1 + 0.03 ln(0.12 / 0.3)) + 0.1 ns
    want = (0.5 + 0.15 + 0.1 + 0.1 + 0.03 * math.log(0.12 / 0.3) + 0.1) * 1e-9
    assert km.t_access(P, 0) == pytest.approx(want, rel=1e-9)
    assert km.t_access(P, 3) > km.t_access(P, 2)


def test_bit_fail_offset_term():
    # dv = 0.3 V against a 0.1 V offset sigma: 3 sigma, either way
    q = replace(P, offset_sigma=0.1, snm_mean=10.0, wm_mean=10.0)
    assert km.p_bit(q, 0) == pytest.approx(2 * norm.sf(3.0), rel=1e-6)
    # a mean of +50 mV: 2.5 sigma one way, 3.5 the other; the sign does not matter
    for mean in (0.05, -0.05):
        r = replace(q, offset_mean=mean)
        assert km.p_bit(r, 0) == pytest.approx(norm.sf(2.5) + norm.sf(3.5), rel=1e-6)


def test_bit_fail_cell_current_spread():
    # the split spreads with the current: sigma_dv = 0.3 V x 10 % = 30 mV
    q = replace(P, offset_sigma=0.04, i_cell_sigma=3e-6, snm_mean=10.0, wm_mean=10.0)
    assert km.p_bit(q, 0) == pytest.approx(2 * norm.sf(0.3 / 0.05), rel=1e-6)


def test_bit_fail_margins():
    q = replace(P, snm_mean=0.0)
    assert km.p_bit(q, 0) == pytest.approx(0.5, rel=1e-9)
    q = replace(P, wm_mean=-0.01, wm_sigma=0.01)
    assert km.p_bit(q, 0) == pytest.approx(norm.cdf(1.0), rel=1e-9)


def test_array_fail():
    q = replace(P, offset_sigma=0.3 / norm.isf(0.5e-3), snm_mean=10.0, wm_mean=10.0)
    assert km.p_bit(q, 0) == pytest.approx(1e-3, rel=1e-6)
    assert km.p_array(q, 0) == pytest.approx(1 - 0.999 ** 256, rel=1e-6)
    # far tail: n p
    assert km.log_p_array(P, 0) == pytest.approx(km.log_p_bit(P, 0) + math.log(256))


def test_first_code_picks_lowest_under_target():
    # offset sigma so that code 0 fails and a later code passes
    q = replace(P, offset_sigma=0.07)
    first = km.first_code(q)
    assert 0 < first < km.CODES
    assert km.p_array(q, first) < km.FAIL_TARGET <= km.p_array(q, first - 1)
    assert km.first_code(P) == 0
    assert km.first_code(replace(P, snm_mean=0.0)) == km.CODES
    assert [km.programmed(f) for f in (0, 4, 5, 6, 7, 8)] == [2, 6, 7, 7, 7, 7]


def test_fit_replica_recovers_its_capacitances():
    t = [km.t_bl(P, c) for c in range(km.CODES)]
    c_rbl, c0, resid = km.fit_replica(P, t)
    assert c_rbl == pytest.approx(80e-15, rel=1e-9)
    assert c0 == pytest.approx(10e-15, rel=1e-9)
    assert resid < 1e-18
    with pytest.raises(km.ModelError):
        km.fit_replica(P, t[::-1])
    with pytest.raises(km.ModelError):
        km.fit_replica(P, t[:7])


# ---- parsing ---------------------------------------------------------------------------

def test_parse_typed_inputs():
    p = km.params_from_text(TYPED.read_text())
    assert p.vdd == 1.2 and p.nr == 8
    assert p.c_bl == pytest.approx(25e-15)
    assert p.offset_sigma == pytest.approx(8.3e-3)
    assert km.params_from_text("\n".join(km.input_lines(p))) == p


def test_parse_fails_on_missing_input():
    text = "\n".join(ln for ln in TYPED.read_text().splitlines() if not ln.startswith("c_bl_ff"))
    with pytest.raises(km.ModelError, match="c_bl_ff"):
        km.params_from_text(text)
    with pytest.raises(km.ModelError):
        km.params_from_text("")


@pytest.mark.parametrize("bad", ["c_bl_ff = 25f", "c_bl_ff = nan", "c_bl_ff = -25",
                                 "c_bl_ff = 0", "v_trip_v = 1.3", "nr = 7.5"])
def test_parse_fails_on_garbled_input(bad):
    name = bad.split()[0]
    lines = [bad if ln.startswith(name + " ") else ln for ln in TYPED.read_text().splitlines()]
    with pytest.raises(km.ModelError):
        km.params_from_text("\n".join(lines))


def test_parse_fails_on_a_repeated_input():
    with pytest.raises(km.ModelError, match="twice"):
        km.params_from_text(TYPED.read_text() + "\nc_bl_ff = 30\n")


# ---- failing-bit tables ------------------------------------------------------------------

def read_mem(path):
    lines = path.read_text().splitlines()
    data = [ln for ln in lines if not ln.startswith("//")]
    assert len(data) == 128 and all(len(d) == 8 for d in data)
    return lines, [int(d, 16) for d in data]


def first_pass(words):
    for c in range(8):
        if not any(words[c * 16:(c + 1) * 16]):
            return c
    return 8


def test_tables_first_pass_where_intended(tmp_path):
    done = mbt.make(TYPED, tmp_path)
    want = {"nominal_tt.mem": 0, "first5.mem": 5, "first6.mem": 6, "first7.mem": 7,
            "never.mem": 8}
    assert set(done) == set(want)
    for name, first in want.items():
        lines, words = read_mem(tmp_path / name)
        assert lines[0].startswith("// generated by model/make_bist_tables.py")
        assert lines[0].endswith("do not edit")
        assert any("moved input" in ln for ln in lines[:8])
        assert first_pass(words) == first, name
    # a positive offset mean fails bits that hold 0 (BL falls): [31:16] only
    _, words = read_mem(tmp_path / "first5.mem")
    assert any(w >> 16 for w in words) and not any(w & 0xFFFF for w in words)


def test_bit_fails_when_its_offset_beats_its_split():
    p = replace(P, i_cell_sigma=1e-9)
    draw = mbt.Draw()
    draw.z_offset = np.zeros(16)
    draw.z_current = np.zeros((16, 16))
    draw.z_snm = np.zeros((16, 16))
    draw.z_wm = np.zeros((16, 16))
    # column 3 at +320 mV: beats 300 mV at code 0, not 345 mV at code 2; column 9 at -320 mV
    draw.z_offset[3] = 0.320 / p.offset_sigma
    draw.z_offset[9] = -0.320 / p.offset_sigma
    f0, f1 = mbt.fails(p, draw, 0)
    assert f0[:, 3].all() and not f0[:, [c for c in range(16) if c != 3]].any()
    assert f1[:, 9].all() and not f1[:, [c for c in range(16) if c != 9]].any()
    f0, f1 = mbt.fails(p, draw, 2)
    assert not f0.any() and not f1.any()
    rows = mbt.rows(p, draw)
    assert rows[0] == (1 << (16 + 3)) | (1 << 9)
    assert mbt.first_pass(p, draw) == 1


def test_tables_fail_on_a_bad_source(tmp_path):
    bad = tmp_path / "inputs.txt"
    bad.write_text(TYPED.read_text().replace("i_cell_ua = 35", "i_cell_ua = x"))
    with pytest.raises(km.ModelError):
        mbt.make(bad, tmp_path / "out")
    with pytest.raises(km.ModelError):
        mbt.make(tmp_path / "none.log", tmp_path / "out")
    assert mbt.main(["make_bist_tables.py", str(bad), str(tmp_path / "out")]) == 1


# ---- a real bench run, and the sweep's reading of runs --------------------------------

RUN_LOG = CASES / "model_command_tt.log"


def test_params_from_a_bench_run():
    p = km.params_from_text(RUN_LOG.read_text())
    figs = km.read_figures(RUN_LOG.read_text())
    assert p.nr == 8 and p.vdd == pytest.approx(1.2)
    # the bench printed the model's access at its programmed code from these inputs
    code = int(figs["programmed_code"])
    assert km.t_access(p, code) * 1e9 == pytest.approx(figs["t_access_model_ns"], rel=1e-3)
    assert km.dv(p, code) * 1e3 == pytest.approx(figs["bl_split_model_mv"], rel=1e-3)


def test_tables_from_a_bench_run(tmp_path):
    done = mbt.make(RUN_LOG, tmp_path)
    assert {n: f for n, (f, _) in done.items()} == {
        "nominal_tt.mem": 0, "first5.mem": 5, "first6.mem": 6, "first7.mem": 7, "never.mem": 8}
    lines, _ = read_mem(tmp_path / "nominal_tt.mem")
    assert any(ln.startswith("// run: corner tt") for ln in lines)


def test_sweep_reads_runs_and_records_failures(tmp_path):
    from model import sweep
    good = tmp_path / "runs" / "tt_vdd_1.2_sample_1"
    bad = tmp_path / "runs" / "tt_vdd_1.08_sample_1"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "command.log").write_text(RUN_LOG.read_text())
    cut = RUN_LOG.read_text().split("# transistors")[0]
    (bad / "command.log").write_text(cut + "model_bench.py: column bench: reading 1 fails\n")
    assert sweep.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 1
    md = (tmp_path / "out" / "model_sweep.md").read_text()
    assert md.startswith("<!-- generated by model/sweep.py")
    assert "FAILED" in md and "reading 1 fails" in md
    rows = (tmp_path / "out" / "model_sweep.csv").read_text().splitlines()
    assert len(rows) == 1 + 8
    (bad / "command.log").unlink()
    assert sweep.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out")]) == 0


def test_committed_tables_are_the_generators():
    source = next(ln for ln in (CASES / "bist" / "nominal_tt.mem").read_text().splitlines()
                  if ln.startswith("// generated by"))
    assert "from tests/cases/model_command_tt.log;" in source
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        mbt.make(RUN_LOG, tmp)
        for name, _, _ in mbt.TABLES:
            assert (Path(tmp) / name).read_text() == (CASES / "bist" / name).read_text(), name


# ---- the split's parts and the share of parts by first passing code --------------------

def test_split_parts_known_answer():
    # V_sw 0.45 V, Nr C_BL = 8 x 25 fF: replica 0.45 x 80 / 200 = 180 mV, step 22.5 mV;
    # floor 30 uA x 0.1 ns / 25 fF = 120 mV
    assert km.replica_term(P, 0) == pytest.approx(0.180, rel=1e-9)
    assert km.trim_step(P) == pytest.approx(0.0225, rel=1e-9)
    assert km.floor(P) == pytest.approx(0.120, rel=1e-9)
    for c in range(km.CODES):
        assert km.replica_term(P, c) + km.floor(P) == pytest.approx(km.dv(P, c), rel=1e-12)
    assert km.replica_term(P, 3) - km.replica_term(P, 2) == pytest.approx(km.trim_step(P))


MADE_UP = [1.0, 0.5, 0.25, 0.1, 0.01, 1e-3, 1e-6, 0.0]


def test_first_code_share_known_answer():
    p_le, share, never = km.first_code_share(MADE_UP)
    assert p_le == pytest.approx([0, 0.5, 0.75, 0.9, 0.99, 0.999, 0.999999, 1.0], abs=1e-15)
    assert share == pytest.approx([0, 0.5, 0.25, 0.15, 0.09, 0.009, 0.000999, 1e-6], abs=1e-15)
    assert never == 0.0
    _, share, never = km.first_code_share([0.9] * 7 + [0.8])
    assert share == pytest.approx([0.1] + [0.0] * 6 + [0.1]) and never == pytest.approx(0.8)
    assert share.sum() + never == pytest.approx(1.0)


def test_first_code_share_keeps_the_tail():
    # 1 - (1 - P) would round these to 0
    _, share, _ = km.first_code_share([1e-28, 1e-40] + [1e-50] * 6)
    assert share[0] == pytest.approx(1.0)
    assert share[1] == pytest.approx(1e-28, rel=1e-9)
    assert share[2] == pytest.approx(1e-40, rel=1e-9)


def test_first_code_share_monotone_in_code():
    for q in (P, replace(P, offset_sigma=0.07), replace(P, offset_sigma=0.12),
              replace(P, offset_mean=0.2, offset_sigma=0.05)):
        p_le, share, never = km.share_table(q)
        assert np.all(np.diff(p_le) >= 0)
        assert np.all(share >= 0) and share.sum() + never == pytest.approx(1.0)
    # the parts' first pass moves up as the SA offset widens

    def mean_first(q):
        _, share, never = km.share_table(q)
        return float(np.dot(np.arange(km.CODES), share) + km.CODES * never)

    means = [mean_first(replace(P, offset_sigma=s)) for s in (0.01, 0.07, 0.10, 0.12)]
    assert means[0] == pytest.approx(0.0, abs=1e-12)
    assert all(a < b for a, b in zip(means, means[1:]))


@pytest.mark.parametrize("bad", [MADE_UP[:7], MADE_UP + [0.0], MADE_UP[:6] + [float("nan"), 0],
                                 [1.2] + MADE_UP[1:], MADE_UP[:7] + [-0.1],
                                 [0.1, 0.2] + MADE_UP[2:], MADE_UP[:7] + ["x"], None])
def test_first_code_share_fails_on_garbled_input(bad):
    with pytest.raises(km.ModelError):
        km.first_code_share(bad)
