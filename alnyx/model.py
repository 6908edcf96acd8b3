"""Sampled loop model of the injection-locked ring and its tracking loop."""

import bisect
import json
import math
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

TWO_PI = 2.0 * math.pi
REFCLK_HZ = 100e6
BAND_WINDOW = 256
FINE_WINDOW = 1024
PACKETS_PER_COUNT = 16


class ModelError(RuntimeError):
    """Parameters or inputs that the model cannot use."""


# Lock range of the injected ring

def mixing_coefficient(k):
    """Fourier coefficient of a square-wave switching function at odd harmonic k."""
    if k < 1 or k % 2 == 0:
        raise ModelError(f"harmonic {k} is not odd and positive")
    return (-1) ** ((k - 1) // 2) / (k * math.pi)


def lock_range(eta, n=4, m=4):
    """Full lock range dw/w0 for injection efficiency eta, n stages, division by m."""
    if not 0.0 <= eta < 1.0:
        raise ModelError(f"injection efficiency {eta} lies outside 0 to 1")
    c1 = mixing_coefficient(1)
    below, above = mixing_coefficient(m - 1), mixing_coefficient(m + 1)
    k0 = eta * (below - above) / c1
    k1 = eta * (below + above) / c1
    return 4.0 / (n * math.sin(TWO_PI / n)) * math.atan(abs(k0) / math.sqrt(1.0 - k1 * k1))


def efficiency_for(width, n=4, m=4):
    """Injection efficiency that gives the full lock range width (inverse of lock_range)."""
    if not 0.0 < width < 0.5:
        raise ModelError(f"lock range {width} is not a usable share of frequency")
    target = math.tan(width * n * math.sin(TWO_PI / n) / 4.0)
    c1 = mixing_coefficient(1)
    below, above = mixing_coefficient(m - 1), mixing_coefficient(m + 1)
    a = abs(below - above) / c1
    b = (below + above) / c1
    return target / math.sqrt(a * a + (target * b) ** 2)


# Parameters

@dataclass
class Parameters:
    corner: str
    run: dict
    vdd: float
    temp_c: float
    m: int
    n: int
    fin_hz: list
    eta: list
    rx_vin_pp: list
    rx_out_v: list
    inj_shift_pct: list
    band_vctrl: list
    band_hz: list
    temp_slope_pct_per_k: float
    ring_offset_ps: list
    ring_slope_ps_per_pct: list
    flop_offset_ps: float
    trim_step_ps: float
    trim_bits: int
    aperture_ps: float
    pump_up_a: list
    pump_dn_a: list
    cf_f: float
    hold_drift_v_per_s: float
    vctrl_preset: float
    vctrl_min: float
    vctrl_max: float
    presence_phase_deg: list
    absent_level: int
    sample_late: int
    pump_sign: int
    fdir_sign: int
    assumed: list = field(default_factory=list)

    BY_FIN = ("eta", "inj_shift_pct", "ring_offset_ps", "ring_slope_ps_per_pct", "presence_phase_deg")

    @classmethod
    def from_dict(cls, data):
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in data and name != "assumed"]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        unknown = [name for name in data if name not in names]
        if unknown:
            raise ModelError(f"unknown parameters {', '.join(unknown)}")
        params = cls(**{name: data[name] for name in names if name in data})
        params.check()
        return params

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: {error}") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a JSON object")
        return cls.from_dict(data)

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    def check(self):
        if not isinstance(self.run, dict) or not self.run:
            raise ModelError("the run field must name the source of every parameter")
        scalars = [
            "vdd", "temp_c", "temp_slope_pct_per_k", "flop_offset_ps", "trim_step_ps", "aperture_ps", "cf_f",
            "hold_drift_v_per_s", "vctrl_preset", "vctrl_min", "vctrl_max",
        ]
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        for name in ["fin_hz", "rx_vin_pp", "rx_out_v", "band_vctrl", "pump_up_a", "pump_dn_a", *self.BY_FIN]:
            values = getattr(self, name)
            if not isinstance(values, list) or not values:
                raise ModelError(f"parameter {name} is not a list")
            if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
                raise ModelError(f"parameter {name} holds a value that is not a finite number")
        if sorted(self.fin_hz) != self.fin_hz or len(set(self.fin_hz)) != len(self.fin_hz):
            raise ModelError("fin_hz must rise")
        for name in self.BY_FIN:
            if len(getattr(self, name)) != len(self.fin_hz):
                raise ModelError(f"{name} must give one value for every input frequency")
        if any(not 0 < e < 1 for e in self.eta):
            raise ModelError("every injection efficiency must lie between 0 and 1")
        if len(self.rx_out_v) != len(self.rx_vin_pp) or min(self.rx_out_v) <= 0:
            raise ModelError("the receiver table needs a positive output for every input")
        if len(self.pump_up_a) != 4 or len(self.pump_dn_a) != 4:
            raise ModelError("the pump needs four up and four down currents, one for each ICP code")
        if min(self.pump_up_a) <= 0 or min(self.pump_dn_a) <= 0 or self.cf_f <= 0:
            raise ModelError("pump currents and the filter capacitor must be positive")
        if not isinstance(self.band_hz, list) or len(self.band_hz) != 8:
            raise ModelError("band_hz must hold eight curves")
        if sorted(self.band_vctrl) != self.band_vctrl or len(set(self.band_vctrl)) != len(self.band_vctrl):
            raise ModelError("band_vctrl must rise")
        for band, curve in enumerate(self.band_hz):
            if not isinstance(curve, list) or len(curve) != len(self.band_vctrl):
                raise ModelError(f"band {band} has no frequency for every VCTRL point")
            running = [v for v in curve if v is not None]
            if len(running) < 2 or not all(isinstance(v, (int, float)) and v > 0 for v in running):
                raise ModelError(f"band {band} oscillates at fewer than two points or has a bad value")
        if self.m != 4 or self.n != 4:
            raise ModelError("the model serves division by 4 in a four-stage ring")
        if self.trim_bits < 1 or self.trim_step_ps == 0 or self.aperture_ps < 0:
            raise ModelError("the trim needs bits and a non-zero step, and the aperture must not be negative")
        if not self.vctrl_min < self.vctrl_preset < self.vctrl_max:
            raise ModelError("the VCTRL preset must lie inside the pump's range")
        if self.sample_late not in (0, 1) or self.absent_level not in (0, 1):
            raise ModelError("sample_late and absent_level must be 0 or 1")
        if self.pump_sign not in (-1, 1) or self.fdir_sign not in (-1, 1):
            raise ModelError("pump_sign and fdir_sign must be +1 or -1")

    # Derived quantities

    def at(self, name, fin_hz):
        """A per-frequency parameter at fin_hz, linear between the fitted frequencies."""
        return interpolate(fin_hz, self.fin_hz, getattr(self, name))

    def efficiency(self, fin_hz, vin_pp):
        """Injection efficiency at an input frequency and amplitude."""
        return self.at("eta", fin_hz) * self.receiver_gain(vin_pp)

    def receiver_gain(self, vin_pp):
        """Receiver output against its output at 200 mVpp, which the fit used."""
        if vin_pp <= 0:
            return 0.0
        reference = float(np.interp(0.2, self.rx_vin_pp, self.rx_out_v))
        return float(np.interp(vin_pp, self.rx_vin_pp, self.rx_out_v)) / reference

    def half_lock_hz(self, fin_hz, vin_pp=0.2):
        """Half lock range at the ring, in Hz."""
        return 0.5 * lock_range(self.efficiency(fin_hz, vin_pp), self.n, self.m) * fin_hz / self.m

    def trim_mid(self):
        return 1 << (self.trim_bits - 1)

    def packet_v(self, icp, up, ring_hz):
        """VCTRL step of one packet; the window lasts one ring period."""
        current = (self.pump_up_a if up else self.pump_dn_a)[icp]
        return current / ring_hz / self.cf_f


