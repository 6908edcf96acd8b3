"""Measures of the logic bench that need no simulator."""

SLIP_LATENCY = 8
SLIP_WINDOW = 64


def false_locks(run, latency=SLIP_LATENCY, window=SLIP_WINDOW):
    """Cycles with LOCKED high within a window after a slip, as (index, cycles since the slip).

    The first slip after a slip-free window may take one full turn of the Gray count
    to flag, so LOCKED may stay high for latency cycles after it.
    """
    last_slip, episode, found = None, None, []
    for index, cycle in enumerate(run):
        if cycle.slipped:
            if last_slip is None or index - last_slip >= window:
                episode = index
            last_slip = index
        if cycle.locked and last_slip is not None and index - last_slip < window and index - episode >= latency:
            found.append((index, index - last_slip))
    return found


def lock_width_packets(plant, band, vctrl, icp=1, step_v=1e-3):
    """Full lock range in pump packets, from the band curve's slope at VCTRL."""
    params = plant.params
    slope = abs(plant.off_hz(band, vctrl + step_v) - plant.off_hz(band, vctrl - step_v)) / (2 * step_v)
    if slope <= 0:
        raise ValueError(f"band {band} has no slope at {vctrl} V")
    packet_hz = slope * params.packet_v(icp, True, plant.fin_hz / 4)
    return 2 * params.half_lock_hz(plant.fin_hz, plant.vin_pp) / packet_hz
