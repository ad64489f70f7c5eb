import numpy as np
import pytest

from kavos.aperture import fit_memory, input_slopes
from kavos.conversions import Conversion
from kavos.fit import FitError

SIGNS = [1, 1, -1, -1] * 4
SLOPES = [0.0] + [[0.0, 0.04, -0.04][i % 3] for i in range(1, 13)]
TRUE = dict(shift=0.648, offset=-0.6e-3, previous=-0.06e-3, pair=-0.01e-3,
            slope=-0.48, slope_previous=-5.3e-3, slope_present=-1.1e-3)


def residues(d1, slope, terms=TRUE):
    d1, slope = np.array(d1, dtype=float), np.array(slope)
    previous = np.r_[1.0, d1[:-1]]
    return (-d1 * terms["shift"] + terms["offset"] + terms["previous"] * previous + terms["pair"] * d1 * previous
            + slope * (terms["slope"] + terms["slope_previous"] * previous + terms["slope_present"] * d1))


def test_known_terms_come_back():
    d1 = SIGNS[:13]
    fitted = fit_memory(residues(d1, SLOPES), d1, SLOPES)
    for name, value in TRUE.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_sign_and_factor_of_two_are_seen():
    d1 = SIGNS[:13]
    swapped = dict(TRUE, slope_previous=-TRUE["slope_previous"])
    doubled = dict(TRUE, slope_present=2 * TRUE["slope_present"])
    assert fit_memory(residues(d1, SLOPES, swapped), d1, SLOPES).slope_previous == pytest.approx(5.3e-3, rel=1e-6)
    assert fit_memory(residues(d1, SLOPES, doubled), d1, SLOPES).slope_present == pytest.approx(-2.2e-3, rel=1e-6)


def test_previous_and_present_are_told_apart():
    # the same size of term on the previous or on the present decision must land on its own term
    d1 = SIGNS[:13]
    on_previous = fit_memory(residues(d1, SLOPES, dict(TRUE, slope_previous=3e-3, slope_present=0.0)), d1, SLOPES)
    on_present = fit_memory(residues(d1, SLOPES, dict(TRUE, slope_previous=0.0, slope_present=3e-3)), d1, SLOPES)
    assert on_previous.slope_previous == pytest.approx(3e-3) and abs(on_previous.slope_present) < 1e-12
    assert on_present.slope_present == pytest.approx(3e-3) and abs(on_present.slope_previous) < 1e-12


def test_missing_combination_fails():
    d1 = SIGNS[:13]
    flat = [0.0] * 13
    with pytest.raises(FitError, match="pairs of signs and slopes"):
        fit_memory(residues(d1, flat), d1, flat)
    with pytest.raises(FitError, match="differ in length"):
        fit_memory(residues(d1, SLOPES)[:-1], d1, SLOPES)


def test_garbled_sign_fails():
    d1 = list(SIGNS[:13])
    d1[4] = 0
    with pytest.raises(FitError, match="D1 must be"):
        fit_memory(residues(SIGNS[:13], SLOPES), d1, SLOPES)


def test_input_slope_of_a_ramp():
    # vd rises at 40 mV/ns, then falls at 20 mV/ns
    time = np.linspace(0, 20e-9, 2001)
    vd = np.where(time < 10e-9, 0.04e9 * time, 0.4 - 0.02e9 * (time - 10e-9))
    table = {"time": time, "src_p": 0.9 + vd / 2, "src_n": 0.9 - vd / 2}
    conversions = [Conversion(when, when, 0.0, 0.0, 1, 1) for when in (5e-9, 15e-9)]
    assert input_slopes(table, conversions) == pytest.approx([0.04, -0.02], rel=1e-6)
