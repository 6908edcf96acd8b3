"""Power-up of the top level: VCTRL in its operating range and the ring running."""

import re
from dataclasses import dataclass

import numpy as np

from alnyx.measure import MeasureError, crossings

# Register outputs as the logic gives them in reset
RESET_CODES = {"INJ_EN": 0, "BAND": 0, "HOLD": 1, "FORCE": 0, "FDIR": 0, "PRESET": 1, "ICP": 1, "TRIM": 128}

# Control range over which the ring bench characterises every band
VCTRL_RANGE = (0.60, 1.10)

# Judge the last stretch of the run
JUDGED_SPAN = 25e-9
MIN_CYCLES = 4
STAGE_SWING = 0.2
PERIOD_STEP = 0.1


def register_bits(ports, codes=RESET_CODES):
    """Level of each register input of the top level, by port name, from whole codes.

    A port named as a code takes it whole (HOLD), and a port that adds a bit
    number to a code's name takes that bit (BAND1 is bit 1 of BAND). A code
    wider than its ports raises, because the bench would drop a set bit.
    """
    bits = {}
    widths = {}
    for port in ports:
        port = port.upper()
        match = re.fullmatch(r"([A-Z_]+?)(\d*)", port)
        if not match:
            continue
        name, index = match.groups()
        if port in codes:
            bits[port] = codes[port] & 1
            widths[port] = 1
        elif index and name in codes:
            bits[port] = codes[name] >> int(index) & 1
            widths[name] = max(widths.get(name, 0), int(index) + 1)
    for name, code in codes.items():
        if name in widths and code >> widths[name]:
            raise MeasureError(f"code {name} = {code} does not fit its {widths[name]} ports")
    return bits


@dataclass
class Start:
    runs: int
    vctrl_v: float
    ring_hz: float
    stage_swing_v: float
    ph0_low_v: float
    ph0_high_v: float
    reason: str


def judge(t, vctrl, stage, ph0, vdd, span=JUDGED_SPAN, vctrl_range=VCTRL_RANGE):
    """Whether the ring runs with VCTRL in its operating range over the last span of a power-up run.

    stage is stage 1's differential voltage. The ring runs when PH0 swings
    between 10 and 90% of VDD with at least MIN_CYCLES rising edges in the
    span, no period differs from the one before by PERIOD_STEP or more, and
    stage 1 swings by STAGE_SWING or more. VCTRL must stay inside
    vctrl_range over the span. The periods may drift while VCTRL settles,
    but a missed or extra edge changes one period by far more.
    """
    arrays = [np.asarray(x, dtype=float) for x in (t, vctrl, stage, ph0)]
    t, vctrl, stage, ph0 = arrays
    if any(x.shape != t.shape for x in arrays) or t.size < 2:
        raise MeasureError("the power-up record is ragged or holds under two samples")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise MeasureError("the power-up record is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("the power-up record's time does not increase")
    if not vdd > 0:
        raise MeasureError(f"no supply to judge PH0 against ({vdd:g} V)")
    start = t[-1] - span
    if start < t[0]:
        raise MeasureError(f"{(t[-1] - t[0]) * 1e9:.1f} ns of record, under the {span * 1e9:g} ns judged")

    inside = t >= start
    level = vctrl[inside]
    swing = float(np.ptp(stage[inside]))
    low, high = float(ph0[inside].min()), float(ph0[inside].max())
    edges = crossings(t, ph0, vdd / 2, "rise", hysteresis=0.4 * vdd)
    edges = edges[edges >= start]
    ring_hz = 0.0
    reasons = []
    if edges.size >= 2:
        periods = np.diff(edges)
        ring_hz = float(1.0 / periods.mean())
        steps = np.abs(np.diff(periods)) / periods[:-1]
        if steps.size and steps.max() >= PERIOD_STEP:
            reasons.append(f"adjacent PH0 periods differ by {steps.max() * 100:.1f}%")
    if edges.size < MIN_CYCLES:
        reasons.append(f"{edges.size} full PH0 rising edges in the last {span * 1e9:g} ns")
    if low > 0.1 * vdd or high < 0.9 * vdd:
        reasons.append(f"PH0 spans {low:.3f} to {high:.3f} V")
    if swing < STAGE_SWING:
        reasons.append(f"stage 1 swings {swing * 1e3:.1f} mV")
    if level.min() < vctrl_range[0] or level.max() > vctrl_range[1]:
        reasons.append(f"VCTRL at {level.min():.3f} to {level.max():.3f} V, outside "
                       f"{vctrl_range[0]:g} to {vctrl_range[1]:g} V")
    return Start(
        runs=0 if reasons else 1,
        vctrl_v=float(vctrl[-1]),
        ring_hz=ring_hz,
        stage_swing_v=swing,
        ph0_low_v=low,
        ph0_high_v=high,
        reason="; ".join(reasons) or "runs",
    )
