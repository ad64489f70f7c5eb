import numpy as np
import pytest

from kavos import benches
from kavos.waves import WaveError
from synthetic import VDD, stage_record

GAIN, SHIFT = 1.88, 0.68
AMPLITUDE = 0.7


def sine_stage(square=0.0, cube=0.0):
    # DC points, the fold pair, a lead-in and the 32-point sine through a stage with known curvature
    dc = [0.3, -0.3, 0.6, -0.6]
    fold = [0.0, 0.0]
    sine = list(AMPLITUDE * np.sin(2 * np.pi * benches.SFDR_SIGNAL_BIN * np.arange(benches.SFDR_POINTS)
                                   / benches.SFDR_POINTS + 0.3))
    vds = dc + fold + [0.1] + sine
    signs = [1 if vd > 0 else -1 for vd in dc] + [1, -1] + [1] + [1 if vd > 0 else -1 for vd in sine]
    residues = [GAIN * vd + square * vd**2 + cube * vd**3 - d1 * SHIFT for vd, d1 in zip(vds, signs)]
    table = stage_record(vds, residues, signs)
    for name in ("supply", "vcm", "vhalf"):
        table[f"v_{name}"] = np.full_like(table["time"], VDD)
        table[f"i_{name}"] = np.full_like(table["time"], -1e-4)
    return table


def expected_dbc(coefficient, order):
    # the harmonic of a square or a cube term against the rebuilt tone
    harmonic = {2: coefficient * AMPLITUDE**2 / 2, 3: coefficient * AMPLITUDE**3 / 4}[order]
    return 20 * np.log10(abs(harmonic) / (GAIN * AMPLITUDE))


@pytest.mark.parametrize("square, cube", [(0.004, 0.0), (0.0, 0.004), (0.004, 0.001), (0.001, 0.004)])
def test_sfdr_bench_prints_each_harmonic_apart(square, cube):
    print(f"sine through a stage with square term {square} and cube term {cube}")
    figures = benches.sfdr(sine_stage(square, cube), VDD, print)
    if square:
        assert figures["hd2_dbc"] == pytest.approx(expected_dbc(square, 2), abs=0.3)
    else:
        assert figures["hd2_dbc"] < -150
    if cube:
        # the DC points fit part of the cube into the gain, so HD3 is only bounded
        assert figures["hd3_dbc"] > expected_dbc(cube, 3) - 3
    else:
        assert figures["hd3_dbc"] < -150
    assert figures["sfdr_db"] == pytest.approx(-max(figures["hd2_dbc"], figures["hd3_dbc"]), abs=0.01)


def test_sfdr_bench_fails_on_a_short_record():
    print("a record that lacks its last conversion")
    table = sine_stage(0.004)
    cut = table["time"] < table["time"][-1] - 50e-9
    with pytest.raises(WaveError, match="conversions"):
        benches.sfdr({name: values[cut] for name, values in table.items()}, VDD, print)
