"""Random-jitter estimate."""

import csv
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alnyx.measure import MeasureError, crossings
from alnyx.spice import run_deck
from alnyx.waves import read_table

RATIO = 4
STAGES = [("s1p", "s1n"), ("s2p", "s2n"), ("s3p", "s3n"), ("s4p", "s4n")]
NODES = [node for pair in STAGES for node in pair]
BUFFER_INPUTS = STAGES + [(minus, plus) for plus, minus in STAGES]
BAND_START = 10e3
BAND_STOP = 150e6
SOURCES = ["ring_thermal", "ring_flicker", "receiver", "buffer", "vctrl"]


class NoiseError(RuntimeError):
    """An estimate that its simulations or inputs cannot support."""


# Phase-noise arithmetic

def offsets(start=BAND_START, stop=BAND_STOP, points=241):
    return np.logspace(np.log10(start), np.log10(stop), points)


def jitter_rms(frequency, l_dbc, f_out, start=BAND_START, stop=BAND_STOP):
    """Rms jitter in seconds, sqrt(2 * integral of L(f) df) / (2 pi f_out), over start..stop."""
    frequency = np.asarray(frequency, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != l_dbc.shape or frequency.size < 2:
        raise NoiseError("phase noise and offsets differ in shape or hold under two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(l_dbc))):
        raise NoiseError("phase noise or offsets hold a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("offsets do not increase")
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise NoiseError(f"offsets {frequency[0]:.3g} to {frequency[-1]:.3g} Hz do not cover {start:.3g} to {stop:.3g} Hz")
    if f_out <= 0:
        raise NoiseError("output frequency must be positive")

    # Integrate L linearly between log-spaced points, clipped to the band
    grid = np.unique(np.concatenate([[start, stop], frequency[(frequency > start) & (frequency < stop)]]))
    density = 10.0 ** (np.interp(np.log10(grid), np.log10(frequency), l_dbc) / 10.0)
    power = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    return float(np.sqrt(2.0 * power) / (2.0 * np.pi * f_out))


def dbc(phase_psd):
    """Single-sideband L(f) in dBc/Hz from the one-sided phase PSD in rad^2/Hz."""
    return 10.0 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float), 1e-300) / 2.0)


def injection_highpass(frequency, corner):
    """Share of the ring's own phase noise power that the injection leaves, first order."""
    if corner <= 0:
        raise NoiseError("injection corner must be positive")
    f2 = np.asarray(frequency, dtype=float) ** 2
    return f2 / (f2 + corner**2)


def injection_lowpass(frequency, corner):
    """Share of the injected edge's jitter power that the ring follows, first order."""
    if corner <= 0:
        raise NoiseError("injection corner must be positive")
    f2 = np.asarray(frequency, dtype=float) ** 2
    return corner**2 / (f2 + corner**2)


def folded(frequency, source_frequency, density, rate, alternating=False):
    """PSD of a noise sampled once per edge at rate, folded into 0..rate/2.

    density is one-sided (units^2/Hz) at source_frequency, flat below its
    first point and zero beyond its last. With alternating, the samples
    change sign from edge to edge, as the shift of a crossing does between
    rising and falling edges, so the noise near odd multiples of rate/2
    lands at low offsets and slow noise becomes duty-cycle error. Either
    result integrates over 0..rate/2 to the variance of the noise.
    """
    source_frequency = np.asarray(source_frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if source_frequency.size < 2 or source_frequency.shape != density.shape:
        raise NoiseError("noise density and its frequencies differ in shape")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("noise density holds a negative or non-finite value")
    if np.any(np.diff(source_frequency) <= 0) or source_frequency[0] <= 0:
        raise NoiseError("noise frequencies must be positive and increasing")
    log_f = np.log10(source_frequency)
    log_s = np.log10(np.maximum(density, 1e-300))

    def at(f):
        f = np.asarray(f, dtype=float)
        inside = (f >= source_frequency[0]) & (f <= source_frequency[-1])
        value = np.where(inside, 10.0 ** np.interp(np.log10(np.maximum(f, 1e-30)), log_f, log_s), 0.0)
        return np.where(f < source_frequency[0], density[0], value)

    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency > rate / 2 * (1 + 1e-9)) or np.any(frequency < 0):
        raise NoiseError("offsets outside 0 to half the sampling rate")
    harmonics = int(np.ceil(source_frequency[-1] / rate)) + 1
    if alternating:
        total = np.zeros_like(frequency)
        for k in range(harmonics + 1):
            centre = (k + 0.5) * rate
            total = total + at(centre - frequency) + at(centre + frequency)
        return total
    total = at(frequency)
    for k in range(1, harmonics + 1):
        total = total + at(k * rate - frequency) + at(k * rate + frequency)
    return total


