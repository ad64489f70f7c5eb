"""Spurious-free dynamic range of a short coherent record."""

import numpy as np


class SpectrumError(ValueError):
    """A record that cannot give a spectrum."""


def bin_powers(record):
    # take the one-sided power of each bin, DC removed
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8 or len(record) % 2:
        raise SpectrumError("the record needs an even number of at least 8 points")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    spectrum = np.fft.rfft(record - record.mean())
    return np.abs(spectrum) ** 2


def folded_bin(signal_bin, harmonic, points):
    # fold a harmonic of a coherent tone into the first Nyquist zone
    index = (signal_bin * harmonic) % points
    return min(index, points - index)


def sfdr_db(record, signal_bin):
    # compare the tone with the largest other bin
    power = bin_powers(record)
    if not 0 < signal_bin < len(power) - 1:
        raise SpectrumError(f"signal bin {signal_bin} is outside the record")
    tone = power[signal_bin]
    spurs = np.delete(power[1:], signal_bin - 1)
    if tone <= 0 or tone < spurs.max():
        raise SpectrumError("the tone is not the largest bin")
    return float(10 * np.log10(tone / max(spurs.max(), tone * 1e-30)))


def harmonic_dbc(record, signal_bin, harmonic):
    # level of one folded harmonic against the tone
    power = bin_powers(record)
    index = folded_bin(signal_bin, harmonic, len(record))
    if index in (0, signal_bin):
        raise SpectrumError(f"harmonic {harmonic} folds onto DC or the tone")
    return float(10 * np.log10(max(power[index], power[signal_bin] * 1e-30) / power[signal_bin]))
