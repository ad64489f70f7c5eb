import math
import shutil
from pathlib import Path

import pytest

from kavos.benches import noise
from kavos.waves import WaveError

CASES = Path(__file__).parent / "cases"


def write_noise(folder, hold_down, hold_up, gain):
    lines = [f"hold_down {hold_down}", f"hold_up {hold_up}", f"gain_hold {gain}"]
    lines += [f"{plate} {side} {value}" for side in "pn" for plate, value in (("c1", 4e-12), ("c2", 4e-12), ("cx", 8e-12))]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")


def test_noise_terms_add_and_the_worse_direction_counts(tmp_path):
    print("kT/C plus the worse hold direction, referred with the gain")
    frozen = 2 * 1.380649e-23 * 358.15 * 6.25e11
    write_noise(tmp_path, 1e-8, 3e-8, 2.0)
    first = noise(tmp_path, 1.8, 85, print)
    write_noise(tmp_path, 3e-8, 1e-8, 2.0)
    second = noise(tmp_path, 1.8, 85, print)
    expected = 10 * math.log10(0.32 / ((frozen + 3e-8) / 4))
    assert first["snr_db"] == pytest.approx(expected, abs=1e-6)
    assert second["snr_db"] == pytest.approx(expected, abs=1e-6)
    assert first["hold_snr_db"] == pytest.approx(10 * math.log10(0.32 * 4 / 3e-8), abs=1e-6)


def test_gain_refers_noise_to_the_input(tmp_path):
    print("halving the gain costs 6 dB")
    write_noise(tmp_path, 1e-8, 1e-8, 2.0)
    full = noise(tmp_path, 1.8, 85, print)["snr_db"]
    write_noise(tmp_path, 1e-8, 1e-8, 1.0)
    assert noise(tmp_path, 1.8, 85, print)["snr_db"] == pytest.approx(full - 6.02, abs=0.01)


@pytest.mark.parametrize("case", ["noise_no_gain.txt", "noise_garbled.txt", None])
def test_broken_noise_files_fail(tmp_path, case):
    print(f"noise case {case}")
    if case:
        shutil.copy(CASES / case, tmp_path / "noise.txt")
    with pytest.raises(WaveError):
        noise(tmp_path, 1.8, 85, print)
