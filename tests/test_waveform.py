"""Zero-crossing measurements checked on synthetic quadrature waveforms."""
import math

import numpy as np
import pytest

import waveform
from waveform import WaveformError

AMPLITUDE = 0.35
NOISE = 0.5e-3
OFFSET = 5e-3
STOP = 32e-9
WINDOW = (2e-9, 30e-9)


def sample_times(seed, stop=STOP, shortest=0.2e-12, longest=2e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, size=int(stop / shortest) + 1)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop], stop)


def tone(t, freq, seed, amplitude=AMPLITUDE, lead_deg=0.0, offset=OFFSET, noise=NOISE):
    rng = np.random.default_rng(seed)
    wave = amplitude * np.sin(2 * np.pi * freq * t + math.radians(lead_deg))
    return offset + wave + rng.normal(0.0, noise, t.size)


def pair(freq, lead_deg, seed, amplitude_i=AMPLITUDE, amplitude_q=AMPLITUDE):
    # I leads Q by lead_deg
    t = sample_times(seed)
    i = tone(t, freq, seed + 1, amplitude_i, lead_deg)
    q = tone(t, freq, seed + 2, amplitude_q)
    return t, i, q


def gap_deg(a, b):
    return abs((a - b + 180.0) % 360.0 - 180.0)


def write_wrdata(path, names, columns):
    # Same layout as ngspice, with names padded to 16 and values written as "% .10e "
    header = "".join(f" {name:<16} " for name in names)
    rows = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join([header] + rows) + "\n")


# Phase

LEADS = [
    (90.0, 5.0e9),
    (87.0, 4.5e9),
    (93.0, 5.5e9),
    (-90.0, 5.0e9),
    (-87.0, 5.3e9),
    (-93.0, 4.7e9),
    (0.5, 5.1e9),
    (-0.5, 4.9e9),
    (3.0, 5.2e9),
    (179.5, 4.6e9),
    (-179.5, 5.4e9),
    (180.0, 5.0e9),
]


@pytest.mark.parametrize("lead, freq", LEADS)
def test_phase_lead_both_orders(lead, freq):
    t, i, q = pair(freq, lead, seed=11)
    assert gap_deg(waveform.phase_lead_deg(t, i, q, *WINDOW), lead) <= 0.05
    assert gap_deg(waveform.phase_lead_deg(t, q, i, *WINDOW), -lead) <= 0.05


def test_phase_lead_range():
    t, i, q = pair(5.0e9, 180.0, seed=12)
    lead = waveform.phase_lead_deg(t, i, q, *WINDOW)
    assert -180.0 < lead <= 180.0
    assert abs(abs(lead) - 180.0) <= 0.05


@pytest.mark.parametrize("lead, error, rotation", [
    (90.0, 0.0, 1),
    (87.0, 3.0, 1),
    (93.0, 3.0, 1),
    (10.0, 80.0, 1),
    (-90.0, 180.0, -1),
    (-87.0, 177.0, -1),
    (-93.0, 177.0, -1),
])
def test_quadrature_error_and_rotation(lead, error, rotation):
    t, i, q = pair(5.1e9, lead, seed=21)
    result = waveform.quadrature(t, i, q, *WINDOW)
    assert gap_deg(result["lead_deg"], lead) <= 0.05
    assert abs(result["error_deg"] - error) <= 0.05
    assert result["rotation"] == rotation


@pytest.mark.parametrize("lead, amplitude_i, amplitude_q", [(88.0, 0.42, 0.30), (92.0, 0.30, 0.42)])
def test_unequal_amplitudes(lead, amplitude_i, amplitude_q):
    # The common offset moves each rising crossing earlier by asin(offset / amplitude)
    t, i, q = pair(4.8e9, lead, seed=31, amplitude_i=amplitude_i, amplitude_q=amplitude_q)
    shift = math.degrees(math.asin(OFFSET / amplitude_i) - math.asin(OFFSET / amplitude_q))
    assert abs(shift) > 0.2
    assert gap_deg(waveform.phase_lead_deg(t, i, q, *WINDOW), lead + shift) <= 0.05
    assert gap_deg(waveform.phase_lead_deg(t, q, i, *WINDOW), -lead - shift) <= 0.05


