"""benches/run.py on synthetic waveforms and netlists with known answers."""
import shutil
from pathlib import Path

import numpy as np
import pytest

import run
from measure import wave

VDD = 1.2
CASES = Path(__file__).resolve().parent / "cases"


def synth(ops, q_delay, sae_delay=0.6e-9, split=0.15, wl_extra=None, q_wrong_bit=None,
          start_q=0):
    """A made-up macro record: CLK, one WL per addressed cycle, Q bits that change q_delay after
    each read's clock edge, BL/BLB of the far column split by `split` at SAE."""
    n = len(ops) + 1
    t = np.linspace(0, run.T0 + n * run.PERIOD, 40001)
    tab = {"time": t}
    clk = np.zeros_like(t)
    for k in range(n):
        tr = run.T0 + k * run.PERIOD
        clk[(t >= tr) & (t < tr + run.PERIOD / 2)] = VDD
    tab["v(clk)"] = clk
    for r in range(16):
        tab[f"v(xmac.wl{r})"] = np.zeros_like(t)
    tab["v(xmac.sae)"] = np.zeros_like(t)
    tab["v(xmac.bl15)"] = np.full_like(t, VDD)
    tab["v(xmac.blb15)"] = np.full_like(t, VDD)
    qbits = np.zeros((16, t.size))
    q = start_q
    for c in range(16):
        qbits[c, :] = VDD * ((q >> c) & 1)
    mem = {}
    for k, op in enumerate(ops):
        tr = run.T0 + k * run.PERIOD
        win = (t > tr + 0.3e-9) & (t < tr + 1.5e-9)
        if op.kind in "wr":
            tab[f"v(xmac.wl{op.addr})"][win] = VDD
        if wl_extra is not None and k == wl_extra[0]:
            tab[f"v(xmac.wl{wl_extra[1]})"][win] = VDD
        if op.kind == "w":
            mem[op.addr] = op.data
        if op.kind == "r":
            q = mem.get(op.addr, op.data)
            ts = tr + sae_delay
            tab["v(xmac.sae)"][(t >= ts) & (t < tr + 2e-9)] = VDD
            low = "v(xmac.bl15)" if not (q >> 15) & 1 else "v(xmac.blb15)"
            ramp = (t > tr + 0.3e-9) & (t < tr + 2e-9)
            tab[low][ramp] = VDD - split * (t[ramp] - (tr + 0.3e-9)) / (ts - tr - 0.3e-9)
            for c in range(16):
                b = (q >> c) & 1
                if q_wrong_bit is not None and q_wrong_bit == (k, c):
                    b ^= 1
                qbits[c, t >= tr + q_delay] = VDD * b
    for c in range(16):
        tab[f"v(q{c})"] = qbits[c]
    return tab, mem


def test_access_known_answer():
    ops = [run.Op("w", 15, 0x8001), run.Op("r", 15, timed=True)]
    tab, _ = synth(ops, q_delay=1.7e-9, start_q=0)
    res = run.analyse(tab, ops, {15: 0}, 0, VDD, cols=range(16), far_col=15)
    assert res["bit_errors"] == 0 and res["wl_errors"] == 0
    (tm,) = res["timed"]
    # the clock's 50% point is its edge, so access is the Q delay itself
    assert tm["t_access"] == pytest.approx(1.7e-9, abs=2e-12)
    assert tm["bl_split"] == pytest.approx(0.15, abs=3e-3)
    assert tm["t_sae"] == pytest.approx(0.6e-9, abs=2e-12)


def test_split_the_wrong_way_is_negative():
    ops = [run.Op("w", 15, 0x8000), run.Op("r", 15, timed=True)]
    tab, _ = synth(ops, q_delay=1.0e-9)
    # swap the bitlines: the cell's 1 now pulls the wrong line
    tab["v(xmac.bl15)"], tab["v(xmac.blb15)"] = tab["v(xmac.blb15)"], tab["v(xmac.bl15)"]
    res = run.analyse(tab, ops, {15: 0}, 0, VDD, cols=range(16), far_col=15)
    assert res["timed"][0]["bl_split"] == pytest.approx(-0.15, abs=3e-3)


def test_wrong_bit_and_extra_wordline_are_counted():
    ops = [run.Op("w", 4, 0x00FF), run.Op("r", 4)]
    tab, _ = synth(ops, q_delay=1.0e-9, q_wrong_bit=(1, 3), wl_extra=(0, 0))
    res = run.analyse(tab, ops, {4: 0}, 0, VDD, cols=range(16), far_col=15)
    assert res["bit_errors"] == 1
    assert res["wl_errors"] == 1


