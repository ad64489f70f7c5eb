from pathlib import Path

import pytest

import noise_bench

CASES = Path(__file__).parent / "cases"
GOOD = """good
.temp 85
V1 a 0 DC 0 AC 1
R1 a b 1k
C1 b 0 1p
.option sparse
.control
noise v(b) v1 dec 10 1k 1g
.endc
.end
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("change, problem", [(None, None), (("R1 a b 1k", "X1 a b nothing"), "nothing"),
                                             ((".temp 85", ".temp 27"), "not 85.0 C"),
                                             (("noise v(b) v1", "let x = @c.xa.c9[capacitance]\nnoise v(b) v1"), "no such device")])
def test_failed_simulations_are_refused(folder, change, problem):
    print(f"ngspice log with {change or 'no change'}")
    (folder / "run.sp").write_text(GOOD.replace(*change) if change else GOOD)
    problems = noise_bench.simulate(folder, 85.0)
    if problem is None:
        assert problems == []
    else:
        assert problems and problem in " ".join(problems)


def test_bench_stops_on_a_miswired_core(folder, monkeypatch, capsys):
    print("a unit on a wrong net stops the bench before ngspice runs")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "core_wrong_net.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert noise_bench.main() == 1
    assert "xc1p1 joins b2p and outp" in capsys.readouterr().err
    assert not (folder / "run.sp").exists()
