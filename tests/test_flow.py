import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import flow  # noqa: E402
from flow import (  # noqa: E402
    ReportError, corner_slacks, read_report, route_violations, total_power_mw, tracks, worst_slack,
)

CASES = Path(__file__).resolve().parent / "cases"


def test_corner_report_gives_worst_of_both_corners():
    slacks = corner_slacks(read_report(CASES / "flow_corners.rpt"))
    assert worst_slack(slacks, "setup") == pytest.approx(13.4735)
    assert worst_slack(slacks, "hold") == pytest.approx(0.1208)


@pytest.mark.parametrize("slow, fast", [(0.30, -0.05), (-0.05, 0.30)])
def test_worst_slack_in_either_order(slow, fast):
    text = f"slow hold {slow}\nfast hold {fast}\n"
    assert worst_slack(corner_slacks(text), "hold") == pytest.approx(-0.05)


def test_negative_setup_slack_keeps_its_sign():
    slacks = corner_slacks("slow setup -1.2500\nfast setup 3.0000\n")
    assert worst_slack(slacks, "setup") == pytest.approx(-1.25)


@pytest.mark.parametrize("text", [
    "slow setup 13.47 ns\nfast setup 14.27\n",
    "slow setup inf\nfast setup 14.27\n",
    "Error: unknown corner\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(ReportError):
        worst_slack(corner_slacks(text), "setup")


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="fast"):
        worst_slack(corner_slacks("slow hold 0.2\nslow setup 10.0\n"), "hold")


def test_unconstrained_design_fails():
    slacks = corner_slacks("slow setup 1e+30\nfast setup 1e+30\n")
    with pytest.raises(ReportError, match="nothing is constrained"):
        worst_slack(slacks, "setup")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_report(tmp_path / "6_corners.rpt")


def test_route_and_antenna_violations_add_up():
    assert route_violations(read_report(CASES / "flow_route.json")) == 5


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": "none"}',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__vio',
    "[]",
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ReportError):
        route_violations(text)


def test_power_is_the_larger_corner_in_milliwatts():
    assert total_power_mw(read_report(CASES / "flow_power.rpt")) == pytest.approx(0.121)


def power_block(corner, watts):
    return (
        f"Corner: {corner}\n"
        "Sequential             5.52e-05   5.18e-07   1.44e-07   5.59e-05  70.6%\n"
        f"Total                  6.79e-05   1.09e-05   2.77e-07   {watts:.2e} 100.0%\n"
    )


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_larger_power_in_either_order(first, second):
    text = power_block(first, 7.91e-05) + power_block(second, 1.21e-04)
    assert total_power_mw(text) == pytest.approx(0.121)


def test_power_with_a_corner_missing_fails():
    text = read_report(CASES / "flow_power.rpt").split("Corner: fast")[0]
    with pytest.raises(ReportError, match="fast"):
        total_power_mw(text)


def test_garbled_power_line_fails():
    text = read_report(CASES / "flow_power.rpt").replace("1.21e-04 100.0%", "-nan 100.0%")
    with pytest.raises(ReportError, match="power line"):
        total_power_mw(text)


PLATFORM_TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
"""


def test_tracks_move_metal_onto_the_cell_grid():
    lines = tracks(PLATFORM_TRACKS).splitlines()
    metal2 = [line for line in lines if line.split()[1] == "Metal2"]
    assert metal2 == ["make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"]
    assert len([line for line in lines if line.startswith("make_tracks Metal")]) == 5
    assert PLATFORM_TRACKS.splitlines()[2] in lines


def test_tracks_without_metal_fail():
    with pytest.raises(ReportError):
        tracks("make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n")


def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "orfs"
    (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (home / "platforms" / "ihp-sg13g2" / "make_tracks.tcl").write_text(PLATFORM_TRACKS)
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "exit 2")
    assert flow.main(["--work", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "status 2" in captured.err


def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "true")
    assert flow.main(["--work", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "6_corners.rpt: missing" in captured.err
