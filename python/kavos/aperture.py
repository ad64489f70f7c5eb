"""Terms of the residue that follow the previous decision and the input's slope."""

from dataclasses import dataclass

import numpy as np

from .fit import FitError
from .waves import value_at

SLOPE_WINDOW = 0.5e-9
COMBINATIONS = 12
NEAR_ZERO = 0.1
LEVEL = 0.5


@dataclass
class Memory:
    shift: float
    offset: float
    previous: float
    pair: float
    slope: float
    slope_previous: float
    slope_present: float
    gain: float = 0.0
    even: float = 0.0
    slope_square: float = 0.0
    slope_level: float = 0.0
    slope_size: float = 0.0


def input_slopes(table, conversions, window=SLOPE_WINDOW):
    # take dvd/dt at each sample, in V/ns, from the source a window either side
    slopes = []
    for conversion in conversions:
        before, after = conversion.sample_time - window, conversion.sample_time + window
        vd = [value_at(table, "src_p", when) - value_at(table, "src_n", when) for when in (before, after)]
        slopes.append(float((vd[1] - vd[0]) / (2 * window * 1e9)))
    return np.array(slopes)


def fit_memory(residue, d1, slope, vd):
    """Fit r = -D1 S + offset + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1) dvd/dt
             + g vd + e |vd| + (k2 vd^2 + kv vd) dvd/dt + ka |dvd/dt|.

    D1' is the decision of the conversion before, so the first conversion only leads in. The
    conversions near vd = 0 carry the decision terms; those away from it carry g, e, k2, kv and ka.
    Without kv and ka, the ramps at +/-0.5 V, where D1 follows the input and D1' is the same on
    every ramp, would pass their own terms in vd dvd/dt and |dvd/dt| to k0 and m1.
    """
    residue, d1, slope, vd = (np.asarray(values, dtype=float) for values in (residue, d1, slope, vd))
    if not (len(residue) == len(d1) == len(slope) == len(vd)):
        raise FitError("residue, D1, slope and vd differ in length")
    if np.any((d1 != 1) & (d1 != -1)):
        raise FitError("D1 must be +1 or -1")
    present, previous = d1[1:], d1[:-1]
    rate, level = slope[1:], vd[1:]

    # every pair of signs must meet every slope near vd = 0, or the terms cannot be told apart
    moving = np.sign(np.round(rate, 6))
    near = np.abs(level) < NEAR_ZERO
    seen = {(p, q, s) for p, q, s in zip(previous[near], present[near], moving[near])}
    if len(seen) < COMBINATIONS:
        raise FitError(f"the conversions near vd = 0 meet {len(seen)} of the {COMBINATIONS} pairs of signs and slopes")

    # each side of zero needs both slopes and a level at rest away from zero
    for side in (1, -1):
        away = {s for s, v in zip(moving, level) if side * v > LEVEL / 2}
        if away != {-1.0, 0.0, 1.0}:
            raise FitError(f"the conversions at vd {'+' if side > 0 else '-'}{LEVEL:g} V lack a slope or a level at rest")

    design = np.column_stack([-present, np.ones_like(rate), previous, present * previous,
                              rate, rate * previous, rate * present, level, np.abs(level), level**2 * rate,
                              level * rate, np.abs(rate)])
    terms, *_ = np.linalg.lstsq(design, residue[1:], rcond=None)
    return Memory(*(float(term) for term in terms))
