#!/usr/bin/env python3
"""Katmar model bench: block decks, the model, and the transistors' access that judges it."""
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import run  # noqa: E402
from measure import wave  # noqa: E402
from measure.butterfly import ButterflyError, butterfly  # noqa: E402
from measure.offset import OffsetError, measure_file  # noqa: E402
from measure.spicelog import SpiceRunError  # noqa: E402
from model import katmar_model as km  # noqa: E402

USAGE = """usage:
    benches/model_bench.py                the bench (signoff sets SIGNOFF_HEADER, _NETLIST, _DIR, _VDD)
    benches/model_bench.py sa             the SA offset deck alone
    benches/model_bench.py budget FOLDER  exits 1 when a run of `sa` under FOLDER is over budget"""

BenchError = run.BenchError
report = run.report
CELLS = 30                  # bit cells of the margin deck
SAS = 30                    # sense amplifiers of the offset deck (benches/blk_sa_offset.sp)


REPLICA = ROOT / "cells" / "katmar_replica.sp"


def reading_gates(path=REPLICA):
    """The gate net of each of the replica's reading cells: access devices from RBL."""
    gates = []
    for ln in Path(path).read_text().splitlines():
        words = [w.lower() for w in ln.split()]
        if ln[:1].lower() == "x" and len(words) > 3 and words[1] == "rbl" \
                and words[2] in ("rwlf", "rcwl"):
            gates.append(words[2])
    if not gates:
        raise BenchError(f"{path}: no reading cell on RBL")
    return gates


def replica_cells(path=REPLICA):
    """Nr: the replica's reading cells."""
    return len(reading_gates(path))


def replica_gate(path=REPLICA):
    """The reading cells' gate: RCWL, their own net led from ahead of RWLF's far end, or
    RWLF itself in a replica without a lead. Mixed gates fail."""
    gates = set(reading_gates(path))
    if len(gates) != 1:
        raise BenchError(f"{path}: reading cells on {' and '.join(sorted(gates))}")
    return gates.pop()


# ---------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------


CPU = {}     # CPU seconds of each of the model's own decks, printed only


def children_cpu():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def spice(deck, name):
    """run.run_ngspice, its CPU time kept."""
    start = children_cpu()
    try:
        return run.run_ngspice(deck, name)
    finally:
        CPU[name] = children_cpu() - start


def includes():
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def plain_deck(title, body, control, options=run.SPICE_OPTIONS):
    return "\n".join([title] + includes() + [options] + list(body)
                     + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
                     + list(control) + [".endc", ".end", ""])


# ---- SA offset: blk_sa_offset.sp's instances, a staircase fine near zero --------------

SA_PERIOD = 2e-9            # SAE source period (blk_sa_offset.sp)
SA_CYCLES = 16             # ~5 mV steps near zero
SA_SPAN = 0.12              # V, each side
SA_BEND = 3.0               # steps ~3 mV near zero, ~30 mV at the ends
SA_DELAY = 0.6e-9           # sample after the SAE source's mid-edge (benches/sa_offset_post.py)
SA_FIRST = 0.8e-9 + 0.05e-9  # first SAE source mid-edge


def sa_steps(cycles=SA_CYCLES, span=SA_SPAN, bend=SA_BEND):
    """vin = V(BLB) - V(BL) of each SAE cycle, from +span down to -span, dense near zero."""
    u = np.linspace(1.0, -1.0, cycles)
    return span * np.sinh(bend * u) / math.sinh(bend)


def sa_instances(text):
    """The instance lines of benches/blk_sa_offset.sp (SAE buffers, per-SA parts) and its
    output latches' start states; its sources and control are replaced."""
    keep = [ln for ln in text.splitlines() if ln[:1].lower() == "x" or ln.lower().startswith(".ic")]
    if sum(1 for ln in keep if ln.split()[-1].lower() == "katmar_sa") != SAS:
        raise BenchError(f"benches/blk_sa_offset.sp: expected {SAS} katmar_sa instances")
    return keep


def sa_deck(vdd, vin):
    """The offset deck: every SA sees vin(k) at SAE cycle k, BL and BLB through their RC."""
    t_edge = SA_FIRST + SA_PERIOD * np.arange(len(vin))
    pts_bl, pts_blb = [], []
    for t, v in zip(t_edge, vin):
        # vin > 0: BL low
        pts_bl.append((t - 0.5e-9, vdd - max(v, 0.0)))
        pts_bl.append((t + 0.7e-9, vdd - max(v, 0.0)))
        pts_blb.append((t - 0.5e-9, vdd - max(-v, 0.0)))
        pts_blb.append((t + 0.7e-9, vdd - max(-v, 0.0)))
    pts_bl.insert(0, (0.0, pts_bl[0][1]))
    pts_blb.insert(0, (0.0, pts_blb[0][1]))
    tstop = t_edge[-1] + SA_DELAY + 0.2e-9
    body = ["VDD VDD 0 {vdd}", "VSS VSS 0 0",
            f"VBLS blsrc 0 {run.pwl(pts_bl)}", f"VBLBS blbsrc 0 {run.pwl(pts_blb)}",
            f"VSAE sae_i 0 PULSE(0 {{vdd}} 0.8n 0.1n 0.1n 0.6n {SA_PERIOD:.3e})"]
    body += sa_instances((ROOT / "benches" / "blk_sa_offset.sp").read_text())
    outs = " ".join(f"v(so{i}) v(sob{i})" for i in range(1, SAS + 1))
    ctl = ["save v(vdd) v(sae_i) v(blsrc) v(blbsrc) " + outs,
           f"tran 0.2n {tstop:.4e}",
           "wrdata sa_offset.dat v(sae_i) v(blsrc) v(blbsrc) v(vdd) " + outs]
    # reltol as blk_sa_offset.sp: at 1e-3, "timestep too small" in an SAE buffer (sf_cold)
    return plain_deck("Katmar model: SA offset, 30 instances", body, ctl,
                      run.SPICE_OPTIONS + " reltol=1e-4")


def sa_offset(vdd):
    vin = sa_steps()
    spice(sa_deck(vdd, vin), "model_sa")
    res = measure_file(Path(os.environ["SIGNOFF_DIR"]) / "sa_offset.dat", SAS, len(vin),
                       SA_DELAY)
    return res


# ---- bit cells: read current, read SNM, write margin ----------------------------------

SNM_POINTS = 100
WM_POINTS = 120


