"""Terms of the residue that follow the previous decision and the input's slope."""

from dataclasses import dataclass, field

import numpy as np

from .fit import FitError
from .waves import value_at

SLOPE_WINDOW = 0.5e-9
NEAR_ZERO = 0.1
AWAY = 0.25
REPEATS = 2
# eight degrees of freedom leave the rms residual uncertain by about a quarter, so a factor of two shows
MARGIN = 8
SINGULAR = 1e-9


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
    previous_input: float = 0.0
    slope_previous_input: float = 0.0
    errors: dict = field(default_factory=dict)
    sigma: float = 0.0
    freedom: int = 0


TERMS = ("shift", "offset", "previous", "pair", "slope", "slope_previous", "slope_present", "gain", "even",
         "slope_square", "slope_level", "slope_size", "previous_input", "slope_previous_input")


def input_slopes(table, conversions, window=SLOPE_WINDOW):
    # take dvd/dt at each sample, in V/ns, from the source a window either side
    slopes = []
    for conversion in conversions:
        before, after = conversion.sample_time - window, conversion.sample_time + window
        vd = [value_at(table, "src_p", when) - value_at(table, "src_n", when) for when in (before, after)]
        slopes.append(float((vd[1] - vd[0]) / (2 * window * 1e9)))
    return np.array(slopes)


def check_design(previous, present, rate, level, prior):
    # every pair of signs must meet both slopes near vd = 0, more than once
    moving = np.sign(np.round(rate, 6))
    near = (np.abs(level) < NEAR_ZERO) & (moving != 0)
    for p, q, s in ((p, q, s) for p in (1, -1) for q in (1, -1) for s in (1, -1)):
        count = np.count_nonzero(near & (previous == p) & (present == q) & (moving == s))
        if count < REPEATS:
            raise FitError(f"the ramps near vd = 0 meet D1' {p:+d}, D1 {q:+d}, slope {s:+d} {count} times, "
                           f"fewer than {REPEATS}")

    # the ramps near zero must follow inputs on both sides of zero
    for side in (1, -1):
        if not np.any(near & (side * prior > AWAY)):
            raise FitError(f"no ramp near vd = 0 follows a conversion at vd {'+' if side > 0 else '-'}{AWAY:g} V or beyond")

    # each side of zero needs both slopes and a level at rest away from zero
    for side in (1, -1):
        away = {s for s, v in zip(moving, level) if side * v > AWAY}
        if away != {-1.0, 0.0, 1.0}:
            raise FitError(f"the conversions beyond vd {'+' if side > 0 else '-'}{AWAY:g} V lack a slope or a level at rest")


def fit_memory(residue, d1, slope, vd):
    """Fit r = -D1 S + offset + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1) dvd/dt
             + g vd + e |vd| + (k2 vd^2 + kv vd) dvd/dt + ka |dvd/dt| + (mp + kp dvd/dt) vd'.

    D1' and vd' are the decision and input of the conversion before, so the first conversion only
    leads in. Without kv and ka, the ramps at the levels, where D1 follows the input, would pass
    their own terms in vd dvd/dt and |dvd/dt| to k0 and m1. Without mp and kp, a residue that
    remembers the previous input would pass to m1 and k1 after a level, where D1' is its sign.
    Each term comes with its standard error from the residuals, sigma^2 (X^T X)^-1.
    """
    try:
        residue, d1, slope, vd = (np.asarray(values, dtype=float) for values in (residue, d1, slope, vd))
    except (TypeError, ValueError) as error:
        raise FitError(f"the conversions are not numbers: {error}") from None
    if not all(values.ndim == 1 for values in (residue, d1, slope, vd)):
        raise FitError("residue, D1, slope and vd must be lists of numbers")
    if not (len(residue) == len(d1) == len(slope) == len(vd)):
        raise FitError("residue, D1, slope and vd differ in length")
    if not all(np.all(np.isfinite(values)) for values in (residue, d1, slope, vd)):
        raise FitError("residue, D1, slope or vd holds a value that is not finite")
    if np.any((d1 != 1) & (d1 != -1)):
        raise FitError("D1 must be +1 or -1")
    present, previous = d1[1:], d1[:-1]
    rate, level, prior = slope[1:], vd[1:], vd[:-1]

    # refuse a record too short to leave the residuals some freedom
    terms = len(TERMS)
    if len(rate) < terms + MARGIN:
        raise FitError(f"{len(rate)} conversions after the lead-in for {terms} terms; the fit needs at least "
                       f"{terms + MARGIN}")
    check_design(previous, present, rate, level, prior)

    # fit every term at once
    design = np.column_stack([-present, np.ones_like(rate), previous, present * previous,
                              rate, rate * previous, rate * present, level, np.abs(level), level**2 * rate,
                              level * rate, np.abs(rate), prior, prior * rate])
    solution, errors, sigma = least_squares(design, residue[1:])
    return Memory(*solution, errors=dict(zip(TERMS, errors)), sigma=sigma, freedom=len(rate) - terms)


def least_squares(design, values):
    """Terms, their standard errors and the rms residual of an ordinary least-squares fit."""
    # solve on columns of unit length, so a small singular value means terms that cannot be told apart
    rows, terms = design.shape
    if rows <= terms:
        raise FitError(f"{rows} rows leave no freedom for {terms} terms")
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise FitError("a term of the fit is zero on every conversion (singular design)")
    u, singular, vt = np.linalg.svd(design / scale, full_matrices=False)
    if singular[-1] < SINGULAR * singular[0]:
        raise FitError("the conversions cannot tell the terms apart (singular design)")
    solution = (vt.T @ ((u.T @ values) / singular)) / scale

    # take sigma^2 (X^T X)^-1 with sigma^2 = RSS / (rows - terms)
    sigma2 = float(np.sum((values - design @ solution) ** 2)) / (rows - terms)
    covariance = (vt.T / singular**2) @ vt / np.outer(scale, scale)
    errors = np.sqrt(sigma2 * np.diag(covariance))
    return [float(term) for term in solution], [float(error) for error in errors], sigma2**0.5