def test_offset_on_one_phase_moves_its_crossings():
    # A DC offset d on Q moves its rising crossings earlier by asin(d / A)
    t = sample_times(41)
    i = tone(t, 5.0e9, 42, lead_deg=90.0, offset=0.0)
    q = tone(t, 5.0e9, 43, offset=0.01)
    expected = 90.0 - math.degrees(math.asin(0.01 / AMPLITUDE))
    assert gap_deg(waveform.phase_lead_deg(t, i, q, *WINDOW), expected) <= 0.05


# Crossings and frequency

def test_rising_and_falling_crossings():
    freq = 5.0e9
    period = 1.0 / freq
    t = sample_times(51)
    v = tone(t, freq, 52, offset=0.0)
    rising = waveform.crossings(t, v, rising=True, t0=WINDOW[0], t1=WINDOW[1])
    falling = waveform.crossings(t, v, rising=False, t0=WINDOW[0], t1=WINDOW[1])
    assert rising.size == falling.size == round((WINDOW[1] - WINDOW[0]) * freq)
    assert np.max(np.abs(rising / period - np.round(rising / period))) < 0.005
    assert np.max(np.abs(falling / period - 0.5 - np.round(falling / period - 0.5))) < 0.005


def test_noise_adds_no_edges():
    # Steps of 50 fs against 3 mV of noise make every zero crossing chatter
    freq = 5.0e9
    t = np.arange(0.0, 2e-9 + 1e-15, 0.05e-12)
    v = tone(t, freq, 61, lead_deg=90.0, offset=0.0, noise=3e-3)
    assert waveform.crossings(t, v).size == 10
    assert waveform.crossings(t, v, rising=False).size == 10


@pytest.mark.parametrize("freq", [4.5e9, 4.8e9, 5.0e9, 5.25e9, 5.5e9])
def test_frequency(freq):
    t = sample_times(71)
    v = tone(t, freq, 72)
    assert waveform.frequency(t, v, *WINDOW) == pytest.approx(freq, rel=1e-4)


# Swing

@pytest.mark.parametrize("amplitude, freq", [(0.30, 4.5e9), (0.35, 5.0e9), (0.45, 5.5e9)])
def test_swing(amplitude, freq):
    t = sample_times(81)
    v = tone(t, freq, 82, amplitude=amplitude)
    assert waveform.swing_vpp(t, v, *WINDOW) == pytest.approx(2 * amplitude, rel=0.005)


def test_cycle_swings_end_on_rising_crossings():
    t = sample_times(83)
    v = tone(t, 5.0e9, 84)
    ends, swings = waveform.cycle_swings(t, v, *WINDOW)
    rising = waveform.crossings(t, v, t0=WINDOW[0], t1=WINDOW[1])
    assert np.array_equal(ends, rising[1:])
    assert swings.shape == ends.shape
    assert np.allclose(swings, 2 * AMPLITUDE, rtol=0.01)


@pytest.mark.parametrize("amplitude_i, amplitude_q, name", [(0.35, 0.31, "Q"), (0.31, 0.35, "I")])
def test_weaker_and_imbalance(amplitude_i, amplitude_q, name):
    t, i, q = pair(5.0e9, 90.0, seed=91, amplitude_i=amplitude_i, amplitude_q=amplitude_q)
    swing_i = waveform.swing_vpp(t, i, *WINDOW)
    swing_q = waveform.swing_vpp(t, q, *WINDOW)
    swing, weakest = waveform.weaker(swing_i, swing_q)
    assert weakest == name
    assert swing == pytest.approx(2 * min(amplitude_i, amplitude_q), rel=0.005)
    assert waveform.imbalance_pct(swing_i, swing_q) == pytest.approx(100 * 0.04 / 0.33, abs=0.1)


def test_imbalance_formula():
    assert waveform.imbalance_pct(0.7, 0.63) == pytest.approx(100 * 0.07 / 0.665)
    assert waveform.imbalance_pct(0.63, 0.7) == waveform.imbalance_pct(0.7, 0.63)
    assert waveform.imbalance_pct(0.5, 0.5) == 0.0
    assert waveform.weaker(0.5, 0.6, names=("ip", "qp")) == (0.5, "ip")


# Start-up

def startup(t, freq, seed, enable=1e-9, tau=0.8e-9, initial=1e-3):
    # Envelope of a van der Pol start-up, growing as exp(t / tau) at first
    ratio = (AMPLITUDE / initial) ** 2 - 1.0
    envelope = AMPLITUDE / np.sqrt(1.0 + ratio * np.exp(-2.0 * (t - enable) / tau))
    rng = np.random.default_rng(seed)
    return envelope * np.sin(2 * np.pi * freq * t) + rng.normal(0.0, NOISE, t.size), ratio