def cell_deck(vdd):
    """30 cells, each its own instance, on shared sources: read current (BLB side, Q = 1),
    the four read half-cell sweeps, and each side's bitline write trip."""
    n = CELLS
    body = [".param qstart = {vdd}",
            "vdd vdd 0 {vdd}", "vbl bla 0 {vdd}", "vblb blba 0 {vdd}", "vwlin wlin 0 {vdd}",
            "xwlb wl wlin vdd 0 sg13g2_buf_4", "vfq fq 0 0", "vfqb fqb 0 0"]
    for i in range(1, n + 1):
        body += [f"vam{i} blba blb{i} 0",
                 f"xc{i} bla blb{i} wl vdd 0 katmar_bitcell",
                 f"rfq{i} fq xc{i}.q 1e12", f"rfqb{i} fqb xc{i}.qb 1e12",
                 f".nodeset v(xc{i}.q)={{qstart}} v(xc{i}.qb)={{vdd-qstart}} "
                 f"v(xc{i}.vnl)={{0.6*qstart}} v(xc{i}.vnr)={{0.6*(vdd-qstart)}}"]
    q = " ".join(f"v(xc{i}.q)" for i in range(1, n + 1))
    qb = " ".join(f"v(xc{i}.qb)" for i in range(1, n + 1))
    both_l = " ".join(f"v(xc{i}.qb) v(xc{i}.q)" for i in range(1, n + 1))
    both_r = " ".join(f"v(xc{i}.q) v(xc{i}.qb)" for i in range(1, n + 1))
    up = f"0 {vdd:.4f} {vdd / SNM_POINTS:.5e}"
    down = f"{vdd:.4f} 0 {-vdd / SNM_POINTS:.5e}"
    wm = f"{vdd:.4f} 0 {-vdd / WM_POINTS:.5e}"
    ctl = ["option reltol=1e-5 abstol=1e-14", "op"]
    for i in range(1, n + 1):
        ctl += [f"let ir{i} = i(vam{i})", f"let vq{i} = v(xc{i}.q)",
                f'echo "cell{i}_iread = $&ir{i}"', f'echo "cell{i}_q = $&vq{i}"']
    ctl += [
           "* write trip, side L: BL down from Q = 1",
           f"dc vbl {wm}", "wrdata wm_l.dat " + q,
           "alterparam qstart = 0", "reset",
           "* side R: BLB down from Q = 0",
           f"dc vblb {wm}", "wrdata wm_r.dat " + qb,
           "* read butterfly: each half forced through 1 mOhm"]
    ctl += [f"alter rfqb{i} = 1e-3" for i in range(1, n + 1)]
    ctl += [f"dc vfqb {up}", "wrdata snm_lu.dat " + both_l,
            f"dc vfqb {down}", "wrdata snm_ld.dat " + both_l]
    ctl += [f"alter rfqb{i} = 1e12" for i in range(1, n + 1)]
    ctl += [f"alter rfq{i} = 1e-3" for i in range(1, n + 1)]
    ctl += [f"dc vfq {up}", "wrdata snm_ru.dat " + both_r,
            f"dc vfq {down}", "wrdata snm_rd.dat " + both_r]
    # Newton from the nodesets: gmin stepping first (noopiter) let cells fall into Q = 0
    return plain_deck("Katmar model: 30 bit cells, read current, read SNM, write trip", body, ctl,
                      ".option klu")


