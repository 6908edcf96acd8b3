#!/usr/bin/env python3
"""Reset test of the control logic in Icarus."""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "logic").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "logic" / "tb_reset.sv"
EXPECTED_CHECKS = 21


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_reset(folder):
    """Compile and run the reset testbench; return the unknown output bits, or raise."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_reset.vvp"
    if not SOURCES or not TESTBENCH.exists():
        raise RuntimeError("logic sources or reset testbench missing")

    # Compile
    print(f"reset: compiling {len(SOURCES)} logic files", flush=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), *map(str, SOURCES), str(TESTBENCH)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compile_run.stderr)

    # Simulate
    print("reset: simulating", flush=True)
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError("vvp failed:\n" + sim.stderr)

    return parse_reset_log(sim.stdout)


def parse_reset_log(text):
    """Unknown output bits from the testbench's log, which must hold every check and one summary."""
    checks = re.findall(r"^checks = (\d+)$", text, re.M)
    unknown = re.findall(r"^reset_unknown = (\d+)$", text, re.M)
    if len(checks) != 1 or len(unknown) != 1:
        raise RuntimeError("reset summary missing from the simulation log")
    if int(checks[0]) != EXPECTED_CHECKS:
        raise RuntimeError(f"expected {EXPECTED_CHECKS} checks, saw {checks[0]}")
    lines = [line for line in text.splitlines() if line.startswith("check ")]
    if len(lines) != EXPECTED_CHECKS:
        raise RuntimeError(f"expected {EXPECTED_CHECKS} check lines, saw {len(lines)}")
    for line in lines:
        if not re.match(r"^check \d+ .*: \d+ unknown bits", line):
            raise RuntimeError(f"unreadable check line: {line}")
        if not line.split(": ")[1].startswith("0 "):
            print("reset: " + line)
    return int(unknown[0])


def main():
    folder = ROOT / "build" / "reset"
    try:
        unknown = run_reset(folder)
    except (RuntimeError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        print(f"cpu_s = {child_cpu_s():.2f}")
        return 1
    print(f"reset_unknown = {unknown}")
    print(f"cpu_s = {child_cpu_s():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