def interpolate(x, xs, ys):
    """Piecewise-linear interpolation, held flat beyond the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x) - 1
    return ys[index] + (x - xs[index]) / (xs[index + 1] - xs[index]) * (ys[index + 1] - ys[index])


class BandCurve:
    """Free-running ring frequency of one band against VCTRL, piecewise linear."""

    def __init__(self, vctrl, hz):
        points = [(v, f) for v, f in zip(vctrl, hz) if f is not None]
        self.v = [v for v, _ in points]
        self.f = [f for _, f in points]
        self.stop_v = self.v[-1] if hz[-1] is None else math.inf

    def __call__(self, vctrl):
        if vctrl > self.stop_v:
            return 0.0
        v, f = self.v, self.f
        index = min(max(bisect.bisect_right(v, vctrl) - 1, 0), len(v) - 2)
        share = (vctrl - v[index]) / (v[index + 1] - v[index])
        return max(f[index] + share * (f[index + 1] - f[index]), 0.0)

    def gain(self, vctrl, span=5e-3):
        """Slope (Hz/V) over vctrl +- span."""
        return (self(vctrl + span) - self(vctrl - span)) / (2 * span)

    def _on_segment(self, index, hz):
        """VCTRL at which the line through points index and index + 1 runs at hz."""
        low, high = self.f[index], self.f[index + 1]
        return self.v[index] + (hz - low) / (high - low) * (self.v[index + 1] - self.v[index])

    def solve(self, hz):
        """VCTRL at which the band runs at hz, or None if it never does."""
        for index in range(len(self.v) - 1):
            low, high = self.f[index], self.f[index + 1]
            if min(low, high) <= hz <= max(low, high) and low != high:
                return self._on_segment(index, hz)
        return None

    def solve_extended(self, hz):
        """VCTRL at which the curve as called, extended along its end segments, runs at hz, or None."""
        inside = self.solve(hz)
        if inside is not None:
            return inside
        for index, above in ((0, False), (len(self.v) - 2, True)):
            if self.f[index] == self.f[index + 1]:
                continue
            vctrl = self._on_segment(index, hz)
            outside = vctrl > self.v[-1] if above else vctrl < self.v[0]
            if outside and vctrl <= self.stop_v and self(vctrl) > 0:
                return vctrl
        return None


# Plant

@dataclass
class Step:
    period_s: float
    sample: int
    present_a: int
    present_b: int
    quarter: int
    vctrl: float
    ring_hz: float
    free_hz: float
    phase_deg: float
    locked: bool
    slipped: int
    time_s: float
    running: bool = True
    cycles: int = 1


class Plant:
    """The analog loop seen from the logic, one call per divided cycle."""

    STALL_S = 100e-9

    def __init__(self, params, fin_hz=1.6e9, vin_pp=0.2, seed=1, sampler_noise_ps=None):
        self.params = params
        self.fin_hz = fin_hz
        self.vin_pp = vin_pp
        self.clock_present = True
        self.leak_a = 0.0
        self.temp_c = params.temp_c
        self.sampler_noise_ps = params.aperture_ps if sampler_noise_ps is None else sampler_noise_ps
        self.curves = [BandCurve(params.band_vctrl, curve) for curve in params.band_hz]
        self.vctrl = params.vctrl_preset
        self.psi = 0.0
        self.time_s = 0.0
        self.record = None
        self._injection_key = None
        self._random = np.random.default_rng(seed)
        self._normals = []

    # Ring frequency

    def off_hz(self, band, vctrl=None):
        """Free-running frequency with injection gated off."""
        vctrl = self.vctrl if vctrl is None else vctrl
        tempco = 1.0 + 0.01 * self.params.temp_slope_pct_per_k * (self.temp_c - self.params.temp_c)
        return self.curves[band](vctrl) * tempco

    def injection(self, inj_en):
        """Half lock range (Hz at the ring) and DC shift factor of the injection now applied."""
        if not (inj_en and self.clock_present and self.vin_pp > 0):
            return 0.0, 1.0
        key = (self.fin_hz, self.vin_pp)
        if key != self._injection_key:
            gain = self.params.receiver_gain(self.vin_pp)
            half = self.params.half_lock_hz(self.fin_hz, self.vin_pp)
            shift = 1.0 + 0.01 * self.params.at("inj_shift_pct", self.fin_hz) * gain * gain
            self._injection_key, self._injection = key, (half, shift)
        return self._injection

    def _normal(self):
        if not self._normals:
            self._normals = self._random.standard_normal(4096).tolist()
        return self._normals.pop()

    # One divided cycle

    def divided_cycle(self, band=0, inj_en=True, hold=False, force=False, fdir=False, trim=None,
                      icp=1, preset=False):
        params = self.params
        if not 0 <= band <= 7 or not 0 <= icp <= 3:
            raise ModelError(f"band {band} or ICP code {icp} out of range")
        trim = params.trim_mid() if trim is None else trim
        if not 0 <= trim < (1 << params.trim_bits):
            raise ModelError(f"trim code {trim} out of range")
        if preset:
            self.vctrl = params.vctrl_preset

        half, shift = self.injection(inj_en)
        free = self.off_hz(band) * shift
        fin = self.fin_hz
        m = params.m
        leak = self.leak_a + params.hold_drift_v_per_s * params.cf_f

        # Stopped ring: no divided edge, only leakage
        if free <= 0.0:
            self._leak(leak, self.STALL_S)
            self.time_s += self.STALL_S
            level = params.absent_level
            return Step(self.STALL_S, 0, level, level, level, self.vctrl, 0.0, 0.0,
                        math.degrees(self.psi), False, 0, self.time_s, running=False)

        turns_before = math.floor(self.psi / TWO_PI + 0.5)
        start = self.time_s
        sample = 0
        packet = 0.0
        for cycle in range(8):
            if cycle == 7:
                sample = self._decide(half, trim)
                if force:
                    up = bool(fdir) == (params.fdir_sign > 0)
                else:
                    up = bool(sample) == (params.pump_sign > 0)
                if not (hold or preset):
                    packet = params.packet_v(icp, up, free + half * math.sin(self.psi))
                    packet = packet if up else -packet
                    self.vctrl = min(max(self.vctrl + packet, params.vctrl_min), params.vctrl_max)
                    free = self.off_hz(band) * shift
                    if free <= 0.0:
                        break
            self._ring_cycle(free, half, fin, m)

        period = self.time_s - start
        self._leak(leak, period)
        turns = math.floor(self.psi / TWO_PI + 0.5)
        slipped = turns - turns_before
        detune = free - fin / m
        locked = half > 0.0 and abs(detune) < half and slipped == 0
        present_a, present_b, quarter = self._presence()
        return Step(period, sample, present_a, present_b, quarter, self.vctrl, 8.0 / period, free,
                    math.degrees(self.psi - TWO_PI * turns), locked, slipped, self.time_s)

    def _ring_cycle(self, free, half, fin, m):
        """Advance one ring cycle of the injection phase psi (input radians) and of time.

        Adler's equation in the ring's own phase: the ring runs at free + half sin(psi),
        and psi gains 2 pi (fin / f - m) per ring cycle. Fourth-order Runge-Kutta, one step a cycle.
        """
        psi = self.psi
        f1 = free + half * math.sin(psi)
        d1 = TWO_PI * (fin / f1 - m)
        f2 = free + half * math.sin(psi + 0.5 * d1)
        d2 = TWO_PI * (fin / f2 - m)
        f3 = free + half * math.sin(psi + 0.5 * d2)
        d3 = TWO_PI * (fin / f3 - m)
        f4 = free + half * math.sin(psi + d3)
        d4 = TWO_PI * (fin / f4 - m)
        self.psi = psi + (d1 + 2.0 * d2 + 2.0 * d3 + d4) / 6.0
        self.time_s += (1.0 / f1 + 2.0 / f2 + 2.0 / f3 + 1.0 / f4) / 6.0
        if self.record is not None:
            self.record.append((self.time_s, self.psi, free))

    def _decide(self, half, trim):
        """Detector's Q: the blend's lag on the receiver crossing against the latch's threshold."""
        params = self.params
        lag = params.at("ring_offset_ps", self.fin_hz)
        if half > 0.0:
            detune_pct = -100.0 * half / (self.fin_hz / params.m) * math.sin(self.psi)
            lag += params.at("ring_slope_ps_per_pct", self.fin_hz) * detune_pct
        threshold = params.flop_offset_ps + params.trim_step_ps * (trim - params.trim_mid())
        late = lag - threshold + self.sampler_noise_ps * self._normal() > 0.0
        return int(late == bool(params.sample_late))

    def _presence(self):
        """PH4, PH5 and quarter-period samples of the receiver output."""
        params = self.params
        if not (self.clock_present and self.vin_pp > 0):
            level = params.absent_level
            return level, level, level
        noise = params.aperture_ps * 1e-12 * TWO_PI * self.fin_hz
        phase = self.psi + math.radians(params.at("presence_phase_deg", self.fin_hz))
        present_a = int(math.sin(phase + noise * self._normal()) > 0.0)
        present_b = int(math.sin(phase + math.pi + noise * self._normal()) > 0.0)
        quarter = int(math.sin(phase + 0.5 * math.pi + noise * self._normal()) > 0.0)
        return present_a, present_b, quarter

    def _leak(self, current, duration):
        if current:
            self.vctrl += current * duration / self.params.cf_f
            self.vctrl = min(max(self.vctrl, self.params.vctrl_min), self.params.vctrl_max)

    # Many divided cycles with unchanged inputs

    def advance(self, count, **inputs):
        """Run count divided cycles with the same inputs and return the last step.

        The returned step carries the total duration in period_s, the total slip
        count in slipped and the cycle count in cycles. With the pump held and no
        injection acting, the ring only drifts, so the cycles are taken in blocks.
        """
        if count < 1:
            raise ModelError("advance needs at least one cycle")
        quiet = inputs.get("hold", False) and not inputs.get("preset", False) and not (
            inputs.get("inj_en", True) and self.clock_present and self.vin_pp > 0
        )
        if quiet:
            return self._drift(count, inputs.get("band", 0), inputs.get("trim"))
        total, slipped = 0.0, 0
        for _ in range(count):
            step = self.divided_cycle(**inputs)
            total += step.period_s
            slipped += step.slipped
        step.period_s, step.slipped, step.cycles = total, slipped, count
        return step

    def _drift(self, count, band, trim, block=256):
        """Free-running ring with the pump held, in blocks of divided cycles."""
        params = self.params
        leak = self.leak_a + params.hold_drift_v_per_s * params.cf_f
        total, left = 0.0, count
        while left > 0:
            free = self.off_hz(band)
            if free <= 0.0:
                self._leak(leak, self.STALL_S)
                self.time_s += self.STALL_S
                total += self.STALL_S
                left -= 1
                continue
            cycles = min(block, left)
            duration = 8.0 * cycles / free
            self.psi += TWO_PI * (self.fin_hz * duration - params.m * 8.0 * cycles)
            self.psi = math.remainder(self.psi, TWO_PI)
            self._leak(leak, duration)
            self.time_s += duration
            total += duration
            left -= cycles
        free = self.off_hz(band)
        sample = self._decide(0.0, params.trim_mid() if trim is None else trim)
        present_a, present_b, quarter = self._presence()
        return Step(total, sample, present_a, present_b, quarter, self.vctrl, free, free,
                    math.degrees(self.psi), False, 0, self.time_s, running=free > 0.0, cycles=count)


