#!/usr/bin/env python3
"""Katmar's command benches: trim procedure, then the macro at the programmed code.

    build/venv/bin/python benches/run.py BENCH

BENCH: access, checkerboard, checkerboard_edges, checkerboard_code2, supply, standby, powerup,
demo (`make sim`), trial (cost trial). signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD. Exits non-zero on an ngspice error, the transient fallback, a missing or
malformed waveform or measure, or a wrong read bit.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wave  # noqa: E402
from measure.spicelog import SpiceRunError, check_log  # noqa: E402

ROWS = 16
COLS = 16
FAR_ROW = 15
FAR_COL = 15
PERIOD = 10e-9          # 100 MHz, the supply row's rate
T0 = 2e-9               # first clock edge
EDGE = 100e-12          # source edges
Q_WIRE = "10f"          # Q wire (architecture, "Ports of the macro")
# column bench: the other 15 columns' gates, about 1.5 fF/um
OTHER_COLS_PRE_B = "30f"
OTHER_COLS_WPULSE = "45f"
OTHER_COLS_WL = "15f"   # 30 access gates, about 0.5 fF each


class BenchError(RuntimeError):
    """A bench could not produce its figures."""


@dataclass
class Op:
    """One clock cycle: 'w' writes data to addr, 'r' reads addr, 'n' is a no-op (CE = 0)."""
    kind: str
    addr: int = 0
    data: int = 0
    timed: bool = False


def bits(value, n=COLS):
    return [(value >> i) & 1 for i in range(n)]


def pwl(points):
    """ngspice PWL text for [(time, volts), ...] with strictly rising times."""
    if len(points) == 1:
        points = [points[0], (1e-6, points[0][1])]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def level_wave(levels, vdd, t0=T0):
    """PWL points for a logic input: levels[k] is the value set for cycle k, applied half a
    period before its rising clock edge, with EDGE-long ramps."""
    pts = [(0.0, vdd if levels[0] else 0)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t0 + k * PERIOD - PERIOD / 2
            pts.append((t, vdd if levels[k - 1] else 0))
            pts.append((t + EDGE, vdd if levels[k] else 0))
    return pts


def clock_wave(ncycles, vdd, t0=T0):
    pts = [(0.0, 0)]
    for k in range(ncycles):
        t = t0 + k * PERIOD
        pts += [(t - EDGE / 2, 0), (t + EDGE / 2, vdd),
                (t + PERIOD / 2 - EDGE / 2, vdd), (t + PERIOD / 2 + EDGE / 2, 0)]
    return pts


def input_levels(ops, ndata=COLS):
    """Per-cycle levels of CE, WE, A0..3 and D0..; one cycle an op, none added."""
    seq = list(ops)
    lv = {"CE": [], "WE": []}
    lv.update({f"A{i}": [] for i in range(4)})
    lv.update({f"D{c}": [] for c in range(ndata)})
    prev = Op("n")
    for op in seq:
        lv["CE"].append(1 if op.kind in "wr" else 0)
        lv["WE"].append(1 if op.kind == "w" else 0)
        keep = op if op.kind in "wr" else prev
        for i in range(4):
            lv[f"A{i}"].append((keep.addr >> i) & 1)
        data = op.data if op.kind == "w" else (prev.data if prev.kind == "w" else 0)
        for c in range(ndata):
            lv[f"D{c}"].append((data >> c) & 1)
        if op.kind in "wr":
            prev = op
    return lv, len(seq)


def driver_lines(lv, ncycles, vdd, pins, t0=T0):
    """Each input through a kit buffer from a PWL source (bench supply vddb)."""
    out = [f"vclk clk_src 0 {pwl(clock_wave(ncycles, vdd, t0))}",
           "xbclk CLK clk_src vddb 0 sg13g2_buf_4"]
    for pin in pins:
        out.append(f"v{pin.lower()} {pin.lower()}_src 0 {pwl(level_wave(lv[pin], vdd, t0))}")
        out.append(f"xb{pin.lower()} {pin} {pin.lower()}_src vddb 0 sg13g2_buf_1")
    return out


def trim_lines(code):
    out = []
    for i in range(3):
        level = "{vdd}" if (code >> i) & 1 else "0"
        out.append(f"vtrim{i} trim{i}_src 0 {level}")
        out.append(f"xbtrim{i} TRIM{i} trim{i}_src vddb 0 sg13g2_buf_1")
    return out


REG_STATE = {"s": 0, "sb": 1}          # katmar_reg, katmar_regw: slave latch holding Q = 0
CTRL_STATE = {"act": 0, "actb": 1}     # katmar_ctrl cycle latch idle


def state_ic(path, state):
    return [f".ic v({path}.{node})={('{vdd}' if lvl else '0')}" for node, lvl in state.items()]


def periphery_ic(prefix, regs):
    """Start states of the registers (Q = 0) and of the control's cycle latch (idle)."""
    ic = []
    for r in regs:
        ic += state_ic(f"{prefix}{r}", REG_STATE)
    return ic + state_ic(f"{prefix}xctrl", CTRL_STATE)


def cell_ic(path, value, sep="."):
    """.ic on a bit cell holding `value` on its BL side, .nodeset on its stack mid-nodes;
    sep "_" in a flat array."""
    q, qb = ("{vdd}", "0") if value else ("0", "{vdd}")
    # the 1 side's mid-node: only its feedback NMOS drives it
    vnl, vnr = ("{0.5*vdd}", "0") if value else ("0", "{0.5*vdd}")
    return [f".ic v({path}{sep}q)={q} v({path}{sep}qb)={qb}",
            f".nodeset v({path}{sep}vnl)={vnl} v({path}{sep}vnr)={vnr}"]


def joined_lines(netlist_text):
    """A netlist's lines with continuations joined."""
    lines = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def array_lines(netlist_text):
    """The katmar_array subcircuit's lines, continuations joined, lower case."""
    lines = joined_lines(netlist_text)
    inside = found = False
    body = []
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "katmar_array"
            found = found or inside
        elif words[0].startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    if not found:
        raise BenchError("the cells netlist has no katmar_array subcircuit")
    return body


def array_sep(netlist_text):
    """Separator of a cell's inner nets below katmar_array: "." when the array instantiates
    katmar_bitcell (schematic), "_" when it is flat (extracted: x1/n becomes x1_n)."""
    for words in array_lines(netlist_text):
        if words[0].startswith("x"):
            cell = [w for w in words[1:] if "=" not in w]
            if cell and cell[-1] == "katmar_bitcell":
                return "."
    return "_"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_value(text):
    t = text.lower().split("=")[-1]
    try:
        if t[-1:] in SCALE:
            return float(t[:-1]) * SCALE[t[-1]]
        return float(t)
    except ValueError:
        raise BenchError(f"unreadable capacitor value {text!r}") from None


def array_wiring(netlist_text, nets):
    """Total wiring capacitance (F) on each of `nets` in the extracted katmar_array: every
    capacitor with the net on one side, coupling counted to ground."""
    want = {n.lower(): 0.0 for n in nets}
    seen = False
    for words in array_lines(netlist_text):
        if words[0].startswith("c") and len(words) >= 4:
            seen = True
            value = spice_value(words[3])
            for node in words[1:3]:
                if node in want:
                    want[node] += value
    if not seen:
        raise BenchError("katmar_array has no wiring capacitance: the cells netlist holds "
                         "the schematic, not the extracted layout")
    missing = [n for n in nets if want[n.lower()] <= 0]
    if missing:
        raise BenchError(f"no wiring capacitance on {', '.join(missing)}")
    return {n: want[n.lower()] for n in nets}


