import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kavos.benches import BENCHES
from kavos.waves import WaveError
from synthetic import VDD, stage_record, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
# differential inputs of the function deck, twice its dc_half steps
VD = 2 * np.array([0.010, -0.025, 0.050, -0.080, 0.110, -0.140, 0.170, -0.200,
                   0.230, -0.260, 0.290, -0.320, 0.350, -0.375, 0.390, -0.400])
D1 = np.where(VD > 0, 1, -1)


def write_record(folder, positive_gain, negative_gain, shift=0.64, offset=0.002):
    # write a function record whose halves have their own slopes
    gain = np.where(D1 > 0, positive_gain, negative_gain)
    residue = gain * VD - D1 * shift + offset
    write_table(folder / "waves.txt", stage_record(VD, residue, D1))


def test_function_gives_each_half_gain(tmp_path):
    print("halves of 1.90 and 1.84 V/V, then swapped")
    write_record(tmp_path, 1.90, 1.84)
    figures = BENCHES["function"](tmp_path, VDD, 27, print)
    assert figures["gain"] == pytest.approx([1.90, 1.84], abs=1e-4)

    # swap the halves
    write_record(tmp_path, 1.84, 1.90)
    figures = BENCHES["function"](tmp_path, VDD, 27, print)
    assert figures["gain"] == pytest.approx([1.84, 1.90], abs=1e-4)


def test_function_gives_shift_and_offset_of_the_fit(tmp_path):
    print("both halves at 1.87 V/V, S 640 mV, offset 2 mV")
    write_record(tmp_path, 1.87, 1.87)
    figures = BENCHES["function"](tmp_path, VDD, 27, print)
    assert figures["shift_v"] == pytest.approx(0.64, abs=1e-5)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["shift_v"] == figures["fit_shift_v"]
    assert figures["fit_gain"] == pytest.approx(1.87, abs=1e-4)
    assert figures["good"] == 16


def test_post_prints_the_positive_half_first(tmp_path):
    print("post.py function on a record with halves of 1.90 and 1.84 V/V")
    write_record(tmp_path, 1.90, 1.84)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "python" / "post.py"), "function"], env=environment,
                            capture_output=True, text=True, check=True)
    gains = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("gain = ")]
    assert gains == pytest.approx([1.90, 1.84], abs=1e-4)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert {"fit_gain", "fit_shift_v", "good", "shift_v", "offset_mv"} <= set(names)


@pytest.mark.parametrize("case", ["garbled_waves.txt", "short_row_waves.txt", None])
def test_broken_function_records_fail(tmp_path, case):
    print(f"function record {case or 'missing'}")
    if case:
        shutil.copy(CASES / case, tmp_path / "waves.txt")
    with pytest.raises(WaveError):
        BENCHES["function"](tmp_path, VDD, 27, print)


def test_function_record_without_sign_fails(tmp_path):
    print("a function record that lacks the sign signal")
    write_record(tmp_path, 1.87, 1.87)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    column = lines[0].split().index("sign")
    trimmed = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "waves.txt").write_text("\n".join(trimmed) + "\n")
    with pytest.raises(WaveError):
        BENCHES["function"](tmp_path, VDD, 27, print)
