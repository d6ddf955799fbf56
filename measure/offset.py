"""Sense-amplifier input offset from a staircase of input differentials.

The offset bench drives every sense amplifier with the same input vin = V(BLB) - V(BL),
which steps one way across zero from one SAE cycle to the next, and samples each instance's
outputs a fixed time after each SAE edge. A sample decides:

  SO  (+1): SO below VDD/2 and SOB above it; the latch read BL as the lower bitline (vin > 0);
  SOB (-1): SOB below VDD/2 and SO above it (vin < 0);
  undecided (0): both on the same side of VDD/2, the latch not yet resolved at the sample.

Along the staircase the resolved decisions of a working instance change exactly once, from
the decision of the high-vin end to the other one. Its trip point, the input offset, is the
vin midway between the last cycle of the first decision and the first cycle of the second:
the linear interpolation between the two steps that bracket it. Undecided cycles between
those two (a latch near its trip resolves slowly) widen the bracket and leave the midpoint
in the middle of the undecided stretch. Undecided cycles elsewhere, away from the trip, do
not move it; they are counted apart ("far"), since they show a latch too slow for the
sample rather than an offset.

An instance whose resolved decisions never change, change more than once, or change in the
direction opposite to vin (SO and SOB swapped), has no trip point: that raises OffsetError,
as does any input that cannot be read. No function returns a default in place of a figure.
"""
import numpy as np

from measure.wave import WaveError, crossing, read_wrdata, sample

SO, SOB, UNDECIDED = 1, -1, 0


class OffsetError(WaveError):
    """A decision record gives no offset: unreadable, or an instance with no single trip."""


def decide(so, sob, half):
    """Decision of each sample from the SO and SOB values at it, against the level `half`."""
    so = np.asarray(so, float)
    sob = np.asarray(sob, float)
    if so.shape != sob.shape:
        raise OffsetError("SO and SOB samples differ in number")
    so_lo = so < half
    sob_lo = sob < half
    return np.where(so_lo & ~sob_lo, SO, np.where(sob_lo & ~so_lo, SOB, UNDECIDED))


def trip_point(vin, decisions):
    """Trip point of one instance from its per-cycle inputs and decisions (SO, SOB, 0).

    Returns a dict: 'trip' (the vin midway between the bracketing steps, in the unit of vin),
    'gap' (undecided cycles between them) and 'far' (undecided cycles elsewhere).
    """
    vin = np.asarray(vin, float)
    dec = np.asarray(decisions)
    if vin.ndim != 1 or vin.shape != dec.shape or vin.size < 2:
        raise OffsetError("inputs and decisions differ in number or are fewer than two")
    if not np.all(np.isfinite(vin)):
        raise OffsetError("an input step is not finite")
    steps = np.diff(vin)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise OffsetError("the input steps do not run one way")
    if not np.all(np.isin(dec, (SO, SOB, UNDECIDED))):
        raise OffsetError("a decision is not SO, SOB or undecided")
    resolved = np.nonzero(dec != UNDECIDED)[0]
    changes = np.nonzero(np.diff(dec[resolved]) != 0)[0]
    if changes.size == 0:
        what = "no resolved cycle" if resolved.size == 0 else "the same decision in every resolved cycle"
        raise OffsetError(f"the decision never changes ({what})")
    if changes.size > 1:
        raise OffsetError(f"the decision changes {changes.size} times, not once")
    last = resolved[changes[0]]
    first = resolved[changes[0] + 1]
    # the high-vin end must read BL lower (SO); the other way round SO and SOB are swapped
    high_first = steps[0] < 0
    expected = SO if high_first else SOB
    if dec[last] != expected:
        raise OffsetError("the decision changes against vin (SO and SOB swapped?)")
    gap = int(first - last - 1)
    far = int(np.count_nonzero(dec == UNDECIDED)) - gap
    return {"trip": 0.5 * (vin[last] + vin[first]), "gap": gap, "far": far}


def spread(trips):
    """Mean, sample sigma (n - 1) and largest magnitude of a set of trip points."""
    x = np.asarray(trips, float)
    if x.ndim != 1 or x.size < 2:
        raise OffsetError("a spread needs two trip points or more")
    if not np.all(np.isfinite(x)):
        raise OffsetError("a trip point is not finite")
    return {"mean": float(np.mean(x)), "sigma": float(np.std(x, ddof=1)),
            "maxabs": float(np.max(np.abs(x)))}


def staircase(table, instances, cycles, delay, clock="v(sae_i)", plus="v(blbsrc)",
              minus="v(blsrc)", supply="v(vdd)"):
    """Per-cycle inputs and decisions of a wrdata table of the offset bench.

    The table holds `clock` (the SAE source), the two input sources (vin = plus - minus),
    `supply`, and v(soI), v(sobI) for I = 1..instances. Each cycle starts where the clock
    rises through half the supply; vin is sampled there and the outputs `delay` later,
    against half the supply at that time. Exactly `cycles` rising edges must have their
    sample inside the record. Returns (vin per cycle, decisions [instance, cycle]).
    """
    names = [clock, plus, minus, supply]
    names += [f"v({n}{i})" for i in range(1, instances + 1) for n in ("so", "sob")]
    missing = [n for n in names if n not in table]
    if missing:
        raise OffsetError(f"the table has no {', '.join(missing[:4])}")
    t = table["time"]
    vdd = table[supply]
    if np.min(vdd) <= 0:
        raise OffsetError("the supply is not positive")
    level = 0.5 * float(np.median(vdd))
    edges = []
    after = None
    while True:
        try:
            edge = crossing(t, table[clock], level, "rise", after=after)
        except WaveError:
            break
        if edge + delay > t[-1]:
            break
        edges.append(edge)
        after = edge
    if len(edges) != cycles:
        raise OffsetError(f"{len(edges)} sampled SAE cycles in the record, expected {cycles}")
    vin = np.array([sample(t, table[plus], e) - sample(t, table[minus], e) for e in edges])
    dec = np.empty((instances, cycles), int)
    for k, e in enumerate(edges):
        half = 0.5 * sample(t, vdd, e + delay)
        for i in range(instances):
            so = sample(t, table[f"v(so{i + 1})"], e + delay)
            sob = sample(t, table[f"v(sob{i + 1})"], e + delay)
            dec[i, k] = decide(so, sob, half)
    return vin, dec


def measure_file(path, instances, cycles, delay):
    """Offset figures of the bench's wrdata file: per-instance trips and their spread.

    Returns a dict with 'trips', 'mean', 'sigma', 'maxabs' (volts), 'step' (vin per cycle,
    volts), 'unresolved' (undecided cycles, all instances) and 'far' (those away from a trip).
    """
    if instances < 2:
        raise OffsetError("a spread needs two instances or more")
    table = read_wrdata(path)
    vin, dec = staircase(table, instances, cycles, delay)
    trips, gaps, fars = [], 0, 0
    for i in range(instances):
        try:
            one = trip_point(vin, dec[i])
        except OffsetError as error:
            raise OffsetError(f"{path}: instance {i + 1}: {error}") from None
        trips.append(one["trip"])
        gaps += one["gap"]
        fars += one["far"]
    result = spread(trips)
    result.update(trips=trips, step=float((vin[-1] - vin[0]) / (cycles - 1)),
                  unresolved=gaps + fars, far=fars)
    return result