def netlist_sep():
    """array_sep of $SIGNOFF_NETLIST."""
    return array_sep(Path(os.environ["SIGNOFF_NETLIST"]).read_text())


def column_wiring():
    """The far column's and every row's wiring in $SIGNOFF_NETLIST's extracted array."""
    nets = [f"BL{FAR_COL}", f"BLB{FAR_COL}"] + [f"WL{r}" for r in range(ROWS)]
    return array_wiring(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), nets)


# KLU: operating point 4x faster. Gear: trapezoidal runs stopped on "timestep too small"
# at a register's clock node (4 of 48); Gear costs about 40% more points. rshunt: 1 Tohm
# from every node to ground (about 1 pA each), without which gmin stepping failed on the
# extracted array in 2 of 50 operating points. noopiter: straight to gmin stepping; the
# direct Newton never converged with 256 cells held by .ic and cost 100 full iterations.
# A deck run with start guesses drops noopiter: its direct Newton converges.
SPICE_OPTIONS = ".option klu method=gear rshunt=1e12 noopiter"
SUPPLY = ["vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}"]


def deck_text(title, body, ic, saves, tstop, table=None, supply=SUPPLY, measures=()):
    # katmar_array comes from the netlist: a later include would put the schematic back
    inc = [f'.include "{os.environ["SIGNOFF_HEADER"]}"',
           f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
           f'.include "{ROOT / "cells" / "katmar.sp"}"']
    ctl = [SPICE_OPTIONS, ".control", "set num_threads=1",
           "set wr_singlescale", "set wr_vecnames",
           "save " + " ".join(saves),
           f"tran {PERIOD / 10:.3e} {tstop:.6e}"]   # tstep: largest step, 1 ns
    if table:
        ctl.append("wrdata " + table + " " + " ".join(saves))
    ctl += list(measures) + ["let npts = length(time)", 'echo "tran_points = $&npts"', ".endc"]
    return "\n".join([title] + inc + list(supply) + body + ic + ctl + [".end", ""])


def run_ngspice(deck, name, guess=False):
    """Run one deck in SIGNOFF_DIR; return the path of its log. Fails on any problem.
    guess: first an operating point with no start state, whose node voltages become the held
    operating point's start guesses (start_guess)."""
    if guess:
        deck = guessed_deck(deck, name)
    return run_deck(deck, name)


