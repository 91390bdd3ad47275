"""Logic bench runner and case generator"""

import filecmp

import pytest

from onelac.posts import clocked_logic as logicbench

from onelac.writers import clocked_logic_cases as logiccases
from onelac.posts.clocked_logic import BenchError

CASES = logicbench.CASES


def test_case_output_known_answer():
    text = ("cycle 77 sel_hi expected 5 got 6\n"
            "cycle 77 ev_valid expected 0 got 1\n"
            "cycle 78 ev_time expected 74 got x\n"
            "failures 2\n")
    assert logicbench.case_failures(text) == 2
    assert logicbench.case_failures("failures 0\n") == 0
    assert logicbench.case_failures("a.out: cannot open\nfailures 1\n") == 1


def test_reset_output_known_answer():
    text = "unknown_before_reset 9\npass 0: pd 0 up 0 dn 0\n32.25 ns: ev_level unknown (xxxxx)\nunknown_outputs 1\n"
    assert logicbench.reset_unknown(text) == 1


@pytest.mark.parametrize("text", ["", "cycle 3 armed expected 0 got 1\n", "failures\n"])
def test_missing_final_line_fails(text):
    with pytest.raises(BenchError):
        logicbench.case_failures(text)


@pytest.mark.parametrize("text", [
    "failures x\n",
    "failures 1 2\n",
    "failures -1\n",
    "failures 1\nfailures 0\n",
    "cycle 3 armed expected 0 got 1\nfailures 0\n",
    "cycle 3 armed expe\nfailures 1\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        logicbench.case_failures(text)


def test_reset_blind_simulator_fails():
    with pytest.raises(BenchError):
        logicbench.reset_unknown("unknown_before_reset 0\nunknown_outputs 0\n")
    with pytest.raises(BenchError):
        logicbench.reset_unknown("unknown_before_reset 9\n")


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logicbench.main() == 1


def test_no_cases_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "CASES", tmp_path / "cases")
    assert logicbench.main() == 1


def test_case_names_pair_files(tmp_path):
    for name in ("a.in", "a.out", "b.in", "c.out", "notes.txt"):
        (tmp_path / name).write_text("")
    assert logicbench.case_names(tmp_path) == ["a", "b", "c"]


def test_generator_reproduces_cases(tmp_path):
    assert logiccases.main([str(tmp_path)]) == 0
    committed = sorted(path.name for path in CASES.iterdir())
    assert sorted(path.name for path in tmp_path.iterdir()) == committed
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, committed, shallow=False)
    assert not mismatch and not errors


def test_generator_refuses_change_near_edge():
    run = logiccases.CaseRun([], [(0.0, 0, 0), (logiccases.edge(10) + 1e-9, 1, 0)], [], [(0.0, 1)])
    with pytest.raises(logiccases.CaseError):
        logiccases.input_lines(run)
