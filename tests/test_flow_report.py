from pathlib import Path

import pytest

from foyfront.flow_report import FlowReportError, main, read

CASES = Path(__file__).parent / "cases" / "flow"
CLEAN = [CASES / "slow.txt", CASES / "fast.txt", CASES / "tt.txt"]


def timing_report(corner, setup, hold, warnings=0, electrical=0):
    return "\n".join([
        "foyfront_logic sign-off report",
        f"corner {corner}",
        f"liberty {corner}.lib",
        f"constraint_warnings {warnings}",
        f"electrical_violations {electrical}",
        f"setup_slack_ns {setup}",
        f"hold_slack_ns {hold}",
        "end of report",
    ]) + "\n"


def write(folder, texts):
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.txt"
        path.write_text(text)
        paths.append(path)
    return paths


def test_known_figures():
    figures = read(CLEAN)
    assert figures["setup_slack_ns"] == pytest.approx(0.0669)
    assert figures["hold_slack_ns"] == pytest.approx(0.1568)
    assert figures["violations"] == 3
    assert figures["area_um2"] == pytest.approx(6161.5)
    assert figures["power_mw"] == pytest.approx(0.6931)


def test_order_of_files_does_not_matter():
    assert read(reversed(CLEAN)) == read(CLEAN)


@pytest.mark.parametrize("slow, fast", [(0.3, -0.2), (-0.2, 0.3)])
def test_worse_corner_in_both_orders(tmp_path, slow, fast):
    paths = write(tmp_path, {
        "slow": timing_report("slow", slow, fast),
        "fast": timing_report("fast", fast, slow),
    })
    figures = read(paths + [CASES / "tt.txt"])
    assert figures["setup_slack_ns"] == pytest.approx(-0.2)
    assert figures["hold_slack_ns"] == pytest.approx(-0.2)


@pytest.mark.parametrize("case", ["garbled", "truncated", "cut_short"])
def test_bad_report_fails(case):
    with pytest.raises(FlowReportError):
        read([CASES / f"{case}.txt", CASES / "fast.txt", CASES / "tt.txt"])


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError):
        read([tmp_path / "slow.txt", CASES / "fast.txt", CASES / "tt.txt"])


def test_missing_corner_fails():
    with pytest.raises(FlowReportError):
        read([CASES / "slow.txt", CASES / "tt.txt"])


def test_same_corner_twice_fails():
    with pytest.raises(FlowReportError):
        read([CASES / "slow.txt", CASES / "slow.txt", CASES / "tt.txt"])


@pytest.mark.parametrize("setup, warnings, electrical", [(1e30, 0, 0), ("nan", 0, 0), (0.1, 2, 0), (0.1, 0, 3)])
def test_unconstrained_or_broken_timing_fails(tmp_path, setup, warnings, electrical):
    paths = write(tmp_path, {"slow": timing_report("slow", setup, 0.1, warnings, electrical)})
    with pytest.raises(FlowReportError):
        read(paths + [CASES / "fast.txt", CASES / "tt.txt"])


def test_command_exit(capsys):
    assert main([str(path) for path in CLEAN]) == 0
    assert "setup_slack_ns = 0.0669" in capsys.readouterr().out
    assert main([str(CASES / "truncated.txt"), str(CASES / "fast.txt"), str(CASES / "tt.txt")]) == 1
