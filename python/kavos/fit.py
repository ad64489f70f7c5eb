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


def fold_transfer(vd, residue, d1, fold_vd, fold_residue, fold_d1, zero=1e-3):
    # G from the slope of each half, S and offset from vd = 0 converted once each way
    slopes = half_gains(vd, residue, d1)
    fold_vd, fold_residue, fold_d1 = (np.asarray(values, dtype=float) for values in (fold_vd, fold_residue, fold_d1))
    if len(fold_residue) != 2 or len(fold_vd) != 2 or sorted(fold_d1.tolist()) != [-1.0, 1.0]:
        raise FitError("the fold needs vd = 0 converted once with D1 = +1 and once with D1 = -1")
    if np.any(np.abs(fold_vd) > zero):
        raise FitError(f"a fold conversion is {np.abs(fold_vd).max() * 1e3:.2f} mV from vd = 0")
    up = float(fold_residue[fold_d1 < 0][0])
    down = float(fold_residue[fold_d1 > 0][0])
    gain = (slopes["positive"] + slopes["negative"]) / 2
    return Transfer(float(gain), (up - down) / 2, (up + down) / 2)


def reconstruct(residue, d1, transfer):
    # undo the fold: (r + D1 S) / G
    return (np.asarray(residue, dtype=float) + np.asarray(d1, dtype=float) * transfer.shift) / transfer.gain
