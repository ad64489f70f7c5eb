import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import flow  # noqa: E402
from flow import FlowError, count_drc, read_corners, read_number  # noqa: E402

VIOLATIONS = """violation type: Short
	srcs: net12 net14
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 PIN/VPWR
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.2 ) on Layer met2
"""


def test_a_printed_slack_is_read():
    print("reading setup_slack from an OpenROAD log")
    text = "[INFO ORD-0030] Using 1 thread(s).\nsetup_slack 0.1585\nhold_slack -0.0210\n"
    assert read_number(text, "setup_slack") == pytest.approx(0.1585)
    assert read_number(text, "hold_slack") == pytest.approx(-0.021)


@pytest.mark.parametrize("text", ["hold_slack 0.2\n", "setup_slack INF\nx\n", "setup_slack\n",
                                  "setup_slack 0.1\nsetup_slack 0.2\n", "setup_slack 0.1 ns\n"])
def test_a_missing_or_garbled_slack_is_refused(text):
    print(f"reading setup_slack from {text!r}")
    with pytest.raises(FlowError):
        read_number(text, "setup_slack")


def test_routing_violations_are_counted(tmp_path):
    print("counting two violations, then none in an empty report")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(VIOLATIONS)
    assert count_drc(report) == 2
    report.write_text("")
    assert count_drc(report) == 0


def test_a_missing_drc_report_is_refused(tmp_path):
    print("counting violations in a report that was never written")
    with pytest.raises(FlowError, match="no routing DRC report"):
        count_drc(tmp_path / "5_route_drc.rpt")


def test_the_corners_are_read_from_the_config():
    print("reading the slow and fast Liberty files of flow/config.mk")
    corners = read_corners((flow.ROOT / "flow/config.mk").read_text())
    assert list(corners) == ["slow", "fast"]
    assert corners["slow"].name.startswith("sky130_fd_sc_hd__ss_")
    assert corners["fast"].name.startswith("sky130_fd_sc_hd__ff_")


@pytest.mark.parametrize("config", ["export SLOW_LIB_FILES = $(KAVOS_LIB)/ss.lib\n",
                                    "export SLOW_LIB_FILES = $(KAVOS_LIB)/ss.lib\nexport FAST_LIB_FILES = $(KAVOS_LIB)/a.lib b.lib\n"])
def test_a_corner_without_one_liberty_file_is_refused(config):
    print(f"reading corners from {config!r}")
    with pytest.raises(FlowError):
        read_corners(config)
