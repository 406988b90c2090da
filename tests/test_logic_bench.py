# ==============================================================================
# test_logic_bench.py : case list and results of the logic bench
# ==============================================================================
import importlib.util
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES_SOURCE = '''
import cocotb

async def helper(dut):
    pass

@cocotb.test()
async def first(dut):
    await helper(dut)

@cocotb.test
async def second(dut):
    pass

@other.test()
async def third(dut):
    pass
'''

RESULTS = '''<testsuites>
  <testsuite name="all" tests="4">
    <testcase classname="loop_cases" name="first" time="1.0"/>
    <testcase classname="loop_cases" name="second" time="1.0"><failure message="x"/></testcase>
    <testcase classname="loop_cases" name="third" time="1.0"><error message="y"/></testcase>
    <testcase classname="loop_cases" name="fourth" time="1.0"><skipped/></testcase>
  </testsuite>
</testsuites>
'''


def test_case_names_take_decorated_coroutines_only():
    assert bench.case_names(CASES_SOURCE) == ["first", "second"]
    with pytest.raises(ValueError):
        bench.case_names("async def first(dut):\n    pass\n")


def test_case_names_join_modules_and_refuse_a_repeated_name():
    other = "import cocotb\n\n@cocotb.test()\nasync def fifth(dut):\n    pass\n"
    assert bench.all_case_names([CASES_SOURCE, other]) == ["first", "second", "fifth"]
    with pytest.raises(ValueError, match="second"):
        bench.all_case_names([CASES_SOURCE, other.replace("fifth", "second")])
    with pytest.raises(ValueError):
        bench.all_case_names([CASES_SOURCE, "x = 1\n"])


def test_bench_lists_the_monitor_cases():
    sources = [(bench.BENCH / f"{module}.py").read_text() for module in bench.CASE_MODULES]
    names = bench.all_case_names(sources)
    assert "lock_400" in names and "monitor_pass" in names and "monitor_in_lock" in names


def test_case_results_count_missing_cases_as_not_run():
    cases = ["first", "second", "third", "fourth", "fifth"]
    results = bench.case_results(RESULTS, cases)
    assert results == {"first": "pass", "second": "fail", "third": "fail",
                       "fourth": "skipped", "fifth": "not run"}


def test_case_results_refuse_garbled_xml():
    with pytest.raises(ElementTree.ParseError):
        bench.case_results("<testsuites><testsuite>", ["first"])


def test_reset_figure_needs_exactly_one_line():
    assert bench.reset_figure("release ...\nreset_unknown_outputs = 7\n") == 7
    with pytest.raises(ValueError):
        bench.reset_figure("reset_unknown_outputs = x\n")
    with pytest.raises(ValueError):
        bench.reset_figure("reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n")
    with pytest.raises(ValueError):
        bench.reset_figure("")


def test_rtl_sources_start_with_the_package():
    sources = bench.rtl_sources()
    assert sources[0].name == "phasemult_pkg.sv"
    assert any(f.name == "phasemult_ctrl.sv" for f in sources)
