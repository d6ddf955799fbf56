"""Katmar model: access time and per-bit fail probability against trim code and supply."""
import math
import re
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.special import logsumexp
from scipy.stats import norm

CODES = 8
BITS = 256            # 16 words x 16 bits
FAIL_TARGET = 1e-6    # array fail probability of a programmable code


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
    c_bl: float          # column bitline
    i_cell: float        # read current, mean
    i_cell_sigma: float  # read current, sigma
    t_clk_wl: float      # CLK to WL15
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
    ("i_cell_ua", "i_cell", 1e-6), ("i_cell_sigma_ua", "i_cell_sigma", 1e-6),
    ("t_clk_wl_ns", "t_clk_wl", 1e-9), ("t_det_ns", "t_det", 1e-9), ("t_sa_ns", "t_sa", 1e-9),
    ("dv_sa_mv", "dv_sa", 1e-3), ("tau_sa_ns", "tau_sa", 1e-9), ("t_out_ns", "t_out", 1e-9),
    ("sa_offset_mean_mv", "offset_mean", 1e-3), ("sa_offset_sigma_mv", "offset_sigma", 1e-3),
    ("snm_mean_mv", "snm_mean", 1e-3), ("snm_sigma_mv", "snm_sigma", 1e-3),
    ("wm_mean_mv", "wm_mean", 1e-3), ("wm_sigma_mv", "wm_sigma", 1e-3),
]
POSITIVE = {"vdd", "nr", "c_rbl", "c0", "c_bl", "i_cell", "i_cell_sigma", "t_clk_wl", "t_sa",
            "dv_sa", "t_out", "offset_sigma", "snm_sigma", "wm_sigma"}
NONNEGATIVE = {"tau_sa", "t_det"}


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


def dv(p, c, i_cell=None):
    """Bitline split at SAE: one cell's current from WL to SAE into C_BL."""
    i = p.i_cell if i_cell is None else i_cell
    return i * (t_bl(p, c) + p.t_det) / p.c_bl


def t_sa(p, split):
    """SAE to SA output: the latch regenerates from the split."""
    if np.any(np.asarray(split) <= 0):
        raise ModelError("a split at or below zero never resolves")
    return p.t_sa + p.tau_sa * np.log(p.dv_sa / split)


def t_access(p, c):
    """CLK to Q at code c."""
    return p.t_clk_wl + t_bl(p, c) + p.t_det + t_sa(p, dv(p, c)) + p.t_out


# ---- fail probability -----------------------------------------------------------------

def log_p_bit(p, c):
    """Natural log of one bit's fail probability at code c: the SA offset beyond the split in
    either read direction (split spread by the cell current), plus SNM < 0, plus WM < 0."""
    d = dv(p, c)
    sigma = math.hypot(p.offset_sigma, d * p.i_cell_sigma / p.i_cell)
    terms = [norm.logsf((d - p.offset_mean) / sigma),    # holds 0: offset > dV
             norm.logsf((d + p.offset_mean) / sigma),    # holds 1: -offset > dV
             norm.logcdf(-p.snm_mean / p.snm_sigma),
             norm.logcdf(-p.wm_mean / p.wm_sigma)]
    return float(logsumexp(terms))


def p_bit(p, c):
    return math.exp(log_p_bit(p, c))


def log_p_array(p, c, bits=BITS):
    """Natural log of the array's fail probability: any of `bits` independent bits."""
    lp = log_p_bit(p, c)
    if lp < -30:
        return lp + math.log(bits)    # 1 - (1 - p)^n = n p to 1e-13
    return math.log(-math.expm1(bits * math.log1p(-math.exp(lp))))


def p_array(p, c, bits=BITS):
    return math.exp(log_p_array(p, c, bits))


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
    """I_cell t_det / C_BL: the split from RDONE to SAE, which no code removes."""
    return p.i_cell * p.t_det / p.c_bl


# ---- share of parts by first passing code ---------------------------------------------
# Over parts at one corner and supply, each with its own draw of every bit's SA offset, read
# current and margins from log_p_bit's Gaussians, bits independent as in P_array (on silicon a
# column's 16 bits share one SA). A bit that reads at code c reads at every code above it, its
# split only grows, so a part's first passing code is <= c exactly when it passes at c.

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

def fit_replica(p, t_bl_codes):
    """C_RBL and C0 from the simulated RWL-to-RDONE delay of each code, by a straight-line
    fit t_bl = (C_RBL + c C0) V_sw / (Nr I_cell). Returns (c_rbl, c0, worst residual)."""
    t = np.asarray(t_bl_codes, float)
    if t.shape != (CODES,) or not np.all(np.isfinite(t)) or np.any(t <= 0):
        raise ModelError(f"need {CODES} positive delays, one a code")
    codes = np.arange(CODES)
    slope, icept = np.polyfit(codes, t, 1)
    if slope <= 0:
        raise ModelError("the replica delay does not rise with the code")
    k = v_sw(p) / (p.nr * p.i_cell)
    resid = t - (icept + slope * codes)
    return icept / k, slope / k, float(np.max(np.abs(resid)))


def with_inputs(p, **moved):
    return check(replace(p, **moved))
