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