def wander_jitter(times, psi, fin_hz, start=BAND_START, stop=BAND_STOP):
    """Rms time error (s) of the output over start..stop from a record of the injection phase psi (input radians).

    The record is put on an even grid and its mean and linear trend are
    removed before its spectrum is integrated, so it must span at least one
    period of start.
    """
    times = np.asarray(times, dtype=float)
    psi = np.asarray(psi, dtype=float)
    if times.ndim != 1 or times.shape != psi.shape or times.size < 64:
        raise NoiseError("the phase record needs equal time and phase series of 64 points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(psi))):
        raise NoiseError("the phase record holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise NoiseError("the phase record's time does not rise")
    if (times[-1] - times[0]) * times.size / (times.size - 1) < (1 - 1e-6) / start:
        raise NoiseError(f"a record of {times[-1] - times[0]:.3g} s cannot resolve {start:g} Hz")
    if fin_hz <= 0:
        raise NoiseError("the input frequency must be positive")
    grid = np.linspace(times[0], times[-1], times.size)
    values = np.interp(grid, times, psi)
    values = values - np.polyval(np.polyfit(grid, values, 1), grid)
    step = grid[1] - grid[0]
    spectrum = np.fft.rfft(values)
    frequency = np.fft.rfftfreq(values.size, step)
    inside = (frequency >= start * (1 - 1e-6)) & (frequency <= stop)
    variance = 2.0 * np.sum(np.abs(spectrum[inside]) ** 2) / values.size**2
    return float(np.sqrt(variance) / (2 * np.pi * fin_hz))


def fit_white_flicker(frequency, density):
    """Fit density = white + flicker / f by relative least squares.

    Returns (white, flicker) with both at least zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 3 or frequency.shape != density.shape:
        raise NoiseError("too few noise points to fit")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError("noise density holds a non-positive or non-finite value")
    rows = np.column_stack([1.0 / density, 1.0 / (frequency * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(density), rcond=None)
    if white < 0:
        white = 0.0
        flicker = float(np.sum(1.0 / (frequency * density)) / np.sum(1.0 / (frequency * density) ** 2))
    elif flicker < 0:
        flicker = 0.0
        white = float(np.sum(1.0 / density) / np.sum(1.0 / density**2))
    return float(white), float(flicker)


def kick_shifts(edge_series, kick_times, period, exclude_before, exclude_after):
    """Time shift of the oscillation caused by each kick.

    edge_series holds arrays of same-kind edges (one array for each node and
    direction). Edges within exclude_before of a kick and exclude_after past
    it are dropped, while the amplitude recovers. Every series is fitted
    with its own offset, one period for all, and one step at every kick, so
    no separate unkicked run is needed. Returns (period, shifts, residual
    rms), with a positive shift for an oscillation made later.
    """
    kick_times = np.sort(np.asarray(kick_times, dtype=float))
    if kick_times.size < 1:
        raise NoiseError("no kicks")
    rows, times = [], []
    series_count = len(edge_series)
    for number, edges in enumerate(edge_series):
        edges = np.asarray(edges, dtype=float)
        if edges.size < 2:
            raise NoiseError(f"edge series {number} holds under two edges")
        keep = np.ones(edges.size, dtype=bool)
        for kick in kick_times:
            keep &= ~((edges > kick - exclude_before) & (edges < kick + exclude_after))
        for edge in edges[keep]:
            count = np.rint((edge - edges[0]) / period)
            segment = int(np.searchsorted(kick_times, edge))
            row = np.zeros(series_count + 1 + kick_times.size)
            row[number] = 1.0
            row[series_count] = count
            if segment:
                row[series_count + segment] = 1.0
            rows.append(row)
            times.append(edge)
    rows = np.array(rows)
    times = np.array(times)

    # Every segment needs edges, or its step is not determined
    segments = rows[:, series_count + 1:]
    empty = np.flatnonzero(segments.sum(axis=0) == 0)
    if empty.size:
        raise NoiseError(f"no edges after kick {int(empty[0])}, so its shift is unknown")
    if np.count_nonzero(segments.sum(axis=1) == 0) < series_count + 1:
        raise NoiseError("too few edges before the first kick")

    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    residual = times - rows @ solution
    fitted_period = float(solution[series_count])
    levels = np.concatenate([[0.0], solution[series_count + 1:]])
    return fitted_period, np.diff(levels), float(np.sqrt(np.mean(residual**2)))


def kick_positions(reference_edges, kick_times, period):
    """Position of each kick within the cycle, 0 to 1 from the last reference edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    positions = []
    for kick in np.asarray(kick_times, dtype=float):
        before = reference_edges[reference_edges <= kick]
        if before.size == 0:
            raise NoiseError("a kick comes before the first reference edge")
        positions.append(((kick - before[-1]) / period) % 1.0)
    return np.array(positions)


def isf_from_shifts(shifts, period, charge):
    """Phase shift per unit charge, rad/C, from the time shifts of the kicks.

    A later oscillation is a negative phase shift.
    """
    if charge == 0:
        raise NoiseError("kick charge must not be zero")
    return -2.0 * np.pi * np.asarray(shifts, dtype=float) / period / charge


def periodic(x_points, values, x_grid):
    order = np.argsort(x_points)
    return np.interp(x_grid, np.asarray(x_points)[order], np.asarray(values)[order], period=1.0)


def ring_phase_noise(frequency, isf_positions, isf, noise_positions, white, flicker, nodes=len(NODES)):
    """Free-running ring phase PSD (rad^2/Hz) from the ISF and the cyclostationary node noise.

    isf is the phase shift per unit charge (rad/C) against the kick position.
    white (A^2/Hz) and flicker (A^2, the coefficient of 1/f) are the noise
    current densities into the node at noise_positions. Every node is taken
    to carry the same ISF and noise, shifted in time, and to be independent
    of the others. Returns (thermal, flicker) phase PSDs.
    """
    grid = (np.arange(512) + 0.5) / 512
    h = periodic(isf_positions, isf, grid)
    white_grid = np.maximum(periodic(noise_positions, white, grid), 0.0)
    flicker_grid = np.maximum(periodic(noise_positions, flicker, grid), 0.0)
    omega2 = (2.0 * np.pi * np.asarray(frequency, dtype=float)) ** 2
    thermal = nodes * np.mean(h**2 * white_grid) / omega2
    upconverted = nodes * np.mean(h * np.sqrt(flicker_grid)) ** 2 / np.asarray(frequency, dtype=float) / omega2
    return thermal, upconverted


def louder(densities):
    """The name and density of the noisiest of several densities on one frequency grid."""
    if not densities:
        raise NoiseError("no densities to pick from")
    name = max(densities, key=lambda key: float(np.sum(densities[key])))
    return name, densities[name]


def worst(estimates):
    """The estimate with the most added jitter."""
    estimates = list(estimates)
    if not estimates:
        raise NoiseError("no estimates to pick from")
    return max(estimates, key=lambda estimate: estimate.rj_ps)


# Result

@dataclass
class NoiseEstimate:
    corner: str
    fin_hz: float
    f_ring_hz: float
    half_lock_hz: float
    track_bw_hz: float
    rj_ps: float
    parts_ps: dict
    offsets_hz: np.ndarray
    spectra_dbc: dict
    details: dict = field(default_factory=dict)
    cpu_s: float = 0.0

    def with_tracking_bandwidth(self, track_bw_hz):
        """The same estimate with the VCTRL part high-passed by another tracking bandwidth."""
        if not track_bw_hz > 0:
            raise NoiseError("the tracking bandwidth must be positive")
        f = self.offsets_hz
        vctrl = 2.0 * 10.0 ** (np.asarray(self.spectra_dbc["vctrl"]) / 10.0)
        vctrl = vctrl / injection_highpass(f, self.track_bw_hz) * injection_highpass(f, track_bw_hz)
        phase = {name: 2.0 * 10.0 ** (np.asarray(self.spectra_dbc[name]) / 10.0) for name in SOURCES if name != "vctrl"}
        phase["vctrl"] = vctrl
        spectra = {name: dbc(phase[name]) for name in SOURCES}
        spectra["total"] = dbc(sum(phase[name] for name in SOURCES))
        parts = {name: jitter_rms(f, spectra[name], self.f_ring_hz) * 1e12 for name in SOURCES}
        total = jitter_rms(f, spectra["total"], self.f_ring_hz) * 1e12
        return NoiseEstimate(self.corner, self.fin_hz, self.f_ring_hz, self.half_lock_hz, track_bw_hz, total, parts,
                             f, spectra, dict(self.details), self.cpu_s)

    def figures(self):
        tag = f"{self.fin_hz / 1e6:.0f}mhz"
        values = {f"rj_ps_{tag}": self.rj_ps}
        values.update({f"rj_{name}_ps_{tag}": value for name, value in self.parts_ps.items()})
        return values

    def write(self, folder):
        """Save the spectra as CSV and the figures as JSON in folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        stem = f"noise_{self.corner}_{self.fin_hz / 1e6:.0f}mhz"
        with open(folder / f"{stem}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            names = list(self.spectra_dbc)
            writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in names])
            for index, frequency in enumerate(self.offsets_hz):
                writer.writerow([f"{frequency:.6e}"] + [f"{self.spectra_dbc[name][index]:.3f}" for name in names])
        summary = {
            "corner": self.corner,
            "fin_hz": self.fin_hz,
            "f_ring_hz": self.f_ring_hz,
            "half_lock_hz": self.half_lock_hz,
            "track_bw_hz": self.track_bw_hz,
            "rj_ps": self.rj_ps,
            "parts_ps": self.parts_ps,
            "details": self.details,
            "cpu_s": self.cpu_s,
            "run": str(folder),
        }
        (folder / f"{stem}.json").write_text(json.dumps(summary, indent=1))
        return folder / f"{stem}.csv"


def read_spectra(path):
    """Read spectra written by NoiseEstimate.write: (offsets, {source: dBc/Hz})."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such spectra file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "offset_hz":
        raise NoiseError(f"{path}: no offset_hz header or under two rows")
    names = [name.removesuffix("_dbc_hz") for name in rows[0][1:]]
    if not names:
        raise NoiseError(f"{path}: no spectra")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.shape[1] != len(names) + 1:
        raise NoiseError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: non-finite values or offsets that do not increase")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}


# Decks

def subckt_ports(netlist, name):
    """Port names of subcircuit name in netlist, in order."""
    text = Path(netlist).read_text(errors="replace")
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)", joined, flags=re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NoiseError(f"{netlist}: no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def instance(label, ports, nets, name, default=None):
    """An instance line that connects ports by name, so added ports get default."""
    wires = []
    for port in ports:
        net = nets.get(port.upper(), default)
        if net is None:
            raise NoiseError(f"no net for port {port} of {name}")
        wires.append(net)
    return f"{label} {' '.join(wires)} {name}"


def ring_fixture(corner, band, inj_en=0):
    """The ring with its quiet receiver and eight loaded phase buffers, VCTRL from Vvctrl."""
    lines = [
        f"Vdd vdd 0 {corner.vdd:g}",
        "Ibias vdd ibias 20u",
        "Vckp ckp 0 0.9",
        "Vckn ckn 0 0.9",
        "Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx",
        "Xring rxp vcm inj_en band0 band1 band2 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn vdd 0 ring",
        f"Vinj_en inj_en 0 {corner.vdd * inj_en:g}",
    ]
    lines += [f"Vband{bit} band{bit} 0 {corner.vdd * (band >> bit & 1):g}" for bit in range(3)]
    for number, (plus, minus) in enumerate(BUFFER_INPUTS):
        lines.append(f"Xph{number} {plus} {minus} ph{number} tap{number} vdd 0 clkbuf")
        lines.append(f"Cload{number} ph{number} 0 150f")
        lines.append(f"Ctap{number} tap{number} 0 9f")

    # Load the ring nodes as the detector does, imported here because the model bench imports this module
    from alnyx.modelbench import ring_node_loads
    lines += ring_node_loads()
    return "\n".join(lines)


def deck(corner, title, body, control, options=""):
    return f"""* {title} at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap
{options}
{body}

.control
{control}
quit
.endc
.end
"""


def band_alters(corner, band):
    return "\n".join(f"alter vband{bit} dc = {corner.vdd * (band >> bit & 1):g}" for bit in range(3))


# Operating point of the ring

# Long enough for three periods of a ring near where it stops, after its start-up
SEARCH_STOP = 28e-9
SEARCH_SKIP = 6e-9
SEARCH_STEP = 20e-12
VCTRL_LOW = 0.60
VCTRL_HIGH = 1.00


def ring_frequencies(corner, folder, name, points):
    """Free-running ring frequency at each (band, vctrl) in points, in one ngspice run."""
    body = ring_fixture(corner, points[0][0]) + f"\nVvctrl vctrl 0 {points[0][1]:g}\n.ic v(s1p)={corner.vdd:g} v(s1n)=1.0"
    control = []
    outputs = []
    for index, (band, vctrl) in enumerate(points):
        output = f"{name}_{index}.txt"
        control += [
            band_alters(corner, band),
            f"alter vvctrl dc = {vctrl:.6f}",
            f"tran {SEARCH_STEP:g} {SEARCH_STOP:g} 0 {SEARCH_STEP:g}",
            f"wrdata {output} v(s1p) v(s1n)",
            "destroy all",
        ]
        outputs.append(output)
    cpu = run_deck(deck(corner, "Ring frequency", body, "\n".join(control)), folder, name, outputs)
    frequencies = []
    for output in outputs:
        wave = read_table(Path(folder) / output, required=["v(s1p)", "v(s1n)"])
        difference = wave["v(s1p)"] - wave["v(s1n)"]
        late = wave["time"] > SEARCH_SKIP
        swing = np.ptp(difference[late])
        edges = crossings(wave["time"], difference, 0.0, hysteresis=0.1 * swing)
        edges = edges[edges > SEARCH_SKIP]
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]) if edges.size >= 3 and swing > 0.1 else np.nan)
    return np.array(frequencies), cpu