def test_no_op_cycle_must_open_no_wordline():
    ops = [run.Op("n"), run.Op("r", 2)]
    tab, _ = synth(ops, q_delay=1.0e-9, wl_extra=(0, 7))
    res = run.analyse(tab, ops, {2: 0}, 0, VDD, cols=range(16), far_col=15)
    assert res["wl_errors"] == 1


def test_timed_read_without_toggle_fails():
    ops = [run.Op("w", 15, 0x0000), run.Op("r", 15, timed=True)]
    tab, _ = synth(ops, q_delay=1.0e-9)
    with pytest.raises(run.BenchError):
        run.analyse(tab, ops, {15: 0}, 0, VDD, cols=range(16), far_col=15)


def test_timed_read_of_a_wrong_bit_is_an_error_not_a_time():
    ops = [run.Op("w", 15, 0x8000), run.Op("r", 15, timed=True)]
    tab, _ = synth(ops, q_delay=1.0e-9)
    tab["v(q15)"] = np.zeros_like(tab["time"])   # Q15 never rises
    res = run.analyse(tab, ops, {15: 0}, 0, VDD, cols=range(16), far_col=15)
    assert res["bit_errors"] == 1 and res["timed"] == []
    assert res["splits"][0] == pytest.approx(0.15, abs=3e-3)


def test_missing_q_edge_fails():
    ops = [run.Op("w", 15, 0x8000), run.Op("r", 15, timed=True)]
    tab, _ = synth(ops, q_delay=1.0e-9)
    t = tab["time"]
    tab["v(q15)"] = np.where(t > run.T0 + 0.5 * run.PERIOD, VDD, 0.0)   # Q15 early, no edge
    with pytest.raises(wave.WaveError):
        run.analyse(tab, ops, {15: 0}, 0, VDD, cols=range(16), far_col=15)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_timed_both_orders(order):
    slow = {"t_access": 2.0e-9, "bl_split": 0.20, "t_slowest": 2.1e-9}
    fast = {"t_access": 1.0e-9, "bl_split": 0.10, "t_slowest": 1.2e-9}
    timed = [slow, fast] if order == 0 else [fast, slow]
    t_access, split, slowest = run.worst_timed(timed)
    assert t_access == 2.0e-9 and split == 0.10 and slowest == 2.1e-9
    with pytest.raises(run.BenchError):
        run.worst_timed([])


def test_average_current_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where((t % 2e-9) < 1e-9, 2e-3, 0.0)     # 2 mA half the time: 1 mA mean
    assert run.average_current(t, i, 0, 10e-9) == pytest.approx(1e-3, rel=0.01)
    assert run.average_current(t, np.full_like(t, 3e-4), 1e-9, 9e-9) == pytest.approx(3e-4)
    with pytest.raises(wave.WaveError):
        run.average_current(t, i, 5e-9, 20e-9)


def energy_case(ops, i_of):
    """Edges every 10 ns; cycle k draws i_of(kind) between its edges."""
    edges = [2e-9 + k * 10e-9 for k in range(len(ops) + 1)]
    t = np.linspace(0, edges[-1], 20001)
    i = np.zeros_like(t)
    for k, op in enumerate(ops):
        i[(t >= edges[k]) & (t < edges[k + 1])] = i_of(op.kind)
    return t, i, edges


@pytest.mark.parametrize("first", ["w", "r"])
def test_cycle_energies_known_answer_both_orders(first):
    other = "r" if first == "w" else "w"
    ops = [run.Op(first), run.Op(other)] * 3 + [run.Op("n")]
    # write 0.4 mA, read 0.2 mA at 1.2 V for 10 ns: 4.8 pJ and 2.4 pJ
    t, i, edges = energy_case(ops, {"w": 0.4e-3, "r": 0.2e-3, "n": 0.0}.get)
    e_read, e_write = run.cycle_energies(t, i, edges, ops, 1.2, 0, 6)
    assert e_read == pytest.approx(2.4e-12, rel=0.01)
    assert e_write == pytest.approx(4.8e-12, rel=0.01)


def test_cycle_energies_missing_input_fails():
    ops = [run.Op("w"), run.Op("r"), run.Op("w"), run.Op("n")]
    t, i, edges = energy_case(ops, {"w": 0.4e-3, "r": 0.2e-3, "n": 0.0}.get)
    with pytest.raises(run.BenchError, match="read"):
        run.cycle_energies(t, i, edges, ops, 1.2, 0, 1)      # writes only
    with pytest.raises(run.BenchError, match="edges"):
        run.cycle_energies(t, i, edges[:3], ops, 1.2, 0, 3)  # an edge short
    with pytest.raises(wave.WaveError):
        run.cycle_energies(t[:5000], i[:5000], edges, ops, 1.2, 0, 3)   # record cut short


