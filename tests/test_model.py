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

# known answers: V_sw = 1.2 - 0.75 = 0.45 V (not V/2, not V_trip); the wordline a 100 ps ramp,
# the cell current linear above 0.36 V (x_on = 0.3): the ramp gives 100 x 0.7 / 2 = 35 ps of
# full current where a step gives 50, so a read loses 15 ps
# the bitline reads on the line (no bend) at 0, 5, 10 and 15 fC
READS = {**{f"bl_q{k}": 5e-15 * (k - 1) for k in range(1, 5)},
         **{f"bl_bend{k}": 0.0 for k in range(1, 5)}}
P = km.Params(vdd=1.2, v_trip=0.75, nr=8, c_rbl=80e-15, c0=10e-15, c_bl=25e-15, dv_sae=0.0, **READS,
              c_bl_node=20e-15, droop=0.0,
              i_cell=30e-6,
              i_cell_sigma=1e-12, t_clk_wl=0.5e-9, t_skew=0.0, t_lead=0.0, t_wl_rise=100e-12,
              v_wl_on=0.36, alpha_wl=1.0, t_det=0.1e-9, t_sa=0.1e-9, dv_sa=0.12,
              tau_sa=0.03e-9, t_out=0.1e-9, offset_mean=0.0, offset_sigma=0.01,
              snm_mean=0.25, snm_sigma=0.01, wm_mean=0.35, wm_sigma=0.01)
STEP = replace(P, t_wl_rise=1e-18)    # a wordline that rises at once: 300 mV at code 0


def test_replica_delay():
    # (80 + 2 x 10) fF x 0.45 V / (8 x 30 uA) = 187.5 ps
    assert km.t_bl(P, 0) == pytest.approx(150e-12, rel=1e-9)
    assert km.t_bl(P, 2) == pytest.approx(187.5e-12, rel=1e-9)


def test_window_takes_the_lead_off_and_the_skew_on():
    assert km.window(P, 0) == pytest.approx(250e-12, rel=1e-9)
    q = replace(P, t_lead=40e-12, t_skew=5e-12)
    assert km.window(q, 0) == pytest.approx(215e-12, rel=1e-9)
    assert km.window(q, 2) == pytest.approx(252.5e-12, rel=1e-9)


def test_split():
    # 30 uA x (250 - 15) ps / 25 fF = 282 mV; code 2: 30 uA x 272.5 ps / 25 fF = 327 mV
    assert km.wl_loss(P) == pytest.approx(15e-12, rel=1e-9)
    assert km.dv(P, 0) == pytest.approx(0.282, rel=1e-9)
    assert km.dv(P, 2) == pytest.approx(0.327, rel=1e-9)
    assert km.dv(P, 0, i_cell=15e-6) == pytest.approx(0.141, rel=1e-9)
    # a 40 ps lead, 5 ps skew: 30 uA x (215 - 15) ps / 25 fF = 240 mV
    assert km.dv(replace(P, t_lead=40e-12, t_skew=5e-12), 0) == pytest.approx(0.240, rel=1e-9)


def test_split_adds_sae_own_part():
    q = replace(P, dv_sae=0.012)
    assert km.dv(q, 0) == pytest.approx(0.294, rel=1e-9)
    assert km.dv_cell(q, 0) == pytest.approx(0.282, rel=1e-9)
    assert km.dv(q, 0, i_cell=15e-6) == pytest.approx(0.153, rel=1e-9)
    assert km.floor(q) == pytest.approx(0.114, rel=1e-9)


def test_split_with_the_read_current_drooping():
    # 0.1 / V over 20 fF: q = (C / droop) (1 - exp(-droop q0 / C)), q0 = 30 uA x 235 ps
    q = replace(P, droop=0.1)
    q0 = 30e-6 * 235e-12
    want = 20e-15 / 0.1 * (1 - math.exp(-0.1 * q0 / 20e-15))
    assert km.charge(q, 0) == pytest.approx(want, rel=1e-9)
    assert km.charge(q, 0) == pytest.approx(q0 * (1 - 0.1 * q0 / 20e-15 / 2), rel=1e-3)
    assert km.dv(q, 0) == pytest.approx(want / 25e-15, rel=1e-9)
    assert km.dv(q, 0) < km.dv(P, 0)