def operating_point(corner, folder, f_ring, say, band=None, tolerance=0.002):
    """Band and VCTRL that put the free-running ring at f_ring, and the ring gain there."""
    cpu = 0.0
    if band is None:
        ends, used = ring_frequencies(corner, folder, "bands", [(0, 0.8), (7, 0.8)])
        cpu += used
        if np.any(np.isnan(ends)):
            raise NoiseError(f"the ring does not run in band 0 or 7 at 0.8 V: {ends}")
        # Take the period as linear in the band code, as the bank is binary
        slope = (1 / ends[1] - 1 / ends[0]) / 7
        band = int(np.clip(np.rint((1 / f_ring - 1 / ends[0]) / slope), 0, 7))
        say(f"band 0 and 7 run at {ends[0] / 1e6:.1f} and {ends[1] / 1e6:.1f} MHz at 0.8 V, so band {band}")

    for attempt in range(3):
        levels = np.array([0.7, 0.8, 0.9])
        found, used = ring_frequencies(corner, folder, f"band{band}_{attempt}", [(band, level) for level in levels])
        cpu += used
        say(f"band {band} at VCTRL {levels} V runs at {np.round(found / 1e6, 1)} MHz")
        valid = ~np.isnan(found)
        if valid.sum() < 2:
            raise NoiseError(f"the ring stops in band {band} between 0.7 and 0.9 V")
        fit = np.polyfit(levels[valid], found[valid], min(2, valid.sum() - 1))
        roots = [root.real for root in np.roots(np.polyadd(fit, [-f_ring])) if abs(root.imag) < 1e-9]
        inside = [root for root in roots if VCTRL_LOW - 0.05 <= root <= VCTRL_HIGH + 0.05]
        if inside:
            vctrl = float(min(inside, key=lambda root: abs(root - 0.8)))
            break
        # Move one band towards the target
        band += 1 if f_ring < np.nanmin(found) else -1
        if not 0 <= band <= 7:
            raise NoiseError(f"no band reaches {f_ring / 1e6:.1f} MHz")
    else:
        raise NoiseError(f"no band reaches {f_ring / 1e6:.1f} MHz within three tries")

    # Take the gain from the fitted curve at the solution
    gain = float(np.polyval(np.polyder(fit), vctrl))
    say(f"VCTRL {vctrl:.4f} V in band {band} for {f_ring / 1e6:.2f} MHz, gain {gain / 1e6:.0f} MHz/V")
    return band, vctrl, gain, cpu


