"""Tests of the logic bench's own measures and parsers."""

import json
import sys
from collections import namedtuple
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from logic import parse_area, read_checks  # noqa: E402
from measures import false_locks, lock_width_packets  # noqa: E402
from reset import EXPECTED_CHECKS, parse_reset_log  # noqa: E402

Cycle = namedtuple("Cycle", "slipped locked")


def reset_log(unknown_bits):
    lines = [f"check {n + 1} after release: {unknown_bits[n]} unknown bits (0000)" for n in range(EXPECTED_CHECKS)]
    lines.append(f"checks = {EXPECTED_CHECKS}")
    lines.append(f"reset_unknown = {max(unknown_bits)}")
    return "\n".join(lines) + "\n"


# Reset log

def test_reset_log_clean():
    assert parse_reset_log(reset_log([0] * EXPECTED_CHECKS)) == 0


def test_reset_log_counts_unknown_bits():
    assert parse_reset_log(reset_log([0] * (EXPECTED_CHECKS - 1) + [3])) == 3


@pytest.mark.parametrize("text", [
    "",
    "checks = 21\n",
    reset_log([0] * EXPECTED_CHECKS).replace("reset_unknown = 0", "reset_unknown = x"),
    reset_log([0] * EXPECTED_CHECKS).replace(f"checks = {EXPECTED_CHECKS}", "checks = 3"),
    reset_log([0] * EXPECTED_CHECKS).replace("check 5 after release: 0 unknown bits", "check 5 garbled"),
    reset_log([0] * EXPECTED_CHECKS) + "reset_unknown = 0\n",
])
def test_reset_log_broken(text):
    with pytest.raises(RuntimeError):
        parse_reset_log(text)


# Check file

def write_checks(path, items):
    path.write_text("".join(json.dumps(item) + "\n" for item in items))


def test_read_checks_counts_failures(tmp_path):
    path = tmp_path / "checks.jsonl"
    write_checks(path, [
        {"case": "a", "end": True, "checks": 2},
        {"case": "a", "check": "one", "passed": True, "detail": ""},
        {"case": "a", "check": "two", "passed": False, "detail": "late"},
        {"case": "b", "end": True, "checks": 1},
        {"case": "b", "check": "three", "passed": False, "detail": ""},
    ])
    cases, failed, total = read_checks(path)
    assert cases == {"a": 2, "b": 1}
    assert total == 3
    assert [item["check"] for item in failed] == ["two", "three"]


def test_read_checks_garbled(tmp_path):
    path = tmp_path / "checks.jsonl"
    path.write_text('{"case": "a", "end": true, "checks": 1}\n{"case": "a", "check"\n')
    with pytest.raises(RuntimeError):
        read_checks(path)


def test_read_checks_missing(tmp_path):
    with pytest.raises(OSError):
        read_checks(tmp_path / "absent.jsonl")


# False locks of a slipping ring

Cycle = namedtuple("Cycle", "slipped locked phase_deg")


def wrapped_run(steps_deg, locked_at=()):
    """Cycles of a phase moving by the given steps, reported wrapped with a turn count as the plant does."""
    run, phase, turns_before = [], 0.0, 0
    for index, step in enumerate(steps_deg):
        phase += step
        turns = int((phase + 180.0) // 360.0)
        run.append(Cycle(turns - turns_before, index in locked_at, phase - 360.0 * turns))
        turns_before = turns
    return run


def test_false_locks_known_answer():
    # 9 degrees a cycle: a full turn first fits the window at cycle 40
    run = wrapped_run([9.0] * 100, locked_at=(20, 42, 60))
    assert false_locks(run) == [(60, 540)]


def test_false_locks_direction_does_not_matter():
    run = wrapped_run([-9.0] * 100, locked_at=(20, 42, 60))
    assert false_locks(run) == [(60, 540)]


def test_false_locks_excursion_short_of_a_turn():
    # Out past the unstable point and back, 300 degrees in all, is not a slip
    run = wrapped_run([10.0] * 30 + [-10.0] * 30, locked_at=range(60))
    assert false_locks(run) == []


def test_false_locks_clean_run():
    assert false_locks([Cycle(0, True, 5.0)] * 50) == []


# Lock width in packets

class LinearPlant:
    """A band of 1 GHz/V falling with VCTRL, a 50 uV packet and a 10 MHz half width."""

    class Params:
        def packet_v(self, icp, up, ring_hz):
            return 50e-6

        def half_lock_hz(self, fin_hz, vin_pp):
            return 10e6

    params = Params()
    fin_hz = 1.6e9
    vin_pp = 0.2

    def off_hz(self, band, vctrl):
        return 1.2e9 - 1e9 * vctrl


def test_lock_width_known_answer():
    # 20 MHz of width at 50 kHz a packet
    assert lock_width_packets(LinearPlant(), 4, 0.8) == pytest.approx(400, rel=1e-6)


def test_lock_width_flat_band_fails():
    plant = LinearPlant()
    plant.off_hz = lambda band, vctrl: 4e8
    with pytest.raises(ValueError):
        lock_width_packets(plant, 4, 0.8)


# Mapped area

AREA_LOG = """
=== alnyx_ctrl ===

   Chip area for module '\\alnyx_ctrl': 28270.876800

      493 1.23E+04   sky130_fd_sc_hd__dfrtp_1
       22  578.054   sky130_fd_sc_hd__dfstp_1
      310 1.16E+03   sky130_fd_sc_hd__nand2_1
"""


def test_parse_area_known():
    area, flops = parse_area(AREA_LOG)
    assert area == pytest.approx(28270.8768)
    assert flops == 515


@pytest.mark.parametrize("text", [
    "",
    AREA_LOG.replace("Chip area", "Chip size"),
    AREA_LOG + "   Chip area for module '\\alnyx_ctrl': 1.0\n",
    AREA_LOG.replace("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__xx"),
])
def test_parse_area_broken(text):
    with pytest.raises(RuntimeError):
        parse_area(text)
