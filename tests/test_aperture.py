import re
from pathlib import Path

import numpy as np
import pytest

from kavos.aperture import MARGIN, TERMS, fit_memory, input_slopes, least_squares
from kavos.conversions import Conversion
from kavos.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = 19.6e-9
NOISE = 50e-6
DRAWS = 400

# the deck's record as designed: a lead-in, then eight groups of a level and two ramps through vd = 0
DESIGN = np.loadtxt(CASES / "aperture_design.txt", skiprows=1)
SIGNS, SLOPES, LEVELS = DESIGN[:, 1].astype(int), DESIGN[:, 2], DESIGN[:, 3]
TRUE = dict(shift=0.648, offset=-0.6e-3, previous=-0.06e-3, pair=-0.01e-3, slope=-2.1, slope_previous=5.3e-3,
            slope_present=-1.1e-3, gain=1.87, even=0.2e-3, slope_square=14e-3, slope_level=-7e-3, slope_size=8e-3,
            previous_input=0.04e-3, slope_previous_input=-2e-3)


def residues(d1=SIGNS, slope=SLOPES, vd=LEVELS, terms=TRUE):
    d1, slope, vd = np.array(d1, dtype=float), np.array(slope), np.array(vd)
    previous, prior = np.r_[1.0, d1[:-1]], np.r_[0.0, vd[:-1]]
    return (-d1 * terms["shift"] + terms["offset"] + terms["previous"] * previous + terms["pair"] * d1 * previous
            + slope * (terms["slope"] + terms["slope_previous"] * previous + terms["slope_present"] * d1)
            + terms["gain"] * vd + terms["even"] * np.abs(vd) + terms["slope_square"] * vd**2 * slope
            + terms["slope_level"] * vd * slope + terms["slope_size"] * np.abs(slope)
            + (terms["previous_input"] + terms["slope_previous_input"] * slope) * prior)


def pwl(deck, name):
    # read a PWL source of the deck whose times are written {t0+K*tc+Xn}
    params = dict(re.findall(r"(\w+) = ([\d.]+)n", deck.split(".param", 1)[1].splitlines()[0]))
    t0, tc = float(params["t0"]) * 1e-9, float(params["tc"]) * 1e-9
    text = deck[deck.index(f"{name} "):]
    text = text[text.index("PWL(") + 4:text.index(")")]
    tokens = text.replace("\n+", " ").replace("{vdd}", "1").split()
    times, values = [], []
    for when, value in zip(tokens[::2], tokens[1::2]):
        match = re.fullmatch(r"\{t0\+(?:(\d+)\*tc\+)?([\d.]+)n\}", when)
        times.append(0.0 if when == "0" else t0 + int(match.group(1) or 0) * tc + float(match.group(2)) * 1e-9)
        values.append(float(value))
    return t0, tc, np.array(times), np.array(values)


def test_case_file_is_the_deck():
    print("benches/aperture.sp at 19.6 ns into each conversion against tests/cases/aperture_design.txt")
    deck = (ROOT / "benches" / "aperture.sp").read_text()
    t0, tc, times, half = pwl(deck, "Vdc")
    _, _, sign_times, sign = pwl(deck, "Vcalsign")
    starts = t0 + tc * np.arange(len(DESIGN))
    vd = 2 * np.interp(starts + SAMPLE, times, half)
    slope = 2 * (np.interp(starts + SAMPLE + 0.5e-9, times, half) - np.interp(starts + SAMPLE - 0.5e-9, times, half))
    d1 = np.where(np.interp(starts + 10e-9, sign_times, sign) > 0.5, 1, -1)
    assert vd == pytest.approx(LEVELS, abs=1e-9)
    assert slope == pytest.approx(SLOPES, abs=1e-9)
    assert list(d1) == list(SIGNS)

    # the transient must reach the last residue, read about 0.5 ns into the conversion after it
    stop = float(re.search(r"^tran 20p ([\d.]+)n", deck, re.M).group(1)) * 1e-9
    assert t0 + tc * len(DESIGN) + 1.5e-9 < stop < t0 + tc * len(DESIGN) + 5e-9


def test_known_terms_come_back():
    print("every term of a known residue, without noise")
    fitted = fit_memory(residues(), SIGNS, SLOPES, LEVELS)
    for name, value in TRUE.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-9, abs=1e-12), name
        assert fitted.errors[name] < 1e-9, name
    assert fitted.freedom == len(SIGNS) - 1 - len(TERMS)


def test_errors_match_the_noise():
    print(f"{DRAWS} draws of {NOISE * 1e6:g} uV rms noise: each term's scatter against its own standard error")
    rng = np.random.default_rng(7)
    clean = residues()
    fits = [fit_memory(clean + rng.normal(0.0, NOISE, clean.size), SIGNS, SLOPES, LEVELS) for _ in range(DRAWS)]

    # the rms residual is the noise, with the fit's freedom taken out
    sigmas = np.array([fit.sigma for fit in fits])
    print(f"rms residual {np.sqrt(np.mean(sigmas**2)) * 1e6:.1f} uV")
    assert np.sqrt(np.mean(sigmas**2)) == pytest.approx(NOISE, rel=0.1)

    # (estimate - truth) / error is Student t with the fit's freedom, rms sqrt(f / (f - 2))
    freedom = fits[0].freedom
    expected = np.sqrt(freedom / (freedom - 2))
    for name in TERMS:
        scores = np.array([(getattr(fit, name) - TRUE[name]) / fit.errors[name] for fit in fits])
        spread = np.sqrt(np.mean(scores**2))
        print(f"{name}: rms score {spread:.3f} against {expected:.3f}, mean {scores.mean():+.3f}")
        assert spread == pytest.approx(expected, rel=0.15), name
        assert abs(scores.mean()) < 0.2, name