def run_deck(deck, name):
    work = Path(os.environ["SIGNOFF_DIR"])
    sp = work / f"{name}.sp"
    log = work / f"{name}.log"
    sp.write_text(deck)
    start = time.monotonic()
    with open(log, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", str(sp)], cwd=work, stdout=fh,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    SECONDS[name] = time.monotonic() - start
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    print(f"# {name}: {CPU_SECONDS[name]:.1f} s CPU, {SECONDS[name]:.0f} s wall")
    check_log(log, proc.returncode)
    return log


SECONDS = {}       # wall time a deck, printed only
CPU_SECONDS = {}   # its ngspice process's CPU time, printed only


# ---------------------------------------------------------------------------------------
# Start guesses. With 256 cells held by .ic the operating point falls to gmin stepping: 2 to 6
# minutes a macro deck. With no start state it takes under a minute, and from its node
# voltages, given as .nodeset, the held operating point converges directly. The .ic still
# sets every held node; the guesses only shorten the search.
# ---------------------------------------------------------------------------------------

IC_ITEM = re.compile(r"v\(([^)\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)
GUESSES_A_LINE = 8


# Free operating point: direct Newton, gmin and source stepping, and no transient operating
# point (a step of 0 deselects it): that fallback ran over 45 minutes at -40 C with nothing
# held, and its result is refused anyway.
FREE_OPTRAN = "optran 1 1 1 0 0 0"


def op_deck(deck, table, header=None):
    """`deck` with no .ic or .nodeset, its control an operating point that prints every node;
    header: (path included by the deck, path to include in its place)."""
    keep = []
    in_control = False
    for line in deck.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif not (in_control or low == ".end" or low.startswith((".ic ", ".nodeset "))):
            if header and line.strip() == f'.include "{header[0]}"':
                line = f'.include "{header[1]}"'
            keep.append(line)
    if header and f'.include "{header[1]}"' not in keep:
        raise BenchError(f"the deck does not include {header[0]}")
    return "\n".join(keep + [".control", "set num_threads=1", FREE_OPTRAN, "op",
                             f"print all > {table}", ".endc", ".end", ""])


def nominal_header(text):
    """A corner header's text with each mismatch library section (mos_ss_mismatch) replaced
    by its nominal one (mos_ss)."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].endswith("_mismatch"):
            line = f"{words[0]} {words[1]} {words[2][:-len('_mismatch')]}"
        out.append(line)
    return "\n".join(out) + "\n"


def read_op(path):
    """ngspice's `print all` of an operating point: {node or vector, lower case: value}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no operating point table")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        try:
            if not sep:
                raise ValueError
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise BenchError(f"{path}: unreadable line {line.strip()!r}") from None
    if not values:
        raise BenchError(f"{path}: no node voltages")
    return values


def ic_value(text, vdd):
    t = text.strip().lower()
    if t == "{vdd}":
        return vdd
    try:
        return float(t)
    except ValueError:
        raise BenchError(f"start value {text!r} is neither {{vdd}} nor a number") from None


def start_guess(deck, op, vdd):
    """.nodeset lines for `deck` from the free operating point `op`: every node of it (device
    inner nodes, named with '#', aside), each held node at its .ic value, and in each bit cell
    whose free state is the opposite of its .ic the two stack mid-nodes swapped."""
    held = {}
    for line in deck.splitlines():
        if line.strip().lower().startswith(".ic "):
            for node, value in IC_ITEM.findall(line):
                held[node.lower()] = ic_value(value, vdd)
    if not held:
        raise BenchError("start guesses asked for a deck with no .ic")
    guess = {n: v for n, v in op.items() if "#" not in n}
    guess.update(held)
    for node, value in held.items():
        if not node.endswith("q"):
            continue
        stem = node[:-1]
        left, right = stem + "vnl", stem + "vnr"
        if node in op and left in op and right in op and (op[node] > vdd / 2) != (value > vdd / 2):
            guess[left], guess[right] = op[right], op[left]
    items = [f"v({n})={v:.6g}" for n, v in guess.items()]
    return [".nodeset " + " ".join(items[i:i + GUESSES_A_LINE])
            for i in range(0, len(items), GUESSES_A_LINE)]


def with_guesses(deck, guesses):
    """`deck` with its own .nodeset lines replaced by `guesses`, and without noopiter."""
    out = []
    for line in deck.splitlines():
        low = line.strip().lower()
        if low.startswith(".nodeset "):
            continue
        if low.startswith(".control"):
            out += guesses
        if low.startswith(".option"):
            line = " ".join(w for w in line.split() if w.lower() != "noopiter")
        out.append(line)
    return "\n".join(out) + "\n"


def guessed_deck(deck, name):
    """The deck with start guesses; the deck as it is when the free operating point fails.
    The free operating point runs on the corner's nominal devices: on a mismatch sample's its
    gmin stepping often failed and it cost 3-5 times as much (design notes, Integration). The
    held operating point and the transient keep the sample's devices."""
    work = Path(os.environ["SIGNOFF_DIR"])
    table = f"{name}_op.txt"
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        header = work / f"{name}_op_header.spice"
        header.write_text(nominal_header(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
        run_deck(op_deck(deck, table, (os.environ["SIGNOFF_HEADER"], header)), f"{name}_op")
        guesses = start_guess(deck, read_op(work / table), vdd)
    except (SpiceRunError, BenchError) as exc:
        print(f"# {name}: no start guesses, the free operating point failed: {exc}")
        return deck
    print(f"# {name}: {len(guesses)} lines of start guesses, free operating point "
          f"{SECONDS[name + '_op']:.0f} s")
    return with_guesses(deck, guesses)


def log_value(log, name):
    for line in Path(log).read_text().splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=", 1)[1])
    raise BenchError(f"{log}: no '{name} =' line")


# ---------------------------------------------------------------------------------------
# Analysis of a finished run (pure functions: tests/test_runner.py)
# ---------------------------------------------------------------------------------------

def clock_edges(tab, ncycles, vdd, t0=T0):
    t, clk = tab["time"], tab["v(clk)"]
    return [wave.crossing(t, clk, vdd / 2, "rise", after=t0 + k * PERIOD - PERIOD / 2,
                          before=t0 + k * PERIOD + PERIOD / 2) for k in range(ncycles)]


def analyse(tab, ops, start_mem, start_q, vdd, cols, far_col, rows=ROWS, wl_prefix="v(xmac.wl",
            q_prefix="v(q", bl="v(xmac.bl15)", blb="v(xmac.blb15)", sae="v(xmac.sae)", t0=T0):
    """Per-cycle checks of a macro or column run.

    Returns a dict: bit_errors (wrong Q bits after each read), wl_errors (cycles in which the
    set of wordlines that rose is not exactly the addressed one), and for each timed read its
    access time (CLK 50% to the far column's Q 50%), the bitline split at SAE 50% on the far
    column, signed so that a split the wrong way is negative, and the slowest bit's access."""
    t = tab["time"]
    ncycles = len(ops)
    edges = clock_edges(tab, ncycles, vdd, t0)
    mem = dict(start_mem)
    q = start_q
    res = {"bit_errors": 0, "wl_errors": 0, "reads": 0, "timed": [], "wrong": [],
           "splits": []}
    for k, op in enumerate(ops):
        tr = edges[k]
        stop = tr + 0.9 * PERIOD
        risen = {r for r in range(rows)
                 if f"{wl_prefix}{r})" in tab
                 and wave.high_spans(t, tab[f"{wl_prefix}{r})"], vdd / 2, tr, stop)}
        expect_wl = {op.addr} if op.kind in "wr" else set()
        if any(f"{wl_prefix}{r})" in tab for r in range(rows)):
            visible = {r for r in range(rows) if f"{wl_prefix}{r})" in tab}
            if risen != (expect_wl & visible):
                res["wl_errors"] += 1
                res["wrong"].append(f"cycle {k}: wordlines {sorted(risen)} rose, expected "
                                    f"{sorted(expect_wl & visible)}")
        if op.kind == "w":
            mem[op.addr] = op.data
            continue
        if op.kind != "r":
            continue
        prev_q = q
        q = mem[op.addr]
        res["reads"] += 1
        at = tr + PERIOD - 0.3e-9
        got = [1 if wave.sample(t, tab[f"{q_prefix}{c})"], at) > vdd / 2 else 0 for c in cols]
        want = [(q >> c) & 1 for c in cols]
        nbad = sum(g != w for g, w in zip(got, want))
        if nbad:
            res["wrong"].append(f"cycle {k}: read word {op.addr}: {nbad} wrong bits")
        res["bit_errors"] += nbad
        if sae in tab:
            bit = (q >> far_col) & 1
            ts = wave.crossing(t, tab[sae], vdd / 2, "rise", after=tr, before=tr + PERIOD)
            vbl, vblb = wave.sample(t, tab[bl], ts), wave.sample(t, tab[blb], ts)
            res["splits"].append((vblb - vbl) if bit == 0 else (vbl - vblb))
        if op.timed:
            bit = (q >> far_col) & 1
            if bit == (prev_q >> far_col) & 1:
                raise BenchError(f"cycle {k}: the timed read does not toggle Q{far_col}")
            # a wrong far bit is a failed read (counted above), not a time
            if got[list(cols).index(far_col)] != bit:
                continue
            edge = "rise" if bit else "fall"
            tq = wave.crossing(t, tab[f"{q_prefix}{far_col})"], vdd / 2, edge, after=tr,
                               before=tr + PERIOD)
            slowest = tq
            for c in cols:
                b = (q >> c) & 1
                if b != (prev_q >> c) & 1:
                    e = "rise" if b else "fall"
                    slowest = max(slowest, wave.crossing(t, tab[f"{q_prefix}{c})"], vdd / 2, e,
                                                         after=tr, before=tr + PERIOD))
            ts = wave.crossing(t, tab[sae], vdd / 2, "rise", after=tr, before=tr + PERIOD)
            vbl = wave.sample(t, tab[bl], ts)
            vblb = wave.sample(t, tab[blb], ts)
            split = (vblb - vbl) if bit == 0 else (vbl - vblb)
            res["timed"].append({"cycle": k, "t_access": tq - tr, "t_slowest": slowest - tr,
                                 "bl_split": split, "t_sae": ts - tr})
    return res


def window_min(t, v, start, stop):
    """Lowest value of v in [start, stop]."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise wave.WaveError(f"window {start:g}..{stop:g} lies outside the record")
    inside = (t >= start) & (t <= stop)
    return float(min(np.min(v[inside], initial=np.inf), wave.sample(t, v, start),
                     wave.sample(t, v, stop)))


def need(tab, names):
    missing = [n for n in names if n not in tab]
    if missing:
        raise BenchError(f"no waveform {', '.join(missing)}")


def read_end(tab, windows, vdd, wl, bls, sae):
    """Over the reads in `windows` ((start, stop) each): the latest wordline fall after SAE
    (SAE 50% rise to the wordline's 50% fall, s) and the lowest bitline (V)."""
    need(tab, [wl, sae] + list(bls))
    if not windows:
        raise BenchError("no read to measure its end")
    t = tab["time"]
    late, low = -np.inf, np.inf
    for start, stop in windows:
        ts = wave.crossing(t, tab[sae], vdd / 2, "rise", after=start, before=stop)
        tw = wave.crossing(t, tab[wl], vdd / 2, "rise", after=start, before=stop)
        tf = wave.crossing(t, tab[wl], vdd / 2, "fall", after=tw, before=stop)
        late = max(late, tf - ts)
        low = min([low] + [window_min(t, tab[b], start, stop) for b in bls])
    return late, low


def write_timing(tab, start, stop, vdd, wl, wpulse, q, qb, value):
    """A write of `value` into a cell: the wordline's width (50% to 50%), the flip time (WL
    50% rise to q crossing qb), their ratio, and WPULSE's lead on the wordline (50% points)."""
    need(tab, [wl, wpulse, q, qb])
    t = tab["time"]
    t_wr = wave.crossing(t, tab[wl], vdd / 2, "rise", after=start, before=stop)
    t_wf = wave.crossing(t, tab[wl], vdd / 2, "fall", after=t_wr, before=stop)
    t_wp = wave.crossing(t, tab[wpulse], vdd / 2, "rise", after=start, before=stop)
    diff = np.asarray(tab[q], float) - np.asarray(tab[qb], float)
    t_fl = wave.crossing(t, diff, 0.0, "rise" if value else "fall", after=start, before=stop)
    if (wave.sample(t, diff, stop) > 0) != bool(value):
        raise BenchError(f"the write of {value} left the cell holding {1 - value}")
    flip = t_fl - t_wr
    if flip <= 0:
        raise BenchError("the cell flipped before its wordline reached VDD/2")
    width = t_wf - t_wr
    return {"width": width, "flip": flip, "ratio": width / flip, "lead": t_wr - t_wp}


def access_parts(tab, tr, stop, vdd, q, edge, wlen, wl, sae):
    """CLK to WLEN, WLEN to WL, WL to SAE and SAE to Q (50% points) of one read whose clock
    edge is at tr; they sum to its access time."""
    need(tab, [q, wlen, wl, sae])
    t = tab["time"]
    t_en = wave.crossing(t, tab[wlen], vdd / 2, "rise", after=tr, before=stop)
    t_wl = wave.crossing(t, tab[wl], vdd / 2, "rise", after=tr, before=stop)
    t_sae = wave.crossing(t, tab[sae], vdd / 2, "rise", after=tr, before=stop)
    t_q = wave.crossing(t, tab[q], vdd / 2, edge, after=tr, before=stop)
    return {"clk_wlen": t_en - tr, "wlen_wl": t_wl - t_en, "wl_sae": t_sae - t_wl,
            "sae_q": t_q - t_sae}


# ---------------------------------------------------------------------------------------
# The replica-and-one-column bench and the procedure
# ---------------------------------------------------------------------------------------

COLUMN_PINS = ["CE", "WE", "A0", "A1", "A2", "A3", "D0"]


def sa_sae_gates(netlist_text):
    """Gate width (m) on SAE of one katmar_sa in the cells netlist, summed by model and gate
    length: {(model, l): w}. Fails when there is no katmar_sa, no MOS gated by SAE, or a
    size it cannot read."""
    lines = joined_lines(netlist_text)
    inside = found = False
    gates = {}
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "katmar_sa"
            if inside and "sae" not in words[2:]:
                raise BenchError("katmar_sa has no SAE port")
            found = found or inside
        elif words[0].startswith(".ends"):
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) != 5 or "mos" not in nodes[4] or nodes[1] != "sae":
                continue
            size = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if "w" not in size or "l" not in size:
                raise BenchError(f"katmar_sa: no w or l on {words[0]}")
            w = spice_value(size["w"]) * spice_value(size.get("m", "1"))
            key = (nodes[4], spice_value(size["l"]))
            gates[key] = gates.get(key, 0.0) + w
    if not found:
        raise BenchError("the cells netlist has no katmar_sa subcircuit")
    if not any("nmos" in m for m, _ in gates) or not any("pmos" in m for m, _ in gates):
        raise BenchError("katmar_sa: SAE should gate both NMOS and PMOS")
    return gates


def other_sae_load(netlist_text, n=COLS - 1):
    """The other n SAs' gates on SAE as MOS, source, drain and bulk on their rail (about
    120 fF at tt for 15 SAs with 0.5u isolation: 45 fF of estimate had put SAE 16 ps early)."""
    b = [f"* the other {n} SAs' gates on SAE"]
    for k, ((model, l), w) in enumerate(sorted(sa_sae_gates(netlist_text).items())):
        rail = "vdd" if "pmos" in model else "0"
        b.append(f"xlsae{k} {rail} sae {rail} {rail} {model} w={w * n * 1e6:.3f}u "
                 f"l={l * 1e6:.3f}u")
    return b


def column_body(code, wires):
    """The real registers, ctrl, replica and decoder, and one column (the far one) of 16
    cells with its precharge, write driver, sense amplifier and output latch; the other 15
    columns are present as their load on the wordlines and the control nets."""
    b = []
    for i in range(4):
        b.append(f"xra{i} A{i} CLK aq{i} vdd 0 katmar_reg")
    b += ["xwel WE CLK wel vdd 0 katmar_wel",
          "xrd0 D0 CLK wel dq0 vdd 0 katmar_regw",
          "xrwe WE CLK weq vdd 0 katmar_reg",
          "xrce CE CLK ceq vdd 0 katmar_reg",
          "xctrl CLK ceq weq rdone pre_b wlen rwl sae wpulse vdd 0 katmar_ctrl",
          "xrep rwl TRIM0 TRIM1 TRIM2 pre_b rdone vdd 0 katmar_replica",
          "xdec aq0 aq1 aq2 aq3 wlen " + " ".join(f"wl{r}" for r in range(ROWS))
          + " vdd 0 katmar_decoder"]
    for r in range(ROWS):
        b.append(f"xcol{r} bl blb wl{r} vdd 0 katmar_bitcell")
        if r != FAR_ROW:
            b.append(f"xcwl{r} wl{r} 0 cparasitic c={OTHER_COLS_WL}")
        b.append(f"xcww{r} wl{r} 0 cparasitic c={wires[f'WL{r}']:.4g}")
    # the far row's other 15 cells as transistors: their access gates set the read's
    # wordline rise, as on blk_replica (15 fF of estimate read 3-8 mV at code 0 against 20)
    b += [f"xw{FAR_ROW}c{c} vdd vdd wl{FAR_ROW} vdd 0 katmar_bitcell" for c in range(COLS - 1)]
    b += ["xpre bl blb pre_b vdd katmar_precharge",
          "* far column's bitline wiring, extracted",
          f"xcbl bl 0 cparasitic c={wires[f'BL{FAR_COL}']:.4g}",
          f"xcblb blb 0 cparasitic c={wires[f'BLB{FAR_COL}']:.4g}",
          "xwd dq0 wpulse bl blb vdd 0 katmar_wdrv",
          "xsa bl blb sae so sob vdd 0 katmar_sa",
          "xdo so sob sae Q0 vdd 0 katmar_dout",
          "xlq0 qload0 Q0 vddb 0 sg13g2_inv_1",
          f"xcq0 Q0 0 cparasitic c={Q_WIRE}",
          f"xcpre pre_b 0 cparasitic c={OTHER_COLS_PRE_B}",
          f"xcwp wpulse 0 cparasitic c={OTHER_COLS_WPULSE}"]
    b += other_sae_load(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    b += trim_lines(code)
    return b


def column_load_ic():
    """Start states of the far row's load cells (column_body): alternate data."""
    ic = []
    for c in range(COLS - 1):
        ic += cell_ic(f"xw{FAR_ROW}c{c}", c & 1)
    return ic


def column_case(code, value, vdd, tag, timed=True):
    """Write `value` into the far cell (every other cell holds the opposite, the far cell too
    at the start), then read it back; Q starts at the opposite value."""
    ops = [Op("w", FAR_ROW, value), Op("r", FAR_ROW, value, timed=timed)]
    lv, ncycles = input_levels(ops, ndata=1)
    body = column_body(code, column_wiring()) + driver_lines(lv, ncycles, vdd, COLUMN_PINS)
    ic = []
    for r in range(ROWS):
        ic += cell_ic(f"xcol{r}", 1 - value)
    ic += column_load_ic()
    ic += dout_ic("xdo", 1 - value)
    ic += periphery_ic("", ["xra0", "xra1", "xra2", "xra3", "xrd0", "xrwe", "xrce"])
    saves = (["v(clk)", "v(Q0)", "v(bl)", "v(blb)", "v(sae)"]
             + [f"v(wl{r})" for r in range(ROWS)])
    tstop = T0 + ncycles * PERIOD
    table = f"{tag}.txt"
    deck = deck_text(f"Katmar replica-and-one-column bench, code {code}, write and read {value}",
                     body, ic, saves, tstop, table)
    run_ngspice(deck, tag)
    tab = wave.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / table, saves)
    start_mem = {r: 1 - value for r in range(ROWS)}
    res = analyse(tab, ops, start_mem, 1 - value, vdd, cols=[0], far_col=0,
                  wl_prefix="v(wl", q_prefix="v(q", bl="v(bl)", blb="v(blb)", sae="v(sae)")
    return res


def first_passing_code(vdd, log=print):
    """The procedure: codes from 0 upward, stopping at the first one that reads both values
    right; a code whose first value reads wrong is not run with the second. Returns (first,
    split at the first passing code or best split seen, in volts)."""
    best = None
    for code in range(8):
        ok = True
        splits = []
        for value in (0, 1):
            res = column_case(code, value, vdd, f"column_code{code}_v{value}")
            splits += res["splits"]   # the one read, timed or wrong
            if res["bit_errors"] or res["wl_errors"]:
                ok = False
                break   # the code has failed: its other value is not run
        split = min(splits)
        log(f"# column bench code {code}: {'pass' if ok else 'fail'}, smaller split "
            f"{split * 1e3:.1f} mV")
        best = split if best is None else max(best, split)
        if ok:
            return code, split
    return 8, best


def programmed(first):
    return min(first + 2, 7)


def dout_ic(path, value):
    """Start state of katmar_dout: its Q output and latch nodes (names in cells/katmar_dout.sp)."""
    return [f".ic v({path}.{node})={('{vdd}' if lvl else '0')}"
            for node, lvl in dout_state(value).items()]


def dout_state(value):
    """katmar_dout's hold latch: QB is the inverse of Q."""
    return {"qb": 1 - value}


# ---------------------------------------------------------------------------------------
# The whole macro
# ---------------------------------------------------------------------------------------

MACRO_PINS = ["CE", "WE", "A0", "A1", "A2", "A3"] + [f"D{c}" for c in range(COLS)]
REPLICA_FAR_TAP = "v(xmac.xrep.rwlf)"   # the replica wordline's far tap (cells/katmar_replica.sp)


def macro_saves(extra=()):
    return (["v(clk)"] + [f"v(q{c})" for c in range(COLS)]
            + [f"v(xmac.wl{r})" for r in range(ROWS)]
            + [f"v(xmac.bl{FAR_COL})", f"v(xmac.blb{FAR_COL})", "v(xmac.sae)",
               "v(xmac.wlen)", "v(xmac.pre_b)", "v(xmac.wpulse)", REPLICA_FAR_TAP] + list(extra))


def macro_body(lv, ncycles, code, vdd, t0=T0):
    ports = ("CLK CE WE A0 A1 A2 A3 " + " ".join(f"D{c}" for c in range(COLS)) + " "
             + " ".join(f"Q{c}" for c in range(COLS)) + " TRIM0 TRIM1 TRIM2 vdd 0")
    body = [f"xmac {ports} katmar"]
    for c in range(COLS):
        body.append(f"xlq{c} qload{c} Q{c} vddb 0 sg13g2_inv_1")
        body.append(f"xcq{c} Q{c} 0 cparasitic c={Q_WIRE}")
    return body + trim_lines(code) + driver_lines(lv, ncycles, vdd, MACRO_PINS, t0)


def macro_ic(start_mem, start_q, prefix="xmac", sep="."):
    ic = []
    for r in range(ROWS):
        for c in range(COLS):
            ic += cell_ic(f"{prefix}.xarr.xc{r}_{c}", (start_mem[r] >> c) & 1, sep)
    if start_q is not None:
        for c in range(COLS):
            ic += dout_ic(f"{prefix}.xdo{c}", (start_q >> c) & 1)
    regs = ([f"xra{i}" for i in range(4)] + [f"xrd{c}" for c in range(COLS)]
            + ["xrwe", "xrce"])
    return ic + periphery_ic(prefix + ".", regs)


def macro_run(ops, start_mem, start_q, code, vdd, tag, extra_saves=()):
    lv, ncycles = input_levels(ops)
    body = macro_body(lv, ncycles, code, vdd)
    ic = macro_ic(start_mem, start_q, sep=netlist_sep())
    saves = macro_saves(extra_saves)
    tstop = T0 + ncycles * PERIOD
    table = f"{tag}.txt"
    deck = deck_text(f"Katmar macro, {tag}, trim code {code}", body, ic, saves, tstop, table)
    log = run_ngspice(deck, tag, guess=True)
    tab = wave.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / table, saves)
    res = analyse(tab, ops, start_mem, start_q, vdd, cols=list(range(COLS)), far_col=FAR_COL)
    res["points_per_cycle"] = log_value(log, "tran_points") / ncycles
    res["seconds_per_cycle"] = SECONDS[tag] / ncycles
    return tab, res


PATTERN = 0xA5A5


def checker(r):
    return 0x5555 if r % 2 == 0 else 0xAAAA


def report(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}")


def procedure(vdd):
    first, split = first_passing_code(vdd)
    code = programmed(first)
    report("first_code", first, "{:d}")
    report("first_code_split_mv", split * 1e3)
    report("programmed_code", code, "{:d}")
    return code


def bench_access(vdd):
    code = procedure(vdd)
    mem = {r: checker(r) for r in range(ROWS)}
    mem[FAR_ROW] = PATTERN
    sep = netlist_sep()
    cell = f"xmac.xarr.xc{FAR_ROW}_{FAR_COL}{sep}"
    cell_q, cell_qb = f"v({cell}q)", f"v({cell}qb)"
    # three cycles: Q preset to ~P in place of a first read
    ops = [Op("r", FAR_ROW, timed=True), Op("w", FAR_ROW, PATTERN ^ 0xFFFF),
           Op("r", FAR_ROW, timed=True)]
    tab, res = macro_run(ops, mem, PATTERN ^ 0xFFFF, code, vdd, "access",
                         extra_saves=[cell_q, cell_qb])
    fail_on_errors(res)
    t_access, split, slowest = worst_timed(res["timed"])
    report("t_access_ns", t_access * 1e9)
    report("t_access_slowest_bit_ns", slowest * 1e9)
    report("bl_diff_mv", split * 1e3)
    t = tab["time"]
    edges = clock_edges(tab, len(ops), vdd)

    def window(k):
        return edges[k], min(edges[k] + 0.95 * PERIOD, t[-1])

    wl = f"v(xmac.wl{FAR_ROW})"
    # parts of the slower timed read
    slow = max(res["timed"], key=lambda tm: tm["t_access"])
    k = slow["cycle"]
    bit = ({0: PATTERN, 2: PATTERN ^ 0xFFFF}[k] >> FAR_COL) & 1
    parts = access_parts(tab, *window(k), vdd, f"v(q{FAR_COL})", "rise" if bit else "fall",
                         "v(xmac.wlen)", wl, "v(xmac.sae)")
    report("clk_wlen_ns", parts["clk_wlen"] * 1e9)
    report("wlen_wl15_ns", parts["wlen_wl"] * 1e9)
    report("wl15_sae_ns", parts["wl_sae"] * 1e9)
    report("sae_q_ns", parts["sae_q"] * 1e9)
    report("clk_wl15_ns", (parts["clk_wlen"] + parts["wlen_wl"]) * 1e9)
    # replica skew in the first timed read
    tr = edges[res["timed"][0]["cycle"]]
    t_wl = wave.crossing(t, tab[wl], vdd / 2, "rise", after=tr)
    t_rwl = wave.crossing(t, tab[REPLICA_FAR_TAP], vdd / 2, "rise", after=tr)
    report("rwl_skew_ps", (t_rwl - t_wl) * 1e12)
    late, low = read_end(tab, [window(tm["cycle"]) for tm in res["timed"]], vdd, wl,
                         [f"v(xmac.bl{FAR_COL})", f"v(xmac.blb{FAR_COL})"], "v(xmac.sae)")
    report("sae_wl15_fall_ns", late * 1e9)
    report("bl_min_v", low)
    w = write_timing(tab, *window(1), vdd, wl, "v(xmac.wpulse)", cell_q, cell_qb,
                     (ops[1].data >> FAR_COL) & 1)
    report("write_wl15_width_ns", w["width"] * 1e9)
    report("write_flip_ns", w["flip"] * 1e9)
    report("write_width_ratio", w["ratio"])
    report("wpulse_lead_ps", w["lead"] * 1e12)
    report("points_per_cycle", res["points_per_cycle"], "{:.0f}")
    report("seconds_per_cycle", res["seconds_per_cycle"], "{:.1f}")


def checkerboard_ops(words):
    """Writes of the checkerboard to `words` and their reads, then the same with its inverse."""
    ops = []
    for flip in (0, 0xFFFF):
        ops += [Op("w", r, checker(r) ^ flip) for r in words]
        ops += [Op("r", r) for r in words]
    return ops


def checkerboard_start():
    """Every word holds the opposite of its first write."""
    return {r: checker(r) ^ 0xFFFF for r in range(ROWS)}


def bench_checkerboard(vdd, words, code=None):
    """Checkerboard then its inverse in `words`; every word starts with the opposite data.
    With no code given, the procedure picks it; else the code is fixed (the lowest code a
    tester can program is 2)."""
    if code is None:
        code = procedure(vdd)
    else:
        report("programmed_code", code, "{:d}")
    ops = checkerboard_ops(words)
    tab, res = macro_run(ops, checkerboard_start(), 0, code, vdd, "checkerboard")
    checkerboard_figures(res)


# The whole array in two decks side by side, one ngspice process each: each writes and reads
# its half's words, the other half held by .ic, every wordline checked in every cycle.
CHECKERBOARD_HALVES = (list(range(0, ROWS // 2)), list(range(ROWS // 2, ROWS)))


def side_by_side(jobs):
    """Runs each callable of `jobs` in a thread of its own and returns their results in order;
    when any raised, raises the first one's error once all have ended."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        wait(futures)
    errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise errors[0]
    return [f.result() for f in futures]


def merge_checkerboard(parts):
    """One result from the halves' results: errors and reads summed, splits and wrong cycles
    joined (each labelled by its half), the cost a cycle over all of them."""
    if not parts:
        raise BenchError("no checkerboard deck ran")
    out = {"bit_errors": 0, "wl_errors": 0, "reads": 0, "wrong": [], "splits": [],
           "points": 0.0, "seconds": 0.0, "cycles": 0}
    for name, ncycles, res in parts:
        for key in ("bit_errors", "wl_errors", "reads", "points_per_cycle", "seconds_per_cycle",
                    "splits", "wrong"):
            if key not in res:
                raise BenchError(f"checkerboard {name}: no {key}")
        if ncycles <= 0:
            raise BenchError(f"checkerboard {name}: no cycles")
        out["bit_errors"] += res["bit_errors"]
        out["wl_errors"] += res["wl_errors"]
        out["reads"] += res["reads"]
        out["splits"] += res["splits"]
        out["wrong"] += [f"{name}: {line}" for line in res["wrong"]]
        out["points"] += res["points_per_cycle"] * ncycles
        out["seconds"] += res["seconds_per_cycle"] * ncycles
        out["cycles"] += ncycles
    return {"bit_errors": out["bit_errors"], "wl_errors": out["wl_errors"],
            "reads": out["reads"], "wrong": out["wrong"], "splits": out["splits"],
            "points_per_cycle": out["points"] / out["cycles"],
            "seconds_per_cycle": out["seconds"] / out["cycles"]}


def bench_checkerboard_halves(vdd, halves=CHECKERBOARD_HALVES):
    """The whole-array checkerboard at the programmed code as two decks run side by side;
    fails when either fails."""
    code = procedure(vdd)
    start = checkerboard_start()
    jobs = []
    for k, words in enumerate(halves):
        ops = checkerboard_ops(words)

        def job(ops=ops, tag=f"checkerboard_{k}"):
            return macro_run(ops, start, 0, code, vdd, tag)[1]
        jobs.append(job)
    results = side_by_side(jobs)
    parts = []
    for k, (words, res) in enumerate(zip(halves, results)):
        name = f"words {words[0]}-{words[-1]}"
        print(f"# checkerboard_{k} ({name}): {res['bit_errors']} wrong bits, "
              f"{res['wl_errors']} wrong wordline cycles, {res['reads']} reads, "
              f"{SECONDS[f'checkerboard_{k}']:.0f} s")
        parts.append((name, len(checkerboard_ops(words)), res))
    checkerboard_figures(merge_checkerboard(parts))


def checkerboard_figures(res):
    for line in res["wrong"]:
        print(f"# {line}")
    report("bit_errors", res["bit_errors"], "{:d}")
    report("wl_errors", res["wl_errors"], "{:d}")
    report("reads", res["reads"], "{:d}")
    if not res["splits"]:
        raise BenchError("no read was measured")
    report("min_bl_split_mv", min(res["splits"]) * 1e3)
    report("points_per_cycle", res["points_per_cycle"], "{:.0f}")
    report("seconds_per_cycle", res["seconds_per_cycle"], "{:.1f}")


def worst_timed(timed):
    """The slower access, the smaller split and the slowest bit over the timed reads."""
    if not timed:
        raise BenchError("no timed read was measured")
    return (max(tm["t_access"] for tm in timed), min(tm["bl_split"] for tm in timed),
            max(tm["t_slowest"] for tm in timed))


def fail_on_errors(res):
    for line in res["wrong"]:
        print(f"# {line}")
    report("bit_errors", res["bit_errors"], "{:d}")
    report("wl_errors", res["wl_errors"], "{:d}")
    if res["bit_errors"] or res["wl_errors"]:
        raise BenchError(f"{res['bit_errors']} wrong read bits, {res['wl_errors']} wrong "
                         "wordline cycles at the programmed code")


def average_current(t, i, start, stop):
    """Mean of i over [start, stop] by the trapezoid rule on the record's own points."""
    t = list(t)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise wave.WaveError(f"window {start:g}..{stop:g} lies outside the record")
    tt = np.asarray(t, float)
    ii = np.asarray(i, float)
    inside = (tt > start) & (tt < stop)
    xs = np.concatenate(([start], tt[inside], [stop]))
    ys = np.concatenate(([np.interp(start, tt, ii)], ii[inside], [np.interp(stop, tt, ii)]))
    return float(np.trapezoid(ys, xs) / (stop - start))


def cycle_energies(t, idd, edges, ops, vdd, first, last):
    """Mean supply energy (J) of a read cycle and of a write cycle, each cycle k from clock
    edge k to edge k + 1, over cycles first..last - 1."""
    if len(edges) <= last or first >= last:
        raise BenchError(f"cycles {first}..{last} need {last + 1} clock edges, "
                         f"the record has {len(edges)}")
    per = {"r": [], "w": []}
    for k in range(first, last):
        kind = ops[k].kind
        if kind in per:
            dt = edges[k + 1] - edges[k]
            per[kind].append(average_current(t, idd, edges[k], edges[k + 1]) * dt * vdd)
    missing = [name for kind, name in (("r", "read"), ("w", "write")) if not per[kind]]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} cycle in cycles {first}..{last - 1}")
    return float(np.mean(per["r"])), float(np.mean(per["w"]))


SUPPLY_READS = (0, 1)    # checker(0) and checker(1): complementary, so every Q bit toggles
SUPPLY_Q_SAMPLE = 0.3e-9  # Q sampled this long before a clock edge


def supply_ops():
    """Writes of P and ~P to word 15, each followed by a read of word 0 or 1 in turn."""
    ops = []
    for k in range(4):
        ops += [Op("w", FAR_ROW, PATTERN ^ (0xFFFF * (k % 2))), Op("r", SUPPLY_READS[k % 2])]
    ops.append(Op("n"))   # its clock edge ends the window
    return ops


def q_toggles(tab, ops, edges, vdd, cols=range(COLS), q_prefix="v(q"):
    """Q bits that changed in each read cycle, Q sampled before its clock edge and before the
    next; a read in the last cycle has no next edge and is left out."""
    t = tab["time"]
    out = []
    for k, op in enumerate(ops[:-1]):
        if op.kind != "r":
            continue
        before, after = edges[k] - SUPPLY_Q_SAMPLE, edges[k + 1] - SUPPLY_Q_SAMPLE
        if before < t[0]:
            raise BenchError(f"cycle {k}: Q before the read lies outside the record")
        n = 0
        for c in cols:
            name = f"{q_prefix}{c})"
            if name not in tab:
                raise BenchError(f"no {name} in the record")
            n += (wave.sample(t, tab[name], before) > vdd / 2) != (
                wave.sample(t, tab[name], after) > vdd / 2)
        out.append(int(n))
    if not out:
        raise BenchError("no read cycle to count Q toggles in")
    return out


def require_full_toggles(toggles, cols=COLS):
    if min(toggles) < cols:
        raise BenchError(f"a read toggled {min(toggles)} of {cols} Q bits: the supply window "
                         "must read complementary words")


def bench_supply(vdd):
    code = procedure(vdd)
    mem = {r: checker(r) for r in range(ROWS)}
    ops = supply_ops()
    start_q = mem[SUPPLY_READS[1]]   # so that the first read toggles too
    tab, res = macro_run(ops, mem, start_q, code, vdd, "supply", extra_saves=["i(vdd)"])
    fail_on_errors(res)
    edges = clock_edges(tab, len(ops), vdd)
    t = tab["time"]
    idd = -tab["i(vdd)"]
    avg = average_current(t, idd, edges[2], edges[len(ops) - 1])
    report("idd_ma", avg * 1e3)
    report("energy_cycle_pj", avg * vdd * PERIOD * 1e12)
    e_read, e_write = cycle_energies(t, idd, edges, ops, vdd, 2, len(ops) - 1)
    report("energy_read_pj", e_read * 1e12)
    report("energy_write_pj", e_write * 1e12)
    # peak current at the end of each write: from the wordline's fall to 1 ns after PRE_B fell
    peak = 0.0
    for k, op in enumerate(ops):
        if op.kind != "w":
            continue
        tr = edges[k]
        t_wl = wave.crossing(t, tab[f"v(xmac.wl{op.addr})"], vdd / 2, "fall", after=tr)
        t_pre = wave.crossing(t, tab["v(xmac.pre_b)"], vdd / 2, "fall", after=tr)
        window = (t >= t_wl) & (t <= t_pre + 1e-9)
        peak = max(peak, float(idd[window].max()))
    report("peak_end_write_ma", peak * 1e3)
    report("points_per_cycle", res["points_per_cycle"], "{:.0f}")
    report("seconds_per_cycle", res["seconds_per_cycle"], "{:.1f}")
    toggles = q_toggles(tab, ops, edges, vdd)
    report("q_toggles_min", min(toggles), "{:d}")
    report("q_toggle_reads", len(toggles), "{:d}")
    require_full_toggles(toggles)


def bench_demo(vdd):
    """The main job, short: write four words, read them back, print both."""
    code = procedure(vdd)
    words = {0: 0x1234, 5: 0xBEEF, 10: 0x0F0F, 15: 0xA5A5}
    mem = {r: 0 for r in range(ROWS)}
    ops = [Op("w", a, d) for a, d in words.items()] + [Op("r", a) for a in words]
    tab, res = macro_run(ops, mem, 0, code, vdd, "demo")
    edges = clock_edges(tab, len(ops), vdd)
    t = tab["time"]
    for k, op in enumerate(ops):
        if op.kind == "w":
            print(f"wrote word {op.addr:2d} = 0x{op.data:04X}")
        else:
            at = edges[k] + PERIOD - 0.3e-9
            got = wave.word_value([wave.sample(t, tab[f"v(q{c})"], at) > vdd / 2
                                   for c in range(COLS)])
            print(f"read  word {op.addr:2d} = 0x{got:04X} (expected 0x{words[op.addr]:04X})")
    report("bit_errors", res["bit_errors"], "{:d}")


def bench_trial(vdd):
    """Cost trial (architecture, "Budgets"): four macro cycles at code 2, no procedure."""
    mem = {r: checker(r) for r in range(ROWS)}
    ops = [Op("w", 0, PATTERN), Op("w", FAR_ROW, PATTERN ^ 0xFFFF), Op("r", 0), Op("r", FAR_ROW)]
    tab, res = macro_run(ops, mem, 0, 2, vdd, "trial")
    fail_on_errors(res)
    report("cycles", len(ops), "{:d}")
    report("points_per_cycle", res["points_per_cycle"], "{:.0f}")
    report("seconds_per_cycle", res["seconds_per_cycle"], "{:.1f}")


# ---------------------------------------------------------------------------------------
# Standby and power-up: measured in the deck
# ---------------------------------------------------------------------------------------

IDLE_CODE = 7            # longest replica delay (architecture, "Verification")
STANDBY_STOP = 40e-9
STANDBY_FROM = 20e-9     # after the start's settling
RAMP = 200e-9            # VDD 0 to corner value
PU_T0 = 400e-9           # first clock edge after the ramp
QUIET = (RAMP + 20e-9, PU_T0 - PERIOD / 2 - 1e-9)   # CLK low, VDD settled
PU_WORD = 5
PU_OPS = [Op("w", PU_WORD, PATTERN), Op("r", PU_WORD), Op("n")]
# low while quiet: PRE_B low also means the cycle latch is idle
PU_QUIET = [f"wl{r}" for r in range(ROWS)] + ["wlen", "rwl", "wpulse", "sae", "pre_b"]
# register outputs: Q = 0 from power-up (katmar_reg, katmar_regw); printed, not in the row
PU_REGS = [f"aq{i}" for i in range(4)] + [f"dq{c}" for c in range(COLS)] + ["weq", "ceq"]
# charge floor of the step control: the default, 1e-14 C, is ten times a cell node's charge
# (about 1.5 fF at 0.65 V), and with it the cells' flip in the ramp stopped ngspice
PU_CHGTOL = 1e-17
SAMPLE_BEFORE = 0.3e-9   # Q read before the next edge
WL_WINDOW = 0.9          # share of a period watched


def deck_figures(log, names):
    for name in names:
        report(name, log_value(log, name), "{:.6g}")


def fail_if(cond, what):
    return [f"if {cond}", f'  echo "Error: {what}"', "end"]


def count_if(total, cond):
    return [f"if {cond}", f"  let {total} = {total} + 1", "end"]


def standby_deck(vdd, sep):
    """Clock stopped, checkerboard held; a second array alone on vdda for its share."""
    mem = {r: checker(r) for r in range(ROWS)}
    lv = {k: [0] for k in input_levels([Op("n")])[0]}
    body = macro_body(lv, 0, IDLE_CODE, vdd)
    arr_ports = (" ".join(f"abl{c}" for c in range(COLS)) + " "
                 + " ".join(f"ablb{c}" for c in range(COLS)) + " "
                 + " ".join(f"awl{r}" for r in range(ROWS)) + " apre_b vdda 0")
    body += ["* array alone: wordlines low, precharge on",
             "vdda vdda 0 {vdd}", f"xarr {arr_ports} katmar_array", "vapre apre_b 0 0"]
    body += [f"vawl{r} awl{r} 0 0" for r in range(ROWS)]
    ic = macro_ic(mem, None, sep=sep)
    for r in range(ROWS):
        for c in range(COLS):
            ic += cell_ic(f"xarr.xc{r}_{c}", (mem[r] >> c) & 1, sep)
    window = f"from={STANDBY_FROM:.3e} to={STANDBY_STOP:.3e}"
    measures = [f"meas tran i_vdd_mean avg i(vdd) {window}",
                f"meas tran i_vdda_mean avg i(vdda) {window}",
                "let idd_ua = -1e6 * i_vdd_mean",
                "let array_ua = -1e6 * i_vdda_mean",
                "let periphery_ua = idd_ua - array_ua",
                'echo "idd_ua = $&idd_ua"',
                'echo "array_ua = $&array_ua"',
                'echo "periphery_ua = $&periphery_ua"']
    return deck_text("Katmar standby", body, ic, ["i(vdd)", "i(vdda)"], STANDBY_STOP,
                     measures=measures)


def powerup_measures(ops):
    """Stuck enables while quiet, each cycle's wordlines, Q after each read."""
    m = ["let vd = v(vddb)[0]", "let half = vd / 2", "* quiet window", "let stuck_high = 0",
         "let quiet_max = -1"]
    quiet = f"from={QUIET[0]:.3e} to={QUIET[1]:.3e}"
    for name in PU_QUIET:
        m.append(f"meas tran {name}_quiet_max max v(xmac.{name}) {quiet}")
        m += count_if("stuck_high", f"{name}_quiet_max gt half")
        m += [f"if {name}_quiet_max gt quiet_max", f"  let quiet_max = {name}_quiet_max", "end"]
    m.append("let regs_set = 0")
    for name in PU_REGS:
        m.append(f"meas tran {name}_quiet_max max v(xmac.{name}) {quiet}")
        m += count_if("regs_set", f"{name}_quiet_max gt half")
    m.append("* clock edges")
    for k in range(len(ops)):
        lo = PU_T0 + k * PERIOD - PERIOD / 2
        m.append(f"meas tran tclk{k} when v(clk)=$&half rise=1 td={lo:.4e}")
        m += fail_if(f"tclk{k} ge {lo + PERIOD:.4e}", f"powerup: no clock edge in cycle {k}")
        m.append(f"let tend{k} = tclk{k} + {WL_WINDOW * PERIOD:.3e}")
    m += ["* wordlines: the addressed one only", "let wl_errors = 0"]
    for k, op in enumerate(ops):
        m.append(f"let wrong{k} = 0")
        for r in range(ROWS):
            m.append(f"meas tran wl{r}_c{k}_max max v(xmac.wl{r}) from=$&tclk{k} to=$&tend{k}")
            high = op.kind in "wr" and op.addr == r
            m += count_if(f"wrong{k}", f"wl{r}_c{k}_max {'le' if high else 'gt'} half")
        m += count_if("wl_errors", f"wrong{k} gt 0")
    m += ["* Q bits after each read", "let bit_errors = 0"]
    mem = {}
    for k, op in enumerate(ops):
        if op.kind == "w":
            mem[op.addr] = op.data
        if op.kind != "r":
            continue
        m.append(f"let tq{k} = tclk{k} + {PERIOD - SAMPLE_BEFORE:.3e}")
        for c in range(COLS):
            m.append(f"meas tran q{c}_c{k} find v(q{c}) at=$&tq{k}")
            want = (mem[op.addr] >> c) & 1
            m += count_if("bit_errors", f"q{c}_c{k} {'le' if want else 'gt'} half")
    m += ["let errors = stuck_high + wl_errors + bit_errors",
          'echo "stuck_high = $&stuck_high"',
          'echo "quiet_max_v = $&quiet_max"',
          'echo "regs_set = $&regs_set"',
          'echo "wl_errors = $&wl_errors"',
          'echo "bit_errors = $&bit_errors"',
          'echo "errors = $&errors"']
    return m


def powerup_deck(vdd):
    """VDD ramp with CLK low, then write, read, no-op; no start state on purpose."""
    ops = PU_OPS
    lv, ncycles = input_levels(ops)
    body = macro_body(lv, ncycles, IDLE_CODE, vdd, t0=PU_T0)
    saves = (["v(vddb)", "v(clk)"] + [f"v(q{c})" for c in range(COLS)]
             + [f"v(xmac.{n})" for n in PU_QUIET + PU_REGS])
    supply = [f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})", "vddb vddb 0 {vdd}"]
    body.append(f".option chgtol={PU_CHGTOL:.0e}")
    return deck_text("Katmar power-up", body, [], saves, PU_T0 + ncycles * PERIOD,
                     supply=supply, measures=powerup_measures(ops))


def bench_standby(vdd):
    log = run_ngspice(standby_deck(vdd, netlist_sep()), "standby", guess=True)
    deck_figures(log, ["idd_ua", "array_ua", "periphery_ua", "tran_points"])


def bench_powerup(vdd):
    log = run_ngspice(powerup_deck(vdd), "powerup")
    deck_figures(log, ["stuck_high", "quiet_max_v", "regs_set", "wl_errors", "bit_errors",
                       "errors", "tran_points"])


BENCHES = {
    "demo": bench_demo,
    "trial": bench_trial,
    "access": bench_access,
    "checkerboard": bench_checkerboard_halves,
    "checkerboard_edges": lambda vdd: bench_checkerboard(vdd, [0, FAR_ROW]),
    "checkerboard_code2": lambda vdd: bench_checkerboard(vdd, [0, FAR_ROW], code=2),
    "supply": bench_supply,
    "standby": bench_standby,
    "powerup": bench_powerup,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(__doc__)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise SystemExit(f"run.py: {key} is not set; signoff runs this bench")
    BENCHES[argv[1]](float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, SpiceRunError, wave.WaveError) as exc:
        print(f"run.py: {exc}", file=sys.stderr)
        sys.exit(1)