def test_programmed_code_saturates():
    assert [run.programmed(f) for f in (0, 3, 5, 6, 8)] == [2, 5, 7, 7, 7]


def test_stimulus_levels_and_pwl():
    ops = [run.Op("w", 5, 0x0003), run.Op("r", 5)]
    lv, n = run.input_levels(ops)
    assert n == 2     # no closing no-op
    assert lv["CE"] == [1, 1] and lv["WE"] == [1, 0]
    assert lv["A0"] == [1, 1] and lv["A1"] == [0, 0] and lv["A2"] == [1, 1]
    assert lv["D0"][0] == 1 and lv["D2"][0] == 0
    pts = run.level_wave([0, 1, 1, 0], VDD)
    times = [p[0] for p in pts]
    assert times == sorted(times)
    # inputs change half a period before their clock edge
    assert pts[1][0] == pytest.approx(run.T0 + run.PERIOD / 2)


def test_array_names_follow_the_netlist():
    hier = run.array_sep((CASES / "netlist_array_hier.sp").read_text())
    flat = run.array_sep((CASES / "netlist_array_flat.sp").read_text())
    assert (hier, flat) == (".", "_")
    assert run.cell_ic("xmac.xarr.xc15_15", 1, hier) == [
        ".ic v(xmac.xarr.xc15_15.q)={vdd} v(xmac.xarr.xc15_15.qb)=0",
        ".nodeset v(xmac.xarr.xc15_15.vnl)={0.5*vdd} v(xmac.xarr.xc15_15.vnr)=0"]
    assert run.cell_ic("xmac.xarr.xc15_15", 0, flat) == [
        ".ic v(xmac.xarr.xc15_15_q)=0 v(xmac.xarr.xc15_15_qb)={vdd}",
        ".nodeset v(xmac.xarr.xc15_15_vnl)=0 v(xmac.xarr.xc15_15_vnr)={0.5*vdd}"]
    ic = run.macro_ic({r: 0 for r in range(16)}, None, sep=flat)
    assert ".ic v(xmac.xarr.xc3_4_q)=0 v(xmac.xarr.xc3_4_qb)={vdd}" in ic
    assert not any("xarr.xc" in line and ".q)" in line for line in ic)


def test_netlist_without_array_fails():
    with pytest.raises(run.BenchError):
        run.array_sep((CASES / "netlist_no_array.sp").read_text())
    with pytest.raises(run.BenchError):
        run.array_sep("")


def test_array_wiring_sums_each_net():
    text = (CASES / "netlist_array_flat.sp").read_text()
    w = run.array_wiring(text, ["BL0", "BLB0", "WL0", "BL1"])
    # BL0: to ground 2.5, to WL0 1.5 (continued line), to BLB0 0.5
    assert w["BL0"] == pytest.approx(4.5e-15)
    assert w["BLB0"] == pytest.approx(0.5e-15)
    assert w["WL0"] == pytest.approx(1.5e-15)
    assert w["BL1"] == pytest.approx(3e-15)


def test_array_wiring_refuses_schematic_missing_or_garbled():
    with pytest.raises(run.BenchError, match="schematic"):
        run.array_wiring((CASES / "netlist_array_hier.sp").read_text(), ["BL0"])
    flat = (CASES / "netlist_array_flat.sp").read_text()
    with pytest.raises(run.BenchError, match="WL1"):
        run.array_wiring(flat, ["BL0", "WL1"])
    with pytest.raises(run.BenchError, match="unreadable"):
        run.array_wiring(flat.replace("2.5e-15", "2.5xF"), ["BL0"])
    with pytest.raises(run.BenchError):
        run.array_wiring((CASES / "netlist_no_array.sp").read_text(), ["BL0"])



# ---- start guesses
GUESS_DECK = """t
.ic v(x.xc0_q)={vdd} v(x.xc0_qb)=0
.nodeset v(x.xc0_vnl)={0.5*vdd} v(x.xc0_vnr)=0
.ic v(x.xc1_q)=0 v(x.xc1_qb)={vdd}
.option klu noopiter
.control
tran 1n 10n
.endc
.end
"""
# cell 0 settled free as 0 (opposite of its .ic), cell 1 as 0 (as its .ic)
FREE_OP = {"x.xc0_q": 0.01, "x.xc0_qb": 1.19, "x.xc0_vnl": 0.02, "x.xc0_vnr": 0.95,
           "x.xc1_q": 0.02, "x.xc1_qb": 1.18, "x.xc1_vnl": 0.03, "x.xc1_vnr": 0.93,
           "x.wl0": 0.001, "n.x.xm1.nsg13_lv_nmos#gp": 0.5}


