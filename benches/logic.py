#!/usr/bin/env python3
"""Self-checking logic bench around the loop model, with the reset test."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from reset import run_reset  # noqa: E402

SOURCES = sorted((ROOT / "logic").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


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


def parse_area(text):
    """Mapped cell area and flip-flop count of alnyx_ctrl from a Yosys stat log."""
    areas = re.findall(r"Chip area for module '\\alnyx_ctrl': ([0-9.]+)$", text, re.M)
    if len(areas) != 1:
        raise RuntimeError(f"expected one chip area of alnyx_ctrl in the Yosys log, saw {len(areas)}")
    flops = re.findall(r"^\s+(\d+)\s+[0-9.eE+]+\s+sky130_fd_sc_hd__(?:df|edf)\w+$", text, re.M)
    if not flops:
        raise RuntimeError("no flip-flop in the Yosys log")
    return float(areas[0]), sum(int(count) for count in flops)


def map_area(folder):
    """Map the logic to the kit's high-density cells at tt, as make -C logic area does."""
    liberty = Path(os.environ.get("PDK_ROOT", "")) / LIBERTY
    if not liberty.exists():
        raise RuntimeError(f"Liberty file missing: {liberty}")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "area.log"
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top alnyx_ctrl; synth -flatten -top alnyx_ctrl; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; stat -liberty {liberty}")
    print("logic: mapping to sky130_fd_sc_hd at tt", flush=True)
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    if run.returncode != 0:
        raise RuntimeError("yosys failed:\n" + run.stderr[-2000:])
    return parse_area(log.read_text())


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
    parser.add_argument("part", nargs="?", choices=["all", "bench", "reset", "area"], default="all")
    parser.add_argument("--cases", default="", help="comma-separated prefixes of the cases to run")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_bench"))
    args = parser.parse_args()
    folder = Path(args.folder)
    status = 0
    try:
        if args.part in ("all", "reset"):
            print(f"reset_unknown = {run_reset(folder / 'reset')}", flush=True)
        if args.part in ("all", "area"):
            area, flops = map_area(folder / "area")
            print(f"flip_flops = {flops}")
            print(f"area_um2 = {area:.1f}", flush=True)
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
