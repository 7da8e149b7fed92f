import pytest

from paildo import controller_bench

SUMMARY = """check reset_clears_at_once ran 4 failed 0
check split_codes_heal ran 19 failed 2
check saturation_top ran 0 failed 0
FAIL saturation_top never ran
failures = 3
"""


def test_summary_counts_failures_and_checks_that_never_ran():
    assert controller_bench.parse(SUMMARY) == 3


def test_clean_summary_gives_zero():
    assert controller_bench.parse("check a ran 3 failed 0\ncheck b ran 1 failed 0\nfailures = 0\n") == 0


def test_summary_that_disagrees_with_its_checks_fails():
    with pytest.raises(controller_bench.BenchError):
        controller_bench.parse(SUMMARY.replace("failures = 3", "failures = 0"))


@pytest.mark.parametrize("output", ["", "check a ran 3 failed 0\n", "failures = 0\n",
                                    "check a ran 3 failed 0\nfailures = 0\nfailures = 0\n"])
def test_missing_or_garbled_summary_fails(output):
    with pytest.raises(controller_bench.BenchError):
        controller_bench.parse(output)