def guesses(lines):
    out = {}
    for line in lines:
        assert line.startswith(".nodeset ")
        for node, value in run.IC_ITEM.findall(line):
            out[node] = float(value)
    return out


def test_start_guess_swaps_a_flipped_cell_only():
    g = guesses(run.start_guess(GUESS_DECK, FREE_OP, VDD))
    assert g["x.xc0_q"] == VDD and g["x.xc0_qb"] == 0.0
    assert (g["x.xc0_vnl"], g["x.xc0_vnr"]) == (0.95, 0.02)
    assert (g["x.xc1_vnl"], g["x.xc1_vnr"]) == (0.03, 0.93)
    assert g["x.wl0"] == 0.001
    assert not any("#" in n for n in g)


def test_start_guess_needs_ic_and_readable_values():
    with pytest.raises(run.BenchError):
        run.start_guess("t\n.option klu\n.end\n", FREE_OP, VDD)
    with pytest.raises(run.BenchError):
        run.start_guess("t\n.ic v(a)={2*vdd}\n", FREE_OP, VDD)


def test_op_deck_and_guessed_deck():
    op = run.op_deck(GUESS_DECK, "t_op.txt")
    assert ".ic" not in op and ".nodeset" not in op
    lines = op.splitlines()
    assert not any(ln.startswith("tran ") for ln in lines)
    # direct Newton, gmin and source stepping on; a step of 0 deselects the transient fallback
    assert run.FREE_OPTRAN.split() == ["optran", "1", "1", "1", "0", "0", "0"]
    assert lines.index(run.FREE_OPTRAN) < lines.index("op")
    assert "print all > t_op.txt" in op and op.rstrip().endswith(".end")
    g = run.with_guesses(GUESS_DECK, [".nodeset v(a)=1"])
    assert "noopiter" not in g and "{0.5*vdd}" not in g
    assert g.index(".nodeset v(a)=1") < g.index(".control")
    assert g.count(".ic ") == 2


HEADER = """* ss_cold temp=-40 sample 1
.lib /pdk/models/cornerMOSlv.lib mos_ss_mismatch
.lib /pdk/models/cornerRES.lib res_wcs_mismatch
.lib /pdk/models/cornerDIO.lib dio_ss
.include /pdk/models/sg13g2_bondpad.lib
.option seed=1
.temp -40
.param vdd=1.08
"""


def test_nominal_header_drops_mismatch_sections_only():
    lines = run.nominal_header(HEADER).splitlines()
    assert lines[1] == ".lib /pdk/models/cornerMOSlv.lib mos_ss"
    assert lines[2] == ".lib /pdk/models/cornerRES.lib res_wcs"
    assert lines[0] == "* ss_cold temp=-40 sample 1"
    assert lines[3:] == HEADER.splitlines()[3:]
    nominal = HEADER.replace("_mismatch", "")
    assert run.nominal_header(nominal) == nominal


def test_op_deck_swaps_the_header():
    deck = '.include "/run/header.spice"\n' + GUESS_DECK
    op = run.op_deck(deck, "t_op.txt", ("/run/header.spice", "/run/t_op_header.spice"))
    assert '.include "/run/t_op_header.spice"' in op.splitlines()
    assert "/run/header.spice" not in op
    with pytest.raises(run.BenchError):
        run.op_deck(GUESS_DECK, "t_op.txt", ("/run/header.spice", "/run/t_op_header.spice"))


def fake_column(fails, calls):
    """column_case stand-in: (code, value) pairs in `fails` read wrong; split 10 mV a code."""
    def case(code, value, vdd, tag):
        calls.append((code, value))
        bad = (code, value) in fails
        return {"bit_errors": int(bad), "wl_errors": 0,
                "splits": [0.01 * (code + 1) + 0.001 * value]}
    return case


@pytest.mark.parametrize("fails, runs", [
    ({(0, 0)}, [(0, 0), (1, 0), (1, 1)]),           # value 0 wrong: value 1 not run
    ({(0, 1)}, [(0, 0), (0, 1), (1, 0), (1, 1)]),   # value 1 wrong: both run
])
def test_procedure_stops_a_code_at_its_first_wrong_read(monkeypatch, fails, runs):
    calls = []
    monkeypatch.setattr(run, "column_case", fake_column(fails, calls))
    first, split = run.first_passing_code(VDD, log=lambda text: None)
    assert calls == runs
    assert first == 1 and split == pytest.approx(0.02)


