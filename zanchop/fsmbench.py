"""Calibration FSM against the channel model: the cocotb bench in Icarus (figures fsm_bench.*)

Builds rtl/test/fsm_model_tb.sv with the FSM and the model, runs the cocotb test module
rtl/test/fsm_model_test.py through cocotb's runner, reads the report that the test writes and
prints `cases = M` and `failures = N`. It exits non-zero when the build or the simulation fails,
when cocotb counts the test as failed (an error, not a failed check), or when the report is missing,
cut short or holds a line it does not know.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/test/fsm_model_tb.sv", "rtl/cal_fsm.sv", "rtl/clock_gate.sv", "model/zanchop.sv"]
TOPLEVEL = "fsm_model_tb"
TEST_DIR = ROOT / "rtl" / "test"
TEST_MODULE = "fsm_model_test"
REPORT = "fsm_bench_report.txt"
SEED = 1
FIGURE = re.compile(r"^(cases|failures) = (\d+)$")
END = "end of report"


def parse(text):
    """Read the test's report: miss lines, then cases, failures and the end line.

    Returns (cases, failures, misses); raises ValueError on a report that is incomplete, garbled,
    or whose failure count differs from its miss lines."""
    lines = text.splitlines()
    if not lines or lines[-1] != END:
        raise ValueError("the report has no end line: the test stopped before writing it all")
    figures = {}
    misses = []
    for line in lines[:-1]:
        if line.startswith("miss: "):
            if figures:
                raise ValueError(f"a miss after the figures: {line!r}")
            misses.append(line[len("miss: "):])
            continue
        found = FIGURE.match(line)
        if not found:
            raise ValueError(f"an unknown line in the report: {line!r}")
        if found.group(1) in figures:
            raise ValueError(f"{found.group(1)} printed twice")
        figures[found.group(1)] = int(found.group(2))
    for name in ("cases", "failures"):
        if name not in figures:
            raise ValueError(f"the report has no {name} line")
    if figures["failures"] != len(misses):
        raise ValueError(f"the report counts {figures['failures']} failures but lists {len(misses)} misses")
    if figures["cases"] == 0:
        raise ValueError("the report counts no cases")
    return figures["cases"], figures["failures"], misses


def judge_results(tests, failed):
    """cocotb's own verdict: one test, run to its end."""
    if tests != 1:
        raise RuntimeError(f"cocotb ran {tests} tests, expected one")
    if failed:
        raise RuntimeError("cocotb counts the test as failed: it stopped on an error (see sim.log)")


def run(folder):
    """Build and run the bench in folder; return (cases, failures, misses)."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / REPORT
    results = folder / "results.xml"
    for stale in (report, results):
        stale.unlink(missing_ok=True)
    # the runner hands sys.path to the simulator's Python as PYTHONPATH
    if str(TEST_DIR) not in sys.path:
        sys.path.insert(0, str(TEST_DIR))
    runner = get_runner("icarus")
    print("building the FSM bench", flush=True)
    try:
        runner.build(sources=[ROOT / s for s in SOURCES], hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        print("running the FSM bench (log in sim.log)", flush=True)
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=SEED, log_file=folder / "sim.log",
                    extra_env={"FSM_BENCH_REPORT": str(report)})
    except SystemExit as error:
        raise RuntimeError(f"the cocotb runner stopped with {error.code} (see build.log and sim.log)") from None
    except RuntimeError as error:
        raise RuntimeError(f"{error} (see build.log and sim.log)") from None
    judge_results(*get_results(results))
    if not report.is_file():
        raise RuntimeError(f"the test wrote no report {report}")
    try:
        return parse(report.read_text())
    except ValueError as error:
        raise RuntimeError(str(error)) from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "fsm_bench")
    try:
        cases, failures, misses = run(folder)
    except Exception as error:  # a check that can't run fails, whatever stopped it
        print(f"fsm bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"miss: {miss}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
