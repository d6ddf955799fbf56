"""benches/model_bench.py's measurements on records with known answers."""
import math

import numpy as np
import pytest

import model_bench as mb
import run
from measure import wave
from model import katmar_model as km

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
T_SKEW = 4e-12       # RWLF after WL15
T_LEAD = 60e-12      # RCWL ahead of RWLF
T_DET = 0.1e-9
T_SA = dict(zip(mb.SA_SPLITS, (0.12e-9, 0.10e-9)))


def t_bl(code):
    return (130 + 15 * code) * 1e-12


def timing_record(t_out_rise, t_out_fall, wrong=None):
    """A timing deck record: 9 cycles, codes 0, 0..7, four SAs alternating their reads; the
    reading cells' gate RCWL T_LEAD ahead of RWLF, RWLF T_SKEW after WL15, the replica's
    delay from RCWL."""
    n = len(mb.TIMING_CODES)
    t = np.arange(0.0, run.T0 + n * run.PERIOD, DT)
    edges = [run.T0 + k * run.PERIOD for k in range(n)]
    tab = {"time": t, "v(clk)": pulses(t, edges, run.PERIOD / 2)}
    wl, rd, sae = [], [], []
    for k, tr in enumerate(edges):
        wl.append(tr + T_WL)
        rd.append(tr + T_WL + T_SKEW - T_LEAD + t_bl(mb.TIMING_CODES[k]))
        sae.append(rd[-1] + T_DET)
    tab[f"v(wl{run.FAR_ROW})"] = pulses(t, wl, 1.5e-9)
    tab["v(xrep.rwlf)"] = pulses(t, [w + T_SKEW for w in wl], 1.5e-9)
    tab["v(xrep.rcwl)"] = pulses(t, [w + T_SKEW - T_LEAD for w in wl], 1.5e-9)
    tab["v(rdone)"] = pulses(t, rd, 1.0e-9)
    tab["v(sae)"] = pulses(t, sae, 1.0e-9)
    # RBL: 0.4 V at each RDONE 50% point
    tab["v(xrep.rbl)"] = np.full_like(t, 0.4)
    # the two columns: the cell's side falls 1 mV/ps from WL15's 50% point, 2 mV/ps in the
    # column holding 1, until 1 ns after; Q at the value read (or not, in cycle `wrong`)
    for j in mb.READ_COLS:
        fall = np.zeros_like(t)
        for w in wl:
            fall = np.maximum(fall, np.clip(t - w, 0, 1e-9) * (j + 1) * 1e9 * (t < w + 2e-9))
        low, high = ("v(cbl0)", "v(cblb0)") if j == 0 else ("v(cblb1)", "v(cbl1)")
        tab[low], tab[high] = VDD - fall, np.full_like(t, VDD)
        tab[f"v(cq{j})"] = np.full_like(t, VDD * j)
    if wrong == "column":
        tab["v(cq1)"] = np.zeros_like(t)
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
    f = mb.timing_figures(tab, n, reads, VDD, "v(xrep.rcwl)")
    assert f["t_clk_wl"] == pytest.approx(T_WL, abs=2e-12)
    assert f["t_skew"] == pytest.approx(T_SKEW, abs=2e-12)
    assert f["t_lead"] == pytest.approx(T_LEAD, abs=2e-12)
    assert sorted(f["t_bl"]) == mb.FIT_CODES
    assert [f["t_bl"][c] for c in mb.FIT_CODES] == pytest.approx([t_bl(c) for c in mb.FIT_CODES],
                                                                 abs=2e-12)
    # each code's drive for the bitline deck: WL15 and SAE from before WL15 rises to past SAE
    for c in (0, 3):
        rec = f["record"][c]
        win = T_SKEW - T_LEAD + t_bl(c) + T_DET
        assert rec["t"][0] == pytest.approx(-mb.RECORD_BEFORE, abs=DT)
        assert rec["t"][-1] == pytest.approx(win + mb.RECORD_AFTER, abs=2 * mb.RECORD_STEP)
        assert wave.crossing(rec["t"], rec["wl"], VDD / 2, "rise") == pytest.approx(0, abs=DT)
        assert wave.crossing(rec["t"], rec["sae"], VDD / 2, "rise") == pytest.approx(win, abs=DT)
    # the wordline's record: from the clock edge, through 50% at 0, to SAE's 50% at code 3
    wt, wv = f["wl"]
    assert wt[0] < -0.4e-9 and wv[0] == 0.0
    assert wt[-1] == pytest.approx(T_SKEW - T_LEAD + t_bl(3) + T_DET, abs=2 * DT)
    assert wv[-1] == pytest.approx(VDD)
    assert wave.crossing(wt, wv, VDD / 2, "rise") == pytest.approx(0.0, abs=DT)
    # each column's split at SAE: 1 and 2 mV a ps of WL15 50% to SAE
    for c in mb.FIT_CODES:
        win = T_SKEW - T_LEAD + t_bl(c) + T_DET
        assert f["split"][c] == pytest.approx([win * 1e9, 2 * win * 1e9], abs=3e-3)
    assert f["column_errors"] == 0
    assert f["t_det"] == pytest.approx(T_DET, abs=2e-12)
    assert f["v_rbl_rdone"] == pytest.approx(0.4)
    assert f["dv_sa"] == mb.SA_SPLITS[1]
    assert f["t_sa"] == pytest.approx(0.10e-9, abs=2e-12)
    lo, hi = mb.SA_SPLITS
    assert f["tau_sa"] == pytest.approx(0.02e-9 / math.log(hi / lo), abs=2e-12)
    # the slower polarity, whichever it is
    assert f["t_out"] == pytest.approx(90e-12, abs=2e-12)
    assert f["t_out_rise"] == pytest.approx(rise, abs=2e-12)


