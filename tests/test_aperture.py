import numpy as np
import pytest

from kavos.aperture import fit_memory, input_slopes
from kavos.conversions import Conversion
from kavos.fit import FitError

# the deck's record: a lead-in, twelve conversions near vd = 0, then six at +/-0.5 V
SIGNS = [1, 1, -1, -1] * 3 + [1] + [1, -1, -1, 1, 1, -1]
SLOPES = [0.0] + [[0.0, 0.04, -0.04][i % 3] for i in range(1, 13)] + [0.04, 0.04, 0.0, 0.0, -0.04, -0.04]
LEVELS = [0.0] * 13 + [0.5, -0.5, -0.5, 0.5, 0.5, -0.5]
TRUE = dict(shift=0.648, offset=-0.6e-3, previous=-0.06e-3, pair=-0.01e-3,
            slope=-0.48, slope_previous=-5.3e-3, slope_present=-1.1e-3, gain=1.87, even=0.2e-3, slope_square=14e-3,
            slope_level=-7e-3, slope_size=8e-3)


def residues(d1, slope, vd, terms=TRUE):
    d1, slope, vd = np.array(d1, dtype=float), np.array(slope), np.array(vd)
    previous = np.r_[1.0, d1[:-1]]
    return (-d1 * terms["shift"] + terms["offset"] + terms["previous"] * previous + terms["pair"] * d1 * previous
            + slope * (terms["slope"] + terms["slope_previous"] * previous + terms["slope_present"] * d1)
            + terms["gain"] * vd + terms["even"] * np.abs(vd) + terms["slope_square"] * vd**2 * slope
            + terms["slope_level"] * vd * slope + terms["slope_size"] * np.abs(slope))


def test_known_terms_come_back():
    print("every term of a known residue")
    fitted = fit_memory(residues(SIGNS, SLOPES, LEVELS), SIGNS, SLOPES, LEVELS)
    for name, value in TRUE.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_sign_and_factor_of_two_are_seen():
    print("a swapped k1, a doubled k0 and a swapped k2")
    swapped = dict(TRUE, slope_previous=-TRUE["slope_previous"])
    doubled = dict(TRUE, slope_present=2 * TRUE["slope_present"])
    square = dict(TRUE, slope_square=-TRUE["slope_square"])
    assert fit_memory(residues(SIGNS, SLOPES, LEVELS, swapped), SIGNS, SLOPES, LEVELS).slope_previous == pytest.approx(5.3e-3, rel=1e-6)
    assert fit_memory(residues(SIGNS, SLOPES, LEVELS, doubled), SIGNS, SLOPES, LEVELS).slope_present == pytest.approx(-2.2e-3, rel=1e-6)
    assert fit_memory(residues(SIGNS, SLOPES, LEVELS, square), SIGNS, SLOPES, LEVELS).slope_square == pytest.approx(-14e-3, rel=1e-6)


def test_previous_and_present_are_told_apart():
    print("the same term on the previous or on the present decision")
    on_previous = fit_memory(residues(SIGNS, SLOPES, LEVELS, dict(TRUE, slope_previous=3e-3, slope_present=0.0)), SIGNS, SLOPES, LEVELS)
    on_present = fit_memory(residues(SIGNS, SLOPES, LEVELS, dict(TRUE, slope_previous=0.0, slope_present=3e-3)), SIGNS, SLOPES, LEVELS)
    assert on_previous.slope_previous == pytest.approx(3e-3) and abs(on_previous.slope_present) < 1e-12
    assert on_present.slope_present == pytest.approx(3e-3) and abs(on_present.slope_previous) < 1e-12


def test_slope_square_and_present_slope_are_told_apart():
    print("k2 vd^2 dvd/dt against k0 D1 dvd/dt")
    only_square = fit_memory(residues(SIGNS, SLOPES, LEVELS, dict(TRUE, slope_present=0.0)), SIGNS, SLOPES, LEVELS)
    only_present = fit_memory(residues(SIGNS, SLOPES, LEVELS, dict(TRUE, slope_square=0.0)), SIGNS, SLOPES, LEVELS)
    assert abs(only_square.slope_present) < 1e-12 and only_square.slope_square == pytest.approx(14e-3)
    assert abs(only_present.slope_square) < 1e-12 and only_present.slope_present == pytest.approx(-1.1e-3)


@pytest.mark.parametrize("name", ["slope_level", "slope_size"])
def test_terms_of_the_level_ramps_stay_off_the_decision_terms(name):
    print(f"{name} alone on the ramps at +/-0.5 V")
    terms = dict(TRUE, **{name: 0.0})
    plain = fit_memory(residues(SIGNS, SLOPES, LEVELS, terms), SIGNS, SLOPES, LEVELS)
    fitted = fit_memory(residues(SIGNS, SLOPES, LEVELS), SIGNS, SLOPES, LEVELS)
    assert fitted.slope_present == pytest.approx(plain.slope_present, abs=1e-12)
    assert fitted.previous == pytest.approx(plain.previous, abs=1e-12)
    assert getattr(fitted, name) == pytest.approx(TRUE[name]) and getattr(plain, name) == pytest.approx(0.0, abs=1e-12)


def test_missing_combination_fails():
    print("no slopes, a short record, no conversions away from zero")
    flat = [0.0] * len(SIGNS)
    with pytest.raises(FitError, match="pairs of signs and slopes"):
        fit_memory(residues(SIGNS, flat, LEVELS), SIGNS, flat, LEVELS)
    with pytest.raises(FitError, match="differ in length"):
        fit_memory(residues(SIGNS, SLOPES, LEVELS)[:-1], SIGNS, SLOPES, LEVELS)
    with pytest.raises(FitError, match="lack a slope"):
        fit_memory(residues(SIGNS[:13], SLOPES[:13], LEVELS[:13]), SIGNS[:13], SLOPES[:13], LEVELS[:13])


def test_garbled_sign_fails():
    print("a D1 of 0")
    d1 = list(SIGNS)
    d1[4] = 0
    with pytest.raises(FitError, match="D1 must be"):
        fit_memory(residues(SIGNS, SLOPES, LEVELS), d1, SLOPES, LEVELS)


def test_input_slope_of_a_ramp():
    print("vd rises at 40 mV/ns, then falls at 20 mV/ns")
    time = np.linspace(0, 20e-9, 2001)
    vd = np.where(time < 10e-9, 0.04e9 * time, 0.4 - 0.02e9 * (time - 10e-9))
    table = {"time": time, "src_p": 0.9 + vd / 2, "src_n": 0.9 - vd / 2}
    conversions = [Conversion(when, when, 0.0, 0.0, 1, 1) for when in (5e-9, 15e-9)]
    assert input_slopes(table, conversions) == pytest.approx([0.04, -0.02], rel=1e-6)
