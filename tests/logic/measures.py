"""Measures of the logic bench that need no simulator."""

SLIP_LATENCY = 16
SLIP_WINDOW = 64


def unwrapped_phase(run):
    """Injection phase in degrees, unwrapped by the plant's turn count."""
    turns, phases = 0, []
    for cycle in run:
        turns += cycle.slipped
        phases.append(360.0 * turns + cycle.phase_deg)
    return phases


def false_locks(run, latency=SLIP_LATENCY, window=SLIP_WINDOW):
    """Cycles with LOCKED high while the phase has made a full turn within the window before them.

    Returns (index, span in degrees) for each. A span that first reaches a turn after a clean
    window may take latency cycles to flag, so LOCKED may stay high that long after it.
    """
    phases = unwrapped_phase(run)
    episode, slipping, found = None, False, []
    for index, cycle in enumerate(run):
        recent = phases[max(0, index - window + 1):index + 1]
        span = max(recent) - min(recent)
        if span >= 360.0 and not slipping:
            episode = index
        slipping = span >= 360.0
        if cycle.locked and slipping and index - episode >= latency:
            found.append((index, round(span)))
    return found


def lock_width_packets(plant, band, vctrl, icp=1, step_v=1e-3):
    """Full lock range in pump packets, from the band curve's slope at VCTRL."""
    params = plant.params
    slope = abs(plant.off_hz(band, vctrl + step_v) - plant.off_hz(band, vctrl - step_v)) / (2 * step_v)
    if slope <= 0:
        raise ValueError(f"band {band} has no slope at {vctrl} V")
    packet_hz = slope * params.packet_v(icp, True, plant.fin_hz / 4)
    return 2 * params.half_lock_hz(plant.fin_hz, plant.vin_pp) / packet_hz