# Impulse sensitivity

STEPS_PER_CYCLE = 200
WARM_UP = 14e-9
RECOVERY_PERIODS = 1.5


def slopes(t, v, level, edge="rise"):
    """Slope of v at each crossing of level."""
    times = crossings(t, v, level, edge=edge, hysteresis=0.1 * np.ptp(v))
    derivative = np.gradient(v, t)
    return times, np.interp(times, t, derivative)


def node_lag(reference, edges, period):
    """Circular mean delay of edges after the reference edges, in cycles."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference.size < 1 or edges.size < 1:
        raise NoiseError("a ring node has no edge before the first kick")
    angle = 2 * np.pi * (edges[:, None] - reference[None, :]) / period
    return float((np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0)


def edge_slope(t, v, level):
    """Mean magnitude of the slope of v at its crossings of level, both directions."""
    values = []
    for edge in ("rise", "fall"):
        _, found = slopes(t, v, level, edge)
        values.append(np.abs(found))
    values = np.concatenate(values)
    if values.size < 2:
        raise NoiseError(f"under two crossings of {level:.3f} V to take a slope from")
    return float(np.mean(values))


def isf_run(corner, folder, band, vctrl, f_ring, kicks, charge, bias_points):
    """Kick S1P once every two cycles at positions spread over one cycle.

    Returns the kick positions, the phase shift per unit charge, the fitted
    period, the fit residual, the node voltages at bias_points positions of
    an unkicked cycle, the S1P swing and level, and the wave of PH0's input
    pair load before the first kick.
    """
    period = 1.0 / f_ring
    width = period / 25
    times = WARM_UP + (3 + 2 * np.arange(kicks) + np.arange(kicks) / kicks) * period
    stop = times[-1] + 3 * period
    peak = 2 * charge / width
    pulses = " ".join(f"{t - width / 2:.6e} 0 {t:.6e} {peak:.6e} {t + width / 2:.6e} 0" for t in times)
    step = period / STEPS_PER_CYCLE
    vectors = " ".join(f"v({node})" for node in NODES) + " v(xph0.b)"
    body = "\n".join(
        [
            ring_fixture(corner, band),
            f"Vvctrl vctrl 0 {vctrl:.6f}",
            "* charge kicks into S1P, a measurement stimulus",
            f"Ikick 0 s1p pwl(0 0 {pulses})",
            f".ic v(s1p)={corner.vdd:g} v(s1n)=1.0",
        ]
    )
    control = f"tran {step:.6e} {stop:.6e} 0 {step:.6e}\nwrdata isf.txt {vectors}"
    cpu = run_deck(deck(corner, "Ring impulse sensitivity", body, control), folder, "isf", ["isf.txt"])
    wave = read_table(Path(folder) / "isf.txt", required=[f"v({node})" for node in NODES] + ["v(xph0.b)"])
    t = wave["time"]

    # Collect both edges of every stage
    series = []
    for plus, minus in STAGES:
        difference = wave[f"v({plus})"] - wave[f"v({minus})"]
        swing = np.ptp(difference[t > WARM_UP])
        if swing < 0.1:
            raise NoiseError(f"stage {plus[:2]} swings only {swing * 1e3:.0f} mV, so the ring is not running")
        for edge in ("rise", "fall"):
            edges = crossings(t, difference, 0.0, edge=edge, hysteresis=0.1 * swing)
            series.append(edges[edges > WARM_UP])
    # Read each shift from edges over a period and a half after its kick, because at ss the ring's swing
    # recovers over more than a period and its phase moves with it
    fitted, shifts, residual = kick_shifts(series, times, period, width, RECOVERY_PERIODS * period)
    positions = kick_positions(series[0], times, fitted)
    isf = isf_from_shifts(shifts, fitted, charge)

    # Take bias points and levels from the cycle before the first kick
    quiet = series[0][series[0] < times[0] - width - fitted]
    if quiet.size == 0:
        raise NoiseError("no unkicked cycle before the first kick")
    start = quiet[-1]
    sample_times = start + np.asarray(bias_points) * fitted
    voltages = np.array([[np.interp(moment, t, wave[f"v({node})"]) for node in NODES] for moment in sample_times])
    cycle = (t >= start) & (t <= start + fitted)
    swing = float(np.ptp(wave["v(s1p)"][cycle]))
    common = float(np.mean(wave["v(s1p)"][cycle]))

    # Find how far each node lags S1P, for the ISF of the other nodes
    settled = (t > WARM_UP) & (t < times[0] - width)
    reference = crossings(t[settled], wave["v(s1p)"][settled], common, hysteresis=0.1 * swing)
    lags = []
    for node in NODES:
        edges = crossings(t[settled], wave[f"v({node})"][settled], common, hysteresis=0.1 * swing)
        lags.append(node_lag(reference, edges, fitted))
    return {
        "positions": positions,
        "isf": isf,
        "shifts": shifts,
        "period": fitted,
        "residual": residual,
        "voltages": voltages,
        "swing": swing,
        "common": common,
        "sense": (t[settled], wave["v(xph0.b)"][settled]),
        "lags": np.array(lags),
        "cpu": cpu,
    }


# Noise densities

NOISE_SWEEP = "dec 10 1k 20g"


def read_columns(path, first):
    """Read a wrdata table whose first column is first (for example frequency)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such noise table")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split()[0].lower() != first:
        raise NoiseError(f"{path}: no {first} header or under two rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: ragged or non-finite rows")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_printed(log, name):
    """Value of a 'name = number' line that ngspice printed into log."""
    match = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", Path(log).read_text(errors="replace"), flags=re.MULTILINE)
    if not match:
        raise NoiseError(f"{log}: no value printed for {name}")
    return float(match[-1])