def test_split_while_the_wordline_rises():
    # SAE at WL's 50% point: ((0.5 - 0.3) / 0.7)^2 x 35 ps = 2.857 ps of full current
    assert km.t_on(P, 0.0) == pytest.approx(35e-12 * (0.2 / 0.7) ** 2, rel=1e-9)
    assert km.t_on(P, -30e-12) == 0.0        # WL at 0.2 x VDD: below the cell's turn-on
    assert km.t_on(P, 50e-12) == pytest.approx(35e-12, rel=1e-9)
    assert km.t_on(P, 80e-12) == pytest.approx(65e-12, rel=1e-9)


@pytest.mark.parametrize("alpha, v_on", [(1.0, 0.36), (1.4, 0.42), (2.0, 0.2)])
def test_full_current_time_against_a_direct_integral(alpha, v_on):
    q = replace(P, alpha_wl=alpha, v_wl_on=v_on, t_wl_rise=80e-12)
    for end in (-10e-12, 10e-12, 35e-12, 100e-12):
        t = np.linspace(-60e-12, end, 100001)
        wl = np.clip(t / 80e-12 + 0.5, 0, 1) * 1.2
        f = np.clip((wl - v_on) / (1.2 - v_on), 0, None) ** alpha
        assert km.t_on(q, end) == pytest.approx(np.trapezoid(f, t), rel=1e-5, abs=1e-18)
    assert 100e-12 - km.t_on(q, 100e-12) == pytest.approx(km.wl_loss(q), rel=1e-9)


def test_sense_amplifier_time():
    assert km.t_sa(P, 0.12) == pytest.approx(0.1e-9)
    assert km.t_sa(P, 0.12 / math.e) == pytest.approx(0.13e-9)
    assert km.t_sa(P, 0.24) < km.t_sa(P, 0.12)
    with pytest.raises(km.ModelError):
        km.t_sa(P, 0.0)


def test_access_time():
    # 0.5 + 0.25 + (0.1 + 0.03 ln(0.12 / 0.282)) + 0.1 ns
    want = (0.5 + 0.25 + 0.1 + 0.03 * math.log(0.12 / 0.282) + 0.1) * 1e-9
    assert km.t_access(P, 0) == pytest.approx(want, rel=1e-9)
    assert km.t_access(P, 3) > km.t_access(P, 2)
    # a 40 ps lead and 5 ps skew: 35 ps earlier, and the smaller split regenerates longer
    q = replace(P, t_lead=40e-12, t_skew=5e-12)
    want = (0.5 + 0.215 + 0.1 + 0.03 * math.log(0.12 / 0.240) + 0.1) * 1e-9
    assert km.t_access(q, 0) == pytest.approx(want, rel=1e-9)


def test_bit_fail_offset_term():
    # dv = 0.3 V against a 0.1 V offset sigma: 3 sigma, either way
    q = replace(STEP, offset_sigma=0.1, snm_mean=10.0, wm_mean=10.0)
    assert km.p_bit(q, 0) == pytest.approx(2 * norm.sf(3.0), rel=1e-6)
    # a mean of +50 mV: 2.5 sigma one way, 3.5 the other; the sign does not matter
    for mean in (0.05, -0.05):
        r = replace(q, offset_mean=mean)
        assert km.p_bit(r, 0) == pytest.approx(norm.sf(2.5) + norm.sf(3.5), rel=1e-6)


def test_bit_fail_cell_current_spread():
    # the split spreads with the current: sigma_dv = 0.3 V x 10 % = 30 mV
    q = replace(STEP, offset_sigma=0.04, i_cell_sigma=3e-6, snm_mean=10.0, wm_mean=10.0)
    assert km.p_bit(q, 0) == pytest.approx(2 * norm.sf(0.3 / 0.05), rel=1e-6)


def test_bit_fail_margins():
    q = replace(STEP, snm_mean=0.0)
    assert km.p_bit(q, 0) == pytest.approx(0.5, rel=1e-9)
    q = replace(STEP, wm_mean=-0.01, wm_sigma=0.01)
    assert km.p_bit(q, 0) == pytest.approx(norm.cdf(1.0), rel=1e-9)


# ---- the array's fail probability: 16 SAs, each shared by its column's 16 cells ---------

def at_split(split, sigma_mv=8.06, current=0.048, mean_mv=0.0):
    """P with dV(0) = split (the lead set so), the plan's tt offset and current spread."""
    q = replace(STEP, i_cell_sigma=current * P.i_cell, offset_sigma=sigma_mv * 1e-3,
                offset_mean=mean_mv * 1e-3, snm_mean=10.0, wm_mean=10.0)
    return replace(q, t_lead=(km.dv(q, 0) - split) * q.c_bl / q.i_cell)


