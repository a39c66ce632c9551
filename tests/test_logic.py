import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "logic_iq"

PASSES = """check reset_en_low pass
check rounding_k20_0.9u pass
check offset_-37.2u pass
check strobe_timing pass
"""

FAIL = "check rounding_k20_1.1u fail code 20 with residual 1.10 u, expected code 21 with -0.90 u\n"

END = "logic_tb.sv:360: $finish called at 50000000 (1ps)\n"


def logic_log(lines=PASSES + FAIL, failures=1, checks=5):
    return f"{lines}failures = {failures}\nchecks = {checks}\n{END}"


# self-checking testbench

def test_one_failed_check_among_passes():
    failures, misses = logic.check_results(logic_log())
    assert failures == 1
    assert misses == [("rounding_k20_1.1u", "code 20 with residual 1.10 u, expected code 21 with -0.90 u")]


def test_every_check_passing():
    assert logic.check_results(logic_log(PASSES, 0, 4)) == (0, [])


def test_failures_in_either_place():
    lines = FAIL + PASSES + "check gain_01_to_10_split fail sel 11 at 36500 ns\n"
    failures, misses = logic.check_results(logic_log(lines, 2, 6))
    assert failures == 2
    assert [name for name, _ in misses] == ["rounding_k20_1.1u", "gain_01_to_10_split"]


def test_summary_that_disagrees_with_the_lines_fails():
    for failures in (0, 2):
        with pytest.raises(measure.BadData):
            logic.check_results(logic_log(failures=failures))
    for checks in (4, 6):
        with pytest.raises(measure.BadData):
            logic.check_results(logic_log(checks=checks))


def test_missing_or_repeated_summary_fails():
    with pytest.raises(measure.BadData):
        logic.check_results(PASSES + "checks = 4\n")
    with pytest.raises(measure.BadData):
        logic.check_results(PASSES + "failures = 0\n")
    with pytest.raises(measure.BadData):
        logic.check_results(logic_log(PASSES, 0, 4) + "failures = 0\n")
    with pytest.raises(measure.BadData):
        logic.check_results("failures = 0\nchecks = 0\n")


def test_garbled_lines_fail():
    garbled = ("check strobe_timing maybe\n", "check strobe_timing fail\n", "check strobe_timing fail \n", "check\n")
    for line in garbled:
        with pytest.raises(measure.BadData):
            logic.check_results(logic_log(PASSES + line, 1, 5))
    with pytest.raises(measure.BadData):
        logic.check_results(f"{PASSES}failures = none\nchecks = 4\n")
    with pytest.raises(measure.BadData):
        logic.check_results(f"{PASSES}failures = -1\nchecks = 4\n")


def test_a_check_twice_fails():
    with pytest.raises(measure.BadData):
        logic.check_results(logic_log(PASSES + "check strobe_timing pass\n", 0, 5))


# reset test

def reset_log(unknowns="", count=0, falls=1):
    return f"{unknowns}en_falls {falls}\nreset_unknowns = {count}\n{END}"


def test_reset_unknowns_known_answer():
    log = reset_log("unknown sel3 x at 2 ns\nunknown d[6] z at 501 ns\n", 2)
    assert logic.reset_results(log) == [("sel3", "x", 2), ("d[6]", "z", 501)]
    assert logic.reset_results(reset_log()) == []


def test_reset_of_the_pair_known_answer():
    log = reset_log("unknown d_q[0] x at 2 ns\nunknown d_i[6] x at 2 ns\n", 2)
    assert logic.reset_results(log) == [("d_q[0]", "x", 2), ("d_i[6]", "x", 2)]


def test_reset_count_that_disagrees_fails():
    with pytest.raises(measure.BadData):
        logic.reset_results(reset_log("unknown sel3 x at 2 ns\n", 0))
    with pytest.raises(measure.BadData):
        logic.reset_results(reset_log("unknown sel3 x at 2 ns\n", 2))


def test_reset_without_its_reset_event_fails():
    with pytest.raises(measure.BadData):
        logic.reset_results(reset_log(falls=0))
    with pytest.raises(measure.BadData):
        logic.reset_results("reset_unknowns = 0\n")


