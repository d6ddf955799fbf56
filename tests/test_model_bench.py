"""benches/model_bench.py's measurements on records with known answers."""
import math

import numpy as np
import pytest

import model_bench as mb
import run

VDD = 1.2
DT = 1e-12
EDGE = 10e-12


def ramp(t, at, rising, vdd=VDD):
    """0..vdd step at `at` (its 50% point), EDGE long."""
    x = np.clip((t - at) / EDGE + 0.5, 0.0, 1.0)
    return vdd * (x if rising else 1.0 - x)


def pulses(t, starts, width, vdd=VDD):
    v = np.zeros_like(t)
    for s in starts:
        v += ramp(t, s, True, vdd) - ramp(t, s + width, True, vdd)
    return v


T_WL = 0.5e-9        # CLK to WL15
T_DET = 0.1e-9
T_SA = dict(zip(mb.SA_SPLITS, (0.12e-9, 0.10e-9)))


def t_bl(code):
    return (130 + 15 * code) * 1e-12


def timing_record(t_out_rise, t_out_fall, wrong=None):
    """A timing deck record: 9 cycles, codes 0, 0..7, four SAs alternating their reads."""
    n = len(mb.TIMING_CODES)
    t = np.arange(0.0, run.T0 + n * run.PERIOD, DT)
    edges = [run.T0 + k * run.PERIOD for k in range(n)]
    tab = {"time": t, "v(clk)": pulses(t, edges, run.PERIOD / 2)}
    wl, rd, sae = [], [], []
    for k, tr in enumerate(edges):
        wl.append(tr + T_WL)
        rd.append(tr + T_WL + t_bl(mb.TIMING_CODES[k]))
        sae.append(rd[-1] + T_DET)
    tab[f"v(wl{run.FAR_ROW})"] = pulses(t, wl, 1.5e-9)
    tab["v(xrep.rwlf)"] = pulses(t, wl, 1.5e-9)
    tab["v(rdone)"] = pulses(t, rd, 1.0e-9)
    tab["v(sae)"] = pulses(t, sae, 1.0e-9)
    # RBL: 0.4 V at each RDONE 50% point
    tab["v(xrep.rbl)"] = np.full_like(t, 0.4)
    reads = [mb.sa_reads(k) for k in range(n)]
    for j in range(4):
        so = np.full_like(t, VDD)
        sob = np.full_like(t, VDD)
        q = np.full_like(t, VDD * (1 - reads[0][j][1]))
        for k in range(n):
            split, value = reads[k][j]
            t_so = sae[k] + T_SA[split]
            low = ramp(t, t_so, False) + VDD - ramp(t, sae[k] + 0.9e-9, False)
            if value == 0:
                so = np.minimum(so, np.where(t > t_so - EDGE, low, VDD))
            else:
                sob = np.minimum(sob, np.where(t > t_so - EDGE, low, VDD))
            got = value if (k, j) != wrong else 1 - value
            # a latch near its trip: Q lags a small split's output more (left out)
            lag = 50e-12 if split == mb.SA_SPLITS[0] else 0.0
            t_q = t_so + (t_out_rise if got else t_out_fall) + lag
            before = t < t_q - EDGE
            q = np.where(before, q, ramp(t, t_q, bool(got)))
        tab[f"v(so{j})"], tab[f"v(sob{j})"], tab[f"v(q{j})"] = so, sob, q
    return tab, n, reads


@pytest.mark.parametrize("rise, fall", [(70e-12, 90e-12), (90e-12, 70e-12)])
def test_timing_figures(rise, fall):
    tab, n, reads = timing_record(rise, fall)
    f = mb.timing_figures(tab, n, reads, VDD)
    assert f["t_clk_wl"] == pytest.approx(T_WL, abs=2e-12)
    assert f["t_bl"] == pytest.approx([t_bl(c) for c in range(8)], abs=2e-12)
    assert f["t_det"] == pytest.approx(T_DET, abs=2e-12)
    assert f["v_rbl_rdone"] == pytest.approx(0.4)
    assert f["dv_sa"] == mb.SA_SPLITS[1]
    assert f["t_sa"] == pytest.approx(0.10e-9, abs=2e-12)
    lo, hi = mb.SA_SPLITS
    assert f["tau_sa"] == pytest.approx(0.02e-9 / math.log(hi / lo), abs=2e-12)
    # the slower polarity, whichever it is
    assert f["t_out"] == pytest.approx(90e-12, abs=2e-12)
    assert f["t_out_rise"] == pytest.approx(rise, abs=2e-12)


def test_timing_figures_fail_on_a_wrong_read():
    tab, n, reads = timing_record(70e-12, 90e-12, wrong=(3, 1))
    with pytest.raises(run.BenchError, match="cycle 3: SA 1"):
        mb.timing_figures(tab, n, reads, VDD)


def test_timing_figures_fail_without_a_sense_enable():
    tab, n, reads = timing_record(70e-12, 90e-12)
    tab["v(sae)"] = np.zeros_like(tab["time"])
    with pytest.raises(Exception):
        mb.timing_figures(tab, n, reads, VDD)


