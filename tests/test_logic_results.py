"""The logic bench's reader of cocotb results (benches/cocotb_results.py)."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cocotb_results  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_one_failure_reads_one():
    results = cocotb_results.read(case("logic_results_one_failure.xml"), ["lfsr_sequence", "entry_wait"])
    assert results.failures == 1
    assert results.failed == ("entry_wait",)
    assert len(results.tests) == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(cocotb_results.ResultsError, match="no results file"):
        cocotb_results.read(tmp_path / "results.xml")


def test_garbled_file_fails():
    with pytest.raises(cocotb_results.ResultsError, match="can't read"):
        cocotb_results.read(case("logic_results_garbled.xml"))


def test_no_testcase_fails():
    with pytest.raises(cocotb_results.ResultsError, match="no testcase"):
        cocotb_results.read(case("logic_results_empty.xml"))


def test_expected_test_missing_fails():
    with pytest.raises(cocotb_results.ResultsError, match="no result for reset_mid_frame"):
        cocotb_results.read(case("logic_results_one_failure.xml"), ["lfsr_sequence", "reset_mid_frame"])


def test_skipped_and_error_count_as_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="s">'
                    '<testcase name="a"><skipped /></testcase>'
                    '<testcase name="b"><error message="crash" /></testcase>'
                    '<testcase name="c" /></testsuite></testsuites>')
    assert cocotb_results.read(path).failed == ("a", "b")


def test_repeated_test_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="s"><testcase name="a" /><testcase name="a" /></testsuite></testsuites>')
    with pytest.raises(cocotb_results.ResultsError, match="twice"):
        cocotb_results.read(path)
