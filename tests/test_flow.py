import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402
from measure import BadData, report  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORTS = ("6_finish_corners.rpt", "6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log", "5_2_route.log")


def copy_cases(folder):
    for name in REPORTS:
        shutil.copy(CASES / name, folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def table(*rows):
    return ["Group                                    Slack", "-" * 46] + [f"{name:<30}{slack:>14.4f}" for name, slack in rows]


# figures of the case

def test_figures_of_the_case():
    figures = flow.figures(CASES, CASES)
    assert figures["slack_slow_ns"] == pytest.approx(-0.2153, abs=1e-9)
    assert figures["slack_fast_ns"] == pytest.approx(0.1061, abs=1e-9)
    assert figures["violations"] == 5


def test_corner_slack_takes_setup_or_hold_whichever_is_worse():
    text = (CASES / "6_finish_corners.rpt").read_text()
    # setup is the worse at slow, hold at fast
    assert flow.corner_slack(text, "slow") == pytest.approx(-0.2153, abs=1e-9)
    assert flow.corner_slack(text, "fast") == pytest.approx(0.1061, abs=1e-9)


def test_worst_group_slack_in_either_order():
    assert flow.worst_group_slack(table(("asynchronous", 0.3341), ("clk", 0.6018))) == pytest.approx(0.3341)
    assert flow.worst_group_slack(table(("asynchronous", 0.6018), ("clk", 0.3341))) == pytest.approx(0.3341)
    assert flow.worst_group_slack(table(("clk", -1.25), ("path delay", 2.5))) == pytest.approx(-1.25)
    assert flow.worst_group_slack(table(("path delay", 2.5), ("clk", -1.25))) == pytest.approx(-1.25)


def test_routing_counts_of_the_case():
    assert flow.drc_violations((CASES / "5_route_drc.rpt").read_text()) == 3
    assert flow.antenna_nets((CASES / "drt_antennas.log").read_text()) == 2


def test_empty_routing_reports_are_clean():
    assert flow.drc_violations("") == 0
    assert flow.antenna_nets("\n") == 0


# failures

@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_fails(tmp_path, name):
    copy_cases(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(BadData):
        flow.figures(tmp_path, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("0.1061", "0.1O61"),
    ("clk                                     0.1061", "No paths found."),
    ("path delay                             -0.2153", "path delay"),
    ("Group                                    Slack", "Group"),
])
def test_garbled_slack_table_fails(tmp_path, old, new):
    edit(copy_cases(tmp_path) / "6_finish_corners.rpt", old, new)
    with pytest.raises(BadData):
        flow.figures(tmp_path, tmp_path)


def test_missing_corner_fails():
    text = (CASES / "6_finish_corners.rpt").read_text()
    with pytest.raises(BadData):
        flow.corner_slack(text, "nokit")
    with pytest.raises(BadData):
        flow.corner_slack(text.replace("-path_delay min -scenes fast", "-path_delay min -scenes slow"), "fast")


@pytest.mark.parametrize("name, old, new", [
    ("6_finish.rpt", "worst slack max -0.22", "worst slack max -0.12"),
    ("6_finish.rpt", "worst slack max -0.22", "worst slack max"),
    ("5_route_drc.rpt", "violation type: Short", "Short"),
    ("drt_antennas.log", "Net: _001_", "Net - _001_"),
    ("5_2_route.log", "Number of violations = 3.", "Number of violations = 2."),
    ("5_2_route.log", "Found 2 net violations", "Found 0 net violations"),
])
def test_reports_that_disagree_or_are_garbled_fail(tmp_path, name, old, new):
    edit(copy_cases(tmp_path) / name, old, new)
    with pytest.raises(BadData):
        flow.figures(tmp_path, tmp_path)


def test_garbled_routing_reports_fail():
    with pytest.raises(BadData):
        flow.drc_violations("Short on met1\n")
    with pytest.raises(BadData):
        flow.antenna_nets("Number of nets violated: 2\n")


def test_failing_flow_fails(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho placement failed\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report(flow.run, (OSError,)) == 1
    assert "exited with 3" in capsys.readouterr().err
    assert "placement failed" in (tmp_path / "flow.log").read_text()


# builds

# A stand-in for flow/run.sh that files the case reports under the design that its configuration names.
FAKE_FLOW = f"""#!/bin/sh
set -eu
design=$(sed -n 's/^export DESIGN_NAME *= *//p' "$2")
echo "$2" > "$1.config"
mkdir -p "$1/reports/sky130hd/$design/base" "$1/logs/sky130hd/$design/base"
cd {CASES}
cp 6_finish_corners.rpt 6_finish.rpt 5_route_drc.rpt drt_antennas.log "$1/reports/sky130hd/$design/base/"
cp 5_2_route.log "$1/logs/sky130hd/$design/base/"
"""


@pytest.mark.parametrize("build, config", [(None, "flow/config.mk"), ("iq", "flow/iq/config.mk")])
def test_each_build_runs_its_own_configuration(tmp_path, monkeypatch, build, config):
    script = tmp_path / "run.sh"
    script.write_text(FAKE_FLOW)
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = flow.run(build)
    assert figures["slack_slow_ns"] == pytest.approx(-0.2153, abs=1e-9)
    assert figures["violations"] == 5
    assert (tmp_path / "flow.config").read_text().strip() == str(ROOT / config)


def test_reports_of_the_other_design_fail(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text(FAKE_FLOW.replace("design=$(sed", "design=lofcal_ctrl; true $(sed"))
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BadData):
        flow.run("iq")


def test_usage_errors_fail(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text('#!/bin/sh\ntouch "$1.ran"\n')
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for argv in (["flow.py", "nokit"], ["flow.py", "iq", "iq"], ["flow.py", ""]):
        assert flow.main(argv) == 2
        assert "usage" in capsys.readouterr().err
    assert not (tmp_path / "flow.ran").exists()


def test_run_script_usage_errors_fail(tmp_path):
    script = ROOT / "flow" / "run.sh"
    for args in ([], [str(tmp_path / "work"), str(tmp_path / "nokit.mk")], ["a", "b", "c"]):
        done = subprocess.run(["sh", str(script), *args], capture_output=True, text=True)
        assert done.returncode == 2
        assert done.stderr
    assert not (tmp_path / "work").exists()
