"""Katmar model: access time and per-bit fail probability against trim code and supply."""
import math
import re
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.special import logsumexp
from scipy.stats import norm

CODES = 8
WORDS = 16
COLS = 16
BITS = WORDS * COLS
FAIL_TARGET = 1e-6    # array fail probability of a programmable code
BL_READS = 4          # bitline reads the split is fitted through


class ModelError(ValueError):
    """The model's inputs are missing, garbled or out of their physical range."""


@dataclass(frozen=True)
class Params:
    """The model's inputs, SI units; each from a block simulation at one corner and sample."""
    vdd: float           # supply
    v_trip: float        # detector trip point on RBL
    nr: int              # replica reading cells
    c_rbl: float         # replica bitline at code 0 (effective)
    c0: float            # trim step (effective)
    c_bl: float          # column bitline: charge / split at SAE 50%, a line through the reads
    dv_sae: float        # the line's split at no charge (SAE's own edge)
    bl_q1: float         # the bitline reads' charges, rising
    bl_q2: float
    bl_q3: float
    bl_q4: float
    bl_bend1: float      # each read's split less the line's
    bl_bend2: float
    bl_bend3: float
    bl_bend4: float
    c_bl_node: float     # BL's own: charge / BL's fall
    droop: float         # read current's fall per volt of BL's fall, 1/V
    i_cell: float        # read current, mean
    i_cell_sigma: float  # read current, sigma
    t_clk_wl: float      # CLK to WL15
    t_skew: float        # replica WL far tap (RWLF) minus WL15, 50% points
    t_lead: float        # RWLF minus the reading cells' gate (RCWL), 50% points
    t_wl_rise: float     # WL15 as a linear ramp, 0 to 100%, of the same charge
    v_wl_on: float       # cell current against WL: I = i_cell ((V - v_wl_on) / (vdd - v_wl_on))^alpha
    alpha_wl: float
    t_det: float         # RDONE to SAE at the SA pins
    t_sa: float          # SAE to SA output at split dv_sa
    dv_sa: float         # split of t_sa
    tau_sa: float        # latch regeneration time constant
    t_out: float         # SA output to Q, slower polarity
    offset_mean: float   # SA offset, V(BLB) - V(BL) at the trip
    offset_sigma: float
    snm_mean: float      # read SNM, smaller lobe
    snm_sigma: float
    wm_mean: float       # write margin, bitline trip
    wm_sigma: float


# printed name, Params field, scale to SI
INPUTS = [
    ("vdd_v", "vdd", 1.0), ("v_trip_v", "v_trip", 1.0), ("nr", "nr", 1.0),
    ("c_rbl_ff", "c_rbl", 1e-15), ("c0_ff", "c0", 1e-15), ("c_bl_ff", "c_bl", 1e-15),
    ("dv_sae_mv", "dv_sae", 1e-3),
    *[(f"bl_q{k}_fc", f"bl_q{k}", 1e-15) for k in range(1, BL_READS + 1)],
    *[(f"bl_bend{k}_mv", f"bl_bend{k}", 1e-3) for k in range(1, BL_READS + 1)],
    ("c_bl_node_ff", "c_bl_node", 1e-15),
    ("droop_per_v", "droop", 1.0),
    ("i_cell_ua", "i_cell", 1e-6), ("i_cell_sigma_ua", "i_cell_sigma", 1e-6),
    ("t_clk_wl_ns", "t_clk_wl", 1e-9), ("t_skew_ns", "t_skew", 1e-9),
    ("t_lead_ns", "t_lead", 1e-9), ("t_wl_rise_ns", "t_wl_rise", 1e-9),
    ("v_wl_on_v", "v_wl_on", 1.0), ("alpha_wl", "alpha_wl", 1.0),
    ("t_det_ns", "t_det", 1e-9), ("t_sa_ns", "t_sa", 1e-9),
    ("dv_sa_mv", "dv_sa", 1e-3), ("tau_sa_ns", "tau_sa", 1e-9), ("t_out_ns", "t_out", 1e-9),
    ("sa_offset_mean_mv", "offset_mean", 1e-3), ("sa_offset_sigma_mv", "offset_sigma", 1e-3),
    ("snm_mean_mv", "snm_mean", 1e-3), ("snm_sigma_mv", "snm_sigma", 1e-3),
    ("wm_mean_mv", "wm_mean", 1e-3), ("wm_sigma_mv", "wm_sigma", 1e-3),
]
POSITIVE = {"vdd", "nr", "c_rbl", "c0", "c_bl", "c_bl_node", "i_cell", "i_cell_sigma", "t_clk_wl", "t_sa",
            "dv_sa", "t_out", "offset_sigma", "snm_sigma", "wm_sigma", "t_wl_rise", "alpha_wl"}
