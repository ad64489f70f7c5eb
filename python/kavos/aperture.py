"""Terms of the residue that follow the previous decision and the input's slope."""

from dataclasses import dataclass

import numpy as np

from .fit import FitError
from .waves import value_at

SLOPE_WINDOW = 0.5e-9
COMBINATIONS = 12


@dataclass
class Memory:
    shift: float
    offset: float
    previous: float
    pair: float
    slope: float
    slope_previous: float
    slope_present: float


def input_slopes(table, conversions, window=SLOPE_WINDOW):
    # take dvd/dt at each sample, in V/ns, from the source a window either side
    slopes = []
    for conversion in conversions:
        before, after = conversion.sample_time - window, conversion.sample_time + window
        vd = [value_at(table, "src_p", when) - value_at(table, "src_n", when) for when in (before, after)]
        slopes.append(float((vd[1] - vd[0]) / (2 * window * 1e9)))
    return np.array(slopes)


def fit_memory(residue, d1, slope):
    """Fit r = -D1 S + offset + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1) dvd/dt.

    D1' is the decision of the conversion before, so the first conversion only leads in.
    """
    residue, d1, slope = (np.asarray(values, dtype=float) for values in (residue, d1, slope))
    if not (len(residue) == len(d1) == len(slope)):
        raise FitError("residue, D1 and slope differ in length")
    if np.any((d1 != 1) & (d1 != -1)):
        raise FitError("D1 must be +1 or -1")
    present, previous = d1[1:], d1[:-1]
    rate = slope[1:]

    # every pair of signs must meet every slope, or the terms cannot be told apart
    moving = np.sign(np.round(rate, 6))
    seen = {(p, q, s) for p, q, s in zip(previous, present, moving)}
    if len(seen) < COMBINATIONS:
        raise FitError(f"the conversions meet {len(seen)} of the {COMBINATIONS} pairs of signs and slopes")

    design = np.column_stack([-present, np.ones_like(rate), previous, present * previous,
                              rate, rate * previous, rate * present])
    terms, *_ = np.linalg.lstsq(design, residue[1:], rcond=None)
    return Memory(*(float(term) for term in terms))
