#!/usr/bin/env python3
# ==============================================================================
# logic.py : logic reset test, loop and monitor cases
# ==============================================================================
"""Icarus reset test and cocotb cases of the control logic and its monitor.

Prints reset_unknown_outputs and failures, where a case that did not run
counts as failing. Exits non-zero when a tool fails or the cocotb run ends
without its results.
"""
import argparse
import ast
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench" / "logic"
CASE_MODULES = ("loop_cases", "monitor_cases")
RESET_BENCH = BENCH / "reset_tb.sv"
TOP = "phasemult_ctrl"
TIMESCALE = ("1ps", "1ps")


class ToolError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Sources and cases
# ------------------------------------------------------------------------------

def rtl_sources():
    """RTL files with the package first, as Icarus needs it."""
    files = sorted((ROOT / "rtl").glob("*.sv"))
    package = ROOT / "rtl" / "phasemult_pkg.sv"
    if package not in files or len(files) < 2:
        raise ToolError("rtl/ holds no package or no modules")
    return [package] + [f for f in files if f != package]


def case_names(source):
    """Coroutines of one cases module that carry the cocotb.test decorator."""
    names = []
    for node in ast.parse(source).body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            call = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(call) == "cocotb.test":
                names.append(node.name)
    if not names:
        raise ValueError("no cocotb cases found")
    return names


def all_case_names(sources):
    """Cases of every module, whose names must not repeat across modules."""
    names = [name for source in sources for name in case_names(source)]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"cases named more than once: {', '.join(repeated)}")
    return names


def case_results(xml_text, cases):
    """Pass or the reason of failure for each expected case."""
    results = {name: "not run" for name in cases}
    root = ElementTree.fromstring(xml_text)
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if name not in results:
            continue
        outcome = "pass"
        for child in testcase:
            if child.tag in ("failure", "error", "skipped"):
                outcome = "skipped" if child.tag == "skipped" else "fail"
        results[name] = outcome
    return results


def reset_figure(text):
    """The one reset_unknown_outputs line of the reset test."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"reset test printed {len(found)} results")
    return int(found[0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_tool(command, workdir, log):
    done = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ToolError(f"{command[0]} exited with {done.returncode}, see {workdir / log}")
    return done.stdout


def reset_test(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cmds.f").write_text("+timescale+{}/{}\n".format(*TIMESCALE))
    sources = [str(f) for f in rtl_sources()] + [str(RESET_BENCH)]
    run_tool(["iverilog", "-g2012", "-f", "cmds.f", "-s", "reset_tb", "-o", "reset.vvp"]
             + sources, workdir, "iverilog.log")
    return reset_figure(run_tool(["vvp", "-n", "reset.vvp"], workdir, "vvp.log"))


def cocotb_cases(workdir, cases, chosen=False):
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [str(BENCH), str(ROOT)]
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=workdir,
                 timescale=TIMESCALE, always=True, log_file=workdir / "build.log")
    results = workdir / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module=list(CASE_MODULES), hdl_toplevel=TOP, build_dir=workdir,
                test_dir=workdir, results_xml=str(results), timescale=TIMESCALE,
                testcase=cases if chosen else None, log_file=workdir / "cocotb.log")
    if not results.is_file():
        raise ToolError(f"the cocotb run left no results, see {workdir / 'cocotb.log'}")
    return case_results(results.read_text(), cases)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--case", action="append", default=None,
                        help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic")
    cases = all_case_names((BENCH / f"{module}.py").read_text() for module in CASE_MODULES)
    if args.case:
        unknown = sorted(set(args.case) - set(cases))
        if unknown:
            parser.error(f"no such case: {', '.join(unknown)}")
        cases = args.case

    status = 0
    try:
        unknown_outputs = reset_test(workdir / "reset")
    except (ToolError, ValueError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        unknown_outputs, status = None, 1

    try:
        results = cocotb_cases(workdir / "cocotb", cases, chosen=bool(args.case))
    except Exception as error:
        print(f"cocotb run: {error}", file=sys.stderr)
        results, status = {name: "not run" for name in cases}, 1

    for name, outcome in results.items():
        print(f"  {name:<24} {outcome}")
    print(f"failures = {sum(outcome != 'pass' for outcome in results.values())}")
    if unknown_outputs is not None:
        print(f"reset_unknown_outputs = {unknown_outputs}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
