"""Held-state checks of the calibration bench on synthetic records."""
import math

import numpy as np
import pytest

import cal_post
import waveform
from waveform import WaveformError

SUPPLY = 1.2
HALF = SUPPLY / 2
T_DONE = 100e-9
STOP = 120e-9
FREQ = 5e9


def control_record(pd_low_at=None, hs_high_at=None, toggle_bit=None, toggle_at=None):
    # Code 10110 held, detector down and half step off from cal_done on
    t = np.linspace(0.0, STOP, 24001)
    pd = np.where(t >= T_DONE, SUPPLY, 0.0)
    hs = np.where(t >= T_DONE, 0.0, SUPPLY)
    if pd_low_at is not None:
        pd[t >= pd_low_at] = 0.0
    if hs_high_at is not None:
        hs[t >= hs_high_at] = SUPPLY
    columns = {"time": t, "v(pd)": pd, "v(hs)": hs}
    for bit, level in enumerate((0, 1, 1, 0, 1)):
        line = np.full(t.size, level * SUPPLY)
        if bit == toggle_bit:
            line[t >= toggle_at] = SUPPLY - line[t >= toggle_at]
        columns[f"v(d{bit})"] = line
    return waveform.Columns("control.txt", columns)


def test_clean_held_state_passes():
    record = control_record()
    cal_post.check_held_state(record["time"], record, T_DONE, HALF)


def test_bit_decided_on_the_cal_done_edge_passes():
    # Bit 0 is decided by the same edge that raises cal_done
    record = control_record(toggle_bit=0, toggle_at=T_DONE + 0.1e-9)
    cal_post.check_held_state(record["time"], record, T_DONE, HALF)


@pytest.mark.parametrize("fault, message", [
    ({"pd_low_at": 110e-9}, "detector"),
    ({"pd_low_at": T_DONE + 1e-9}, "detector"),
    ({"hs_high_at": 105e-9}, "half step"),
    ({"toggle_bit": 4, "toggle_at": 108e-9}, "bit 4"),
    ({"toggle_bit": 0, "toggle_at": 119e-9}, "bit 0"),
])
def test_broken_held_state_fails(fault, message):
    record = control_record(**fault)
    with pytest.raises(WaveformError, match=message):
        cal_post.check_held_state(record["time"], record, T_DONE, HALF)


def test_missing_control_column_fails():
    record = control_record()
    del record["v(hs)"]
    with pytest.raises(WaveformError, match="no column"):
        cal_post.check_held_state(record["time"], record, T_DONE, HALF)


def test_no_record_after_cal_done_fails():
    record = control_record()
    with pytest.raises(WaveformError, match="no record"):
        cal_post.check_held_state(record["time"], record, STOP, HALF)


# Steady held state

def held_waves(swing_ramp=0.0, phase_ramp_deg=0.0, current_ramp=0.0):
    # I leads Q by 92 degrees, each ramp is the total change over the window
    t = np.linspace(0.0, 20e-9, 40001)
    fraction = t / t[-1]
    envelope = 1 + swing_ramp * fraction
    i = 0.45 * envelope * np.sin(2 * math.pi * FREQ * t)
    lag = np.radians(92.0 + phase_ramp_deg * fraction)
    q = 0.44 * envelope * np.sin(2 * math.pi * FREQ * t - lag)
    current = 7e-3 * (1 + current_ramp * fraction)
    return t, i, q, current


def test_steady_held_state_passes(capsys):
    t, i, q, current = held_waves()
    cal_post.check_steady(t, i, q, t, current, 0.0, t[-1])
    printed = capsys.readouterr().out
    assert "held_phase_drift_deg = 0.0000" in printed


@pytest.mark.parametrize("ramps", [
    {"swing_ramp": -0.02},
    {"swing_ramp": 0.02},
    {"phase_ramp_deg": 0.3},
    {"phase_ramp_deg": -0.3},
    {"current_ramp": 0.02},
    {"current_ramp": -0.02},
])
def test_moving_held_state_fails(ramps):
    t, i, q, current = held_waves(**ramps)
    with pytest.raises(WaveformError, match="still moving"):
        cal_post.check_steady(t, i, q, t, current, 0.0, t[-1])


def test_small_drift_within_the_bounds_passes():
    # A quarter of each bound over the whole window, half of that between the halves
    t, i, q, current = held_waves(swing_ramp=0.001, phase_ramp_deg=0.02, current_ramp=0.001)
    cal_post.check_steady(t, i, q, t, current, 0.0, t[-1])