NONNEGATIVE = {"tau_sa", "t_det", "v_wl_on", "droop"}


def check(p):
    """p itself, or ModelError naming the first input out of its range."""
    for f in fields(Params):
        v = getattr(p, f.name)
        if not math.isfinite(v):
            raise ModelError(f"{f.name} is not finite")
        if f.name in POSITIVE and v <= 0:
            raise ModelError(f"{f.name} = {v:g} must be positive")
        if f.name in NONNEGATIVE and v < 0:
            raise ModelError(f"{f.name} = {v:g} must not be negative")
    if not 0 < p.v_trip < p.vdd:
        raise ModelError(f"v_trip = {p.v_trip:g} V lies outside 0..vdd")
    if p.nr != int(p.nr):
        raise ModelError(f"nr = {p.nr:g} is not a whole number of cells")
    if not p.v_wl_on < p.vdd:
        raise ModelError(f"v_wl_on = {p.v_wl_on:g} V: the cell never conducts below vdd")
    q, v = bl_reads(p)
    if np.any(np.diff(q) <= 0):
        raise ModelError("the bitline reads' charges do not rise")
    if np.any(np.diff(v) <= 0):
        raise ModelError("the bitline reads' splits do not rise with the charge")
    return p


LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def read_figures(text):
    """{name: value} of the 'name = number' lines of a bench's output; other lines are
    ignored, a name given twice or a value that is not a finite number fails."""
    out = {}
    for number, line in enumerate(text.splitlines(), 1):
        m = LINE.match(line.strip())
        if not m:
            continue
        name, word = m.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"line {number}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"line {number}: {name} is not finite")
        if name in out:
            raise ModelError(f"line {number}: {name} given twice")
        out[name] = value
    return out


def params_from_text(text):
    """Params from the printed inputs (INPUTS names); any missing or bad one fails."""
    figs = read_figures(text)
    missing = [name for name, _, _ in INPUTS if name not in figs]
    if missing:
        raise ModelError(f"missing model inputs: {', '.join(missing)}")
    kw = {field: figs[name] * scale for name, field, scale in INPUTS}
    kw["nr"] = int(round(kw["nr"])) if float(kw["nr"]).is_integer() else kw["nr"]
    return check(Params(**kw))


def input_lines(p):
    """The inputs as 'name = value' lines, in the units of their names."""
    return [f"{name} = {getattr(p, field) / scale:.6g}" for name, field, scale in INPUTS]


# ---- timing ---------------------------------------------------------------------------

def v_sw(p):
    """Replica swing to the detector's trip point."""
    return p.vdd - p.v_trip


def t_bl(p, c):
    """RWL to RDONE: the replica bitline falls V_sw through Nr cells into C_RBL + c C0."""
    return (p.c_rbl + c * p.c0) * v_sw(p) / (p.nr * p.i_cell)


def window(p, c):
    """WL15 50% to SAE 50% at code c: the replica's delay from its reading cells' gate, the
    detector, less the lead of that gate on RWLF, plus RWLF's skew on WL15."""
    return t_bl(p, c) + p.t_det - p.t_lead + p.t_skew


def x_on(p):
    return p.v_wl_on / p.vdd