def test_reset_missing_or_garbled_lines_fail():
    with pytest.raises(measure.BadData):
        logic.reset_results("en_falls 1\n")
    for line in ("unknown sel3 1 at 2 ns\n", "unknown sel3 x\n", "unknown sel3 x at 2 ns\nunknown sel3 z at 3 ns\n"):
        with pytest.raises(measure.BadData):
            logic.reset_results(reset_log(line, 1))
    with pytest.raises(measure.BadData):
        logic.reset_results("en_falls one\nreset_unknowns = 0\n")


# logs of the two-channel testbenches

def test_pair_log_every_check_passing():
    assert logic.check_results((CASES / "logic_iq_tb.log").read_text()) == (0, [])


def test_pair_log_with_the_keep_decision_inverted():
    failures, misses = logic.check_results((CASES / "logic_iq_tb_keep_inverted.log").read_text())
    assert failures == 14
    names = [name for name, _ in misses]
    assert "offset1_q_-37.2u" in names and "offset1_i_55.3u" in names
    assert dict(misses)["offset1_q_-37.2u"] == "code 127 with residual -164.20 u, expected code 45 with -0.20 u"


def test_pair_reset_logs():
    assert logic.reset_results((CASES / "reset_iq_tb.log").read_text()) == []
    unknowns = logic.reset_results((CASES / "reset_iq_tb_q_unreset.log").read_text())
    assert [bit for bit, _, _ in unknowns] == [f"d_q[{k}]" for k in range(7)]


def test_truncated_pair_log_fails():
    lines = (CASES / "logic_iq_tb.log").read_text().splitlines(keepends=True)
    with pytest.raises(measure.BadData):
        logic.check_results("".join(lines[:10] + lines[-3:]))


# builds

def canned(name, sources, folder):
    canned.runs.append((name, [source.name for source in sources]))
    if name.startswith("reset"):
        return reset_log("unknown d_q[3] x at 2 ns\n", 1)
    return logic_log()


@pytest.mark.parametrize("build, names, top", [
    (None, ["logic_tb", "reset_tb"], "lofcal_ctrl.sv"),
    ("iq", ["logic_iq_tb", "reset_iq_tb"], "lofcal_iq_ctrl.sv"),
])
def test_each_build_runs_its_own_testbenches(tmp_path, monkeypatch, build, names, top):
    canned.runs = []
    monkeypatch.setattr(logic, "simulate", canned)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.run(build) == {"failures": 1, "reset_unknowns": 1}
    assert [name for name, _ in canned.runs] == names
    for _, sources in canned.runs:
        assert top in sources and "lofcal_ctrl.sv" in sources


def test_every_source_of_every_build_exists():
    for build in logic.BUILDS.values():
        assert len(build) == 2
        for sources in build.values():
            for source in sources:
                assert (ROOT / source).is_file(), source


def test_usage_errors_fail(monkeypatch, capsys):
    monkeypatch.setattr(logic, "simulate", canned)
    for argv in (["logic.py", "nokit"], ["logic.py", "iq", "iq"], ["logic.py", ""], ["logic.py", "IQ"]):
        assert logic.main(argv) == 2
        assert "usage" in capsys.readouterr().err


def test_main_picks_the_build(tmp_path, monkeypatch, capsys):
    canned.runs = []
    monkeypatch.setattr(logic, "simulate", canned)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic.py", "iq"]) == 0
    assert logic.main(["logic.py"]) == 0
    assert [name for name, _ in canned.runs] == ["logic_iq_tb", "reset_iq_tb", "logic_tb", "reset_tb"]
    assert capsys.readouterr().out.count("failures = 1\nreset_unknowns = 1\n") == 2


# simulation

def test_simulate_keeps_the_log(tmp_path):
    source = tmp_path / "tiny_tb.sv"
    source.write_text('module tiny_tb; initial $display("failures = 0"); endmodule\n')
    assert "failures = 0" in logic.simulate("tiny_tb", [source], tmp_path)
    assert "failures = 0" in (tmp_path / "tiny_tb.log").read_text()


def test_compile_error_fails(tmp_path):
    source = tmp_path / "tiny_tb.sv"
    source.write_text("module tiny_tb; initial $display(\n")
    with pytest.raises(measure.BadData):
        logic.simulate("tiny_tb", [source], tmp_path)
    assert (tmp_path / "tiny_tb_build.log").read_text()


def test_main_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.report(logic.run, (OSError,)) == 1
    assert logic.main(["logic.py", "iq"]) == 1