def read_table(path, names):
    """{name: column} of a wrdata table whose first column is its scale (any name)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    head = [h.lower() for h in lines[0]]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows of the wrong length or values not finite")
    table = {h: data[:, k] for k, h in enumerate(head)}
    missing = [n for n in names if n.lower() not in table]
    if missing:
        raise BenchError(f"{path}: no column {missing[0]}")
    return table


def bl_trip(sweep, q, vdd, what):
    """Bitline voltage at which the stored 1 falls through VDD/2 on a downward sweep."""
    if q[0] < vdd / 2 or q[-1] > vdd / 2:
        raise BenchError(f"{what}: the sweep does not flip the cell from 1 to 0")
    return wave.crossing(sweep, q, vdd / 2, "fall")


def cells(vdd):
    spice(cell_deck(vdd), "model_cells")
    work = Path(os.environ["SIGNOFF_DIR"])
    n = CELLS
    log = work / "model_cells.log"
    for i in range(1, n + 1):
        if run.log_value(log, f"cell{i}_q") < vdd / 2:
            raise BenchError(f"cell {i} does not hold Q = 1 at the read-current point")
    i_read = np.array([run.log_value(log, f"cell{i}_iread") for i in range(1, n + 1)])
    if np.any(i_read <= 0):
        raise BenchError("a read current flows the wrong way")
    wl = read_table(work / "wm_l.dat", [f"v(xc{i}.q)" for i in range(1, n + 1)])
    wr = read_table(work / "wm_r.dat", [f"v(xc{i}.qb)" for i in range(1, n + 1)])
    sl, sr = list(wl.values())[0], list(wr.values())[0]
    wm = np.array([min(bl_trip(sl, wl[f"v(xc{i}.q)"], vdd, f"cell {i} side L"),
                       bl_trip(sr, wr[f"v(xc{i}.qb)"], vdd, f"cell {i} side R"))
                   for i in range(1, n + 1)])
    curves = {}
    for part in ("lu", "ld", "ru", "rd"):
        curves[part] = read_table(work / f"snm_{part}.dat",
                                  [f"v(xc{i}.q)" for i in range(1, n + 1)])
    snm = []
    for i in range(1, n + 1):
        q, qb = f"v(xc{i}.q)", f"v(xc{i}.qb)"
        try:
            b = butterfly((curves["lu"][qb], curves["lu"][q]), (curves["ld"][qb], curves["ld"][q]),
                          (curves["ru"][q], curves["ru"][qb]), (curves["rd"][q], curves["rd"][qb]))
        except ButterflyError as exc:
            raise BenchError(f"cell {i}: {exc}") from None
        snm.append(b["snm"])
    return {"i_read": i_read, "wm": wm, "snm": np.array(snm)}


# ---- the read current against the wordline's voltage ---------------------------------

WL_POINTS = 48


def wl_current_deck(vdd):
    """30 cells holding Q = 1, each read on its BLB side through an ammeter, as the wordline
    sweeps from 0 to vdd."""
    body = [".param qstart = {vdd}",
            "vdd vdd 0 {vdd}", "vbl bla 0 {vdd}", "vblb blba 0 {vdd}",
            "* DC: the access gates draw no current, so the wordline's source has no impedance",
            "vwl wl 0 {vdd}"]
    for i in range(1, CELLS + 1):
        body += [f"vam{i} blba blb{i} 0",
                 f"xc{i} bla blb{i} wl vdd 0 katmar_bitcell",
                 f".nodeset v(xc{i}.q)={{qstart}} v(xc{i}.qb)={{vdd-qstart}} "
                 f"v(xc{i}.vnl)={{0.6*qstart}} v(xc{i}.vnr)={{0.6*(vdd-qstart)}}"]
    amps = " ".join(f"i(vam{i})" for i in range(1, CELLS + 1))
    qs = " ".join(f"v(xc{i}.q)" for i in range(1, CELLS + 1))
    ctl = ["option reltol=1e-5 abstol=1e-14",
           f"dc vwl {vdd:.4f} 0 {-vdd / WL_POINTS:.5e}",
           f"wrdata wl_iv.dat {amps} {qs}",
           "* the read side's bitline falling, wordline full",
           f"dc vblb {vdd:.4f} {vdd - DROOP_SPAN:.4f} {-DROOP_SPAN / 8:.5e}",
           f"wrdata bl_iv.dat {amps} {qs}"]
    return plain_deck("Katmar model: read current against the wordline and the bitline, 30 cells",
                      body, ctl, ".option klu")


DROOP_SPAN = 0.4      # V: the bitline's fall up to code 7 at tt


def wl_current(vdd):
    spice(wl_current_deck(vdd), "model_wl_current")
    amps = [f"i(vam{i})" for i in range(1, CELLS + 1)]
    qs = [f"v(xc{i}.q)" for i in range(1, CELLS + 1)]
    work = Path(os.environ["SIGNOFF_DIR"])
    out = wl_current_figures(read_table(work / "wl_iv.dat", amps + qs), vdd)
    out["droop"] = droop_figure(read_table(work / "bl_iv.dat", amps + qs), vdd)
    return out


def droop_figure(tab, vdd):
    """The mean read current's fall per volt of the bitline's fall, a straight line through
    the sweep, as a share of its value at vdd (1/V); every cell must hold its 1."""
    sweep = list(tab.values())[0]
    amps = [k for k in tab if k.startswith("i(vam")]
    if len(amps) != CELLS:
        raise BenchError(f"bitline sweep: {len(amps)} currents, expected {CELLS}")
    for k in tab:
        if k.startswith("v(xc") and np.min(tab[k]) < vdd / 2:
            raise BenchError(f"bitline sweep: {k} lost its 1")
    i_mean = np.mean([tab[k] for k in amps], axis=0)
    fall = vdd - np.asarray(sweep, float)
    if np.ptp(fall) <= 0 or np.min(np.abs(fall)) > 1e-6 or np.any(i_mean <= 0):
        raise BenchError("bitline sweep: it does not start at vdd or has no read current")
    slope, top = np.polyfit(fall, i_mean, 1)
    return float(max(-slope / top, 0.0))


def wl_current_figures(tab, vdd):
    """The power law of the mean read current against the wordline (km.fit_cell_current);
    every cell must hold its 1 through the sweep."""
    sweep = list(tab.values())[0]
    order = np.argsort(sweep)
    amps = [k for k in tab if k.startswith("i(vam")]
    qs = [k for k in tab if k.startswith("v(xc")]
    if len(amps) != CELLS or len(qs) != CELLS:
        raise BenchError(f"wordline sweep: {len(amps)} currents and {len(qs)} cells, "
                         f"expected {CELLS}")
    for k in qs:
        if np.min(tab[k]) < vdd / 2:
            raise BenchError(f"wordline sweep: {k} lost its 1")
    i_mean = np.mean([tab[k] for k in amps], axis=0)[order]
    v_on, alpha, resid = km.fit_cell_current(sweep[order], i_mean, vdd)
    return {"v_wl_on": v_on, "alpha_wl": alpha, "fit_resid": resid,
            "i_top": float(i_mean[-1])}


# ---- replica, control and decoder, with their loads: every code -----------------------

SA_SPLITS = (0.12, 0.36)     # V: SAE-to-output at two splits gives the latch's time constant
# the first cycle settles the start state; codes 0-3 carry the replica's fit and the reads
TIMING_CODES = [0, 0, 1, 2, 3]
FIT_CODES = sorted(set(TIMING_CODES[1:]))
TIMING_PINS = ["CE", "WE", "A0", "A1", "A2", "A3"]
# two columns read WL15's cell at every code: one holds 0, the other 1
READ_COLS = (0, 1)
NOMINAL_CELL = "katmar_bitcell_nominal"


def nominal_cell(path=ROOT / "cells" / "katmar_bitcell.sp"):
    """katmar_bitcell as NOMINAL_CELL with no mismatch (mm_ok=0 on every device): the model
    describes the mean cell, and one cell's own draw (8 % sigma of read current at ss_cold)
    would be judged as the model's error."""
    out, inside, devices = [], False, 0
    for ln in Path(path).read_text().splitlines():
        words = ln.split()
        if not words or ln.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "katmar_bitcell":
            inside = True
            out.append(" ".join([words[0], NOMINAL_CELL] + words[2:]))
        elif inside and words[0].lower().startswith(".ends"):
            out.append(f".ends {NOMINAL_CELL}")
            inside = False
        elif inside:
            if words[0][:1].lower() == "x" \
                    and any(w.lower() in ("sg13_lv_nmos", "sg13_lv_pmos") for w in words):
                ln += " mm_ok=0"
                devices += 1
            out.append(ln)
    if devices == 0 or inside or not out:
        raise BenchError(f"{path}: no katmar_bitcell subcircuit with devices to copy")
    return out
OTHER = run.COLS - len(READ_COLS)


def share(per15, cols):
    """`cols` columns' share of the column bench's load of 15 (run.OTHER_COLS_*)."""
    return f"{float(per15.rstrip('f')) * cols / 15:.4g}f"


# SAE: 4 timing SAs and the 2 columns' SAs here, the other 10 SAs' gates as transistors
# (as a 30 fF share of an estimate, SAE fired 16 ps early: 20 mV at code 0, Timing notes)
SAE_OTHER_SAS = run.COLS - 4 - len(READ_COLS)


