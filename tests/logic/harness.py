"""Closed loop of the control logic around the loop model."""

import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import numpy as np

from alnyx.model import Parameters, Plant

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
RESULTS = Path(os.environ.get("ALNYX_LOGIC_RESULTS", ROOT / "build" / "logic_bench" / "checks.jsonl"))

REFCLK_NS = 10.0
DEFAULT_LIMIT = 4096
PRESCK_RATIO = 64

# Sequencer and centring states, as coded in the logic
SEQUENCER = {name: code for code, name in enumerate(
    ["IDLE", "SEARCH", "CENTRE_WAIT", "CENTRE", "CENTRE_LOST", "CENTRE_REFINE", "CLOSE",
     "HANDOVER", "TRACK", "TRACK_LOST", "TRACK_REFINE", "FAILED", "CENTRE_CHECK"])}
CENTRING = {name: code for code, name in enumerate(
    ["IDLE", "SETTLE", "UP", "DOWN", "MIDPOINT", "TRIM_LOW", "TRIM_HIGH", "TRIM_MID", "FINISHED", "FAILED"])}

# Register addresses
CTRL, TARGET_L, TARGET_H, BAND, STATUS, PICODE, TRIM = 0, 1, 2, 3, 4, 5, 6
EDGES_L, EDGES_H, LIMIT_L, LIMIT_H, ASYM, LOCK = 7, 8, 9, 10, 11, 12
CTRL_ENABLE, CTRL_START, CTRL_MANUAL, CTRL_CENTRING = 0x01, 0x02, 0x04, 0x08
CTRL_ICP1 = 0x20


def load_parameters(corner):
    return Parameters.load(CASES / f"model_{corner}.json")


def target_for(ring_hz):
    """TARGET for a ring frequency: divided cycles in 1024 reference cycles."""
    return round(ring_hz / 8 * 1024 * REFCLK_NS * 1e-9)


@dataclasses.dataclass
class Cycle:
    """What the logic drove and what the plant did in one divided cycle."""
    time_s: float
    band: int
    inj_en: bool
    hold: bool
    force: bool
    fdir: bool
    preset: bool
    trim: int
    icp: int
    locked: bool
    lost: bool
    cal_fail: bool
    sequencer: int
    centring: int
    plant_locked: bool
    slipped: int
    free_hz: float
    phase_deg: float
    present: bool
    sample: int
    vctrl: float
    gray: tuple
    turns: int
    slip_flag: bool


class Checks:
    """Named checks of one case, written to the bench's result file."""

    def __init__(self, case):
        self.case = case
        self.items = []

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.items.append({"case": self.case, "check": name, "passed": passed, "detail": detail})
        cocotb.log.info("%s %s: %s %s", "PASS" if passed else "FAIL", self.case, name, detail)
        return passed

    def write(self):
        RESULTS.parent.mkdir(parents=True, exist_ok=True)
        with RESULTS.open("a") as handle:
            handle.write(json.dumps({"case": self.case, "end": True, "checks": len(self.items)}) + "\n")
            for item in self.items:
                handle.write(json.dumps(item) + "\n")

    def failed(self):
        return [item for item in self.items if not item["passed"]]


def gray(position):
    position %= 4
    return position ^ (position >> 1)