# Slip detector

class GrayCount:
    """Two-bit Gray count of the PH4 and quarter samples, taken once a divided cycle.

    A net turn of four quarters one way, counted from the running extreme, is
    a slip. A jump of two quarters counts two in the direction of the last
    step, and three different quarters in three samples is a wander, because
    the fast part of a slip can pass more than two quarters between samples.
    """

    ORDER = {(1, 1): 0, (1, 0): 1, (0, 0): 2, (0, 1): 3}

    def __init__(self):
        self.clear()

    def clear(self):
        self.history = []
        self.rise = 0
        self.fall = 0
        self.last_up = True

    def update(self, present_a, quarter):
        """Returns (slip, jump, wander): slip is +1, -1 or 0."""
        position = self.ORDER[(present_a, quarter)]
        slip, jump = 0, False
        if self.history:
            move = (position - self.history[-1]) % 4
            up = down = 0
            if move == 1:
                up = 1
            elif move == 3:
                down = 1
            elif move == 2:
                jump = True
                up, down = (2, 0) if self.last_up else (0, 2)
            if up:
                self.last_up = True
                self.rise += up
                self.fall = max(self.fall - up, 0)
            if down:
                self.last_up = False
                self.fall += down
                self.rise = max(self.rise - down, 0)
            if self.rise >= 4 or self.fall >= 4:
                slip = 1 if self.rise >= 4 else -1
                self.rise = self.fall = 0
        self.history = (self.history + [position])[-3:]
        wander = len(set(self.history)) == 3 and len(self.history) == 3
        return slip, jump, wander


