import numpy as np
import pytest

from kavos.spectrum import SpectrumError, folded_bin, harmonic_dbc, sfdr_db

N = 32
BIN = 15
PHASE = 2 * np.pi * np.arange(N) / N


def tone(spurs=()):
    record = np.sin(BIN * PHASE + 0.3)
    for index, level_db in spurs:
        record = record + 10 ** (level_db / 20) * np.sin(index * PHASE + 1.1)
    return record


def test_third_harmonic_folds_to_bin_13():
    print("fold 3 x 15 into 32 points")
    assert folded_bin(BIN, 3, N) == 13
    assert folded_bin(BIN, 2, N) == 2


def test_sfdr_of_known_spur():
    print("sfdr of a tone with one spur at -70 dBc")
    assert sfdr_db(tone([(13, -70)]), BIN) == pytest.approx(70, abs=0.01)
    assert harmonic_dbc(tone([(13, -70)]), BIN, 3) == pytest.approx(-70, abs=0.01)


def test_sfdr_takes_the_larger_spur_in_either_order():
    print("two unequal spurs, both orders")
    assert sfdr_db(tone([(3, -60), (7, -66)]), BIN) == pytest.approx(60, abs=0.01)
    assert sfdr_db(tone([(3, -66), (7, -60)]), BIN) == pytest.approx(60, abs=0.01)


def test_factor_of_two_in_spur_is_six_db():
    print("doubling a spur costs 6 dB")
    assert sfdr_db(tone([(13, -64)]), BIN) == pytest.approx(64, abs=0.01)


@pytest.mark.parametrize("record", [np.ones(31), np.ones(4), np.array([0.0] * 31 + [np.nan])])
def test_garbled_records_fail(record):
    print("garbled record")
    with pytest.raises(SpectrumError):
        sfdr_db(record, BIN)


def test_wrong_signal_bin_fails():
    print("tone is not at the named bin")
    with pytest.raises(SpectrumError):
        sfdr_db(tone(), 3)