def test_k1_is_resolved():
    print("k1's standard error on the deck's design with 50 uV rms residuals")
    rng = np.random.default_rng(3)
    clean = residues()
    errors = [fit_memory(clean + rng.normal(0.0, NOISE, clean.size), SIGNS, SLOPES, LEVELS).errors["slope_previous"]
              for _ in range(100)]
    print(f"k1: {np.mean(errors) * 1e3:.3f} mV per V/ns")
    assert np.mean(errors) < 0.25e-3


@pytest.mark.parametrize("name, value", [("slope_previous", -5.3e-3), ("slope_present", 2.2e-3),
                                         ("slope_square", -14e-3), ("slope_previous_input", 2e-3)])
def test_sign_and_factor_of_two_are_seen(name, value):
    print(f"{name} set to {value:g}")
    fitted = fit_memory(residues(terms=dict(TRUE, **{name: value})), SIGNS, SLOPES, LEVELS)
    assert getattr(fitted, name) == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("first, second", [("slope_previous", "slope_present"), ("slope_previous", "slope_previous_input"),
                                           ("previous", "previous_input"), ("slope_square", "slope_present"),
                                           ("slope_level", "slope_previous"), ("slope_size", "previous")])
def test_terms_are_told_apart(first, second):
    print(f"{first} alone, then {second} alone")
    for alone, other in ((first, second), (second, first)):
        terms = dict(TRUE, **{alone: 3e-3, other: 0.0})
        fitted = fit_memory(residues(terms=terms), SIGNS, SLOPES, LEVELS)
        assert getattr(fitted, alone) == pytest.approx(3e-3, rel=1e-9)
        assert abs(getattr(fitted, other)) < 1e-12


def test_missing_combination_fails():
    print("one ramp near vd = 0 turned round, so D1' -1, D1 +1, slope -1 is met once")
    slopes = SLOPES.copy()
    slopes[20] = -slopes[20]
    with pytest.raises(FitError, match="fewer than 2"):
        fit_memory(residues(slope=slopes), SIGNS, slopes, LEVELS)


def test_no_level_before_a_ramp_fails():
    print("the levels moved off the conversions before the ramps")
    levels = np.where(LEVELS < 0, -0.2, LEVELS)
    with pytest.raises(FitError, match="follows a conversion"):
        fit_memory(residues(vd=levels), SIGNS, SLOPES, levels)


def test_level_without_rest_fails():
    print("the level at rest on the + side put on a ramp")
    slopes = SLOPES.copy()
    slopes[4] = 0.08
    with pytest.raises(FitError, match="lack a slope or a level at rest"):
        fit_memory(residues(slope=slopes), SIGNS, slopes, LEVELS)


def test_too_few_rows_fail():
    print(f"a record that leaves fewer than {MARGIN} degrees of freedom")
    short = len(TERMS) + MARGIN
    with pytest.raises(FitError, match="needs at least"):
        fit_memory(residues()[:short], SIGNS[:short], SLOPES[:short], LEVELS[:short])
    with pytest.raises(FitError, match="leave no freedom"):
        least_squares(np.ones((3, 3)), np.ones(3))


def test_singular_design_fails():
    print("two equal columns, and a column of zeros")
    design = np.random.default_rng(1).normal(size=(20, 4))
    design[:, 3] = design[:, 1]
    with pytest.raises(FitError, match="singular"):
        least_squares(design, np.ones(20))
    design[:, 3] = 0.0
    with pytest.raises(FitError, match="singular"):
        least_squares(design, np.ones(20))


@pytest.mark.parametrize("garble", ["nan residue", "infinite slope", "short vd", "D1 of 0", "D1 of 2", "text"])
def test_garbled_input_fails(garble):
    print(f"a record with {garble}")
    residue, d1, slope, vd = residues(), SIGNS.copy(), SLOPES.copy(), LEVELS.copy()
    if garble == "nan residue":
        residue[5] = np.nan
    elif garble == "infinite slope":
        slope[8] = np.inf
    elif garble == "short vd":
        vd = vd[:-1]
    elif garble == "D1 of 0":
        d1[4] = 0
    elif garble == "D1 of 2":
        d1[4] = 2
    else:
        residue = ["r"] * len(d1)
    with pytest.raises(FitError):
        fit_memory(residue, d1, slope, vd)


def test_input_slope_of_a_ramp():
    print("vd rises at 40 mV/ns, then falls at 20 mV/ns")
    time = np.linspace(0, 20e-9, 2001)
    vd = np.where(time < 10e-9, 0.04e9 * time, 0.4 - 0.02e9 * (time - 10e-9))
    table = {"time": time, "src_p": 0.9 + vd / 2, "src_n": 0.9 - vd / 2}
    conversions = [Conversion(when, when, 0.0, 0.0, 1, 1) for when in (5e-9, 15e-9)]
    assert input_slopes(table, conversions) == pytest.approx([0.04, -0.02], rel=1e-6)