# Calibration sequencer

@dataclass
class Calibration:
    band: int
    vctrl_centre: float
    trim: int
    edges_packets: int
    asym_counts: int
    cal_fail: bool
    reason: str = ""
    time_s: float = 0.0
    plant: object = None
    counts: dict = field(default_factory=dict)


def target_count(fin_hz):
    """Expected divided-ring count in a 1024-cycle REFCLK window."""
    return round(fin_hz / 4 / 8 * FINE_WINDOW / REFCLK_HZ)


class Sequencer:
    """Calibration steps in the logic's order, run on a plant."""

    def __init__(self, plant, target, icp=1, limit=4096, packets_per_count=None, steady=32, reads=64):
        self.plant = plant
        self.target = target
        self.icp = icp
        self.limit = limit
        self.packets_per_count = PACKETS_PER_COUNT if packets_per_count is None else packets_per_count
        self.steady = steady
        self.reads = reads
        self.band = 0
        self.trim = plant.params.trim_mid()
        self.counts = {}

    def count(self, band, windows):
        """Divided-ring cycles in a REFCLK window, injection off and the pump held."""
        span = windows / REFCLK_HZ
        elapsed, cycles = 0.0, 0
        while True:
            step = self.plant.divided_cycle(band=band, inj_en=False, hold=True, trim=self.trim, icp=self.icp)
            if not step.running:
                elapsed += step.period_s
                if elapsed >= span:
                    return cycles
                continue
            if elapsed + step.period_s > span:
                return cycles
            elapsed += step.period_s
            cycles += 1

    def band_search(self):
        goal = self.target * BAND_WINDOW / FINE_WINDOW
        survey = {}

        def measure(band):
            if band not in survey:
                survey[band] = self.count(band, BAND_WINDOW)
            return survey[band]

        code = 0
        for bit in (4, 2, 1):
            if measure(code | bit) > goal:
                code |= bit
        neighbour = code + 1 if measure(code) > goal else code - 1
        if 0 <= neighbour <= 7:
            measure(neighbour)
        self.band = min(survey, key=lambda band: (abs(survey[band] - goal), band))
        self.counts["band_search"] = survey
        return self.band

    def pump(self, packets, up, inj_en):
        step = None
        for _ in range(packets):
            step = self.plant.divided_cycle(band=self.band, inj_en=inj_en, force=True, fdir=up,
                                            trim=self.trim, icp=self.icp)
        return step

    def fine_step(self, windows=32, most=512):
        """Pump between 1024-cycle counts until one lies within one of TARGET.

        Each burst is 16 packets a count of error, halved whenever the error
        changes sign and never over most packets, as the logic does, so a
        pump that moves the ring more than one count in 16 packets still
        converges. The packets per count seen over the step are kept for the
        closing check.
        """
        total, shift, first, previous_up = 0, 4, None, None
        for _ in range(windows):
            count = self.count(self.band, FINE_WINDOW)
            error = count - self.target
            if first is None:
                first = count
            else:
                moved = total and count != first
                self.packets_per_count = abs(total) / abs(count - first) if moved else PACKETS_PER_COUNT
            if abs(error) <= 1:
                return True, total
            up = error > 0
            if previous_up is not None and up != previous_up and shift > 0:
                shift -= 1
            previous_up = up
            packets = min(abs(error) << shift, most)
            following = total + (packets if up else -packets)
            if abs(following) >= self.limit:
                return False, total
            self.pump(packets, up, inj_en=False)
            total = following
        return False, total

    def walk_to_slip(self, up, direction=None):
        """Force one packet a divided cycle until a slip (of the given direction) is accepted as an edge.

        A slip counts only once the ring has held lock, with no slip, jump or
        wander, for self.steady cycles since the walk began.
        """
        gray = GrayCount()
        clean, settled = 0, False
        for packet in range(1, self.limit + 1):
            step = self.plant.divided_cycle(band=self.band, inj_en=True, force=True, fdir=up,
                                            trim=self.trim, icp=self.icp)
            slip, jump, wander = gray.update(step.present_a, step.quarter)
            if slip and (clean >= self.steady or settled) and direction in (None, slip):
                return packet, slip
            if clean >= self.steady:
                settled = True
            clean = 0 if (slip or jump or wander) else min(clean + 1, self.steady)
        return None, 0

    def read_sampler(self, trim):
        ones = 0
        for _ in range(self.reads):
            step = self.plant.divided_cycle(band=self.band, inj_en=True, hold=True, trim=trim, icp=self.icp)
            ones += step.sample
        return int(2 * ones >= self.reads)

    def centring(self, settle=64):
        plant = self.plant
        for _ in range(settle):
            plant.divided_cycle(band=self.band, inj_en=True, hold=True, trim=self.trim, icp=self.icp)
        first, direction = self.walk_to_slip(up=True)
        if first is None:
            return False, 0, "no upper lock edge within the pump limit"
        second, _ = self.walk_to_slip(up=False, direction=-direction)
        if second is None:
            return False, 0, "no lower lock edge within the pump limit"
        self.pump(second // 2, True, inj_en=True)

        # Search the trim for the flip at the midpoint
        top = (1 << plant.params.trim_bits) - 1
        low_read, high_read = self.read_sampler(0), self.read_sampler(top)
        if low_read == high_read:
            return False, second, "the sampler does not flip over the trim range"
        low, high = 0, top
        while high - low > 1:
            middle = (low + high) // 2
            if self.read_sampler(middle) == low_read:
                low = middle
            else:
                high = middle
        self.trim = high
        return True, second, ""

    def closing_count(self):
        return self.count(self.band, FINE_WINDOW) - self.target


def calibrate(params, fin_hz, target=None, vin_pp=0.2, icp=1, limit=4096, seed=1, sampler_noise_ps=None):
    """Band search, fine step, centring and closing count, as the logic runs them."""
    target = target_count(fin_hz) if target is None else target
    plant = Plant(params, fin_hz=fin_hz, vin_pp=vin_pp, seed=seed, sampler_noise_ps=sampler_noise_ps)
    sequencer = Sequencer(plant, target, icp=icp, limit=limit)

    # Band search and fine step, injection off
    plant.divided_cycle(band=0, inj_en=False, hold=True, preset=True, icp=icp)
    band = sequencer.band_search()
    settled, total = sequencer.fine_step()
    result = Calibration(band, plant.vctrl, sequencer.trim, 0, 0, True, plant=plant, counts=sequencer.counts)
    if not settled:
        result.reason = f"fine step reached {total} packets without a count within one of {target}"
        result.time_s = plant.time_s
        return result

    # Centring at the lock midpoint
    centred, edges, reason = sequencer.centring()
    result.edges_packets = edges
    if not centred:
        result.reason = reason
        result.time_s = plant.time_s
        return result

    # Closing count with injection off
    asym = sequencer.closing_count()
    width_counts = edges / sequencer.packets_per_count
    result.vctrl_centre = plant.vctrl
    result.trim = sequencer.trim
    result.asym_counts = asym
    result.time_s = plant.time_s
    if abs(asym) > width_counts:
        result.reason = f"closing count {asym:+d} lies beyond the lock width of {width_counts:.1f} counts"
        return result
    result.cal_fail = False
    return result


# Figures of the loop

def hand_over(calibration, detune=0.0, phase_deg=0.0, seed=None):
    """The calibrated plant at hand-over, with VCTRL moved by detune (share of frequency, positive fast)."""
    plant = calibration.plant
    if plant is None or calibration.cal_fail:
        raise ModelError(f"calibration failed: {calibration.reason}")
    if seed is not None:
        plant._random = np.random.default_rng(seed)
        plant._normals = []
    curve = plant.curves[calibration.band]
    vctrl = curve.solve_extended(plant.off_hz(calibration.band, calibration.vctrl_centre) * (1.0 + detune))
    if vctrl is None:
        raise ModelError(f"band {calibration.band} cannot reach {detune:+.2%} of the centre")
    plant.vctrl = vctrl
    plant.psi = math.radians(phase_deg)
    plant.time_s = 0.0
    return plant


def track(plant, calibration, cycles, icp=1, inputs=None, hold=False):
    """Tracking from hand-over: injection on, the pump on the sampler unless held. Returns the steps."""
    steps = []
    for number in range(cycles):
        if inputs is not None:
            inputs(plant, number)
        steps.append(plant.divided_cycle(band=calibration.band, inj_en=True, hold=hold, trim=calibration.trim,
                                         icp=icp))
    return steps


def settling_time(times, phases_deg, slips, final_s, locked=None, samples=None, margin_deg=1.0, widest_deg=10.0,
                  toggles=8, cycles=64):
    """Last time that the injection phase lay outside its final band, a cycle slipped or lock was lost.

    The final band is the range of the phase over the last final_s seconds,
    widened by margin_deg on both sides. Returns None when the ring slips or
    is out of lock inside the final window, when the phase there spans over
    widest_deg, or, given the sampler's decisions, when they toggle fewer
    than toggles times in cycles there (the logic's rule for LOCKED),
    because the loop has then not settled. A loop of reversed sign drifts
    steadily towards a lock edge with a sampler that seldom changes, and
    the toggle count is what tells that drift from a dither.
    """
    times = np.asarray(times, dtype=float)
    phases = np.unwrap(np.radians(np.asarray(phases_deg, dtype=float)))
    slips = np.asarray(slips)
    locked = np.ones(times.shape, dtype=bool) if locked is None else np.asarray(locked, dtype=bool)
    if times.size < 4 or not (times.shape == phases.shape == slips.shape == locked.shape):
        raise ModelError("settling needs equal time, phase, slip and lock records of four samples or more")
    if samples is not None:
        samples = np.asarray(samples)
        if samples.shape != times.shape or not np.all(np.isin(samples, (0, 1))):
            raise ModelError("sampler decisions must be 0 or 1, one for every time")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(phases)) or np.any(np.diff(times) <= 0):
        raise ModelError("settling records must be finite with rising time")
    final = times >= times[-1] - final_s
    if final.sum() < 2:
        raise ModelError("the final window holds fewer than two samples")
    if np.any(slips[final] != 0) or not np.all(locked[final]):
        return None
    if samples is not None:
        changes = int(np.count_nonzero(np.diff(samples[final])))
        if changes < toggles * (final.sum() - 1) / cycles:
            return None
    phases = np.degrees(phases)
    if np.ptp(phases[final]) > widest_deg:
        return None
    low = phases[final].min() - margin_deg
    high = phases[final].max() + margin_deg
    outside = (phases < low) | (phases > high) | (slips != 0) | ~locked
    if not outside.any():
        return float(times[0])
    return float(times[np.flatnonzero(outside)[-1]])