def t_on(p, t):
    """Full-current time up to t after WL15's 50% point: integral of I(WL(t)) / i_cell, WL a
    linear ramp of t_wl_rise centred on 0, I = i_cell ((V - v_wl_on) / (vdd - v_wl_on))^alpha."""
    r, a, xo = p.t_wl_rise, p.alpha_wl, x_on(p)
    t = np.asarray(t, float)
    x = np.clip(t / r + 0.5, xo, 1.0)
    ramp = r * (1 - xo) / (a + 1) * ((x - xo) / (1 - xo)) ** (a + 1)
    out = ramp + np.maximum(t - r / 2, 0.0)
    return float(out) if out.ndim == 0 else out


def wl_loss(p):
    """Time the wordline's rise costs a read once WL is full: t - t_on(t)."""
    return p.t_wl_rise * (0.5 - (1 - x_on(p)) / (p.alpha_wl + 1))


def charge_at(p, t, i_cell=None):
    """The cell's charge from the wordline's start to t after its 50% point: its current
    grows as WL rises and falls by `droop` a volt as BL falls, C_bl_node dV/dt = I(t) (1 -
    droop V)."""
    i = p.i_cell if i_cell is None else i_cell
    q0 = i * t_on(p, t)
    if p.droop == 0:
        return q0
    k = p.droop / p.c_bl_node
    return -np.expm1(-k * q0) / k


def charge(p, c, i_cell=None):
    """The cell's charge from the wordline's start to SAE at code c."""
    return charge_at(p, window(p, c), i_cell)


def bl_reads(p):
    """The bitline reads as (charges, splits): the line and each read's bend."""
    q = np.array([getattr(p, f"bl_q{k}") for k in range(1, BL_READS + 1)])
    bend = np.array([getattr(p, f"bl_bend{k}") for k in range(1, BL_READS + 1)])
    return q, p.dv_sae + q / p.c_bl + bend


def split_of_charge(p, q):
    """Split at SAE 50% against the cell's charge: a monotone cubic through the bitline reads
    (BLB's sag and SAE's edge bend it), straight beyond them along the end intervals."""
    from scipy.interpolate import PchipInterpolator
    qk, vk = bl_reads(p)
    q = np.asarray(q, float)
    inner = PchipInterpolator(qk, vk, extrapolate=False)(np.clip(q, qk[0], qk[-1]))
    lo = vk[0] + (q - qk[0]) * (vk[1] - vk[0]) / (qk[1] - qk[0])
    hi = vk[-1] + (q - qk[-1]) * (vk[-1] - vk[-2]) / (qk[-1] - qk[-2])
    out = np.where(q < qk[0], lo, np.where(q > qk[-1], hi, inner))
    return float(out) if out.ndim == 0 else out


def dv(p, c, i_cell=None):
    """Bitline split at SAE 50%."""
    return split_of_charge(p, charge(p, c, i_cell))


def dv_cell(p, c, i_cell=None):
    """The cell's part of the split at SAE: all but the line's split at no charge."""
    return dv(p, c, i_cell) - p.dv_sae


def t_sa(p, split):
    """SAE to SA output: the latch regenerates from the split."""
    if np.any(np.asarray(split) <= 0):
        raise ModelError("a split at or below zero never resolves")
    return p.t_sa + p.tau_sa * np.log(p.dv_sa / split)


def t_access(p, c):
    """CLK to Q at code c."""
    return p.t_clk_wl + window(p, c) + t_sa(p, dv(p, c)) + p.t_out


# ---- fail probability -----------------------------------------------------------------

def log_p_bit(p, c):
    """Natural log of one bit's fail probability at code c: the SA offset beyond the split in
    either read direction (split spread by the cell current), plus SNM < 0, plus WM < 0."""
    d = dv(p, c)
    sigma = math.hypot(p.offset_sigma, dv_cell(p, c) * p.i_cell_sigma / p.i_cell)
    terms = [norm.logsf((d - p.offset_mean) / sigma),    # holds 0: offset > dV
             norm.logsf((d + p.offset_mean) / sigma),    # holds 1: -offset > dV
             norm.logcdf(-p.snm_mean / p.snm_sigma),
             norm.logcdf(-p.wm_mean / p.wm_sigma)]
    return float(logsumexp(terms))