def sa_reads(k):
    """(split, value read) of each of the four SAs in cycle k; values alternate by cycle."""
    return [(SA_SPLITS[j // 2], (k + j) % 2) for j in range(4)]


def split_pwl(values, vdd, low_when):
    """PWL of one SA input: vdd - split in the cycles where the read value is `low_when`."""
    pts = []
    for k, (split, value) in enumerate(values):
        level = vdd - split if value == low_when else vdd
        t = run.T0 + k * run.PERIOD - run.PERIOD / 2
        if k == 0:
            pts.append((0.0, level))
        else:
            pts += [(t, pts[-1][1]), (t + run.EDGE, level)]
    return run.pwl(pts)


def timing_deck(vdd, wires):
    ops = [run.Op("r", run.FAR_ROW) for _ in TIMING_CODES]
    lv, ncycles = run.input_levels(ops, ndata=0)
    b = [f"xra{i} A{i} CLK aq{i} vdd 0 katmar_reg" for i in range(4)]
    b += ["xrwe WE CLK weq vdd 0 katmar_reg", "xrce CE CLK ceq vdd 0 katmar_reg",
          "xctrl CLK ceq weq rdone pre_b wlen rwl sae wpulse vdd 0 katmar_ctrl",
          "xrep rwl TRIM0 TRIM1 TRIM2 pre_b rdone vdd 0 katmar_replica",
          "xdec aq0 aq1 aq2 aq3 wlen " + " ".join(f"wl{r}" for r in range(run.ROWS))
          + " vdd 0 katmar_decoder",
          "* two far columns: 16 cells (the read one nominal), precharge, write driver (idle),",
          "* SA, output latch",
          "* the other columns' gates on the wordlines and control nets"]
    b += nominal_cell()
    for j in READ_COLS:
        for r in range(run.ROWS):
            cell = NOMINAL_CELL if r == run.FAR_ROW else "katmar_bitcell"
            b.append(f"xc{j}_{r} cbl{j} cblb{j} wl{r} vdd 0 {cell}")
        b += [f"xpre{j} cbl{j} cblb{j} pre_b vdd katmar_precharge",
              f"xcbl{j} cbl{j} 0 cparasitic c={wires[f'BL{run.FAR_COL}']:.4g}",
              f"xcblb{j} cblb{j} 0 cparasitic c={wires[f'BLB{run.FAR_COL}']:.4g}",
              f"xwd{j} 0 wpulse cbl{j} cblb{j} vdd 0 katmar_wdrv",
              f"xcsa{j} cbl{j} cblb{j} sae cso{j} csob{j} vdd 0 katmar_sa",
              f"xcdo{j} cso{j} csob{j} sae cq{j} vdd 0 katmar_dout",
              f"xlcq{j} cqload{j} cq{j} vddb 0 sg13g2_inv_1",
              f"xccq{j} cq{j} 0 cparasitic c={run.Q_WIRE}"]
    for r in range(run.ROWS):
        if r != run.FAR_ROW:
            b.append(f"xcwl{r} wl{r} 0 cparasitic c={share(run.OTHER_COLS_WL, OTHER)}")
        b.append(f"xcww{r} wl{r} 0 cparasitic c={wires[f'WL{r}']:.4g}")
    # the far row's other cells as transistors, as on the column bench
    b += [f"xw{run.FAR_ROW}c{c} vdd vdd wl{run.FAR_ROW} vdd 0 katmar_bitcell"
          for c in range(OTHER)]
    b += run.other_sae_load(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), SAE_OTHER_SAS)
    b += [f"xcpre pre_b 0 cparasitic c={share(run.OTHER_COLS_PRE_B, OTHER)}",
          f"xcwp wpulse 0 cparasitic c={share(run.OTHER_COLS_WPULSE, OTHER)}",
          "* four SAs with their output latches: two splits, both read values"]
    reads = [sa_reads(k) for k in range(ncycles)]
    for j in range(4):
        col = [r[j] for r in reads]
        b += [f"vbls{j} bls{j} 0 {split_pwl(col, vdd, 0)}",
              f"vblbs{j} blbs{j} 0 {split_pwl(col, vdd, 1)}",
              f"xrl{j} bls{j} bl{j} 0 rppd w=1u l=1u", f"xrb{j} blbs{j} blb{j} 0 rppd w=1u l=1u",
              f"xcl{j} bl{j} 0 cparasitic c=20f", f"xcb{j} blb{j} 0 cparasitic c=20f",
              f"xsa{j} bl{j} blb{j} sae so{j} sob{j} vdd 0 katmar_sa",
              f"xdo{j} so{j} sob{j} sae q{j} vdd 0 katmar_dout",
              f"xlq{j} qload{j} q{j} vddb 0 sg13g2_inv_1",
              f"xcq{j} q{j} 0 cparasitic c={run.Q_WIRE}"]
    for i in range(3):
        levels = [(c >> i) & 1 for c in TIMING_CODES]
        b += [f"vtrim{i} trim{i}_src 0 {run.pwl(run.level_wave(levels, vdd))}",
              f"xbtrim{i} TRIM{i} trim{i}_src vddb 0 sg13g2_buf_1"]
    b += run.driver_lines(lv, ncycles, vdd, TIMING_PINS)
    ic = []
    for j in READ_COLS:
        # column j's far cell holds j, every other cell the opposite
        for r in range(run.ROWS):
            ic += run.cell_ic(f"xc{j}_{r}", j if r == run.FAR_ROW else 1 - j)
        ic += run.dout_ic(f"xcdo{j}", 1 - j)
    for j in range(4):
        ic += run.dout_ic(f"xdo{j}", 1 - reads[0][j][1])
    for c in range(OTHER):
        ic += run.cell_ic(f"xw{run.FAR_ROW}c{c}", c & 1)
    ic += run.periphery_ic("", [f"xra{i}" for i in range(4)] + ["xrwe", "xrce"])
    saves = (["v(clk)", f"v(wl{run.FAR_ROW})", "v(xrep.rwlf)", "v(rdone)", "v(xrep.rbl)",
              "v(sae)"] + [f"v({n}{j})" for j in range(4) for n in ("so", "sob", "q")]
             + [f"v({n}{j})" for j in READ_COLS for n in ("cbl", "cblb", "cq")])
    if replica_gate() != "rwlf":
        saves.append(gate_vector())
    tstop = run.T0 + ncycles * run.PERIOD
    deck = run.deck_text("Katmar model: registers, control, replica, decoder and two columns, "
                         "every code",
                         b, ic, saves, tstop, "model_timing.txt")
    return deck, saves, ncycles, reads


def gate_vector():
    """The reading cells' gate in the timing deck. A replica without RCWL gates its reading
    cells by RWLF itself: the bench then takes RWLF for both ends of the lead, t_lead = 0."""
    return f"v(xrep.{replica_gate()})"


def timing(vdd):
    deck, saves, ncycles, reads = timing_deck(vdd, run.column_wiring())
    spice(deck, "model_timing")
    tab = wave.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "model_timing.txt", saves)
    return timing_figures(tab, ncycles, reads, vdd, gate_vector())


def wl_rise(tab, tr, stop, vdd, name=f"v(wl{run.FAR_ROW})"):
    """One cycle's wordline from the clock edge to SAE's 50% point, the end of what a read's
    split sees (past it the read end kicks WL): (time from its 50% point, volts)."""
    t, v = tab["time"], tab[name]
    t50 = wave.crossing(t, v, vdd / 2, "rise", after=tr, before=stop)
    t_sae = wave.crossing(t, tab["v(sae)"], vdd / 2, "rise", after=t50, before=stop)
    inside = (t >= tr) & (t < t_sae)
    return (np.append(t[inside], t_sae) - t50,
            np.append(v[inside], wave.sample(t, v, t_sae)))


RECORD_BEFORE = 0.25e-9     # s of each cycle's record before WL15's 50% point
RECORD_AFTER = 0.3e-9       # and after SAE's
RECORD_STEP = 2e-12


def drive_record(tab, tr, t_wl, t_sae, stop, vdd, step=RECORD_STEP):
    """One cycle's WL15 and SAE on a uniform grid, time from WL15's 50% point, from before
    the wordline leaves 0 to past SAE's rise: the bitline deck's drive."""
    start = max(tr, t_wl - RECORD_BEFORE)
    end = min(stop, t_sae + RECORD_AFTER)
    ts = np.arange(start, end + step / 2, step)
    wl = np.interp(ts, tab["time"], tab[f"v(wl{run.FAR_ROW})"])
    sae = np.interp(ts, tab["time"], tab["v(sae)"])
    if wl[0] > 0.1 * vdd or sae[0] > 0.1 * vdd or sae[-1] < 0.9 * vdd:
        raise BenchError("timing deck: a cycle's WL15 or SAE record is not a rise from low")
    return {"t": ts - t_wl, "wl": wl, "sae": sae}


def timing_figures(tab, ncycles, reads, vdd, gate="v(xrep.rwlf)"):
    """Per-code and mean delays of the timing deck's record (cycle 0 is left out); the
    replica's delay runs from its reading cells' gate `gate` to RDONE."""
    t = tab["time"]
    half = vdd / 2
    edges = run.clock_edges(tab, ncycles, vdd)
    out = {"t_clk_wl": [], "t_bl": {}, "t_det": [], "v_trip": [], "t_sa": {s: [] for s in SA_SPLITS},
           "t_out": {0: [], 1: []}, "t_lead": [], "t_skew": [], "split": {}, "window": {},
           "record": {}, "column_errors": 0}
    for k in range(1, ncycles):
        tr, stop = edges[k], edges[k] + run.PERIOD

        def rise(name, after=tr):
            return wave.crossing(t, tab[name], half, "rise", after=after, before=stop)

        t_wl = rise(f"v(wl{run.FAR_ROW})")
        t_rwl = rise("v(xrep.rwlf)")
        t_gate = rise(gate)
        t_rd = rise("v(rdone)")
        t_sae = rise("v(sae)")
        out["t_clk_wl"].append(t_wl - tr)
        out["t_skew"].append(t_rwl - t_wl)
        out["t_lead"].append(t_rwl - t_gate)
        out["t_bl"][TIMING_CODES[k]] = t_rd - t_gate
        out["window"][TIMING_CODES[k]] = t_sae - t_wl
        # the columns' split at SAE, signed: positive when the cell's side is the lower
        got = []
        for j in READ_COLS:
            low, high = (f"v(cbl{j})", f"v(cblb{j})") if j == 0 else (f"v(cblb{j})", f"v(cbl{j})")
            got.append(wave.sample(t, tab[high], t_sae) - wave.sample(t, tab[low], t_sae))
            q = wave.sample(t, tab[f"v(cq{j})"], stop - 0.3e-9)
            out["column_errors"] += (q > half) != bool(j)
        out["split"][TIMING_CODES[k]] = got
        out["record"][TIMING_CODES[k]] = drive_record(tab, tr, t_wl, t_sae, stop, vdd)
        out["t_det"].append(t_sae - t_rd)
        out["v_trip"].append(wave.sample(t, tab["v(xrep.rbl)"], t_rd))
        for j, (split, value) in enumerate(reads[k]):
            low = f"v(so{j})" if value == 0 else f"v(sob{j})"
            t_so = wave.crossing(t, tab[low], half, "fall", after=t_sae, before=stop)
            t_q = wave.crossing(t, tab[f"v(q{j})"], half, "rise" if value else "fall",
                                after=tr, before=stop)
            end = wave.sample(t, tab[f"v(q{j})"], stop - 0.3e-9)
            if (end > half) != bool(value):
                raise BenchError(f"timing deck, cycle {k}: SA {j} read {1 - value}, not {value}")
            out["t_sa"][split].append(t_so - t_sae)
            if split == SA_SPLITS[-1]:
                # from a latch near its trip SO falls slowly and Q lags it more
                out["t_out"][value].append(t_q - t_so)
    if sorted(out["t_bl"]) != FIT_CODES:
        raise BenchError("timing deck: a code has no replica delay")
    lo, hi = SA_SPLITS
    t_lo, t_hi = np.mean(out["t_sa"][lo]), np.mean(out["t_sa"][hi])
    tau = (t_lo - t_hi) / math.log(hi / lo)
    if tau < 0:
        raise BenchError("timing deck: the SA resolves the larger split more slowly")
    # the wordline's shape from the longest read
    last = max(range(1, ncycles), key=lambda k: TIMING_CODES[k])
    return {"t_clk_wl": float(np.mean(out["t_clk_wl"])),
            "t_skew": float(np.mean(out["t_skew"])),
            "t_lead": float(np.mean(out["t_lead"])),
            "wl": wl_rise(tab, edges[last], edges[last] + run.PERIOD, vdd),
            "t_bl": {c: out["t_bl"][c] for c in FIT_CODES},
            "split": {c: out["split"][c] for c in FIT_CODES},
            "window": {c: out["window"][c] for c in FIT_CODES},
            "record": {c: out["record"][c] for c in FIT_CODES},
            "column_errors": int(out["column_errors"]),
            "t_det": float(np.mean(out["t_det"])),
            "t_det_code": {c: out["t_det"][TIMING_CODES.index(c, 1) - 1] for c in FIT_CODES},
            "v_rbl_rdone": float(np.mean(out["v_trip"])),
            "t_sa": float(t_hi), "dv_sa": hi, "tau_sa": float(tau),
            "t_out": float(max(np.mean(out["t_out"][0]), np.mean(out["t_out"][1]))),
            "t_out_rise": float(np.mean(out["t_out"][1])),
            "t_out_fall": float(np.mean(out["t_out"][0]))}


# ---- the detector's trip point: RBL forced down, DC ---------------------------------

def detector_deck(vdd):
    body = ["vdd vdd 0 {vdd}", "vforce rbl_src 0 {vdd}",
            "xbrwl rwl 0 vdd 0 sg13g2_buf_2", "xbpre pre_b vdd vdd 0 sg13g2_buf_2",
            "xrep rwl 0 0 0 pre_b rdone vdd 0 katmar_replica",
            "rforce rbl_src xrep.rbl 1e-3"]
    ctl = [f"dc vforce {vdd:.4f} 0 {-vdd / 240:.5e}",
           f"meas dc v_trip_dc when v(rdone)={vdd / 2:.5f} rise=1",
           'echo "v_trip_dc = $&v_trip_dc"']
    return plain_deck("Katmar model: replica detector's trip point, RBL forced", body, ctl,
                      ".option klu")


def detector(vdd):
    log = spice(detector_deck(vdd), "model_detector")
    v = run.log_value(log, "v_trip_dc")
    if not 0 < v < vdd:
        raise BenchError(f"detector trip point {v:g} V lies outside the supply")
    return v


# ---- the far column's bitline: its capacitance from one cell's charge -----------------

BL_WL_AT = 0.65e-9         # WL15's 50% point


PWL_TOL = 0.5e-3            # V: a record point is kept where a straight line misses it by more


def thin(t, v, tol=PWL_TOL):
    """The points of a record that a piecewise line needs to follow it within `tol`: the
    source's breakpoints force the simulator's steps, so a flat stretch keeps none."""
    keep, k = [0], 0
    while k < len(t) - 1:
        j = k + 1
        while j + 1 < len(t):
            line = v[k] + (v[j + 1] - v[k]) * (t[k + 1:j + 1] - t[k]) / (t[j + 1] - t[k])
            if np.max(np.abs(line - v[k + 1:j + 1])) > tol:
                break
            j += 1
        keep.append(j)
        k = j
    return np.asarray(t)[keep], np.asarray(v)[keep]


def record_pwl(t, v, at=BL_WL_AT, per_line=8):
    """PWL source text of a record (time from WL15's 50% point) placed at `at`, on
    continuation lines."""
    t, v = thin(np.asarray(t, float), np.asarray(v, float))
    pts = [(0.0, v[0])] + [(at + x, y) for x, y in zip(t, v)]
    if pts[1][0] <= 0:
        raise BenchError("bitline deck: a record starts before the deck")
    words = [f"{x:.6e} {y:.5g}" for x, y in pts]
    lines = ["+ " + " ".join(words[k:k + per_line]) for k in range(0, len(words), per_line)]
    return "\n".join(["pwl("] + lines + ["+ )"])


def bitline_deck(wires, rec, tag):
    """The far column read by one cell through an ammeter, its WL15 and SAE driven by the
    timing deck's own record of one code: the window and both edges are that code's."""
    b = ["vpre pre_i 0 pwl(0 0 0.2n 0 0.3n {vdd})",
         "xbpre pre_b pre_i vdd 0 sg13g2_buf_4",
         "* WL15 and SAE from the timing deck's record of this code"]
    b += [f"vwl wl{run.FAR_ROW} 0 " + record_pwl(rec["t"], rec["wl"]),
          "vsae sae 0 " + record_pwl(rec["t"], rec["sae"])]
    b += ["xbwlo wlo 0 vdd 0 sg13g2_buf_2",
          "xbwp wpulse 0 vdd 0 sg13g2_buf_2",
          "* the read cell, nominal, through an ammeter"] + nominal_cell() + [
         f"vam bl blc{run.FAR_ROW} 0",
         f"xcol{run.FAR_ROW} blc{run.FAR_ROW} blb wl{run.FAR_ROW} vdd 0 {NOMINAL_CELL}"]
    for r in range(run.ROWS - 1):
        b.append(f"xcol{r} bl blb wlo vdd 0 katmar_bitcell")
    b += ["xpre bl blb pre_b vdd katmar_precharge",
          f"xcbl bl 0 cparasitic c={wires[f'BL{run.FAR_COL}']:.4g}",
          f"xcblb blb 0 cparasitic c={wires[f'BLB{run.FAR_COL}']:.4g}",
          "xwd 0 wpulse bl blb vdd 0 katmar_wdrv",
          "xsa bl blb sae so sob vdd 0 katmar_sa",
          "xdo so sob sae q vdd 0 katmar_dout"]
    ic = run.cell_ic(f"xcol{run.FAR_ROW}", 0)
    for r in range(run.ROWS - 1):
        ic += run.cell_ic(f"xcol{r}", 1)
    ic += run.dout_ic("xdo", 1)
    saves = ["v(bl)", "v(blb)", f"v(wl{run.FAR_ROW})", "v(sae)", "i(vam)"]
    tstop = BL_WL_AT + rec["t"][-1]
    return run.deck_text("Katmar model: the far column's bitline read by one cell, WL15 and "
                         "SAE from the timing deck", b, ic, saves, tstop, f"{tag}.txt"), saves


def bitline(vdd, records):
    """The split at SAE against the cell's charge, one deck a timing record."""
    reads = []
    for k, rec in enumerate(records):
        tag = f"model_bitline{k}"
        deck, saves = bitline_deck(run.column_wiring(), rec, tag)
        spice(deck, tag)
        reads.append(bitline_figures(wave.read_wrdata(Path(os.environ["SIGNOFF_DIR"])
                                                      / f"{tag}.txt", saves), vdd))
    return {"reads": reads, "c_bl_node": bl_node(reads)}


def bl_node(reads):
    """BL's own capacitance, charge / BL's fall, from the longest read."""
    last = max(reads, key=lambda r: r["window"])
    if last["charge"] <= 0 or last["drop"] <= 0:
        raise BenchError("bitline deck: the cell does not discharge BL")
    return last["charge"] / last["drop"]


def bitline_figures(tab, vdd):
    """One read: the charge the cell drew up to SAE's 50% point and the split V(BLB) - V(BL)
    there; BL's own fall over that time; WL15 50% to SAE 50%, and the wordline up to SAE."""
    t = tab["time"]
    t_wl = wave.crossing(t, tab[f"v(wl{run.FAR_ROW})"], vdd / 2, "rise")
    t_sae = wave.crossing(t, tab["v(sae)"], vdd / 2, "rise")
    start = t_wl - 0.2e-9
    if t_sae <= start:
        raise BenchError("bitline deck: SAE rose before the wordline")
    charge = run.average_current(t, tab["i(vam)"], start, t_sae) * (t_sae - start)
    split = wave.sample(t, tab["v(blb)"], t_sae) - wave.sample(t, tab["v(bl)"], t_sae)
    drop = wave.sample(t, tab["v(bl)"], start) - wave.sample(t, tab["v(bl)"], t_sae)
    # a read that ends as WL15 crosses 50% has barely begun: WL's kick may still lift BL
    end = max(t_sae, t_wl + 1e-12)
    inside = (t >= start) & (t < end)
    wl = (np.append(t[inside], end) - t_wl,
          np.append(tab[f"v(wl{run.FAR_ROW})"][inside],
                    wave.sample(t, tab[f"v(wl{run.FAR_ROW})"], end)))
    return {"charge": charge, "split": split, "drop": drop, "window": t_sae - t_wl, "wl": wl}


# ---------------------------------------------------------------------------------------
# The bench
# ---------------------------------------------------------------------------------------


def model_params(vdd, sa, cell, tim, bl, v_trip, wlc):
    t_rise, _ = km.ramp_from_wave(*tim["wl"], vdd, wlc["v_wl_on"], wlc["alpha_wl"])
    base = km.Params(vdd=vdd, v_trip=v_trip, nr=replica_cells(), c_rbl=1.0, c0=1.0,
                     c_bl=1.0, dv_sae=0.0, c_bl_node=bl["c_bl_node"],
                     **{f"bl_q{k}": float(k) for k in range(1, km.BL_READS + 1)},
                     **{f"bl_bend{k}": 0.0 for k in range(1, km.BL_READS + 1)},
                     droop=wlc["droop"],
                     i_cell=float(np.mean(cell["i_read"])),
                     i_cell_sigma=float(np.std(cell["i_read"], ddof=1)),
                     t_clk_wl=tim["t_clk_wl"], t_skew=tim["t_skew"], t_lead=tim["t_lead"],
                     t_wl_rise=t_rise, v_wl_on=wlc["v_wl_on"], alpha_wl=wlc["alpha_wl"],
                     t_det=tim["t_det"], t_sa=tim["t_sa"],
                     dv_sa=tim["dv_sa"], tau_sa=tim["tau_sa"], t_out=tim["t_out"],
                     offset_mean=sa["mean"], offset_sigma=sa["sigma"],
                     snm_mean=float(np.mean(cell["snm"])),
                     snm_sigma=float(np.std(cell["snm"], ddof=1)),
                     wm_mean=float(np.mean(cell["wm"])), wm_sigma=float(np.std(cell["wm"], ddof=1)))
    # RBL's slope at the detector lengthens t_det with the code: the fit carries it
    c_rbl, c0, resid = km.fit_replica(base, FIT_CODES, replica_delays(tim))
    c_bl, dv_sae, q, bend, bl["resid"] = km.fit_bitline(model_charges(base, bl["reads"]),
                                                        [r["split"] for r in bl["reads"]])
    return km.with_inputs(base, c_rbl=c_rbl, c0=c0, c_bl=c_bl, dv_sae=dv_sae,
                          **{f"bl_q{k + 1}": float(x) for k, x in enumerate(q)},
                          **{f"bl_bend{k + 1}": float(x) for k, x in enumerate(bend)}), resid


def model_charges(p, reads):
    """Each bitline read's charge as the model reckons it: the mean cell's current over that
    deck's own wordline (its ramp of the same charge) up to its SAE, with the droop. The read
    cell is nominal, so what the model leaves out of the charge (the cell's inner node
    charging as WL rises, the power law's misfit) goes into C_BL and dv_sae."""
    # one wordline in every read: its ramp from the longest, which sees it to its top
    longest = max(reads, key=lambda r: r["window"])
    rise, _ = km.ramp_from_wave(*longest["wl"], p.vdd, p.v_wl_on, p.alpha_wl)
    q = km.with_inputs(p, t_wl_rise=rise)
    return [float(km.charge_at(q, r["window"])) for r in reads]


def replica_delays(tim):
    """Each FIT_CODES code's RWL-to-RDONE delay plus its t_det's excess over their mean, so
    that the model's t_bl(c) + t_det follows each code's RDONE-to-SAE too."""
    t_det = np.array([tim["t_det_code"][c] for c in FIT_CODES])
    return list(np.array([tim["t_bl"][c] for c in FIT_CODES]) + t_det - t_det.mean())


SHARE_TABLE = "first_code_share.csv"


def share_lines(p, table):
    """Prints each code's share and writes them to `table` (CSV)."""
    p_le, share, never = km.share_table(p)
    rows = [("code", "p_array", "p_first_le", "share")]
    for c in range(km.CODES):
        report(f"p_first_le_code{c}", p_le[c], "{:.6g}")
        report(f"share_first_code{c}", share[c], "{:.4g}")
        rows.append((str(c), f"{km.p_array(p, c):.6g}", f"{p_le[c]:.6g}", f"{share[c]:.6g}"))
    report("share_never", never, "{:.4g}")
    rows.append(("never", "", "", f"{never:.6g}"))
    table.write_text("".join(",".join(r) + "\n" for r in rows))


def read_share_table(path):
    """{code: share} and the never share of a SHARE_TABLE; BenchError when it is not one."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no share table")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "code,p_array,p_first_le,share" or len(lines) != km.CODES + 2:
        raise BenchError(f"{path}: not a share table of codes 0..{km.CODES - 1} and never")
    shares = []
    for c, line in enumerate(lines[1:]):
        cells = line.split(",")
        want = str(c) if c < km.CODES else "never"
        try:
            if len(cells) != 4 or cells[0] != want:
                raise ValueError
            shares.append(float(cells[3]))
        except ValueError:
            raise BenchError(f"{path}: row {c + 2} is not code {want}'s share") from None
    shares = np.array(shares)
    if not np.all(np.isfinite(shares)) or np.any(shares < 0) or abs(shares.sum() - 1) > 1e-4:
        raise BenchError(f"{path}: the shares are not a distribution")
    return shares[:-1], float(shares[-1])


def column_read(code, value, vdd, tag, timed):
    """run.column_case (write `value` into the far cell, every other cell and Q holding the
    opposite, then read it), its read timed or not; each read's split at SAE is kept."""
    res = run.column_case(code, value, vdd, tag, timed)
    if len(res["splits"]) != 1:
        raise BenchError(f"{tag}: no split at SAE")
    return res


def procedure(vdd, read=column_read):
    """The procedure (run.first_passing_code): codes from 0 upward, stopping at the first
    that reads both values right. Returns the first passing code (8 if none), the split
    it is known by (the smaller at the first pass, else the best smaller split seen), and
    {code: [split reading 0, split reading 1]} of every code run."""
    splits, best = {}, None
    for code in range(km.CODES):
        ok = True
        splits[code] = []
        for value in (0, 1):
            res = read(code, value, vdd, f"column_code{code}_v{value}", False)
            splits[code].append(res["splits"][0])
            ok = ok and not (res["bit_errors"] or res["wl_errors"])
        smaller = min(splits[code])
        print(f"# column bench code {code}: {'pass' if ok else 'fail'}, smaller split "
              f"{smaller * 1e3:.1f} mV")
        best = smaller if best is None else max(best, smaller)
        if ok:
            return code, smaller, splits
    return km.CODES, best, splits


def transistor_access(code, vdd, read=column_read):
    """CLK to Q of the far cell on the column bench at `code`, the slower of reading 0 and 1,
    and the split at SAE reading 0 and reading 1."""
    times, splits = [], []
    for value in (0, 1):
        res = read(code, value, vdd, f"column_prog{code}_v{value}", True)
        if res["bit_errors"] or res["wl_errors"]:
            raise BenchError(f"column bench: reading {value} fails at the programmed code {code}")
        times += [tm["t_access"] for tm in res["timed"]]
        splits += [tm["bl_split"] for tm in res["timed"]]
    if len(times) != 2:
        raise BenchError("column bench: a timed read is missing")
    return max(times), splits


SPLIT_CODES = (0, 1, 2)
BITLINE_CODES = tuple(FIT_CODES)


def split_error(model, transistors, codes=SPLIT_CODES):
    """Largest |model - transistors| split over `codes` (V) and its code; `model` {code:
    split}, `transistors` {code: [split reading 0, split reading 1]}, whose mean the model
    is held to: the model describes the mean cell, and each read is one half-cell's draw."""
    worst = None
    for c in codes:
        if c not in model or len(transistors.get(c, ())) != 2:
            raise BenchError(f"no model and two transistor splits at code {c}")
        values = [model[c]] + list(transistors[c])
        if not all(math.isfinite(v) for v in values):
            raise BenchError(f"a split at code {c} is not a number")
        err = abs(model[c] - float(np.mean(transistors[c])))
        if worst is None or err > worst[0]:
            worst = (err, c)
    return worst


def run_folder():
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    return str(work.relative_to(ROOT)) if work.is_relative_to(ROOT) else str(work)


def bench(vdd):
    print(f"# run: corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
          f"seed {os.environ.get('SIGNOFF_SEED', '?')}, {vdd:g} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C; {run_folder()}")
    print(f"# replica: reading cells gated by {replica_gate().upper()}"
          + ("" if replica_gate() == "rcwl" else "; no lead node, so t_lead = 0"))
    sa = sa_offset(vdd)
    cell = cells(vdd)
    wlc = wl_current(vdd)
    tim = timing(vdd)
    # the bitline's reads: each code's own WL15 and SAE
    bl = bitline(vdd, [tim["record"][c] for c in BITLINE_CODES])
    v_trip = detector(vdd)
    p, resid = model_params(vdd, sa, cell, tim, bl, v_trip, wlc)
    print("# model inputs")
    for line in km.input_lines(p):
        print(line)
    print("# block figures")
    for c in FIT_CODES:
        report(f"t_bl_sim_code{c}_ns", tim["t_bl"][c] * 1e9)
    report("t_bl_fit_resid_ps", resid * 1e12)
    report("v_rbl_at_rdone_v", tim["v_rbl_rdone"])
    report("t_out_rise_ns", tim["t_out_rise"] * 1e9)
    report("t_out_fall_ns", tim["t_out_fall"] * 1e9)
    report("sa_offset_maxabs_mv", sa["maxabs"] * 1e3)
    for c, r in zip(BITLINE_CODES, bl["reads"]):
        report(f"bitline_window_code{c}_ps", r["window"] * 1e12)
        report(f"bitline_split_code{c}_mv", r["split"] * 1e3)
        report(f"bitline_charge_code{c}_fc", r["charge"] * 1e15)
    report("bitline_bend_max_mv", bl["resid"] * 1e3)
    report("snm_min_mv", float(np.min(cell["snm"])) * 1e3)
    report("wm_min_mv", float(np.min(cell["wm"])) * 1e3)
    report("wl_current_fit_resid_pct", wlc["fit_resid"] * 100)
    report("wl_loss_ps", km.wl_loss(p) * 1e12)
    print("# model against code")
    for c in range(km.CODES):
        if km.dv(p, c) > 0:
            report(f"t_access_model_code{c}_ns", km.t_access(p, c) * 1e9)
        else:
            print(f"# code {c}: no split at SAE, so no access time")
        report(f"window_model_code{c}_ns", km.window(p, c) * 1e9)
        report(f"dv_model_code{c}_mv", km.dv(p, c) * 1e3)
        report(f"p_fail_bit_code{c}", km.p_bit(p, c), "{:.4g}")
        report(f"p_fail_array_code{c}", km.p_array(p, c), "{:.4g}")
        report(f"log10_p_fail_array_code{c}", km.log_p_array(p, c) / math.log(10))
    report("first_code_model", km.first_code(p), "{:d}")
    print("# the split's parts")
    report("replica_term_c0_mv", km.replica_term(p, 0) * 1e3)
    report("trim_step_mv", km.trim_step(p) * 1e3)
    report("floor_mv", km.floor(p) * 1e3)
    print("# share of parts by first passing code (model)")
    share_lines(p, Path(os.environ["SIGNOFF_DIR"]) / SHARE_TABLE)
    report("first_code0_share_pct", (1 - km.p_array(p, 0)) * 100)
    print("# transistors: the procedure on the replica-and-one-column bench")
    first, split, splits = procedure(vdd)
    code = run.programmed(first)
    report("first_code", first, "{:d}")
    report("first_code_split_mv", split * 1e3)
    report("programmed_code", code, "{:d}")
    t_tr, prog_splits = transistor_access(code, vdd)
    t_mo = km.t_access(p, code)
    report("t_access_transistor_ns", t_tr * 1e9)
    report("t_access_model_ns", t_mo * 1e9)
    report("bl_split_transistor_mv", min(prog_splits) * 1e3)
    report("bl_split_model_mv", km.dv(p, code) * 1e3)
    report("access_error_pct", abs(t_mo - t_tr) / t_tr * 100)
    print("# the split at SAE: model against the timing deck's two columns (mean of their "
          "reads of 0 and 1)")
    splits = tim["split"]
    report("column_read_errors", tim["column_errors"], "{:d}")
    for c in FIT_CODES:
        for v in READ_COLS:
            report(f"split_transistor_code{c}_read{v}_mv", splits[c][v] * 1e3)
        report(f"split_transistor_code{c}_mv", float(np.mean(splits[c])) * 1e3)
        report(f"split_model_code{c}_mv", km.dv(p, c) * 1e3)
    err, worst = split_error({c: km.dv(p, c) for c in SPLIT_CODES}, splits)
    report("split_error_code", worst, "{:d}")
    report("split_error_max_mv", err * 1e3)
    for name, sec in run.SECONDS.items():
        print(f"# {name}: {sec:.0f} s" + (f", {CPU[name]:.0f} s CPU" if name in CPU else ""))
    print(f"# CPU of every deck: {children_cpu():.0f} s")


def bench_sa(vdd):
    """The offset deck alone (the model fault's check)."""
    sa = sa_offset(vdd)
    report("sa_offset_mean_mv", sa["mean"] * 1e3)
    report("sa_offset_sigma_mv", sa["sigma"] * 1e3)
    report("sa_offset_maxabs_mv", sa["maxabs"] * 1e3)
    report("sa_unresolved", sa["unresolved"], "{:d}")


SIGMA_BUDGET_MV = 12.0       # architecture, "Budgets"
SAYS = "SA offset sigma above the 12 mV budget"


def budget(folder):
    """0 when every model_sa run under `folder` printed a sigma within budget; else 1, with
    SAYS when a sigma is over it."""
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        print(f"model_bench.py: no command.log under {folder}", file=sys.stderr)
        return 1
    over = False
    for log in logs:
        try:
            sigma = run.log_value(log, "sa_offset_sigma_mv")
        except BenchError as exc:
            print(f"model_bench.py: {exc}", file=sys.stderr)
            return 1
        print(f"{log}: sa_offset_sigma_mv = {sigma:.3f}")
        over = over or sigma > SIGMA_BUDGET_MV
    if over:
        print(SAYS)
        return 1
    return 0


def main(argv):
    if len(argv) == 3 and argv[1] == "budget":
        return budget(argv[2])
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "sa"):
        raise SystemExit(USAGE)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise SystemExit(f"model_bench.py: {key} is not set; signoff runs this bench")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if len(argv) == 2:
        bench_sa(vdd)
    else:
        bench(vdd)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, SpiceRunError, wave.WaveError, OffsetError, km.ModelError) as exc:
        print(f"model_bench.py: {exc}", file=sys.stderr)
        sys.exit(1)