def tracking_span(calibration, shortest=6e-6):
    """Length of a tracking run, at least shortest and twice the time to walk the lock width once.

    A loop of reversed sign walks from the centre to a lock edge, half the
    width that centring measured, and slips there within the first half of
    the run, so it cannot pass for settled however slowly its phase drifts.
    """
    plant = calibration.plant
    cycle = plant.params.m * 8 / plant.fin_hz
    return max(shortest, 2 * calibration.edges_packets * cycle)


def track_lock_time(calibration, detune, phase_deg, run_s=6e-6, final_s=1.5e-6, hold_s=None, icp=1, seed=3):
    """Time from hand-over until the injection phase stays in its final dither band with no slip.

    The lock time is taken over the first run_s, with the final band over
    its last final_s. Tracking then goes on for the rest of hold_s (by
    default tracking_span()), over which the ring must stay in lock with no
    slip and the sampler must keep toggling at the rate that LOCKED needs.
    """
    hold_s = max(run_s, tracking_span(calibration) if hold_s is None else hold_s)
    plant = hand_over(calibration, detune, phase_deg, seed=seed)
    cycle = plant.params.m * 8 / plant.fin_hz
    steps = track(plant, calibration, int(hold_s / cycle), icp=icp)
    first = [s for s in steps if s.time_s <= run_s]
    settled = settling_time([s.time_s for s in first], [s.phase_deg for s in first], [s.slipped for s in first],
                            final_s, locked=[s.locked for s in first], samples=[s.sample for s in first])
    rest = steps[len(first):]
    if settled is None or not rest:
        return math.inf if settled is None else settled
    if any(s.slipped or not s.locked for s in rest):
        return math.inf
    changes = np.count_nonzero(np.diff([s.sample for s in rest]))
    if changes < 8 * (len(rest) - 1) / 64:
        return math.inf
    return settled


