"""Phase, frequency and swing of the berquadcal transients from zero crossings."""
import math
import pathlib

import numpy as np

# A cycle smaller than HYSTERESIS times the window's peak magnitude is not
# counted, so the first start-up cycles merge into one small cycle. Below
# MIN_LOCK the circular mean of the delays is too spread to call I and Q locked.
HYSTERESIS = 0.05
FLAT_VPP = 1e-9
MIN_CYCLES = 2
MIN_LOCK = 0.5


class WaveformError(ValueError):
    """A transient record that cannot be measured."""


class Columns(dict):
    """Vectors of one wrdata file, keyed by their header names."""

    def __init__(self, source, vectors):
        super().__init__(vectors)
        self.source = source

    def __missing__(self, name):
        raise WaveformError(f"{self.source}: no column {name!r} (has {', '.join(self)})")


def read_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Header
    names = lines[0][1]
    if names[0] != scale:
        raise WaveformError(f"{path}: first column is {names[0]!r}, not {scale!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names (set wr_singlescale)")
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: no data rows")

    # Rows
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        _reject_text(path, rows)
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise WaveformError(f"{path}:{rows[bad[0]][0]}: value is not finite")

    return Columns(path, {name: table[:, column] for column, name in enumerate(names)})


def _reject_text(path, rows):
    for number, fields in rows:
        try:
            [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    raise WaveformError(f"{path}: not a table of numbers")


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise WaveformError(f"time has shape {t.shape} and signal {v.shape}")
    if t.size < 3:
        raise WaveformError(f"only {t.size} samples")
    if not np.all(np.isfinite(t)):
        raise WaveformError("time axis holds NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise WaveformError("signal holds NaN or infinity")
    backward = np.flatnonzero(np.diff(t) <= 0)
    if backward.size:
        raise WaveformError(f"time axis is not increasing at t = {t[backward[0]]:.6g} s")
    return t, v


def _window(t, t0, t1):
    start = t[0] if t0 is None else float(t0)
    stop = t[-1] if t1 is None else float(t1)
    if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
        raise WaveformError(f"empty window [{start:.6g}, {stop:.6g}] s")

    # Allow the rounding of the printed stop time
    tolerance = 1e-9 * max(abs(t[0]), abs(t[-1]))
    if start < t[0] - tolerance or stop > t[-1] + tolerance:
        raise WaveformError(f"window [{start:.6g}, {stop:.6g}] s is outside the data "
                            f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return start, stop


def time_average(t, v, t0=None, t1=None):
    """Mean of v over time in the window, weighting each sample by the step around it."""
    t, v = _series(t, v)
    start, stop = _window(t, t0, t1)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"fewer than two samples in [{start:.6g}, {stop:.6g}] s")
    span = t[inside]
    return float(np.trapezoid(v[inside], span) / (span[-1] - span[0]))


def _band(t, v, start, stop):
    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 3:
        raise WaveformError(f"only {inside.size} samples in [{start:.6g}, {stop:.6g}] s")
    if np.ptp(inside) <= FLAT_VPP:
        raise WaveformError(f"flat signal in [{start:.6g}, {stop:.6g}] s")
    return HYSTERESIS * np.max(np.abs(inside))


def _rising(t, v, band):
    # A crossing counts once the signal has gone from below -band to above +band,
    # so noise near zero cannot add edges. Its time is the last zero crossing
    # before the signal reaches +band.
    state = np.zeros(v.size, dtype=np.int8)
    state[v >= band] = 1
    state[v <= -band] = -1
    marked = np.flatnonzero(state)
    levels = state[marked]
    arrivals = marked[1:][(levels[:-1] < 0) & (levels[1:] > 0)]

    index = np.arange(v.size)
    last_negative = np.maximum.accumulate(np.where(v < 0, index, -1))
    below = last_negative[arrivals - 1]
    above = below + 1
    return t[below] - v[below] * (t[above] - t[below]) / (v[above] - v[below])


def _crossings(t, v, rising, start, stop):
    band = _band(t, v, start, stop)
    times = _rising(t, v if rising else -v, band)
    return times[(times >= start) & (times <= stop)]


def _need(count, least, what, start, stop):
    if count < least:
        raise WaveformError(f"{count} {what} in [{start:.6g}, {stop:.6g}] s, need {least}")


def crossings(t, v, rising=True, t0=None, t1=None):
    """Interpolated times at which v crosses zero inside [t0, t1]."""
    t, v = _series(t, v)
    start, stop = _window(t, t0, t1)
    times = _crossings(t, v, rising, start, stop)
    _need(times.size, 1, "crossings", start, stop)
    return times


def frequency(t, v, t0, t1):
    """Mean frequency in Hz over the rising crossings inside [t0, t1]."""
    t, v = _series(t, v)
    start, stop = _window(t, t0, t1)
    edges = _crossings(t, v, True, start, stop)
    _need(edges.size - 1, MIN_CYCLES, "full cycles", start, stop)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def _cycle_swings(t, v, start, stop):
    edges = _crossings(t, v, True, start, stop)
    _need(edges.size - 1, 1, "full cycles", start, stop)
    first = np.searchsorted(t, edges)
    peaks = np.maximum.reduceat(v, first)[:-1]
    troughs = np.minimum.reduceat(v, first)[:-1]
    return edges[1:], peaks - troughs


def cycle_swings(t, v, t0=None, t1=None):
    """Peak-to-peak of every full cycle between rising crossings.

    Returns the end time of each cycle and its swing, both as arrays.
    """
    t, v = _series(t, v)
    start, stop = _window(t, t0, t1)
    return _cycle_swings(t, v, start, stop)


def swing_vpp(t, v, t0, t1):
    """Mean peak-to-peak of the full cycles inside [t0, t1]."""
    t, v = _series(t, v)
    start, stop = _window(t, t0, t1)
    _, swings = _cycle_swings(t, v, start, stop)
    _need(swings.size, MIN_CYCLES, "full cycles", start, stop)
    return float(np.mean(swings))


def settle_time(t, v, t_start, fraction=0.9, final_cycles=20):
    """End time of the first cycle after t_start from which every swing holds
    at least fraction of the final swing (mean of the last final_cycles cycles)."""
    if not 0.0 < fraction <= 1.0:
        raise WaveformError(f"fraction {fraction} is outside (0, 1]")
    if final_cycles < 1:
        raise WaveformError(f"final_cycles {final_cycles} is below 1")
    t, v = _series(t, v)
    start, stop = _window(t, t_start, None)
    ends, swings = _cycle_swings(t, v, start, stop)
    _need(swings.size, final_cycles, "full cycles", start, stop)

    final = np.mean(swings[-final_cycles:])
    short = np.flatnonzero(swings < fraction * final)
    first = 0 if short.size == 0 else short[-1] + 1
    if first == swings.size:
        raise WaveformError(f"the last cycle is below {fraction:g} of the final swing")
    return float(ends[first])


def _wrap(degrees):
    return degrees - 360.0 * math.ceil((degrees - 180.0) / 360.0)


def phase_lead_deg(t, a, b, t0, t1):
    """Mean phase in degrees, in (-180, 180], by which a leads b inside [t0, t1]."""
    t, a = _series(t, a)
    _, b = _series(t, b)
    start, stop = _window(t, t0, t1)
    edges_a = _crossings(t, a, True, start, stop)
    _need(edges_a.size - 1, MIN_CYCLES, "full cycles", start, stop)
    rate = (edges_a.size - 1) / (edges_a[-1] - edges_a[0])

    # Delay to the next rising edge of b, which may fall just past the window
    edges_b = _rising(t, b, _band(t, b, start, stop))
    following = np.searchsorted(edges_b, edges_a)
    paired = following < edges_b.size
    _need(np.count_nonzero(paired), MIN_CYCLES, "paired edges", start, stop)
    delays = edges_b[following[paired]] - edges_a[paired]

    # Circular mean
    resultant = np.mean(np.exp(2j * np.pi * rate * delays))
    if abs(resultant) < MIN_LOCK:
        raise WaveformError(f"the phase of b against a drifts in [{start:.6g}, {stop:.6g}] s")
    return _wrap(math.degrees(np.angle(resultant)))


def quadrature(t, i, q, t0, t1):
    """Lead of I over Q, its distance from 90 degrees and the rotation sense.

    A wrong rotation (I lagging Q by about 90 degrees) reads an error near 180.
    """
    lead = phase_lead_deg(t, i, q, t0, t1)
    return {
        "lead_deg": lead,
        "error_deg": abs(_wrap(lead - 90.0)),
        "rotation": 1 if 0.0 < lead < 180.0 else -1,
    }


def _swing(value):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise WaveformError(f"swing {value} is not a finite non-negative number")
    return value


def weaker(a, b, names=("I", "Q")):
    """The smaller of two swings and its name, as (swing, name)."""
    a, b = _swing(a), _swing(b)
    return (a, names[0]) if a <= b else (b, names[1])


def imbalance_pct(a, b):
    """Amplitude imbalance in percent of the mean of two swings."""
    a, b = _swing(a), _swing(b)
    if a + b == 0:
        raise WaveformError("both swings are zero")
    return 100.0 * abs(a - b) / ((a + b) / 2.0)