def p_bit(p, c):
    return math.exp(log_p_bit(p, c))


def log_p_margins(p):
    """Natural log of one cell's fail probability by its own margins: SNM < 0 or WM < 0."""
    return float(np.logaddexp(norm.logcdf(-p.snm_mean / p.snm_sigma),
                              norm.logcdf(-p.wm_mean / p.wm_sigma)))


def min_split_grid(d, s, sigma, mu, base=0.0, n=WORDS, points=4001):
    """Quadrature of the weaker split of n cells, each base + d + s |d| z, z standard normal:
    the nodes (V) and their log weights, which sum to 1. Its span reaches wherever the
    minimum's density times an offset tail (sigma about +-mu) peaks."""
    r = s * abs(d) / sigma
    peaks = [-r * (base + d - m) / sigma / (1 + r * r) for m in (mu, -mu)]
    width = 1 / math.sqrt(1 + r * r)
    z = np.linspace(min([-12.0] + [z - 14 * width for z in peaks]),
                    max([10.0] + [z + 14 * width for z in peaks]), points)
    lw = math.log(n) + norm.logpdf(z) + (n - 1) * norm.logsf(z)
    return base + d + s * abs(d) * z, lw - logsumexp(lw)


def log_p_column(p, c, i_cell=None):
    """Natural log of one column's fail probability at code c (DR-24): its SA's offset o,
    shared by the column's 16 cells, beats the weaker split of the cells read as 0 (o > m0)
    or of those read as 1 (-o > m1); each cell's part of the split is spread by its read
    current."""
    d = dv_cell(p, c, i_cell)
    s = p.i_cell_sigma / p.i_cell
    mu, sg = p.offset_mean, p.offset_sigma
    m, lw = min_split_grid(d, s, sg, mu, p.dv_sae)
    la = float(logsumexp(lw + norm.logsf((m - mu) / sg)))     # holds 0: o > m0
    lb = float(logsumexp(lw + norm.logsf((m + mu) / sg)))     # holds 1: -o > m1
    lab = float(np.logaddexp(la, lb))
    if lab < math.log(1e-9):
        return lab
    # a draw that fails both ways is counted twice: less E[max(0, a + b - 1)]
    m2, lw2 = min_split_grid(d, s, sg, mu, p.dv_sae, points=801)
    w = np.exp(lw2)
    a = norm.sf((m2 - mu) / sg)
    b = norm.sf((m2 + mu) / sg)
    both = float(w @ np.maximum(0.0, a[:, None] + b[None, :] - 1.0) @ w)
    both = min(both, math.exp(la), math.exp(lb))
    return math.log(min(1.0, math.exp(lab) - both))


def log_fail_any(terms):
    """Natural log of 1 - prod (1 - P_k)^n_k for [(n_k, log P_k)], exact in the far tail."""
    if all(lp < -30 for _, lp in terms):
        return float(logsumexp([math.log(n) + lp for n, lp in terms]))
    log_pass = sum(n * math.log1p(-math.exp(lp)) if lp < 0 else -math.inf for n, lp in terms)
    return math.log(-math.expm1(log_pass)) if log_pass < 0 else -math.inf


def log_p_array(p, c):
    """Natural log of the array's fail probability at code c: any of the 16 columns, or any
    of the 256 cells by its margins."""
    return log_fail_any([(COLS, log_p_column(p, c)), (BITS, log_p_margins(p))])


def p_array(p, c):
    return math.exp(log_p_array(p, c))


def first_code(p, target=FAIL_TARGET):
    """Lowest code whose array fail probability is under target; CODES when none."""
    for c in range(CODES):
        if log_p_array(p, c) < math.log(target):
            return c
    return CODES


def programmed(first):
    """What the tester programs: two codes above the first pass, saturating at 7."""
    return min(first + 2, CODES - 1)


# ---- the split's two parts: dV(c) = replica_term(c) + floor ----------------------------