def test_procedure_with_no_passing_code(monkeypatch):
    calls = []
    fails = {(c, 0) for c in range(8)}
    monkeypatch.setattr(run, "column_case", fake_column(fails, calls))
    first, split = run.first_passing_code(VDD, log=lambda text: None)
    assert calls == [(c, 0) for c in range(8)]
    assert first == 8 and split == pytest.approx(0.08)
    assert run.programmed(first) == 7


TINY_DECK = """tiny latch-free deck
v1 a 0 1.2
r1 a b 1k
r2 b 0 3k
c1 b 0 1p
.ic v(b)=0.3
.option klu method=gear noopiter
.control
tran 1n 10n
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_free_operating_point_runs_clean(tmp_path, monkeypatch):
    """The free operating point's optran command is accepted (a refused one prints an error,
    which fails the run), and the run's CPU time is kept."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = run.run_deck(run.op_deck(TINY_DECK, "tiny_op.txt"), "tiny_op")
    assert "error" not in Path(log).read_text().lower()
    assert run.read_op(tmp_path / "tiny_op.txt")["b"] == pytest.approx(0.9, abs=1e-3)
    assert run.CPU_SECONDS["tiny_op"] >= 0 and run.SECONDS["tiny_op"] > 0
    with pytest.raises(run.SpiceRunError):
        run.run_deck(TINY_DECK.replace(".control", ".control\noptran 1 1 1 100n 0 0"), "tiny_bad")


def test_read_op(tmp_path):
    f = tmp_path / "op.txt"
    f.write_text("a0 = 1.2000e+00\nxmac.wl0 = 8.8e-09\n")
    assert run.read_op(f) == {"a0": 1.2, "xmac.wl0": 8.8e-09}
    f.write_text("a0 = high\n")
    with pytest.raises(run.BenchError):
        run.read_op(f)
    f.write_text("")
    with pytest.raises(run.BenchError):
        run.read_op(f)
    with pytest.raises(run.BenchError):
        run.read_op(tmp_path / "missing.txt")


# ---- the supply bench's reads ------------------------------------------------------------

def test_supply_reads_alternate_complementary_words():
    ops = run.supply_ops()
    reads = [op.addr for op in ops if op.kind == "r"]
    assert len(reads) == 4 and ops[-1].kind == "n"
    for a, b in zip(reads, reads[1:]):
        assert run.checker(a) ^ run.checker(b) == 0xFFFF
    # every read follows a write: alternating read and write
    assert [op.kind for op in ops[:-1]] == ["w", "r"] * 4


def test_q_toggles_known_answer():
    ops = [run.Op("r", 0, 0x5555), run.Op("r", 1, 0xAAAA), run.Op("w", 15, 0x1234),
           run.Op("r", 0, 0x5555), run.Op("r", 1, 0x00AA), run.Op("n")]
    tab, _ = synth(ops, q_delay=1.2e-9, start_q=0xAAAA)
    edges = run.clock_edges(tab, len(ops), VDD)
    # 0x5555 to 0x00AA: 0x55FF differs, 12 bits
    assert run.q_toggles(tab, ops, edges, VDD) == [16, 16, 16, 12]
    with pytest.raises(run.BenchError, match="12 of 16"):
        run.require_full_toggles([16, 16, 16, 12])
    run.require_full_toggles([16, 16, 16, 16])


def test_q_toggles_old_supply_window_fails():
    # the old window: every read of word 0
    ops = [run.Op("w", 15, 0xA5A5), run.Op("r", 0, 0x5555), run.Op("w", 15, 0x5A5A),
           run.Op("r", 0, 0x5555), run.Op("n")]
    tab, _ = synth(ops, q_delay=1.2e-9, start_q=0xAAAA)
    edges = run.clock_edges(tab, len(ops), VDD)
    toggles = run.q_toggles(tab, ops, edges, VDD)
    assert toggles == [16, 0]
    with pytest.raises(run.BenchError):
        run.require_full_toggles(toggles)


def test_q_toggles_missing_input_fails():
    ops = [run.Op("w", 15, 0x0001), run.Op("r", 0, 0x5555), run.Op("n")]
    tab, _ = synth(ops, q_delay=1.2e-9)
    edges = run.clock_edges(tab, len(ops), VDD)
    del tab["v(q7)"]
    with pytest.raises(run.BenchError, match="q7"):
        run.q_toggles(tab, ops, edges, VDD)
    with pytest.raises(run.BenchError):
        run.q_toggles(tab, [run.Op("w", 1), run.Op("n")], edges, VDD)
    # a read in the record's first cycle has no Q before it
    early = [e - run.T0 for e in edges]
    with pytest.raises(run.BenchError):
        run.q_toggles(tab, [run.Op("r", 0), run.Op("n")], early, VDD)