def test_timing_figures_without_a_lead_node():
    # no RCWL: the reading cells' gate is RWLF, so t_lead = 0 and the delay runs from RWLF
    tab, n, reads = timing_record(70e-12, 90e-12)
    f = mb.timing_figures(tab, n, reads, VDD, "v(xrep.rwlf)")
    assert f["t_lead"] == pytest.approx(0.0, abs=1e-15)
    want = [t_bl(c) - T_LEAD for c in mb.FIT_CODES]
    assert [f["t_bl"][c] for c in mb.FIT_CODES] == pytest.approx(want, abs=2e-12)
    del tab["v(xrep.rcwl)"]
    with pytest.raises(KeyError):
        mb.timing_figures(tab, n, reads, VDD, "v(xrep.rcwl)")


def test_timing_figures_count_a_wrong_column_read():
    tab, n, reads = timing_record(70e-12, 90e-12, wrong="column")
    f = mb.timing_figures(tab, n, reads, VDD, "v(xrep.rcwl)")
    assert f["column_errors"] == n - 1


def test_timing_figures_fail_on_a_wrong_read():
    tab, n, reads = timing_record(70e-12, 90e-12, wrong=(3, 1))
    with pytest.raises(run.BenchError, match="cycle 3: SA 1"):
        mb.timing_figures(tab, n, reads, VDD)


def test_timing_figures_fail_without_a_sense_enable():
    tab, n, reads = timing_record(70e-12, 90e-12)
    tab["v(sae)"] = np.zeros_like(tab["time"])
    with pytest.raises(Exception):
        mb.timing_figures(tab, n, reads, VDD)


def bitline_record(sag=0.0, sae_at=0.85e-9):
    """30 uA into 20 fF from WL15's 50% point at 0.55 ns; BLB sags `sag` of BL's drop;
    SAE's 50% point at `sae_at`."""
    t = np.arange(0.0, 1.6e-9, DT)
    wl = np.clip((t - 0.5e-9) / 0.1e-9, 0, 1) * VDD
    i = np.where(t > 0.55e-9, 30e-6, 0.0)
    bl = VDD - 30e-6 / 20e-15 * np.clip(t - 0.55e-9, 0, None)
    sae = np.clip((t - sae_at) / 0.05e-9 + 0.5, 0, 1) * VDD
    return {"time": t, f"v(wl{run.FAR_ROW})": wl, "i(vam)": i, "v(bl)": bl,
            "v(blb)": VDD - sag * (VDD - bl), "v(sae)": sae}


