import numpy as np
import pytest

from kavos.conversions import find_conversions, stack_edges
from kavos.waves import WaveError, read_table
from synthetic import VDD, stage_record, write_table

VDS = [0.1, -0.3, 0.6]
RESIDUES = [0.188 - 0.68, -0.564 + 0.68, 1.128 - 0.68]
SIGNS = [1, -1, 1]


def test_conversions_read_before_ready_falls():
    print("three conversions with known residues")
    found = find_conversions(stage_record(VDS, RESIDUES, SIGNS), VDD)
    assert [c.vd for c in found] == pytest.approx(VDS)
    assert [c.residue for c in found] == pytest.approx(RESIDUES)
    assert [c.d1 for c in found] == SIGNS
    assert [c.ready_pulses for c in found] == [1, 1, 1]


def test_extra_ready_pulse_is_counted():
    print("a second ready pulse inside one conversion")
    found = find_conversions(stage_record(VDS, RESIDUES, SIGNS, extra_ready=[10e-9 + 50e-9 + 33e-9]), VDD)
    assert [c.ready_pulses for c in found] == [1, 2, 1]


def test_power_up_glitch_is_not_a_conversion():
    print("track and ready pulse once during the supply ramp")
    table = stage_record(VDS, RESIDUES, SIGNS, t0=20e-9)
    glitch = (table["time"] < 0.6e-9) | ((table["time"] > 1.2e-9) & (table["time"] < 1.8e-9))
    table["trk"][glitch] = VDD
    table["ready"][(table["time"] > 1.5e-9) & (table["time"] < 2.4e-9)] = VDD
    found = find_conversions(table, VDD)
    assert [c.vd for c in found] == pytest.approx(VDS)
    assert [c.ready_pulses for c in found] == [1, 1, 1]


def test_short_track_only_fails():
    print("a record whose track pulses are all too short")
    table = stage_record(VDS, RESIDUES, SIGNS)
    table["trk"][:] = 0.0
    table["trk"][(table["time"] > 15e-9) & (table["time"] < 20e-9)] = VDD
    with pytest.raises(WaveError):
        find_conversions(table, VDD)


def test_stack_edge_is_the_clock_edge_before_stack():
    print("stack edges sit on clock edges")
    table = stage_record(VDS, RESIDUES, SIGNS)
    edges = stack_edges(table, VDD, find_conversions(table, VDD))
    starts = 10e-9 + np.arange(3) * 50e-9
    assert edges == pytest.approx(starts + 5 * 6.25e-9, abs=0.06e-9)


def test_record_roundtrip_and_missing_signal(tmp_path):
    print("written record reads back, a missing signal fails")
    table = stage_record(VDS, RESIDUES, SIGNS)
    write_table(tmp_path / "waves.txt", table)
    back = read_table(tmp_path / "waves.txt", required=("trk", "ready"))
    assert back["out_p"] == pytest.approx(table["out_p"])
    with pytest.raises(WaveError):
        read_table(tmp_path / "waves.txt", required=("xp_p",))


# repeated_time_waves.txt: two rows a few fs apart that nine digits print alike,
# as the sfdr bench once wrote at tt, mismatch sample 3
@pytest.mark.parametrize("case", ["garbled_waves.txt", "short_row_waves.txt", "repeated_time_waves.txt", "no_such_file.txt"])
def test_garbled_records_fail(case):
    print(f"case {case}")
    from pathlib import Path
    with pytest.raises(WaveError):
        read_table(Path(__file__).parent / "cases" / case)