@pytest.mark.parametrize("split_mv, share", [(15, 0.23), (25, 0.93), (30, 0.99)])
def test_share_at_code0_known_answer(split_mv, share):
    # architecture, "Trim and the test procedure" (DR-24): about 23 % pass at 15 mV, 93 % at
    # 25 mV, 99 % at 30 mV; 256 independent bits would give 5e-8 at 15 mV
    q = at_split(split_mv * 1e-3)
    assert km.dv(q, 0) == pytest.approx(split_mv * 1e-3, rel=1e-9)
    assert 1 - km.p_array(q, 0) == pytest.approx(share, abs=0.01)


def monte_carlo_pass(q, parts=20000, seed=3):
    """Share of parts passing code 0: each column's offset against the weaker split of its
    16 cells read as 0 and of its 16 read as 1."""
    rng = np.random.default_rng(seed)
    d = km.dv(q, 0)
    s = q.i_cell_sigma / q.i_cell
    o = q.offset_mean + q.offset_sigma * rng.standard_normal((parts, 16))
    m0 = d * (1 + s * rng.standard_normal((parts, 16, 16))).min(axis=2)
    m1 = d * (1 + s * rng.standard_normal((parts, 16, 16))).min(axis=2)
    return float(np.mean(np.all((o < m0) & (-o < m1), axis=1)))


@pytest.mark.parametrize("mean_mv", [4.0, -4.0])
def test_array_fail_against_monte_carlo(mean_mv):
    q = at_split(0.026, mean_mv=mean_mv, current=0.15)
    got = 1 - km.p_array(q, 0)
    mc = monte_carlo_pass(q)
    assert 0.2 < mc < 0.8
    assert got == pytest.approx(mc, abs=4 * math.sqrt(mc * (1 - mc) / 20000))


def test_array_fail_offset_mean_either_sign():
    # reading 0 and reading 1 mirror each other: the sign of the mean does not matter
    a, b = at_split(0.02, mean_mv=5.0), at_split(0.02, mean_mv=-5.0)
    assert km.p_array(a, 0) == pytest.approx(km.p_array(b, 0), rel=1e-9)
    assert km.p_array(a, 0) > km.p_array(at_split(0.02), 0)


def test_array_fail_counts_columns_and_margins():
    # one column at 1 % with no spread of the split: 1 - 0.99^16
    q = replace(at_split(0.02, current=1e-9), offset_sigma=0.02 / norm.isf(0.005))
    assert math.exp(km.log_p_column(q, 0)) == pytest.approx(0.01, rel=1e-4)
    assert km.p_array(q, 0) == pytest.approx(1 - 0.99 ** 16, rel=1e-4)
    # a cell's own margin, 256 cells: SNM 1e-4 below zero
    r = replace(P, snm_mean=norm.isf(1e-4) * 0.01)
    assert km.p_array(r, 0) == pytest.approx(1 - (1 - 1e-4) ** 256, rel=1e-3)


def test_array_fail_far_tail():
    # 282 mV against 10 mV: 16 columns x 2 directions x sf(28.2)
    want = math.log(32) + norm.logsf(28.2)
    assert km.log_p_array(replace(P, snm_mean=10.0, wm_mean=10.0), 0) == pytest.approx(
        want, abs=0.05)
    # SNM at 25 sigma: 256 cells x cdf(-25) dominates
    assert km.log_p_array(P, 0) == pytest.approx(math.log(256) + norm.logcdf(-25.0), abs=0.05)
    assert km.log_fail_any([(16, math.log(1e-40)), (256, math.log(1e-45))]) == pytest.approx(
        math.log(16e-40 + 256e-45), rel=1e-9)
    assert km.log_fail_any([(16, math.log(0.01))]) == pytest.approx(
        math.log(1 - 0.99 ** 16), rel=1e-12)


def test_first_code_picks_lowest_under_target():
    # offset sigma so that code 0 fails and a later code passes
    q = replace(P, offset_sigma=0.07)
    first = km.first_code(q)
    assert 0 < first < km.CODES
    assert km.p_array(q, first) < km.FAIL_TARGET <= km.p_array(q, first - 1)
    assert km.first_code(P) == 0
    assert km.first_code(replace(P, snm_mean=0.0)) == km.CODES
    assert [km.programmed(f) for f in (0, 4, 5, 6, 7, 8)] == [2, 6, 7, 7, 7, 7]