def node_noise(corner, folder, band, vctrl, voltages, weights):
    """Noise with every ring node held at each row of voltages.

    At every bias point two outputs are taken: the noise current into S1P
    alone, and the sum of the currents into all eight nodes weighted by each
    node's ISF at that point (rad/C), which is the phase drive of every
    source, correlations between nodes included. Returns the frequencies,
    the S1P densities (A^2/Hz) and the weighted densities (rad^2/s^2/Hz),
    one row for each point, and the S1P capacitance to AC ground.
    """
    holds = [f"Vh_{node} {node} 0 dc {voltages[0][index]:.6f}" + (" ac 1" if node == "s1p" else "") for index, node in enumerate(NODES)]
    sums = []
    for point, row in enumerate(weights):
        previous = "0"
        for index, node in enumerate(NODES):
            sums.append(f"Hw{point}_{index} w{point}_{index} {previous} Vh_{node} {row[index]:.6e}")
            previous = f"w{point}_{index}"
    body = "\n".join(
        [
            ring_fixture(corner, band),
            f"Vvctrl vctrl 0 {vctrl:.6f}",
            "* ring nodes held at the bias points of the cycle",
            *holds,
            "Hsense sense 0 Vh_s1p 1",
            "* ISF-weighted sums of the node currents",
            *sums,
        ]
    )
    control = []
    outputs = []
    plot = 1
    for point, row in enumerate(voltages):
        control += [f"alter vh_{node} dc = {row[index]:.6f}" for index, node in enumerate(NODES)]
        control += [f"noise v(sense) vh_s1p {NOISE_SWEEP}", f"setplot noise{plot}", f"wrdata node{point}.txt onoise_spectrum"]
        control += [f"noise v(w{point}_{len(NODES) - 1}) vh_s1p {NOISE_SWEEP}", f"setplot noise{plot + 2}", f"wrdata drive{point}.txt onoise_spectrum"]
        outputs += [f"node{point}.txt", f"drive{point}.txt"]
        plot += 4
    control += [f"alter vh_{node} dc = {voltages[0][index]:.6f}" for index, node in enumerate(NODES)]
    control += ["ac lin 1 100meg 100meg", "let cnode = -imag(i(vh_s1p)) / (2 * pi * 1e8)", "print cnode"]
    cpu = run_deck(deck(corner, "Ring node noise", body, "\n".join(control), ".options sparse"), folder, "node_noise", outputs)
    rows = {"node": [], "drive": []}
    for output in outputs:
        table = read_columns(Path(folder) / output, "frequency")
        if "onoise_spectrum" not in table:
            raise NoiseError(f"{output}: no onoise_spectrum column")
        rows["node" if output.startswith("node") else "drive"].append(table["onoise_spectrum"] ** 2)
    capacitance = read_printed(Path(folder) / "node_noise.log", "cnode")
    if not capacitance > 0:
        raise NoiseError(f"S1P capacitance {capacitance:g} F is not positive")
    return table["frequency"], np.array(rows["node"]), np.array(rows["drive"]), capacitance, cpu