def replica_term(p, c):
    """V_sw (C_RBL + c C0) / (Nr C_BL): the split from RWL to RDONE."""
    return v_sw(p) * (p.c_rbl + c * p.c0) / (p.nr * p.c_bl)


def trim_step(p):
    """V_sw C0 / (Nr C_BL)."""
    return v_sw(p) * p.c0 / (p.nr * p.c_bl)


def floor(p):
    """I_cell (t_det - t_lead + t_skew - wl_loss) / C_BL + dv_sae: the split that no code
    removes, less the lead and the wordline's rise; dV(c) = replica_term(c) + floor once WL15
    is full at SAE, the read current's droop aside."""
    return p.i_cell * (p.t_det - p.t_lead + p.t_skew - wl_loss(p)) / p.c_bl + p.dv_sae


# ---- share of parts by first passing code ---------------------------------------------
# Over parts at one corner and supply, each with its own draw of its 16 SA offsets, 256 read
# currents and margins, as in P_array. A part that reads at code c reads at every code above
# it, its splits only grow, so its first passing code is <= c exactly when it passes at c.

def check_p_array(p_arr):
    """P_array(c), c = 0..7, as an array; ModelError when it is not one."""
    try:
        pa = np.asarray(p_arr, float)
    except (TypeError, ValueError):
        raise ModelError("a fail probability is not a number") from None
    if pa.shape != (CODES,) or not np.all(np.isfinite(pa)):
        raise ModelError(f"need {CODES} finite fail probabilities, one a code")
    if np.any(pa < 0) or np.any(pa > 1):
        raise ModelError("a fail probability lies outside 0..1")
    if np.any(pa[1:] > pa[:-1] * (1 + 1e-9)):
        raise ModelError("the array fail probability rises with the code")
    return np.minimum.accumulate(pa)    # rounding


def first_code_share(p_arr):
    """P(first <= c) and P(first = c) for c = 0..7, and P(no code passes)."""
    pa = check_p_array(p_arr)
    p_le = 1 - pa                                      # P(first <= c) = 1 - P_array(c)
    p_before = np.concatenate(([1.0], pa[:-1]))        # P_array(c - 1); P_array(-1) = 1
    share = p_before - pa                              # P(first = c)
    return p_le, share, pa[-1]


def share_table(p):
    """The model's shares at its corner: P(first <= c), P(first = c), P(never)."""
    return first_code_share([p_array(p, c) for c in range(CODES)])


# ---- fitting the replica from its simulated delays ------------------------------------

def fit_replica(p, codes, t_bl_codes):
    """C_RBL and C0 from the simulated RWL-to-RDONE delay at three or more codes, by a
    straight-line fit t_bl = (C_RBL + c C0) V_sw / (Nr I_cell). Returns (c_rbl, c0, worst
    residual)."""
    c = np.asarray(codes, float)
    t = np.asarray(t_bl_codes, float)
    if c.ndim != 1 or t.shape != c.shape or len(set(c)) != c.size or c.size < 3 \
            or not np.all(np.isin(c, np.arange(CODES))):
        raise ModelError(f"need delays at three or more distinct codes of 0..{CODES - 1}")
    if not np.all(np.isfinite(t)) or np.any(t <= 0):
        raise ModelError("a replica delay is not a positive number")
    slope, icept = np.polyfit(c, t, 1)
    if slope <= 0:
        raise ModelError("the replica delay does not rise with the code")
    k = v_sw(p) / (p.nr * p.i_cell)
    resid = t - (icept + slope * c)
    return icept / k, slope / k, float(np.max(np.abs(resid)))


def with_inputs(p, **moved):
    return check(replace(p, **moved))


# ---- the wordline's rise: the cell's current against WL, and WL15 as a ramp ----------

def cell_current_shape(v, v_on, alpha, vdd):
    """I(V) / I(vdd) of the power law."""
    x = np.clip((np.asarray(v, float) - v_on) / (vdd - v_on), 0.0, None)
    return x ** alpha