def ramp(t, t50, rise=True, width=50e-12):
    """0 to VDD (or VDD to 0) through VDD/2 at t50."""
    up = np.clip((t - t50) / width + 0.5, 0.0, 1.0) * VDD
    return up if rise else VDD - up


def read_case(t_sae, t_wl_fall, bl_low):
    t = np.linspace(0, 4e-9, 4001)
    tab = {"time": t, "v(sae)": ramp(t, t_sae),
           "v(wl)": np.minimum(ramp(t, 1.0e-9), ramp(t, t_wl_fall, rise=False)),
           "v(bl)": np.full_like(t, VDD), "v(blb)": np.full_like(t, VDD)}
    dip = (t > 1.2e-9) & (t < 3e-9)
    tab["v(blb)"][dip] = bl_low
    return tab


def stitched(a, b):
    """Two read records one after the other, 4 ns apart."""
    t = np.concatenate((a["time"], b["time"][1:] + 4e-9))
    return {k: (t if k == "time" else np.concatenate((a[k], b[k][1:]))) for k in a}


def test_read_end_known_answer():
    tab = read_case(2.0e-9, 2.25e-9, 0.9)
    late, low = run.read_end(tab, [(0.5e-9, 3.9e-9)], VDD, "v(wl)", ["v(bl)", "v(blb)"],
                             "v(sae)")
    assert late == pytest.approx(0.25e-9, abs=2e-12)
    assert low == pytest.approx(0.9, abs=1e-6)