@pytest.mark.parametrize("codes", [range(km.CODES), [0, 1, 2, 3], [3, 0, 2]])
def test_fit_replica_recovers_its_capacitances(codes):
    codes = list(codes)
    t = [km.t_bl(P, c) for c in codes]
    c_rbl, c0, resid = km.fit_replica(P, codes, t)
    assert c_rbl == pytest.approx(80e-15, rel=1e-9)
    assert c0 == pytest.approx(10e-15, rel=1e-9)
    assert resid < 1e-18


@pytest.mark.parametrize("codes, t", [([0, 1, 2, 3], "falling"), ([0, 1, 2, 3], "short"),
                                      ([0, 1], "rising"), ([0, 1, 1, 2], "rising"),
                                      ([0, 1, 2, 8], "rising"), ([0, 1, 2, 3], "nan")])
def test_fit_replica_garbled_fails(codes, t):
    delays = [km.t_bl(P, c) for c in range(len(codes))]
    delays = {"falling": delays[::-1], "short": delays[:-1], "rising": delays,
              "nan": delays[:-1] + [float("nan")]}[t]
    with pytest.raises(km.ModelError):
        km.fit_replica(P, codes, delays)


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
    p = replace(STEP, i_cell_sigma=1e-9)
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
    assert p.nr == 32 and p.vdd == pytest.approx(1.2)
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
    # floor 30 uA x (100 - 15) ps / 25 fF = 102 mV; with a 40 ps lead 54 mV
    assert km.replica_term(P, 0) == pytest.approx(0.180, rel=1e-9)
    assert km.trim_step(P) == pytest.approx(0.0225, rel=1e-9)
    assert km.floor(P) == pytest.approx(0.102, rel=1e-9)
    assert km.floor(replace(P, t_lead=40e-12)) == pytest.approx(0.054, rel=1e-9)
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


# ---- the wordline's rise: fits ----------------------------------------------------------

@pytest.mark.parametrize("v_on, alpha", [(0.4, 1.4), (0.3, 1.1)])
def test_fit_cell_current_known_answer(v_on, alpha):
    v = np.linspace(0, 1.2, 49)
    # a subthreshold tail under the fitted floor (2 % of the top)
    i = 40e-6 * (km.cell_current_shape(v, v_on, alpha, 1.2)
                 + 0.005 * np.exp(np.minimum(v - v_on, 0) / 0.05))
    got_on, got_alpha, resid = km.fit_cell_current(v, i, 1.2)
    assert got_on == pytest.approx(v_on, abs=0.01)
    assert got_alpha == pytest.approx(alpha, abs=0.03)
    assert resid < 0.01


@pytest.mark.parametrize("edit", ["short", "backwards", "nan", "end", "falls", "negative"])
def test_fit_cell_current_garbled_fails(edit):
    v = np.linspace(0, 1.2, 49)
    i = 40e-6 * km.cell_current_shape(v, 0.4, 1.4, 1.2)
    if edit == "short":
        v, i = v[-4:], i[-4:]
    elif edit == "backwards":
        v = v[::-1]
    elif edit == "nan":
        i[30] = float("nan")
    elif edit == "end":
        v = v * 0.9
    elif edit == "falls":
        i = i[::-1].copy()
    elif edit == "negative":
        i = -i
    with pytest.raises(km.ModelError):
        km.fit_cell_current(v, i, 1.2)


@pytest.mark.parametrize("alpha, v_on", [(1.0, 0.36), (1.5, 0.42)])
def test_ramp_from_wave_known_answer(alpha, v_on):
    t = np.linspace(-80e-12, 150e-12, 2301)
    wl = np.clip(t / 90e-12 + 0.5, 0, 1) * 1.2
    rise, lost = km.ramp_from_wave(t, wl, 1.2, v_on, alpha)
    assert rise == pytest.approx(90e-12, rel=1e-3)
    assert lost == pytest.approx(km.wl_loss(replace(P, t_wl_rise=90e-12, alpha_wl=alpha,
                                                    v_wl_on=v_on)), rel=1e-3)
    # a slow top costs more: the same ramp to 80 %, then half as steep
    slow = np.where(wl < 0.96, wl, 0.96 + 0.5 * (np.clip(t / 90e-12 + 0.5, 0, 2) * 1.2 - 0.96))
    slow = np.minimum(slow, 1.2)
    assert km.ramp_from_wave(t, slow, 1.2, v_on, alpha)[0] > rise