def receiver_noise(corner, folder, fin, common):
    """Receiver differential output noise at its switching point, input-referred noise, and output slope.

    The receiver drives the ring's injector with injection on and the ring
    nodes held at their common mode, and the presence replica buffer, as in
    the loop. Its 50 ohm source resistors are the transmitter's, so they are
    noiseless here. The differential output sets the edge, while common-mode
    noise moves the injector's DC current.
    """
    period = 1.0 / fin
    body = "\n".join(
        [
            f"Vdd vdd 0 {corner.vdd:g}",
            "Ibias vdd ibias 20u",
            "* differential stimulus, 200 mVpp at the source",
            f"Vin in 0 dc 0 ac 1 sin(0 0.1 {fin:.6e})",
            "Vcm cm 0 0.9",
            "Eckp ckp_src cm in 0 0.5",
            "Eckn ckn_src cm in 0 -0.5",
            "Rckp ckp_src ckp 50 noisy=0",
            "Rckn ckn_src ckn 50 noisy=0",
            "Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx",
            "Xring rxp vcm vdd 0 0 0 vctrl nbias s1p s1n s2p s2n s3p s3n s4p s4n vbn vdd 0 ring",
            "Vvctrl vctrl 0 0.8",
            *[f"Vh_{node} {node} 0 {common:.6f}" for node in NODES],
            "Xrep rxp rxn repout reptap vdd 0 repbuf",
            "Crepout repout 0 5f",
            "Creptap reptap 0 5f",
            "Cw_rxp rxp 0 15f",
            "Cw_rxn rxn 0 15f",
        ]
    )
    stop = 12 * period
    control = "\n".join(
        [
            f"noise v(rxp, rxn) vin {NOISE_SWEEP}",
            "setplot noise1",
            "wrdata rx_noise.txt onoise_spectrum inoise_spectrum",
            f"tran {period / STEPS_PER_CYCLE:.6e} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.6e}",
            "wrdata rx_wave.txt v(rxp) v(rxn)",
        ]
    )
    cpu = run_deck(deck(corner, "Receiver noise", body, control, ".options sparse"), folder, "rx_noise", ["rx_noise.txt", "rx_wave.txt"])
    table = read_columns(Path(folder) / "rx_noise.txt", "frequency")
    wave = read_table(Path(folder) / "rx_wave.txt", required=["v(rxp)", "v(rxn)"])
    late = wave["time"] > 6 * period
    t, v = wave["time"][late], wave["v(rxp)"][late] - wave["v(rxn)"][late]
    slope = edge_slope(t, v, 0.0)
    return table["frequency"], table["onoise_spectrum"] ** 2, table["inoise_spectrum"] ** 2, slope, float(np.ptp(v)), cpu


def buffer_noise(corner, folder, common):
    """Noise of one phase buffer's input pair at its balanced point, taken at the pair's load on the INP side.

    The later stages switch on sharp edges and sit at a rail at the
    operating point, so only the sensing stage, which takes the slow ring
    edge, is counted.
    """
    body = "\n".join(
        [
            f"Vdd vdd 0 {corner.vdd:g}",
            f"Vinp inp 0 dc {common:.6f} ac 1",
            f"Vinn inn 0 dc {common:.6f}",
            "Xph0 inp inn ph0 tap0 vdd 0 clkbuf",
            "Cload0 ph0 0 150f",
            "Ctap0 tap0 0 9f",
        ]
    )
    control = "\n".join([f"noise v(xph0.b) vinp {NOISE_SWEEP}", "setplot noise1", "wrdata buffer_noise.txt onoise_spectrum", "op", "print v(xph0.b)"])
    cpu = run_deck(deck(corner, "Phase buffer noise", body, control, ".options sparse"), folder, "buffer_noise", ["buffer_noise.txt"])
    table = read_columns(Path(folder) / "buffer_noise.txt", "frequency")
    level = read_printed(Path(folder) / "buffer_noise.log", "v(xph0.b)")
    return table["frequency"], table["onoise_spectrum"] ** 2, level, cpu


def pump_noise(corner, folder, vctrl, icp_code):
    """Noise current of the charge pump into VCTRL with its window open, both directions.

    Returns the frequencies, the larger of the up and down densities
    (A^2/Hz), which direction that was, and the VCTRL capacitance with the
    window closed.
    """
    ports = subckt_ports(corner.netlist, "charge_pump")
    nets = {
        "UP": "up", "DN": "dn", "WIN": "win", "HOLD": "hold", "ICP0": "icp0", "ICP1": "icp1",
        "NBIAS": "nbias", "VCTRL": "vctrl", "VDD": "vdd", "VSS": "0",
    }
    # Ports that the logic drives only during calibration sit low
    body = "\n".join(
        [
            f"Vdd vdd 0 {corner.vdd:g}",
            "Ibias vdd ibias 20u",
            "Vckp ckp 0 0.9",
            "Vckn ckn 0 0.9",
            "Xrx ckp ckn ibias rxp rxn vcm nbias vdd 0 cml_rx",
            instance("Xcp", ports, nets, "charge_pump", default="0"),
            f"Vup up 0 {corner.vdd:g}",
            "Vdn dn 0 0",
            f"Vwin win 0 {corner.vdd:g}",
            "Vhold hold 0 0",
            f"Vicp0 icp0 0 {corner.vdd * (icp_code & 1):g}",
            f"Vicp1 icp1 0 {corner.vdd * (icp_code >> 1 & 1):g}",
            f"Vh_vctrl vctrl 0 dc {vctrl:.6f} ac 1",
            "Hsense sense 0 Vh_vctrl 1",
        ]
    )
    control = "\n".join(
        [
            f"noise v(sense) vh_vctrl {NOISE_SWEEP}",
            "setplot noise1",
            "wrdata pump_up.txt onoise_spectrum",
            f"alter vup dc = 0",
            f"alter vdn dc = {corner.vdd:g}",
            f"noise v(sense) vh_vctrl {NOISE_SWEEP}",
            "setplot noise3",
            "wrdata pump_down.txt onoise_spectrum",
            "alter vwin dc = 0",
            "ac lin 1 1meg 1meg",
            "let cfilter = -imag(i(vh_vctrl)) / (2 * pi * 1e6)",
            "print cfilter",
        ]
    )
    cpu = run_deck(deck(corner, "Charge pump noise", body, control, ".options sparse"), folder, "pump_noise", ["pump_up.txt", "pump_down.txt"])
    up = read_columns(Path(folder) / "pump_up.txt", "frequency")
    down = read_columns(Path(folder) / "pump_down.txt", "frequency")
    capacitance = read_printed(Path(folder) / "pump_noise.log", "cfilter")
    if not capacitance > 0:
        raise NoiseError(f"VCTRL capacitance {capacitance:g} F is not positive")
    up_density = up["onoise_spectrum"] ** 2
    down_density = down["onoise_spectrum"] ** 2
    direction, density = louder({"up": up_density, "down": down_density})
    return up["frequency"], density, direction, capacitance, cpu