def test_read_end_wordline_before_sae_is_negative():
    tab = read_case(2.0e-9, 1.9e-9, 0.9)
    late, _ = run.read_end(tab, [(0.5e-9, 3.9e-9)], VDD, "v(wl)", ["v(bl)", "v(blb)"], "v(sae)")
    assert late == pytest.approx(-0.1e-9, abs=2e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_read_end_worst_both_orders(order):
    slow = read_case(2.0e-9, 2.4e-9, 0.95)     # late fall, higher bitline
    fast = read_case(2.0e-9, 2.1e-9, 0.7)      # early fall, lower bitline
    tab = stitched(slow, fast) if order == 0 else stitched(fast, slow)
    wins = [(0.5e-9, 3.9e-9), (4.5e-9, 7.9e-9)]
    late, low = run.read_end(tab, wins, VDD, "v(wl)", ["v(bl)", "v(blb)"], "v(sae)")
    assert late == pytest.approx(0.4e-9, abs=2e-12)
    assert low == pytest.approx(0.7, abs=1e-6)


def test_read_end_missing_input_fails():
    tab = read_case(2.0e-9, 2.25e-9, 0.9)
    with pytest.raises(run.BenchError):
        run.read_end(tab, [], VDD, "v(wl)", ["v(bl)"], "v(sae)")
    with pytest.raises(run.BenchError):
        run.read_end(tab, [(0.5e-9, 3.9e-9)], VDD, "v(wl)", ["v(bl15)"], "v(sae)")
    tab["v(wl)"] = ramp(tab["time"], 1.0e-9)           # never falls
    with pytest.raises(wave.WaveError):
        run.read_end(tab, [(0.5e-9, 3.9e-9)], VDD, "v(wl)", ["v(bl)"], "v(sae)")


def write_case(value=0, t_flip=1.2e-9):
    t = np.linspace(0, 3e-9, 3001)
    q = ramp(t, t_flip, rise=bool(value), width=200e-12)
    return {"time": t, "v(wl)": np.minimum(ramp(t, 1.0e-9), ramp(t, 1.6e-9, rise=False)),
            "v(wp)": ramp(t, 0.9e-9), "v(q)": q, "v(qb)": VDD - q}


@pytest.mark.parametrize("value", [0, 1])
def test_write_timing_known_answer(value):
    w = run.write_timing(write_case(value), 0.5e-9, 2.9e-9, VDD, "v(wl)", "v(wp)", "v(q)",
                         "v(qb)", value)
    assert w["width"] == pytest.approx(0.6e-9, abs=2e-12)
    assert w["flip"] == pytest.approx(0.2e-9, abs=2e-12)
    assert w["ratio"] == pytest.approx(3.0, rel=1e-2)
    assert w["lead"] == pytest.approx(100e-12, abs=2e-12)


def test_write_timing_late_pulse_is_negative_lead():
    tab = write_case()
    tab["v(wp)"] = ramp(tab["time"], 1.05e-9)
    w = run.write_timing(tab, 0.5e-9, 2.9e-9, VDD, "v(wl)", "v(wp)", "v(q)", "v(qb)", 0)
    assert w["lead"] == pytest.approx(-50e-12, abs=2e-12)


def test_write_timing_wrong_or_missing_fails():
    tab = write_case(0)
    with pytest.raises(wave.WaveError):       # a write of 1 that never flips to 1
        run.write_timing(tab, 0.5e-9, 2.9e-9, VDD, "v(wl)", "v(wp)", "v(q)", "v(qb)", 1)
    with pytest.raises(run.BenchError):       # flipped before the wordline's 50% point
        run.write_timing(write_case(0, t_flip=0.95e-9), 0.5e-9, 2.9e-9, VDD, "v(wl)",
                         "v(wp)", "v(q)", "v(qb)", 0)
    del tab["v(qb)"]
    with pytest.raises(run.BenchError):
        run.write_timing(tab, 0.5e-9, 2.9e-9, VDD, "v(wl)", "v(wp)", "v(q)", "v(qb)", 0)


def test_access_parts_sum_to_access():
    t = np.linspace(0, 3e-9, 3001)
    tab = {"time": t, "v(wlen)": ramp(t, 0.4e-9), "v(wl)": ramp(t, 0.7e-9),
           "v(sae)": ramp(t, 1.0e-9), "v(q)": ramp(t, 1.35e-9, rise=False)}
    p = run.access_parts(tab, 0.1e-9, 2.9e-9, VDD, "v(q)", "fall", "v(wlen)", "v(wl)", "v(sae)")
    assert p["clk_wlen"] == pytest.approx(0.3e-9, abs=2e-12)
    assert p["wlen_wl"] == pytest.approx(0.3e-9, abs=2e-12)
    assert p["wl_sae"] == pytest.approx(0.3e-9, abs=2e-12)
    assert p["sae_q"] == pytest.approx(0.35e-9, abs=2e-12)
    with pytest.raises(wave.WaveError):       # Q rises nowhere: wrong edge
        run.access_parts(tab, 0.1e-9, 2.9e-9, VDD, "v(q)", "rise", "v(wlen)", "v(wl)", "v(sae)")
    with pytest.raises(run.BenchError):
        run.access_parts(tab, 0.1e-9, 2.9e-9, VDD, "v(q0)", "fall", "v(wlen)", "v(wl)", "v(sae)")


# ---- the whole-array checkerboard as two decks side by side ------------------------------

def test_checkerboard_halves_write_and_read_every_word_both_ways():
    halves = run.CHECKERBOARD_HALVES
    assert sorted(w for h in halves for w in h) == list(range(run.ROWS))
    seen = {}
    for words in halves:
        ops = run.checkerboard_ops(words)
        assert len(ops) == 4 * len(words) == 32
        mem = dict(run.checkerboard_start())
        for op in ops:
            assert op.kind in "wr" and op.addr in words
            if op.kind == "w":
                assert mem[op.addr] == op.data ^ 0xFFFF    # each write flips every bit
                mem[op.addr] = op.data
            else:
                seen.setdefault(op.addr, []).append(mem[op.addr])
    for r in range(run.ROWS):
        assert seen[r] == [run.checker(r), run.checker(r) ^ 0xFFFF]


def test_side_by_side_runs_together_and_keeps_order():
    import threading
    both = threading.Barrier(2, timeout=10)

    def job(value):
        both.wait()          # returns only when the other job runs too
        return value
    assert run.side_by_side([lambda: job("a"), lambda: job("b")]) == ["a", "b"]


@pytest.mark.parametrize("bad", [0, 1])
def test_side_by_side_fails_when_either_fails(bad):
    done = []

    def ok():
        done.append(1)
        return 1

    def broken():
        raise run.BenchError("deck failed")
    jobs = [ok, ok]
    jobs[bad] = broken
    with pytest.raises(run.BenchError, match="deck failed"):
        run.side_by_side(jobs)
    assert done == [1]       # the other deck still ran to its end


def half_result(bits, wls, splits, points, seconds, reads=16):
    return {"bit_errors": bits, "wl_errors": wls, "reads": reads, "splits": splits,
            "wrong": [f"cycle {k}: wrong" for k in range(bits + wls)],
            "points_per_cycle": points, "seconds_per_cycle": seconds}


def test_merge_checkerboard_sums_errors_and_weighs_cost():
    a = half_result(0, 1, [0.2, 0.25], 100, 10.0)
    b = half_result(2, 0, [0.15, 0.3], 140, 20.0)
    for parts in ([("a", 32, a), ("b", 32, b)], [("b", 32, b), ("a", 32, a)]):
        m = run.merge_checkerboard(parts)
        assert (m["bit_errors"], m["wl_errors"], m["reads"]) == (2, 1, 32)
        assert min(m["splits"]) == 0.15
        assert m["points_per_cycle"] == pytest.approx(120)
        assert m["seconds_per_cycle"] == pytest.approx(15.0)
        assert sum(line.startswith("a: ") for line in m["wrong"]) == 1
        assert sum(line.startswith("b: ") for line in m["wrong"]) == 2
    # unequal lengths: 10 and 30 cycles
    m = run.merge_checkerboard([("a", 10, a), ("b", 30, b)])
    assert m["points_per_cycle"] == pytest.approx(130)


def test_merge_checkerboard_missing_or_empty_fails():
    a = half_result(0, 0, [0.2], 100, 10.0)
    del a["wl_errors"]
    with pytest.raises(run.BenchError, match="wl_errors"):
        run.merge_checkerboard([("a", 32, a)])
    with pytest.raises(run.BenchError):
        run.merge_checkerboard([])
    with pytest.raises(run.BenchError):
        run.merge_checkerboard([("a", 0, half_result(0, 0, [0.2], 100, 10.0))])


@pytest.mark.parametrize("bad", [None, 0, 1])
def test_checkerboard_halves_bench(monkeypatch, capsys, bad):
    calls = []
    monkeypatch.setattr(run, "procedure", lambda vdd: 2)

    def fake_run(ops, start, start_q, code, vdd, tag):
        calls.append((tag, code, [op.addr for op in ops]))
        run.SECONDS[tag] = 1.0
        if bad is not None and tag == f"checkerboard_{bad}":
            raise run.SpiceRunError(f"{tag}: ngspice stopped")
        wrong = 1 if tag == "checkerboard_1" else 0
        return None, half_result(wrong, 0, [0.2 + 0.01 * len(calls)], 120, 5.0)
    monkeypatch.setattr(run, "macro_run", fake_run)
    if bad is not None:
        with pytest.raises(run.SpiceRunError, match=f"checkerboard_{bad}"):
            run.bench_checkerboard_halves(VDD)
        return
    run.bench_checkerboard_halves(VDD)
    assert sorted(c[0] for c in calls) == ["checkerboard_0", "checkerboard_1"]
    assert all(c[1] == 2 for c in calls)
    assert sorted({a for c in calls for a in c[2]}) == list(range(16))
    out = capsys.readouterr().out
    assert "bit_errors = 1" in out and "wl_errors = 0" in out and "reads = 32" in out


def test_sa_sae_gates_known_answer():
    gates = run.sa_sae_gates((CASES / "netlist_sa.sp").read_text())
    um = {k: round(w * 1e6, 6) for k, w in gates.items()}
    assert um == {("sg13_lv_pmos", 0.13e-6): 3.45, ("sg13_lv_nmos", 0.13e-6): 3.2,
                  ("sg13_lv_pmos", 0.3e-6): 1.0}


def test_other_sae_load_scales_each_kind():
    lines = run.other_sae_load((CASES / "netlist_sa.sp").read_text(), n=15)
    body = " ".join(lines[1:])
    assert "xlsae0 0 sae 0 0 sg13_lv_nmos w=48.000u l=0.130u" in body
    assert "xlsae1 vdd sae vdd vdd sg13_lv_pmos w=51.750u l=0.130u" in body
    assert "xlsae2 vdd sae vdd vdd sg13_lv_pmos w=15.000u l=0.300u" in body
    assert len(lines) == 4


@pytest.mark.parametrize("edit", [
    lambda t: t.replace(".subckt katmar_sa", ".subckt katmar_sx"),     # no SA
    lambda t: t.replace("w=2.00u l=0.13u", "w=2.0x l=0.13u"),           # garbled size
    lambda t: t.replace("w=0.45u l=0.13u", "w=0.45u"),                  # no length
    lambda t: t.replace("SAE", "EN"),                                   # no SAE port
    lambda t: "\n".join(ln for ln in t.splitlines() if "pmos" not in ln),  # one kind only
])
def test_sa_sae_gates_refuses_missing_or_garbled(edit):
    with pytest.raises(run.BenchError):
        run.sa_sae_gates(edit((CASES / "netlist_sa.sp").read_text()))