def test_ramp_from_wave_garbled_fails():
    t = np.linspace(-80e-12, 150e-12, 2301)
    wl = np.clip(t / 90e-12 + 0.5, 0, 1) * 1.2
    for tt, vv in [(t[:2], wl[:2]), (t[::-1], wl), (t[1200:], wl[1200:]),
                   (t, wl * 0.7), (t[:1000], wl[:1000])]:
        with pytest.raises(km.ModelError):
            km.ramp_from_wave(tt, vv, 1.2, 0.36, 1.0)


def test_fit_bitline_known_answer():
    # 22 fF and 7 mV with the second read 3 mV above the line, the fourth 3 mV below:
    # four reads, either order
    q = np.array([0.3, 3.0, 5.5, 9.0]) * 1e-15
    bend = np.array([0.0, 0.003, 0.0, -0.003])
    slope, icept = np.polyfit(q, bend, 1)
    v = q / 22e-15 + 0.007 + bend
    for order in (1, -1):
        c_bl, dv_sae, got_q, got_bend, worst = km.fit_bitline(q[::order], v[::order])
        assert 1 / c_bl == pytest.approx(1 / 22e-15 + slope, rel=1e-6)
        assert dv_sae == pytest.approx(0.007 + icept, abs=1e-9)
        assert np.allclose(got_q, q)
        assert np.allclose(got_bend, bend - (icept + slope * q), atol=1e-9)
        assert worst == pytest.approx(np.max(np.abs(bend - (icept + slope * q))), rel=1e-6)
    # on the line: no bend
    assert km.fit_bitline(q, q / 22e-15 + 0.007)[4] < 1e-9


def test_split_follows_the_reads():
    # reads at 0, 5, 10, 15 fC, the second 10 mV above the line of 25 fF
    q = replace(P, bl_bend2=0.010)
    assert km.split_of_charge(q, 5e-15) == pytest.approx(0.2 + 0.010, rel=1e-9)
    assert km.split_of_charge(q, 10e-15) == pytest.approx(0.4, rel=1e-9)
    # between reads it stays between their splits, above the line where the bend lifts it
    assert 0.12 < km.split_of_charge(q, 3e-15) < 0.21
    assert km.split_of_charge(q, 12e-15) < 0.48
    # beyond the last read, straight along the last interval (40 mV a fC)
    assert km.split_of_charge(q, 20e-15) == pytest.approx(0.8, rel=1e-9)
    # below the first, along the first interval: 42 mV a fC
    assert km.split_of_charge(q, -1e-15) == pytest.approx(-0.042, rel=1e-9)
    # code 0, 7.05 fC: between the 5 and 10 fC reads, above the line
    assert 0.282 < km.dv(q, 0) < 0.292
    assert km.dv_cell(q, 0) == pytest.approx(km.dv(q, 0), rel=1e-12)


@pytest.mark.parametrize("bends", [(0, 0.3, 0, 0), (0, 0, -0.25, 0)])
def test_reads_that_do_not_rise_fail(bends):
    with pytest.raises(km.ModelError):
        km.with_inputs(P, **{f"bl_bend{k + 1}": b for k, b in enumerate(bends)})
    with pytest.raises(km.ModelError):
        km.with_inputs(P, bl_q2=12e-15)


@pytest.mark.parametrize("q, v", [([3e-15] * 4, [0.1, 0.2, 0.3, 0.4]),
                                  ([3e-15, 3.1e-15, 3.05e-15, 3.02e-15], [0.1, 0.2, 0.15, 0.12]),
                                  ([1e-15, 3e-15, 6e-15, 9e-15], [0.4, 0.3, 0.2, 0.1]),
                                  ([1e-15, 3e-15, 6e-15, 9e-15], [0.1, 0.2, 0.3, "x"]),
                                  ([1e-15, 3e-15, 6e-15, 9e-15], [0.1, 0.2, 0.3, float("nan")]),
                                  ([1e-15, 3e-15, 6e-15, 9e-15], [0.1, 0.2, 0.3])])
def test_fit_bitline_garbled_fails(q, v):
    with pytest.raises((km.ModelError, ValueError)):
        km.fit_bitline(q, v)