@pytest.mark.parametrize("fraction, freq", [(0.9, 5.0e9), (0.9, 4.6e9), (0.5, 5.4e9)])
def test_settle_time(fraction, freq):
    enable, tau = 1e-9, 0.8e-9
    t = sample_times(101, stop=20e-9)
    v, ratio = startup(t, freq, 102, enable, tau)
    reached = enable + tau / 2 * math.log(ratio * fraction**2 / (1 - fraction**2))

    # The first cycle whose swing holds ends half a period to one and a half periods
    # after the envelope reaches the fraction
    period = 1.0 / freq
    settled = waveform.settle_time(t, v, enable, fraction=fraction)
    assert abs(settled - (reached + period)) <= 0.6 * period


def test_settle_time_of_a_steady_signal():
    t = sample_times(103, stop=10e-9)
    v = tone(t, 5.0e9, 104)
    assert 2e-9 < waveform.settle_time(t, v, 2e-9) <= 2e-9 + 2 / 5.0e9


def test_settle_time_of_a_decay_raises():
    t = sample_times(105, stop=20e-9)
    v = np.exp(-t / 10e-9) * tone(t, 5.0e9, 106, offset=0.0, noise=0.0)
    with pytest.raises(WaveformError):
        waveform.settle_time(t, v, 1e-9)


# File format