def test_bitline_read_known_answer():
    # 0.3 ns at 30 uA: 9 fC; BL falls 450 mV; with a 25 % sag the split is 337.5 mV
    f = mb.bitline_figures(bitline_record(), VDD)
    assert f["charge"] == pytest.approx(9e-15, rel=1e-3)
    assert f["split"] == pytest.approx(0.450, rel=1e-3)
    assert f["drop"] == pytest.approx(0.450, rel=1e-3)
    assert f["window"] == pytest.approx(0.3e-9, abs=2 * DT)
    f = mb.bitline_figures(bitline_record(sag=0.25), VDD)
    assert f["split"] == pytest.approx(0.3375, rel=1e-3)
    # four reads give the capacitance the split sees, 20 / 0.75 fF, no offset and no bend
    reads = [mb.bitline_figures(bitline_record(sag=0.25, sae_at=a), VDD)
             for a in (0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9)]
    assert mb.bl_node(reads) == pytest.approx(20e-15, rel=1e-3)
    c_bl, dv_sae, _, _, bend = km.fit_bitline([r["charge"] for r in reads],
                                              [r["split"] for r in reads])
    assert c_bl == pytest.approx(20e-15 / 0.75, rel=1e-3) and dv_sae == pytest.approx(0, abs=1e-3)
    assert bend < 1e-3
    # a read that ends before WL's 50% point is still a read; SAE before WL starts is not
    assert mb.bitline_figures(bitline_record(sae_at=0.54e-9), VDD)["window"] < 0
    with pytest.raises(run.BenchError):
        mb.bitline_figures(bitline_record(sae_at=0.3e-9), VDD)


