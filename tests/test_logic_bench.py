"""Logic bench result parsing"""
import pytest

import logic

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_150" classname="controller_cases" time="1.0"/>
    <testcase name="count_equal_to_m" classname="controller_cases" time="1.0">
      <failure message="target on band 8 lands on band 7"/>
    </testcase>
    <testcase name="band_override" classname="controller_cases" time="1.0"/>
  </testsuite>
</testsuites>
"""


def test_failures_are_counted(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases, failed = logic.count_failures(path)
    assert cases == 3
    assert failed == ["count_equal_to_m"]


def test_errors_count_as_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.replace('time="1.0"/>\n    <testcase name="count', 'time="1.0"><error/></testcase>\n    <testcase name="count', 1))
    assert logic.count_failures(path)[1] == ["cold_start_150", "count_equal_to_m"]


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite></testsuite></testsuites>", "<testsuites><testcase"])
def test_empty_or_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.count_failures(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.count_failures(tmp_path / "none.xml")


def test_skipped_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS.replace('<testcase name="band_override" classname="controller_cases" time="1.0"/>',
                                    '<testcase name="band_override"><skipped/></testcase>'))
    with pytest.raises(logic.BenchError):
        logic.count_failures(path)


def test_reset_count_is_read():
    assert logic.parse_reset_output("reset_test: 80 samples\nreset_test: unknown output bits = 3\n") == 3
    assert logic.parse_reset_output("reset_test: unknown output bits = 0") == 0


@pytest.mark.parametrize("text", ["", "reset_test: 80 samples\n", "reset_test: unknown output bits = x\n",
                                  "reset_test: unknown output bits = 1\nreset_test: unknown output bits = 0\n"])
def test_reset_output_without_one_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_output(text)