def test_read_wrdata_in_ngspice_format(tmp_path):
    freq, lead = 5.2e9, 87.0
    t = sample_times(111, stop=12e-9)
    i = tone(t, freq, 112, lead_deg=lead, offset=0.0)
    q = tone(t, freq, 113, offset=0.0)
    names = ["time", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
    columns = [t, 0.9 + i / 2, 0.9 - i / 2, 0.9 + q / 2, 0.9 - q / 2]
    path = tmp_path / "tran.txt"
    write_wrdata(path, names, columns)
    assert path.read_text().startswith(" time              v(ip)             v(in)")

    data = waveform.read_wrdata(path)
    assert list(data) == names
    assert np.allclose(data["time"], t, rtol=1e-9, atol=0.0)
    i_read = data["v(ip)"] - data["v(in)"]
    q_read = data["v(qp)"] - data["v(qn)"]
    result = waveform.quadrature(data["time"], i_read, q_read, 2e-9, 12e-9)
    assert gap_deg(result["lead_deg"], lead) <= 0.05
    assert result["rotation"] == 1
    assert waveform.frequency(data["time"], i_read, 2e-9, 12e-9) == pytest.approx(freq, rel=1e-4)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = tmp_path / "tran.txt"
    t = np.linspace(0.0, 1e-9, 5)
    write_wrdata(path, ["time", "v(ip)"], [t, t])
    data = waveform.read_wrdata(path)
    with pytest.raises(WaveformError, match="v\\(qp\\)"):
        data["v(qp)"]
    assert issubclass(WaveformError, ValueError)


GARBLED = {
    "short row": " time v(ip)\n 0.0 0.1\n 1e-12\n 2e-12 0.3\n",
    "long row": " time v(ip)\n 0.0 0.1\n 1e-12 0.2 0.4\n 2e-12 0.3\n",
    "not a number": " time v(ip)\n 0.0 0.1\n 1e-12 0.2x\n 2e-12 0.3\n",
    "nan": " time v(ip)\n 0.0 0.1\n 1e-12 nan\n 2e-12 0.3\n",
    "no header": " 0.0 0.1\n 1e-12 0.2\n 2e-12 0.3\n",
    "time not first": " v(ip) time\n 0.1 0.0\n 0.2 1e-12\n 0.3 2e-12\n",
    "repeated scale": " time v(ip) time v(in)\n 0 0.1 0 0.2\n 1e-12 0.2 1e-12 0.3\n 2e-12 0.3 2e-12 0.4\n",
    "header only": " time v(ip)\n",
    "empty": "",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file(tmp_path, name):
    path = tmp_path / "tran.txt"
    path.write_text(GARBLED[name])
    with pytest.raises(WaveformError):
        waveform.read_wrdata(path)


# Bad signals

MEASURES = {
    "crossings": lambda t, v: waveform.crossings(t, v, True, *WINDOW),
    "frequency": lambda t, v: waveform.frequency(t, v, *WINDOW),
    "swing": lambda t, v: waveform.swing_vpp(t, v, *WINDOW),
    "cycles": lambda t, v: waveform.cycle_swings(t, v, *WINDOW),
    "phase": lambda t, v: waveform.phase_lead_deg(t, v, v, *WINDOW),
    "settle": lambda t, v: waveform.settle_time(t, v, WINDOW[0]),
}


@pytest.mark.parametrize("measure", sorted(MEASURES))
@pytest.mark.parametrize("level, ripple", [(0.0, 0.0), (0.6, 0.0), (0.0, 1e-13)])
def test_flat_signal(measure, level, ripple):
    # A stopped differential pair leaves numerical noise around zero
    t = sample_times(121)
    v = level + np.random.default_rng(122).normal(0.0, ripple, t.size)
    with pytest.raises(WaveformError):
        MEASURES[measure](t, v)


@pytest.mark.parametrize("measure", sorted(MEASURES))
def test_nan(measure):
    t = sample_times(122)
    v = tone(t, 5.0e9, 123)
    v[v.size // 2] = np.nan
    with pytest.raises(WaveformError):
        MEASURES[measure](t, v)
    v = tone(t, 5.0e9, 123)
    t = t.copy()
    t[t.size // 2] = np.nan
    with pytest.raises(WaveformError):
        MEASURES[measure](t, v)


@pytest.mark.parametrize("measure", sorted(MEASURES))
def test_time_going_back(measure):
    t = sample_times(124)
    v = tone(t, 5.0e9, 125)
    middle = t.size // 2
    t[[middle, middle + 1]] = t[[middle + 1, middle]]
    with pytest.raises(WaveformError):
        MEASURES[measure](t, v)


def test_short_windows():
    t, i, q = pair(5.0e9, 90.0, seed=131)
    one_and_half = (10e-9, 10e-9 + 1.5 / 5.0e9)
    with pytest.raises(WaveformError):
        waveform.frequency(t, i, *one_and_half)
    with pytest.raises(WaveformError):
        waveform.swing_vpp(t, i, *one_and_half)
    with pytest.raises(WaveformError):
        waveform.phase_lead_deg(t, i, q, *one_and_half)
    with pytest.raises(WaveformError):
        waveform.quadrature(t, i, q, *one_and_half)
    with pytest.raises(WaveformError):
        waveform.crossings(t, i, True, 10e-9, 10e-9 + 0.1e-12)
    with pytest.raises(WaveformError):
        waveform.settle_time(t, i, STOP - 3e-9)


@pytest.mark.parametrize("window", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 10e-9), (2e-9, STOP + 1e-9),
                                    (STOP + 1e-9, STOP + 2e-9)])
def test_window_outside_data(window):
    t = sample_times(132)
    v = tone(t, 5.0e9, 133)
    with pytest.raises(WaveformError):
        waveform.frequency(t, v, *window)


def test_unlocked_phases():
    t = sample_times(141)
    a = tone(t, 5.0e9, 142)
    b = tone(t, 5.2e9, 143)
    with pytest.raises(WaveformError):
        waveform.phase_lead_deg(t, a, b, *WINDOW)


def test_mismatched_lengths():
    t = sample_times(144)
    with pytest.raises(WaveformError):
        waveform.frequency(t, tone(t, 5.0e9, 145)[:-1], *WINDOW)


@pytest.mark.parametrize("swings", [(np.nan, 0.6), (0.6, -0.1), (math.inf, 0.6)])
def test_bad_swings(swings):
    with pytest.raises(WaveformError):
        waveform.weaker(*swings)
    with pytest.raises(WaveformError):
        waveform.imbalance_pct(*swings)


def test_zero_swings():
    with pytest.raises(WaveformError):
        waveform.imbalance_pct(0.0, 0.0)


def test_time_average_weights_by_step():
    # A square current sampled 100 times more densely while high: the sample mean reads
    # about 0.99 of the peak, the time average its true mean of one half.
    t = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.01e-9, 2e-9, 100)])
    v = np.where(t <= 1e-9, 1.0, 0.0)
    assert np.mean(v) > 0.9
    assert waveform.time_average(t, v) == pytest.approx(0.5, abs=0.01)
    assert waveform.time_average(t, v, 1.2e-9, 2e-9) == pytest.approx(0.0, abs=1e-12)


def test_time_average_rejects_bad_input():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(WaveformError):
        waveform.time_average(t, np.full(50, np.nan))
    with pytest.raises(WaveformError):
        waveform.time_average(t, np.ones(50), 2e-9, 3e-9)