def fit_cell_current(v_wl, i_read, vdd, low=0.02):
    """v_wl_on and alpha_wl of I = I(vdd) ((V - v_wl_on) / (vdd - v_wl_on))^alpha from a
    sweep of the wordline's voltage, fitted where the current is above `low` of its top.
    Returns (v_wl_on, alpha_wl, worst residual as a share of I(vdd))."""
    from scipy.optimize import least_squares
    v = np.asarray(v_wl, float)
    i = np.asarray(i_read, float)
    if v.shape != i.shape or v.size < 5 or not np.all(np.isfinite(v)) \
            or not np.all(np.isfinite(i)):
        raise ModelError("need a wordline sweep of at least 5 finite points")
    if np.any(np.diff(v) <= 0):
        raise ModelError("the wordline sweep does not rise")
    if not math.isclose(v[-1], vdd, rel_tol=1e-3):
        raise ModelError(f"the wordline sweep ends at {v[-1]:g} V, not at vdd")
    if i[-1] <= 0:
        raise ModelError("no read current at the top of the wordline sweep")
    f = i / i[-1]
    if np.any(np.diff(f) < -1e-3):
        raise ModelError("the read current does not grow with the wordline")
    use = f >= low
    if use.sum() < 4:
        raise ModelError("too few points above the current's floor")

    def resid(x):
        return cell_current_shape(v[use], x[0], x[1], vdd) - f[use]
    start = [float(v[use][0]), 1.3]
    sol = least_squares(resid, start, bounds=([0.0, 0.2], [0.95 * vdd, 4.0]))
    v_on, alpha = map(float, sol.x)
    return v_on, alpha, float(np.max(np.abs(resid(sol.x))))


def ramp_from_wave(t, v, vdd, v_on, alpha):
    """t_wl_rise of the linear ramp that costs a read the same charge as the wordline's own
    rise (t from its 50% point up to its top, volts): the integral of 1{t > 0} - I(V(t))/I(vdd)
    over the record, over what the ramp loses, (1/2 - (1 - v_on/vdd)/(alpha + 1)) t_wl_rise.
    Returns (t_wl_rise, the lost time)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.size < 3 or np.any(np.diff(t) <= 0):
        raise ModelError("the wordline record is not a rising time series")
    if not (t[0] < 0 < t[-1]) or v[0] > vdd / 2 or v[-1] < 0.9 * vdd:
        raise ModelError("the wordline record does not run from low through 50% to its top")
    # the record's own points are tens of ps apart on the edge: V linear between them
    tf = np.union1d(np.linspace(t[0], t[-1], 4001), [0.0])
    f = cell_current_shape(np.interp(tf, t, v), v_on, alpha, vdd)
    lost = float(np.trapezoid(np.where(tf > 0, 1.0, 0.0) - f, tf))
    per = 0.5 - (1 - v_on / vdd) / (alpha + 1)
    if per <= 0 or lost <= 0:
        raise ModelError("no ramp matches the wordline's rise")
    return lost / per, lost


def fit_bitline(charges, splits):
    """The bitline reads (each ending at SAE's 50% point, its charge as the model reckons it)
    as the model takes them: C_BL and dv_sae of the least-squares line split = dv_sae +
    charge / C_BL, and the reads' charges and bends from it in rising order. Returns (c_bl,
    dv_sae, charges, bends, largest |bend|)."""
    q = np.asarray(charges, float)
    v = np.asarray(splits, float)
    if q.shape != v.shape or q.shape != (BL_READS,) or not np.all(np.isfinite(q)) \
            or not np.all(np.isfinite(v)):
        raise ModelError(f"need {BL_READS} reads, each a finite charge and split")
    order = np.argsort(q)
    q, v = q[order], v[order]
    if np.ptp(q) <= 0.2 * np.max(np.abs(q)) or np.any(np.diff(q) <= 0.02 * np.ptp(q)):
        raise ModelError("the reads' charges are too close to tell apart")
    if np.any(np.diff(v) <= 0):
        raise ModelError("the split does not grow with the cell's charge")
    slope, icept = np.polyfit(q, v, 1)
    bend = v - (icept + slope * q)
    return 1 / slope, float(icept), q, bend, float(np.max(np.abs(bend)))