def tracking_record(calibration, span_s=100e-6, settle_s=6e-6, icp=1, seed=11):
    """Injection phase (input radians) once a ring cycle while tracking at the calibrated centre.

    Tracking runs settle_s first, so the record holds the dither alone. Times
    are counted from the start of the record.
    """
    plant = hand_over(calibration, seed=seed)
    cycle = plant.params.m * 8 / plant.fin_hz
    track(plant, calibration, int(settle_s / cycle), icp=icp)
    plant.record = []
    start = plant.time_s
    track(plant, calibration, int(span_s / cycle) + 1, icp=icp)
    record, plant.record = plant.record, None
    times = np.array([t for t, _, _ in record]) - start
    psi = np.array([p for _, p, _ in record])
    return times, psi


def modulation_gain(calibration, modulation_hz, depth=5e-4, span_s=200e-6, settle=1, icp=1, seed=5):
    """Gain from a sinusoidal input-frequency modulation to the ring's free-running frequency.

    The fit runs over whole modulation periods, at least span_s long, because
    the dither of the loop is a large share of a 0.05% modulation.
    """
    plant = hand_over(calibration, seed=seed)
    centre_in = plant.fin_hz
    periods = max(3, math.ceil(span_s * modulation_hz))
    span = (periods + settle) / modulation_hz
    cycles = int(span * centre_in / plant.params.m / 8) + 1

    def modulate(plant, number):
        plant.fin_hz = centre_in * (1.0 + depth * math.sin(TWO_PI * modulation_hz * plant.time_s))

    steps = track(plant, calibration, cycles, icp=icp, inputs=modulate)
    plant.fin_hz = centre_in
    times = np.array([s.time_s - 0.5 * s.period_s for s in steps])
    free = np.array([s.free_hz for s in steps])
    keep = (times >= settle / modulation_hz) & (times < (settle + periods) / modulation_hz)
    if keep.sum() < 16:
        raise ModelError(f"too few divided cycles to resolve {modulation_hz:g} Hz")
    angle = TWO_PI * modulation_hz * times[keep]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle), times[keep] - times[keep].mean()])
    coefficients, *_ = np.linalg.lstsq(basis, free[keep], rcond=None)
    amplitude = math.hypot(coefficients[0], coefficients[1])
    return amplitude / (depth * centre_in / plant.params.m)


