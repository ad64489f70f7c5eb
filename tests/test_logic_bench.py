import pytest

import logic_bench
from logic_bench import BenchError, read_figure, run_bench

PRINTS = """module top;
    initial begin
        $display("top: running");
        $display("failures = 3");
        $finish;
    end
endmodule
"""


def test_a_printed_count_is_read():
    print("reading failures = 7 among other lines")
    assert read_figure("logic: 12 checks\nfailures = 7\nend\n", "failures") == 7


@pytest.mark.parametrize("text", ["logic: 12 checks\n", "failures = 1\nfailures = 1\n", "failures = x\n",
                                  "failures = -1\n", "failures = 2.5\n", "failures =\n", "unknown_outputs = 0\n"])
def test_a_missing_or_garbled_count_is_refused(text):
    print(f"reading failures from {text!r}")
    with pytest.raises(BenchError):
        read_figure(text, "failures")


def test_a_bench_is_compiled_run_and_read(tmp_path):
    print("running a bench that prints failures = 3")
    (tmp_path / "top.sv").write_text(PRINTS)
    assert run_bench("top", ["top.sv"], "failures", tmp_path, root=tmp_path) == 3
    assert "failures = 3" in (tmp_path / "top.log").read_text()


@pytest.mark.parametrize("change, problem", [(("initial begin", "initial bgin"), "iverilog failed"),
                                             (("$finish;", ""), "stopped before its end"),
                                             (('$display("failures = 3");', ""), "0 times"),
                                             (("$finish;", "$fatal(1);"), "vvp exit code")])
def test_a_broken_bench_is_refused(tmp_path, change, problem):
    print(f"running a bench with {change[0]!r} changed to {change[1]!r}")
    (tmp_path / "top.sv").write_text(PRINTS.replace(*change))
    with pytest.raises(BenchError, match=problem):
        run_bench("top", ["top.sv"], "failures", tmp_path, root=tmp_path)


def test_every_bench_source_exists():
    print("looking for the sources of both benches")
    for sources, _ in logic_bench.BENCHES.values():
        for source in sources:
            assert (logic_bench.ROOT / source).is_file(), source
