import numpy as np
import pytest

from kavos.fit import FitError, fit_transfer, half_gains, reconstruct

VD = np.array([0.02, -0.05, 0.2, -0.3, 0.5, -0.6, 0.8, -0.8])
D1 = np.where(VD > 0, 1, -1)


def test_fit_recovers_gain_shift_offset():
    print("two-line fit of a known transfer")
    residue = 1.88 * VD - 0.68 * D1 + 0.003
    fitted = fit_transfer(VD, residue, D1)
    assert fitted.gain == pytest.approx(1.88, abs=1e-9)
    assert fitted.shift == pytest.approx(0.68, abs=1e-9)
    assert fitted.offset == pytest.approx(0.003, abs=1e-9)
    assert reconstruct(residue, D1, fitted) == pytest.approx(VD + 0.003 / 1.88, abs=1e-9)


def test_half_gains_keep_their_halves():
    print("unequal slopes, each half alone")
    residue = np.where(D1 > 0, 1.9 * VD - 0.7, 1.85 * VD + 0.7)
    slopes = half_gains(VD, residue, D1)
    assert slopes["positive"] == pytest.approx(1.9)
    assert slopes["negative"] == pytest.approx(1.85)
    swapped = half_gains(VD, np.where(D1 > 0, 1.85 * VD - 0.7, 1.9 * VD + 0.7), D1)
    assert swapped["positive"] == pytest.approx(1.85)


def test_one_sided_input_fails():
    print("a fit with one sign half")
    with pytest.raises(FitError):
        fit_transfer([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], [1, 1, 1])
    with pytest.raises(FitError):
        fit_transfer([0.1, -0.2], [0.1, 0.2], [1, 0])