def test_bitline_capacitance():
    # 30 uA into 20 fF: 1.5 V/ns after WL15's 50% point at 0.55 ns
    t = np.arange(0.0, 1.6e-9, DT)
    wl = np.clip((t - 0.5e-9) / 0.1e-9, 0, 1) * VDD
    i = np.where(t > 0.5e-9, 30e-6, 0.0)
    bl = VDD - 30e-6 / 20e-15 * np.clip(t - 0.5e-9, 0, None)
    tab = {"time": t, f"v(wl{run.FAR_ROW})": wl, "i(vam)": i, "v(bl)": bl, "v(blb)": bl * 0 + VDD}
    f = mb.bitline_figures(tab, VDD, 0.3e-9)
    assert f["c_bl"] == pytest.approx(20e-15, rel=1e-3)
    assert f["c_bl_node"] == pytest.approx(20e-15, rel=1e-3)
    assert f["i_mean"] == pytest.approx(30e-6, rel=1e-3)
    # BLB sags a quarter as fast as BL falls: the split sees 20 / 0.75 fF
    tab["v(blb)"] = VDD - 0.25 * (VDD - bl)
    f = mb.bitline_figures(tab, VDD, 0.3e-9)
    assert f["c_bl"] == pytest.approx(20e-15 / 0.75, rel=1e-3)
    assert f["c_bl_node"] == pytest.approx(20e-15, rel=1e-3)
    tab["i(vam)"] = -i
    with pytest.raises(run.BenchError):
        mb.bitline_figures(tab, VDD, 0.3e-9)


def test_write_trip():
    sweep = np.linspace(VDD, 0, 121)
    q = np.clip((sweep - 0.45) / 0.1, 0, 1) * VDD     # VDD/2 at BL = 0.5 V
    assert mb.bl_trip(sweep, q, VDD, "x") == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(run.BenchError):
        mb.bl_trip(sweep, np.full_like(sweep, VDD), VDD, "never flips")


def test_read_table(tmp_path):
    good = tmp_path / "t.dat"
    good.write_text("v-sweep v(a) v(b)\n0 1 2\n0.1 1.5 2.5\n")
    tab = mb.read_table(good, ["v(a)"])
    assert list(tab["v(b)"]) == [2, 2.5]
    with pytest.raises(run.BenchError):
        mb.read_table(good, ["v(c)"])
    bad = tmp_path / "bad.dat"
    bad.write_text("v-sweep v(a)\n0 1\n0.1 x\n")
    with pytest.raises(run.BenchError):
        mb.read_table(bad, ["v(a)"])
    with pytest.raises(run.BenchError):
        mb.read_table(tmp_path / "none.dat", ["v(a)"])


def test_offset_staircase():
    v = mb.sa_steps()
    assert len(v) == mb.SA_CYCLES
    assert v[0] == pytest.approx(mb.SA_SPAN) and v[-1] == pytest.approx(-mb.SA_SPAN)
    steps = -np.diff(v)
    assert np.all(steps > 0)
    assert steps.min() < 5e-3 < 12e-3 < steps.max()


def test_budget(tmp_path, capsys):
    for k, sigma in enumerate((8.1, 9.4), 1):
        (tmp_path / f"s{k}").mkdir()
        (tmp_path / f"s{k}" / "command.log").write_text(f"sa_offset_sigma_mv = {sigma}\n")
    assert mb.budget(tmp_path) == 0
    (tmp_path / "s2" / "command.log").write_text("sa_offset_sigma_mv = 26.5\n")
    assert mb.budget(tmp_path) == 1
    assert mb.SAYS in capsys.readouterr().out
    (tmp_path / "s2" / "command.log").write_text("model_bench.py: an error\n")
    assert mb.budget(tmp_path) == 1
    assert mb.budget(tmp_path / "empty") == 1


def test_replica_cells(tmp_path):
    assert mb.replica_cells() == 32
    f = tmp_path / "rep.sp"
    f.write_text("XRC0AX RBL RWLF RQ0 VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XDC0AX RBL VSS VDD VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XRC1AX RBL RWLF RQ1 VSS sg13_lv_nmos w=0.15u l=0.13u\n")
    assert mb.replica_cells(f) == 2
    f.write_text("* nothing\n")
    with pytest.raises(run.BenchError):
        mb.replica_cells(f)


def test_share_table_round_trip(tmp_path, capsys):
    from dataclasses import replace

    from model import katmar_model as km
    from test_model import P
    q = replace(P, offset_sigma=0.07)
    table = tmp_path / mb.SHARE_TABLE
    mb.share_lines(q, table)
    out = capsys.readouterr().out
    _, share, never = km.share_table(q)
    assert f"share_first_code0 = {share[0]:.4g}" in out
    assert f"share_never = {never:.4g}" in out
    got, got_never = mb.read_share_table(table)
    assert got == pytest.approx(share, rel=1e-5) and got_never == pytest.approx(never, rel=1e-5)
    assert table.read_text().splitlines()[0] == "code,p_array,p_first_le,share"


def test_share_table_known_answer(tmp_path):
    rows = ["code,p_array,p_first_le,share"]
    rows += [f"{c},,,{v}" for c, v in enumerate([0, 0.5, 0.25, 0.15, 0.1, 0, 0, 0])]
    (tmp_path / "t.csv").write_text("\n".join(rows + ["never,,,0"]) + "\n")
    share, never = mb.read_share_table(tmp_path / "t.csv")
    assert list(share) == [0, 0.5, 0.25, 0.15, 0.1, 0, 0, 0] and never == 0


@pytest.mark.parametrize("edit", ["missing", "header", "number", "sum", "order", "short"])
def test_share_table_garbled_fails(tmp_path, edit):
    rows = ["code,p_array,p_first_le,share"] + [f"{c},,,{0.125}" for c in range(8)]
    rows.append("never,,,0")
    if edit == "header":
        rows[0] = "code,share"
    elif edit == "number":
        rows[3] = "2,,,x"
    elif edit == "sum":
        rows[3] = "2,,,0.5"
    elif edit == "order":
        rows[2], rows[3] = rows[3], rows[2]
    elif edit == "short":
        rows = rows[:-1]
    path = tmp_path / "t.csv"
    if edit != "missing":
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(mb.BenchError):
        mb.read_share_table(path)