def bandwidth_3db(gain_at, start_hz=20e3, stop_hz=50e6, ratio=1.5, halvings=6):
    """Lowest frequency where gain_at(f) falls below 1/sqrt(2), by a rising scan and bisection."""
    limit = 1.0 / math.sqrt(2.0)
    below, frequency = None, start_hz
    if gain_at(start_hz) < limit:
        raise ModelError(f"the gain is already below -3 dB at {start_hz:g} Hz")
    above = start_hz
    while frequency < stop_hz:
        frequency *= ratio
        if gain_at(frequency) < limit:
            below = frequency
            break
        above = frequency
    if below is None:
        raise ModelError(f"no -3 dB point below {stop_hz:g} Hz")
    for _ in range(halvings):
        middle = math.sqrt(above * below)
        if gain_at(middle) < limit:
            below = middle
        else:
            above = middle
    return math.sqrt(above * below)


def phase_step_response(calibration, step_deg=45.0, before_s=50e-9, after_s=400e-9, icp=1, seed=7, hold=False):
    """Output phase (input degrees) against time after a step of the input phase, one point a ring cycle.

    The plant tracks from the calibrated centre (or, with hold, stays there
    with the pump held), the input phase jumps by step_deg at t = 0, and the
    output phase is the input phase less the injection phase.
    """
    plant = hand_over(calibration, seed=seed)
    cycles = int(2e-6 * plant.fin_hz / plant.params.m / 8)
    track(plant, calibration, cycles, icp=icp, hold=hold)
    plant.record = []
    track(plant, calibration, int(before_s * plant.fin_hz / plant.params.m / 8) + 1, icp=icp, hold=hold)
    start = plant.time_s
    plant.psi += math.radians(step_deg)
    before = plant.record
    plant.record = []
    track(plant, calibration, int(after_s * plant.fin_hz / plant.params.m / 8) + 1, icp=icp, hold=hold)
    after = plant.record
    plant.record = None
    reference = math.degrees(np.mean([psi for _, psi, _ in before]))
    times = np.array([t - start for t, _, _ in before + after])
    psi = np.degrees([p for _, p, _ in before + after])
    stepped = np.concatenate([np.zeros(len(before)), np.full(len(after), step_deg)])
    return times, stepped - (psi - reference)