def test_bitline_read_fails_without_discharge_or_sae():
    tab = bitline_record()
    tab["i(vam)"] = -tab["i(vam)"]
    with pytest.raises(run.BenchError):
        mb.bl_node([mb.bitline_figures(tab, VDD)])
    tab = bitline_record()
    tab["v(sae)"] = np.zeros_like(tab["time"])
    with pytest.raises(wave.WaveError):
        mb.bitline_figures(tab, VDD)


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
    assert mb.replica_gate() in ("rwlf", "rcwl")
    f = tmp_path / "rep.sp"
    f.write_text("XRC0AX RBL RWLF RQ0 VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XDC0AX RBL VSS VDD VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XRC1AX RBL RWLF RQ1 VSS sg13_lv_nmos w=0.15u l=0.13u\n")
    assert mb.replica_cells(f) == 2
    assert mb.replica_gate(f) == "rwlf"
    f.write_text("XRC0AX RBL RCWL RQ0 VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XRC1AX RBL RCWL RQ1 VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XRC2AX RBL RCWL RQ2 VSS sg13_lv_nmos w=0.15u l=0.13u\n")
    assert mb.replica_cells(f) == 3
    assert mb.replica_gate(f) == "rcwl"
    f.write_text("XRC0AX RBL RCWL RQ0 VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                 "XRC1AX RBL RWLF RQ1 VSS sg13_lv_nmos w=0.15u l=0.13u\n")
    with pytest.raises(run.BenchError, match="RCWL and RWLF|rcwl and rwlf"):
        mb.replica_gate(f)
    f.write_text("* nothing\n")
    with pytest.raises(run.BenchError):
        mb.replica_cells(f)


def iv_table(vdd=VDD, lost=None):
    v = np.linspace(vdd, 0, mb.WL_POINTS + 1)
    tab = {"v-sweep": v}
    for i in range(1, mb.CELLS + 1):
        scale = 1 + 0.05 * math.sin(i)
        tab[f"i(vam{i})"] = 35e-6 * scale * np.clip((v - 0.4) / (vdd - 0.4), 0, None) ** 1.3
    for i in range(1, mb.CELLS + 1):
        tab[f"v(xc{i}.q)"] = np.full_like(v, vdd)
    if lost:
        tab[f"v(xc{lost}.q)"][3] = 0.2
    return tab


def test_wl_current_figures():
    f = mb.wl_current_figures(iv_table(), VDD)
    assert f["v_wl_on"] == pytest.approx(0.4, abs=2e-3)
    assert f["alpha_wl"] == pytest.approx(1.3, abs=5e-3)
    assert f["i_top"] == pytest.approx(35e-6, rel=0.02)
    with pytest.raises(run.BenchError, match="xc7"):
        mb.wl_current_figures(iv_table(lost=7), VDD)
    tab = iv_table()
    del tab["i(vam3)"]
    with pytest.raises(run.BenchError):
        mb.wl_current_figures(tab, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_split_error_worst_code_both_orders(order):
    model = {0: 0.020, 1: 0.060, 2: 0.100}
    tr = {0: [0.018, 0.014], 1: [0.050, 0.054], 2: [0.110, 0.096]}
    # errors 4, 8 and 3 mV: the worst is code 1; the mean of the reads, not the smaller
    items = list(tr.items())[::order]
    err, code = mb.split_error(model, dict(items))
    assert code == 1 and err == pytest.approx(0.008, abs=1e-12)
    # a model below the transistors counts the same
    err, code = mb.split_error({0: 0.012, 1: 0.052, 2: 0.103}, tr)
    assert code == 0 and err == pytest.approx(0.004, abs=1e-12)


def test_split_error_missing_or_garbled_fails():
    model = {0: 0.02, 1: 0.06, 2: 0.1}
    tr = {0: [0.018, 0.014], 1: [0.05, 0.054], 2: [0.11, 0.096]}
    for bad_tr in ({0: tr[0], 1: tr[1]}, {**tr, 1: [0.05]}, {**tr, 2: [0.11, float("nan")]}):
        with pytest.raises(run.BenchError):
            mb.split_error(model, bad_tr)
    with pytest.raises(run.BenchError):
        mb.split_error({0: 0.02, 2: 0.1}, tr)


def fake_reader(passing_from, log):
    """A column bench whose reads fail below code `passing_from`; split 20 mV + 30 mV a code,
    reading 1 5 mV under reading 0."""
    def read(code, value, vdd, tag, timed):
        log.append((code, value, tag, timed))
        ok = code >= passing_from
        split = 0.020 + 0.030 * code - 0.005 * value
        timed_reads = [{"t_access": 1e-9 + 0.01e-9 * value, "bl_split": split}] if timed else []
        return {"bit_errors": 0 if ok else 1, "wl_errors": 0, "splits": [split],
                "timed": timed_reads}
    return read


def test_procedure_stops_at_the_first_pass_and_keeps_each_split(capsys):
    log = []
    first, split, splits = mb.procedure(VDD, read=fake_reader(2, log))
    assert first == 2 and split == pytest.approx(0.075)
    assert sorted(splits) == [0, 1, 2]
    assert splits[1] == pytest.approx([0.050, 0.045])
    assert [(c, v) for c, v, _, _ in log] == [(c, v) for c in range(3) for v in (0, 1)]
    assert not any(timed for *_, timed in log)          # a failing read has no edge to time
    assert "column bench code 1: fail" in capsys.readouterr().out
    first, split, splits = mb.procedure(VDD, read=fake_reader(99, []))
    assert first == 8 and split == pytest.approx(0.020 + 0.030 * 7 - 0.005)


def test_transistor_access_slower_read_and_failure():
    t, splits = mb.transistor_access(2, VDD, read=fake_reader(0, []))
    assert t == pytest.approx(1.01e-9) and splits == pytest.approx([0.080, 0.075])
    with pytest.raises(run.BenchError, match="fails at the programmed code"):
        mb.transistor_access(1, VDD, read=fake_reader(2, []))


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


def test_replica_delays_carry_the_detectors_slope():
    # t_det 60 ps at code 0 rising 2 ps a code: its mean over codes 0-3, 63 ps
    codes = mb.FIT_CODES
    assert codes == [0, 1, 2, 3]
    tim = {"t_bl": {c: t_bl(c) for c in codes},
           "t_det_code": {c: 60e-12 + 2e-12 * c for c in codes}}
    got = mb.replica_delays(tim)
    for k, c in enumerate(codes):
        assert got[k] + 63e-12 == pytest.approx(t_bl(c) + 60e-12 + 2e-12 * c, abs=1e-18)
    with pytest.raises(KeyError):
        mb.replica_delays({"t_bl": tim["t_bl"]})
    with pytest.raises(KeyError):
        mb.replica_delays({"t_bl": {0: 1e-10}, "t_det_code": tim["t_det_code"]})


def droop_table(per_v=0.09, lost=None, vdd=VDD):
    fall = np.linspace(0, 0.4, 9)
    tab = {"v-sweep": vdd - fall}
    for i in range(1, mb.CELLS + 1):
        tab[f"i(vam{i})"] = 34e-6 * (1 + 0.03 * math.cos(i)) * (1 - per_v * fall)
    for i in range(1, mb.CELLS + 1):
        tab[f"v(xc{i}.q)"] = np.full_like(fall, vdd)
    if lost:
        tab[f"v(xc{lost}.q)"][5] = 0.1
    return tab


def test_droop_known_answer_and_failures():
    assert mb.droop_figure(droop_table(0.09), VDD) == pytest.approx(0.09, rel=1e-6)
    assert mb.droop_figure(droop_table(0.0), VDD) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(run.BenchError, match="xc4"):
        mb.droop_figure(droop_table(lost=4), VDD)
    tab = droop_table()
    tab["v-sweep"] = tab["v-sweep"] - 0.1          # not from vdd
    with pytest.raises(run.BenchError):
        mb.droop_figure(tab, VDD)
    tab = droop_table()
    del tab["i(vam9)"]
    with pytest.raises(run.BenchError):
        mb.droop_figure(tab, VDD)


def test_nominal_cell_copies_every_device_without_mismatch(tmp_path):
    lines = mb.nominal_cell()
    assert lines[0].split()[:2] == [".subckt", mb.NOMINAL_CELL]
    assert lines[0].split()[2:] == ["BL", "BLB", "WL", "VDD", "VSS"]
    assert lines[-1] == f".ends {mb.NOMINAL_CELL}"
    devices = [ln for ln in lines[1:-1] if ln[:1].lower() == "x"]
    assert len(devices) == 10 and all(ln.endswith(" mm_ok=0") for ln in devices)
    f = tmp_path / "cell.sp"
    f.write_text(".subckt other A B\nXN A B 0 0 sg13_lv_nmos w=1u l=1u\n.ends other\n")
    with pytest.raises(run.BenchError):
        mb.nominal_cell(f)
    f.write_text(".subckt katmar_bitcell BL BLB WL VDD VSS\nXN BL WL Q VSS sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(run.BenchError):
        mb.nominal_cell(f)


def test_model_charges_use_each_reads_own_wordline():
    from test_model import P
    p = km.with_inputs(P, droop=0.0)
    t = np.linspace(-0.2e-9, 0.3e-9, 5001)
    reads = []
    for rise in (60e-12, 140e-12):
        wl = np.clip(t / rise + 0.5, 0, 1) * VDD
        reads.append({"wl": (t, wl), "window": 0.3e-9})
    # one wordline for every read, its ramp from the longest read (140 ps)
    short = {"wl": (t[:2100], reads[1]["wl"][1][:2100]), "window": 0.01e-9}
    got = mb.model_charges(p, [reads[1], short])
    # 30 uA over 300 ps less the ramp's loss, 140 ps x (0.5 - 0.7 / 2) = 21 ps
    assert got[0] == pytest.approx(30e-6 * (0.3e-9 - 21e-12), rel=1e-3)
    # 10 ps after WL's 50% point: 140 x 0.35 x ((0.5714 - 0.3) / 0.7)^2 ps
    assert got[1] == pytest.approx(30e-6 * 140e-12 * 0.35 * ((0.5 + 10 / 140 - 0.3) / 0.7) ** 2,
                                   rel=1e-3)
    with pytest.raises(km.ModelError):
        mb.model_charges(p, [{"wl": (t[:10], t[:10] * 0), "window": 0.3e-9}])


def test_drive_record_fails_on_a_late_or_missing_rise():
    t = np.arange(0, 4e-9, DT)
    tab = {"time": t, f"v(wl{run.FAR_ROW})": ramp(t, 1e-9, True), "v(sae)": ramp(t, 1.2e-9, True)}
    rec = mb.drive_record(tab, 0.0, 1e-9, 1.2e-9, 4e-9, VDD)
    assert rec["t"][0] == pytest.approx(-mb.RECORD_BEFORE) and rec["sae"][-1] == VDD
    # WL already high where the record starts; SAE never up
    with pytest.raises(run.BenchError):
        mb.drive_record(tab, 1.1e-9, 1e-9, 1.2e-9, 4e-9, VDD)
    tab["v(sae)"] = np.zeros_like(t)
    with pytest.raises(run.BenchError):
        mb.drive_record(tab, 0.0, 1e-9, 1.2e-9, 4e-9, VDD)


def test_thin_keeps_the_edges_only():
    t = np.arange(0, 1e-9, 2e-12)
    v = np.interp(t, [0, 0.3e-9, 0.4e-9, 1e-9], [0, 0, VDD, VDD])
    kt, kv = mb.thin(t, v)
    # the two corners and the ends
    assert list(kt) == pytest.approx([0, 0.3e-9, 0.4e-9, t[-1]], abs=1e-15)
    assert np.max(np.abs(np.interp(t, kt, kv) - v)) <= mb.PWL_TOL
    # a curve keeps enough points to stay within the tolerance, rising or falling
    for sign in (1, -1):
        c = VDD * (0.5 + sign * (0.5 - np.exp(-t / 0.1e-9)))
        kt, kv = mb.thin(t, c)
        assert 5 < len(kt) < len(t) / 4
        assert np.max(np.abs(np.interp(t, kt, kv) - c)) <= mb.PWL_TOL


def pwl_points(text):
    """[(time, volts)] of a record_pwl source text."""
    words = [w for ln in text.splitlines() for w in ln.lstrip("+").split()
             if w not in ("pwl(", ")")]
    return np.array([float(w) for w in words]).reshape(-1, 2)


def test_record_pwl_places_the_record():
    t = np.array([-0.1e-9, 0.0, 0.1e-9])
    text = mb.record_pwl(t, np.array([0.0, 0.6, 1.2]), at=0.65e-9)
    pts = pwl_points(text)
    assert pts[0] == pytest.approx([0.0, 0.0])
    assert pts[1:, 0] == pytest.approx([0.55e-9, 0.75e-9])     # the straight middle point goes
    assert pts[1:, 1] == pytest.approx([0.0, 1.2])
    with pytest.raises(run.BenchError):
        mb.record_pwl(np.array([-0.7e-9, 0.0]), np.array([0.0, 1.2]), at=0.65e-9)


def test_bitline_deck_is_driven_by_the_record(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    t = np.arange(-0.25e-9, 0.4e-9, 2e-12)
    rec = {"t": t, "wl": ramp(t, 0.0, True), "sae": ramp(t, 0.1e-9, True)}
    wires = {f"BL{run.FAR_COL}": 20e-15, f"BLB{run.FAR_COL}": 20e-15}
    deck, saves = mb.bitline_deck(wires, rec, "x")
    assert f"vwl wl{run.FAR_ROW} 0 pwl(" in deck and "vsae sae 0 pwl(" in deck
    assert "sg13g2_buf_8" not in deck and "wl_i" not in deck
    lines = deck.splitlines()
    for name, at in ((f"vwl wl{run.FAR_ROW} 0 ", 0.0), ("vsae sae 0 ", 0.1e-9)):
        k = next(i for i, ln in enumerate(lines) if ln.startswith(name))
        end = next(i for i in range(k, len(lines)) if lines[i] == "+ )")
        pts = pwl_points("\n".join([lines[k][len(name):]] + lines[k + 1:end + 1]))
        # the edge's 50% point where the record has it, past WL15's at BL_WL_AT
        assert wave.crossing(pts[:, 0], pts[:, 1], VDD / 2, "rise") == \
            pytest.approx(mb.BL_WL_AT + at, abs=DT)
    assert "i(vam)" in saves


def test_spice_keeps_each_decks_cpu_and_passes_failures(monkeypatch):
    times = iter([10.0, 12.5, 20.0, 20.25])
    monkeypatch.setattr(mb, "children_cpu", lambda: next(times))
    monkeypatch.setattr(run, "run_ngspice", lambda deck, name: f"{name}.log")
    assert mb.spice("deck", "a") == "a.log"
    assert mb.CPU["a"] == pytest.approx(2.5)

    def broken(deck, name):
        raise run.BenchError("ngspice exited with 1")
    monkeypatch.setattr(run, "run_ngspice", broken)
    with pytest.raises(run.BenchError):
        mb.spice("deck", "b")
    assert mb.CPU["b"] == pytest.approx(0.25)