# Estimate

FIT_BAND = (1e3, 100e6)


def on_grid(frequency, source_frequency, density):
    """Log-log interpolation of a density onto frequency."""
    return 10.0 ** np.interp(np.log10(frequency), np.log10(source_frequency), np.log10(np.maximum(density, 1e-300)))


def estimate(corner, folder, fin_hz, half_lock_hz, track_bw_hz, band=None, kicks=24, kick_charge=0.5e-15,
             bias_points=16, icp_code=1, pump_duty=1 / 8, operating=None, say=print):
    """Added random jitter of the locked ring at fin_hz, in ps rms over 10 kHz to 150 MHz.

    half_lock_hz is half the full lock width as a frequency of the input
    clock, which is M times the half width at the ring and so the injection
    corner. track_bw_hz is the tracking loop's bandwidth. operating, when
    given, is the (band, VCTRL, gain) that another run at this corner
    measured, and replaces the search. The figures are an estimate on the
    schematic, because ngspice has no periodic noise analysis and its
    devices are silent in transient.
    """
    if not (fin_hz > 0 and half_lock_hz > 0 and track_bw_hz > 0):
        raise NoiseError("fin, half lock range and tracking bandwidth must be positive")
    if not 20 <= kicks <= 50:
        raise NoiseError("use 20 to 50 kicks")
    folder = Path(folder) / f"noise_{corner.name}_{fin_hz / 1e6:.0f}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    f_ring = fin_hz / RATIO
    cpu = 0.0

    # Find the ring's operating point
    if operating is None:
        band, vctrl, gain, used = operating_point(corner, folder, f_ring, say, band=band)
        cpu += used
        say(f"operating point: {used:.1f} s CPU")
    else:
        band, vctrl, gain = operating
        say(f"VCTRL {vctrl:.4f} V in band {band} for {f_ring / 1e6:.2f} MHz, gain {gain / 1e6:.0f} MHz/V (given)")

    # Kick the ring for its ISF
    positions_noise = np.arange(bias_points) / bias_points
    # Kick three times harder once if the shifts do not stand clear of the fit residual,
    # which a slow ring's drift raises; 1.5 fC still moves a 300 MHz ring by about 1% of its period
    for scale in (1.0, 3.0):
        kicked = isf_run(corner, folder, band, vctrl, f_ring, kicks, kick_charge * scale, positions_noise)
        cpu += kicked["cpu"]
        say(f"kicks of {kick_charge * scale * 1e15:.2f} fC: {kicked['cpu']:.1f} s CPU")
        f_run = 1.0 / kicked["period"]
        if abs(f_run / f_ring - 1) > 0.01:
            raise NoiseError(f"the kicked ring runs at {f_run / 1e6:.2f} MHz, over 1% from {f_ring / 1e6:.2f} MHz")
        largest = float(np.max(np.abs(kicked["shifts"])))
        if largest >= 20 * kicked["residual"]:
            kick_charge *= scale
            break
        say(f"kick shifts of {largest * 1e12:.3f} ps are not clear of the {kicked['residual'] * 1e12:.3f} ps fit residual")
    else:
        raise NoiseError(f"kick shifts of {largest * 1e12:.3f} ps are not clear of the {kicked['residual'] * 1e12:.3f} ps fit residual")
    say(f"{kicks} kicks of {kick_charge * 1e15:.2f} fC: largest shift {largest * 1e12:.2f} ps, residual {kicked['residual'] * 1e15:.1f} fs")

    # Weight every node's current by its own ISF, the S1P ISF delayed by its lag
    weights = np.array([[periodic(kicked["positions"], kicked["isf"], (x - lag) % 1.0) for lag in kicked["lags"]] for x in positions_noise])

    # Take the node noise at the cycle's bias points
    frequency, densities, drives, c_node, used = node_noise(corner, folder, band, vctrl, kicked["voltages"], weights)
    cpu += used
    say(f"node noise: {used:.1f} s CPU")
    fit = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    fitted = np.array([fit_white_flicker(frequency[fit], row[fit]) for row in densities])
    white, flicker = fitted[:, 0], fitted[:, 1]
    drive_fit = np.array([fit_white_flicker(frequency[fit], row[fit]) for row in drives])
    q_max = c_node * kicked["swing"]
    grid = (np.arange(512) + 0.5) / 512
    gamma = periodic(kicked["positions"], kicked["isf"], grid) * q_max
    gamma_rms = float(np.sqrt(np.mean(gamma**2)))
    gamma_dc = float(np.mean(gamma))
    corner_1f = float(np.mean(flicker) / np.mean(white)) if np.mean(white) > 0 else float("inf")
    say(f"S1P: {c_node * 1e15:.1f} fF, {kicked['swing']:.3f} V swing, q_max {q_max * 1e15:.1f} fC, "
        f"Gamma rms {gamma_rms:.3f}, dc {gamma_dc:+.3f}, device 1/f corner {corner_1f / 1e6:.2f} MHz")

    # Take thermal noise from the weighted sum and flicker from Hajimiri's expression for independent nodes
    f = offsets()
    independent, upconverted = ring_phase_noise(f, kicked["positions"], kicked["isf"], positions_noise, white, flicker)
    thermal = np.mean(drive_fit[:, 0]) / (2 * np.pi * f) ** 2
    free_1mhz = float(dbc(np.interp(1e6, f, thermal + upconverted)))
    highpass = injection_highpass(f, half_lock_hz)
    phase = {"ring_thermal": thermal * highpass, "ring_flicker": upconverted * highpass}
    # Bound the flicker with every node's flicker fully correlated, which by symmetry is eight times the power
    bounds = {
        "ring_thermal_independent_nodes_ps": jitter_rms(f, dbc(independent * highpass), f_ring) * 1e12,
        "ring_flicker_correlated_nodes_ps": jitter_rms(f, dbc(len(NODES) * upconverted * highpass), f_ring) * 1e12,
    }

    # Pass the receiver's edge jitter below the corner
    rx_frequency, rx_out, rx_in, rx_slope, rx_swing, used = receiver_noise(corner, folder, fin_hz, kicked["common"])
    cpu += used
    say(f"receiver noise: {used:.1f} s CPU")
    # Slow receiver noise moves rising and falling edges apart, which is duty-cycle error and not phase
    rx_jitter = folded(f, rx_frequency, rx_out, 2 * fin_hz, alternating=True) / rx_slope**2
    phase["receiver"] = (2 * np.pi * f_ring) ** 2 * rx_jitter * injection_lowpass(f, half_lock_hz)
    rx_edge = float(np.sqrt(np.trapezoid(rx_out, rx_frequency)) / rx_slope)
    rx_input = float(np.sqrt(np.interp(1e8, rx_frequency, rx_in)))

    # Add the buffer's edge jitter unshaped
    buffer_frequency, buffer_out, buffer_level, used = buffer_noise(corner, folder, kicked["common"])
    cpu += used
    say(f"buffer noise: {used:.1f} s CPU")
    buffer_slope = edge_slope(*kicked["sense"], buffer_level)
    buffer_jitter = folded(f, buffer_frequency, buffer_out, f_ring) / buffer_slope**2
    phase["buffer"] = (2 * np.pi * f_ring) ** 2 * buffer_jitter
    buffer_edge = float(np.sqrt(np.trapezoid(buffer_out, buffer_frequency)) / buffer_slope)

    # Integrate the pump's current noise on the filter and suppress it
    pump_frequency, pump_density, direction, c_filter, used = pump_noise(corner, folder, vctrl, icp_code)
    cpu += used
    say(f"pump noise: {used:.1f} s CPU")
    pump_fit = (pump_frequency >= FIT_BAND[0]) & (pump_frequency <= FIT_BAND[1])
    pump_white, _ = fit_white_flicker(pump_frequency[pump_fit], pump_density[pump_fit])
    # Switch the pump noise with the window's duty: its low-frequency part scales by d^2 and its white part folds to d
    switched = pump_duty**2 * on_grid(f, pump_frequency, pump_density) + pump_duty * (1 - pump_duty) * pump_white
    vctrl_density = switched / (2 * np.pi * f * c_filter) ** 2
    phase["vctrl"] = gain**2 * vctrl_density / f**2 * highpass * injection_highpass(f, track_bw_hz)

    # Integrate every part and the sum
    spectra = {name: dbc(phase[name]) for name in SOURCES}
    spectra["total"] = dbc(sum(phase[name] for name in SOURCES))
    parts = {name: jitter_rms(f, spectra[name], f_ring) * 1e12 for name in SOURCES}
    total = jitter_rms(f, spectra["total"], f_ring) * 1e12
    details = {
        "band": band,
        "vctrl_v": vctrl,
        "ring_gain_hz_per_v": gain,
        "f_ring_kicked_hz": f_run,
        "injection_corner_hz": half_lock_hz,
        "kicks": kicks,
        "kick_charge_c": kick_charge,
        "kick_fit_residual_s": kicked["residual"],
        "isf_positions": kicked["positions"].tolist(),
        "isf_rad_per_c": kicked["isf"].tolist(),
        "c_node_f": c_node,
        "swing_v": kicked["swing"],
        "q_max_c": q_max,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "node_white_a2_hz": white.tolist(),
        "node_flicker_a2": flicker.tolist(),
        "node_lags_cycles": kicked["lags"].tolist(),
        "drive_white_rad2_s2_hz": drive_fit[:, 0].tolist(),
        **bounds,
        "device_flicker_corner_hz": corner_1f,
        "free_running_l_1mhz_dbc_hz": free_1mhz,
        "receiver_slope_v_per_s": rx_slope,
        "receiver_swing_v": rx_swing,
        "receiver_edge_jitter_s": rx_edge,
        "receiver_input_noise_100mhz_v_rthz": rx_input,
        "buffer_slope_v_per_s": buffer_slope,
        "buffer_bias_v": buffer_level,
        "buffer_edge_jitter_s": buffer_edge,
        "pump_direction": direction,
        "pump_duty": pump_duty,
        "pump_white_a2_hz": pump_white,
        "c_filter_f": c_filter,
    }
    result = NoiseEstimate(
        corner=corner.name,
        fin_hz=fin_hz,
        f_ring_hz=f_ring,
        half_lock_hz=half_lock_hz,
        track_bw_hz=track_bw_hz,
        rj_ps=total,
        parts_ps=parts,
        offsets_hz=f,
        spectra_dbc=spectra,
        details=details,
        cpu_s=cpu,
    )
    result.write(folder)
    say("added jitter " + ", ".join(f"{name} {value:.3f}" for name, value in parts.items()) + f", total {total:.3f} ps rms")
    return result
