"""Gain, shift and offset of the folded transfer r = G vd - D1 S + offset."""

from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    """Too few or unsuitable conversions for a fit."""


@dataclass
class Transfer:
    gain: float
    shift: float
    offset: float


def fit_transfer(vd, residue, d1):
    # solve r = G vd - D1 S + offset by least squares
    vd, residue, d1 = (np.asarray(values, dtype=float) for values in (vd, residue, d1))
    if not (len(vd) == len(residue) == len(d1)):
        raise FitError("vd, residue and D1 differ in length")
    if np.any((d1 != 1) & (d1 != -1)):
        raise FitError("D1 must be +1 or -1")
    if np.count_nonzero(d1 > 0) < 2 or np.count_nonzero(d1 < 0) < 2:
        raise FitError("each sign half needs two conversions")
    design = np.column_stack([vd, -d1, np.ones_like(vd)])
    (gain, shift, offset), *_ = np.linalg.lstsq(design, residue, rcond=None)
    return Transfer(float(gain), float(shift), float(offset))


def half_gains(vd, residue, d1):
    # fit the slope within each sign half alone
    vd, residue, d1 = (np.asarray(values, dtype=float) for values in (vd, residue, d1))
    slopes = {}
    for name, mask in (("positive", d1 > 0), ("negative", d1 < 0)):
        if np.count_nonzero(mask) < 2 or np.ptp(vd[mask]) == 0:
            raise FitError(f"the {name} half needs two distinct inputs")
        slopes[name] = float(np.polyfit(vd[mask], residue[mask], 1)[0])
    return slopes


def reconstruct(residue, d1, transfer):
    # undo the fold: (r + D1 S) / G
    return (np.asarray(residue, dtype=float) + np.asarray(d1, dtype=float) * transfer.shift) / transfer.gain