class Harness:
    """Drives REFCLK, DIVCLK, PRESCK and the sampler outputs, and applies the logic's codes to the plant.

    The Gray counts count input cycles, so tap A reads the state floor((phi - gray_phase_deg) / 360), where phi
    is the plant's injection phase unwrapped by its turns, and tap B samples half an input period later. The
    count stands still while the clock is absent, and relock_position sets how many input cycles it has gained
    on the ring when the clock returns.
    """

    def __init__(self, dut, params, fin_hz=1.6e9, seed=1, refclk_ps=None):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, fin_hz=fin_hz, seed=seed)
        self.refclk_ps = round(REFCLK_NS * 1000) if refclk_ps is None else refclk_ps
        self.gray_phase_deg = 180.0
        self.gray_drift_deg = 0.0
        self.relock_position = 0
        self.sample_forced = None
        self.last_trim = None
        self.trim_step_s = 0.0
        self.turns = 0
        self.gray_shift = 0
        self.turns_at_loss = None
        self.gray_state = (0, 0)
        self.gray_random = np.random.default_rng(seed + 100)
        self.presck_task = None
        self.history = []
        self.keep_history = True
        self.cycles = 0
        self.skip_s = 0.0
        self.skipped_s = 0.0
        self.watchers = []
        self.running = True
        self.edge_time_ps = 0.0
        self.divided_task = None

    # Start-up

    async def start(self, clock=True):
        dut = self.dut
        for name in ["SAMPLE", "PRESCK", "SLIPA", "SLIPB", "PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA", "DIVCLK"]:
            getattr(dut, name).value = 0
        dut.RST_N.value = 0
        if clock:
            cocotb.start_soon(Clock(dut.REFCLK, self.refclk_ps, unit="ps").start())
        self.edge_time_ps = float(get_sim_time("ps"))
        self.divided_task = cocotb.start_soon(self._divided_domain())
        self.presck_task = cocotb.start_soon(self._presck())
        await Timer(200, unit="ns")
        await RisingEdge(dut.REFCLK)
        dut.RST_N.value = 1
        for _ in range(4):
            await RisingEdge(dut.REFCLK)

    # Divided domain

    def _controls(self):
        dut = self.dut
        return dict(
            band=int(dut.BAND.value), inj_en=bool(dut.INJ_EN.value), hold=bool(dut.HOLD.value),
            force=bool(dut.FORCE.value), fdir=bool(dut.FDIR.value), trim=int(dut.TRIM.value),
            icp=int(dut.ICP.value), preset=bool(dut.PRESET.value))

    async def _divided_domain(self):
        dut = self.dut
        plant = self.plant
        edge = True
        while self.running:
            # Rising edge, then the codes that the pump and ring see in this cycle
            if edge:
                dut.DIVCLK.value = 1
            await ReadOnly()
            controls = self._controls()
            status = (bool(dut.LOCKED.value), bool(dut.LOST.value), bool(dut.CAL_FAIL.value),
                      int(dut.u_sequencer.state.value), int(dut.u_centring.state.value))
            slip_flag = bool(dut.u_slip.slip.value)
            if controls["trim"] != self.last_trim:
                self.last_trim = controls["trim"]
                self.trim_step_s = self.edge_time_ps * 1e-12

            # Skip a stretch of held, unclocked time in blocks of the plant
            quiet = controls["hold"] and not controls["force"] and not plant.clock_present
            if self.skip_s > 0.0 and quiet:
                left = self.skip_s
                for _ in range(64):
                    period = 8.0 / max(plant.off_hz(controls["band"]), 1e6)
                    count = max(1, int(left / period))
                    skipped = plant.advance(count, band=controls["band"], inj_en=controls["inj_en"], hold=True,
                                            trim=controls["trim"], icp=controls["icp"])
                    self.skipped_s += skipped.period_s
                    left -= skipped.period_s
                    if left < 1e-6:
                        break
                self.skip_s = 0.0

            step = plant.divided_cycle(**controls)
            self.cycles += 1
            edge = step.running
            self.turns += step.slipped
            self._sample_gray(step)
            sample = step.sample if self.sample_forced is None else self.sample_forced(self, step)
            cycle = Cycle(self.edge_time_ps * 1e-12, controls["band"], controls["inj_en"], controls["hold"],
                          controls["force"], controls["fdir"], controls["preset"], controls["trim"],
                          controls["icp"], *status, step.locked, step.slipped, step.free_hz, step.phase_deg,
                          plant.clock_present, sample, step.vctrl, self.gray_state, self.turns, slip_flag)
            if self.keep_history:
                self.history.append(cycle)
            for watcher in list(self.watchers):
                watcher(cycle)

            # Half a period high, then the latched sampler outputs and half a period low
            half_ps = 0.5 * step.period_s * 1e12
            await self._until(self.edge_time_ps + half_ps)
            # A stopped ring gives no edge, so DIVCLK stays low through the stall
            dut.DIVCLK.value = 0
            dut.SAMPLE.value = sample
            dut.SLIPA.value = gray(self.gray_state[0])
            dut.SLIPB.value = gray(self.gray_state[1])
            await self._until(self.edge_time_ps + 2.0 * half_ps)
            self.edge_time_ps += 2.0 * half_ps

    def _sample_gray(self, step):
        """Positions of the two taps' Gray counts, frozen while the clock is absent."""
        plant = self.plant
        if not (plant.clock_present and plant.vin_pp > 0):
            if self.turns_at_loss is None:
                self.turns_at_loss = self.turns
            return
        if self.turns_at_loss is not None:
            # The count resumes where it stopped, while the ring has drifted through whole turns
            self.gray_shift += self.turns_at_loss - self.turns + self.relock_position
            self.turns_at_loss = None
        noise_deg = self.params.aperture_ps * 1e-12 * 360.0 * plant.fin_hz
        phi = 360.0 * self.turns + step.phase_deg + self.gray_drift_deg - self.gray_phase_deg
        tap_a = math.floor((phi + noise_deg * self.gray_random.standard_normal()) / 360.0)
        tap_b = math.floor((phi + 180.0 + noise_deg * self.gray_random.standard_normal()) / 360.0)
        self.gray_state = ((tap_a + self.gray_shift) % 4, (tap_b + self.gray_shift) % 4)

    async def _presck(self):
        """The receiver's clock divided by 64, stopped while the clock is absent."""
        dut = self.dut
        level = 0
        time_ps = float(get_sim_time("ps"))
        while self.running:
            plant = self.plant
            half_ps = 0.5 * PRESCK_RATIO / plant.fin_hz * 1e12
            time_ps += half_ps
            await self._until(time_ps)
            if plant.clock_present and plant.vin_pp > 0:
                level ^= 1
                dut.PRESCK.value = level

    async def _until(self, time_ps):
        now = get_sim_time("ps")
        wait = int(round(time_ps)) - now
        if wait > 0:
            await Timer(wait, unit="ps")
        else:
            await Timer(1, unit="ps")

    def now_s(self):
        return get_sim_time("ps") * 1e-12

    async def wait_cycles(self, count):
        goal = self.cycles + count
        event = Event()

        def watcher(cycle):
            if self.cycles >= goal:
                event.set()

        self.watchers.append(watcher)
        await event.wait()
        self.watchers.remove(watcher)

    async def wait_for(self, predicate, timeout_s):
        """Wait until predicate(cycle) holds in a divided cycle; return the cycle, or None on time-out."""
        event = Event()
        found = []
        limit = self.now_s() + timeout_s

        def watcher(cycle):
            if not found and predicate(cycle):
                found.append(cycle)
                event.set()
            elif self.now_s() > limit:
                event.set()

        self.watchers.append(watcher)
        await event.wait()
        self.watchers.remove(watcher)
        return found[0] if found else None

    async def wait_time(self, seconds):
        await Timer(int(round(seconds * 1e12)), unit="ps")

    # APB on REFCLK

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.REFCLK)
        dut.PSEL.value = 1
        dut.PWRITE.value = 1
        dut.PADDR.value = address
        dut.PWDATA.value = data
        await RisingEdge(dut.REFCLK)
        dut.PENABLE.value = 1
        await RisingEdge(dut.REFCLK)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        dut.PWRITE.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.REFCLK)
        dut.PSEL.value = 1
        dut.PWRITE.value = 0
        dut.PADDR.value = address
        await RisingEdge(dut.REFCLK)
        dut.PENABLE.value = 1
        await RisingEdge(dut.REFCLK)
        await ReadOnly()
        value = int(dut.PRDATA.value)
        await RisingEdge(dut.REFCLK)
        dut.PSEL.value = 0
        dut.PENABLE.value = 0
        return value

    async def write16(self, low_address, value):
        await self.write(low_address, value & 0xFF)
        await self.write(low_address + 1, (value >> 8) & 0xFF)

    async def read16(self, low_address):
        return await self.read(low_address) | (await self.read(low_address + 1)) << 8

    async def start_calibration(self, target, limit=DEFAULT_LIMIT, ctrl=CTRL_ENABLE | CTRL_CENTRING | CTRL_ICP1):
        await self.write16(TARGET_L, target)
        await self.write16(LIMIT_L, limit)
        await self.write(CTRL, ctrl | CTRL_START)

    # Records

    def since(self, time_s):
        return [cycle for cycle in self.history if cycle.time_s >= time_s]

    def stop(self):
        self.running = False
        for task in (self.divided_task, self.presck_task):
            if task is not None:
                task.cancel()
