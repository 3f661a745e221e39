import pytest

from ondaq import bench_logic

TWO_CASES = """<testsuites><testsuite name="cases">
<testcase name="cold_start_tt_n12"/>
<testcase name="mode_jump_counts"><failure message="no jump counted&#10;more">trace</failure></testcase>
</testsuite></testsuites>"""


def test_junit_results_reads_passes_and_misses(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(TWO_CASES)
    assert bench_logic.junit_results(path) == [("cold_start_tt_n12", True, ""),
                                               ("mode_jump_counts", False, "no jump counted")]


@pytest.mark.parametrize("text, message", [
    ("<testsuites><testsuite name=\"cases\"></testsuite></testsuites>", "no test case"),
    ("", "can't be read"),
    ("<testsuites><testsuite><testcase name=", "can't be read"),
])
def test_junit_results_refuses_empty_and_garbled(tmp_path, text, message):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(bench_logic.ResultsError, match=message):
        bench_logic.junit_results(path)


@pytest.mark.parametrize("text", ["<testsuites/>", "not xml"])
def test_bench_fails_on_a_results_file_without_cases(tmp_path, monkeypatch, capsys, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench_logic, "cocotb_cases", lambda folder, case: (bench_logic.junit_results(path), {}))
    monkeypatch.setattr(bench_logic, "reset_test", lambda folder: pytest.fail("ran on after the cases failed"))
    assert bench_logic.main([]) == 1
    assert "logic bench failed: no cocotb cases" in capsys.readouterr().err


def test_listed_misses_are_counted_apart():
    rows = [("cocotb a", True, ""), ("cocotb b", False, "no lock"), ("reset test", True, "")]
    judged, kept = bench_logic.judge(rows, {"b": "known"})
    assert kept == 1
    assert [passed for _, passed, _ in judged] == [True, None, True]
    assert "known" in judged[1][2]


@pytest.mark.parametrize("rows, listed", [
    ([("cocotb b", True, "")], {"b": "known"}),
    ([("cocotb a", True, "")], {"b": "known"}),
])
def test_listed_case_that_passes_or_is_gone_fails(rows, listed):
    judged, kept = bench_logic.judge(rows, listed)
    assert kept == 0
    assert any(passed is False for _, passed, _ in judged)


def test_listed_misses_need_a_reason(tmp_path):
    path = tmp_path / "listed"
    path.write_text("# comment\ncase_a  its reason\n")
    assert bench_logic.listed_misses(path) == {"case_a": "its reason"}
    path.write_text("case_b\n")
    with pytest.raises(bench_logic.ResultsError):
        bench_logic.listed_misses(path)
