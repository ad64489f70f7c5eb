import numpy as np
import pytest

from kavos.fit import FitError, fit_transfer, fold_transfer, half_gains, reconstruct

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


DC_VD = np.array([0.3, -0.3, 0.6, -0.6])
FOLD_D1 = np.array([1, -1])


def cubic_stage(vd, d1, gain=1.88, cubic=-0.002, shift=0.6834, offset=0.002):
    return gain * vd + cubic * vd**3 - d1 * shift + offset


def cubic_fold(fold_d1=FOLD_D1):
    # measure the cubic stage from its DC conversions and its fold pair
    d1 = np.sign(DC_VD)
    return fold_transfer(DC_VD, cubic_stage(DC_VD, d1), d1, [0.0, 0.0], cubic_stage(0.0, FOLD_D1), fold_d1)


def test_fold_recovers_a_known_shift_under_a_cubic():
    print("S at the fold, gain from the halves, cubic transfer")
    measured = cubic_fold()
    assert measured.shift == pytest.approx(0.6834, abs=0.05e-3)
    assert measured.offset == pytest.approx(0.002, abs=1e-9)
    assert measured.gain == pytest.approx(1.88 - 0.002 * 0.63, abs=1e-9)

    # a swapped pair flips the sign of S
    swapped = cubic_fold(-FOLD_D1)
    assert swapped.shift == pytest.approx(-0.6834, abs=0.05e-3)


def test_fold_gives_the_known_sfdr_of_a_cubic():
    print("32-point sine through the cubic stage, rebuilt with S from the fold")
    from kavos.spectrum import sfdr_db
    measured = cubic_fold()
    sine = 0.8 * np.sin(2 * np.pi * 15 * np.arange(32) / 32 + 0.2)
    sine_d1 = np.where(sine > 0, 1, -1)
    rebuilt = reconstruct(cubic_stage(sine, sine_d1), sine_d1, measured)
    amplitude = 0.8
    expected = 20 * np.log10((1.88 * amplitude - 0.75 * 0.002 * amplitude**3) / (0.25 * 0.002 * amplitude**3))
    assert sfdr_db(rebuilt, 15) == pytest.approx(expected, abs=0.05)

    # 0.5 mV of error in S costs the record several dB
    measured.shift += 0.5e-3
    assert sfdr_db(reconstruct(cubic_stage(sine, sine_d1), sine_d1, measured), 15) < expected - 3


@pytest.mark.parametrize("fold_vd, fold_d1", [([0.0, 0.0], [1, 1]), ([0.0, 0.005], [1, -1]), ([0.0], [1])])
def test_fold_refuses_a_bad_pair(fold_vd, fold_d1):
    print(f"fold pair {fold_vd} {fold_d1}")
    d1 = np.sign(DC_VD)
    with pytest.raises(FitError):
        fold_transfer(DC_VD, cubic_stage(DC_VD, d1), d1, fold_vd, [0.1] * len(fold_vd), fold_d1)
