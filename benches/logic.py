#!/usr/bin/env python3
"""Self-checking logic bench around the loop model, with the reset test."""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from reset import run_reset  # noqa: E402

SOURCES = sorted((ROOT / "logic").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_checks(path):
    """Failed checks and cases from the bench's result file; a garbled file raises."""
    cases, failed, total = {}, [], 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            item = json.loads(line)
        except json.JSONDecodeError:
            raise RuntimeError(f"{path}:{number}: unreadable line") from None
        if item.get("end"):
            cases[item["case"]] = item["checks"]
            continue
        total += 1
        if not item["passed"]:
            failed.append(item)
    return cases, failed, total


def run_bench(folder, cases):
    """Build and run the cocotb bench; return (failures, report lines)."""
    from cocotb_tools.runner import get_results, get_runner

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "checks.jsonl"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    print(f"logic: building {len(SOURCES)} files", flush=True)
    runner.build(sources=SOURCES, hdl_toplevel="alnyx_ctrl", build_dir=folder / "sim", timescale=("1ps", "1ps"),
                 always=True, log_file=folder / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS)]), "ALNYX_LOGIC_RESULTS": str(results),
           "ALNYX_LOGIC_CASES": cases, "COCOTB_RANDOM_SEED": "1"}
    print("logic: running the bench", flush=True)
    xml = runner.test(test_module="test_alnyx_ctrl", hdl_toplevel="alnyx_ctrl", test_dir=TESTS,
                      build_dir=folder / "sim", extra_env=env, results_xml=str(folder / "results.xml"),
                      log_file=folder / "sim.log")
    tests, failed_tests = get_results(xml)
    if tests == 0:
        raise RuntimeError("the bench ran no test")
    if not results.exists():
        raise RuntimeError("the bench wrote no checks")
    recorded, failed, total = read_checks(results)
    for item in failed:
        print(f"FAIL {item['case']}: {item['check']} {item['detail']}")
    print(f"logic: {tests} tests, {failed_tests} failed; {len(recorded)} cases, {total} checks, "
          f"{len(failed)} failed", flush=True)
    # A test that failed without a failed check (an exception or a time-out) counts as one failure
    failures = max(len(failed), failed_tests)
    return failures, recorded


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", nargs="?", choices=["all", "bench", "reset"], default="all")
    parser.add_argument("--cases", default="", help="comma-separated prefixes of the cases to run")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_bench"))
    args = parser.parse_args()
    folder = Path(args.folder)
    status = 0
    try:
        if args.part in ("all", "reset"):
            print(f"reset_unknown = {run_reset(folder / 'reset')}", flush=True)
        if args.part in ("all", "bench"):
            failures, cases = run_bench(folder, args.cases)
            for case, count in sorted(cases.items()):
                print(f"case {case}: {count} checks")
            print(f"failures = {failures}")
    except Exception as error:  # every failure to run must end non-zero
        print(f"logic: could not run: {error}", file=sys.stderr)
        status = 1
    print(f"cpu_s = {child_cpu_s():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