def agreement_pct(t_model, phase_model, t_tran, phase_tran):
    """Rms difference of two phase-step responses over two time constants of the transistor one, in %.

    Time is counted from the step. Each response is taken from its level
    before the step (the mean of the samples at t <= 0, or the first sample)
    and scaled by its settled step (the median of its last quarter). The time
    constant is when the transistor response first reaches 1 - 1/e of its
    settled step; the model is interpolated onto the transistor's samples.
    """
    model = _response(t_model, phase_model, "model")
    tran = _response(t_tran, phase_tran, "transistor")
    t_model, r_model = model
    t_tran, r_tran = tran
    after = t_tran > 0
    reached = np.flatnonzero(after & (r_tran >= 1.0 - math.exp(-1.0)))
    if reached.size == 0:
        raise ModelError("the transistor response never reaches 63% of its settled step")
    index = reached[0]
    previous = index - 1
    if previous >= 0 and t_tran[previous] > 0 and r_tran[previous] < r_tran[index]:
        share = (1.0 - math.exp(-1.0) - r_tran[previous]) / (r_tran[index] - r_tran[previous])
        tau = t_tran[previous] + share * (t_tran[index] - t_tran[previous])
    else:
        tau = t_tran[index]
    window = (t_tran >= 0.0) & (t_tran <= 2.0 * tau)
    if window.sum() < 3:
        raise ModelError("fewer than three transistor samples within two time constants")
    if t_model[0] > 0.0 or t_model[-1] < 2.0 * tau:
        raise ModelError("the model response does not cover two time constants of the transistor response")
    difference = np.interp(t_tran[window], t_model, r_model) - r_tran[window]
    return 100.0 * float(np.sqrt(np.mean(difference ** 2)))


def _response(times, phases, name):
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.ndim != 1 or times.shape != phases.shape or times.size < 4:
        raise ModelError(f"the {name} response needs equal time and phase records of four samples or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phases))):
        raise ModelError(f"the {name} response holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"the {name} response's time does not rise")
    if times[-1] <= 0:
        raise ModelError(f"the {name} response ends before the step")
    early = times <= 0
    base = phases[early].mean() if early.any() else phases[0]
    tail = phases[times >= times[-1] - 0.25 * (times[-1] - max(times[0], 0.0))]
    settled = float(np.median(tail)) - base
    if abs(settled) < 1e-9:
        raise ModelError(f"the {name} response does not settle away from its start")
    return times, (phases - base) / settled


def edge_direction(edge_low_pct, edge_high_pct, resolution_pct):
    """Side of the lock range's centre from its two edges: +1, -1, or 0 within the resolution.

    Edges are detunes of the input from four times the free-running ring
    (injection off), in %.
    """
    values = [edge_low_pct, edge_high_pct, resolution_pct]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ModelError("edge inputs must be finite numbers")
    if edge_low_pct >= edge_high_pct:
        raise ModelError(f"low edge {edge_low_pct}% does not lie below high edge {edge_high_pct}%")
    centre = 0.5 * (edge_low_pct + edge_high_pct)
    if abs(centre) <= resolution_pct:
        return 0
    return 1 if centre > 0 else -1


def asymmetry_match(model_shift_pct, transistor_direction):
    """1 when the model's lock-range centre lies on the side that the transistor edges show.

    A positive shift raises the ring with injection, so the range's centre
    lies above four times the free-running ring. A transistor direction of 0
    shows no side, so it gives 0.
    """
    if not (isinstance(model_shift_pct, (int, float)) and math.isfinite(model_shift_pct)):
        raise ModelError("the model's shift must be a finite number")
    if transistor_direction not in (-1, 0, 1):
        raise ModelError(f"a direction must be -1, 0 or 1, not {transistor_direction!r}")
    if transistor_direction == 0 or model_shift_pct == 0:
        return 0
    return int((model_shift_pct > 0) == (transistor_direction > 0))


def worst(values):
    """Largest of a set of figures; a missing or non-finite one is the worst."""
    values = list(values)
    if not values:
        raise ModelError("no figures to take the worst of")
    if any(v is None or not math.isfinite(v) for v in values):
        return math.inf
    return max(values)
