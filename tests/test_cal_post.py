"""Held-state checks of the calibration bench on synthetic records."""
import math
import pathlib
import subprocess
import sys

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
SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts/cal_post.py"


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


# Whole records, new schedule
# Times from t = 0 as the cal bench runs: en at 1.5 ns, pd low at 18 ns, the last search decision
# at 102 ns, the check trial from 106 ns and cal_done at 122 ns, each logic edge 0.16 ns late.

STEP = 5e-12
RECORD_NS = 140.0
ENABLE_NS = 1.5
WINDOW_NS = 18.16
CHECK_NS = 106.16
DONE_NS = 122.16
UNTRIMMED_LEAD = 96.0
SEARCH_LEAD = 91.2
SETTLING_LEAD = 92.5
CHECK_LEAD = 90.3
STANDBY_A = 0.25e-3
RUNNING_A = 6.0e-3
DETECTOR_A = 0.4e-3


def full_record(shift_deg=0.0, check_from_ns=CHECK_NS):
    t = np.arange(0.0, RECORD_NS * 1e-9 + STEP / 2, STEP)
    ns = t * 1e9

    # logic lines, code 10110 reached through the search
    en = np.clip((ns - ENABLE_NS) / 0.1, 0.0, 1.0) * SUPPLY
    pd = np.where((ns >= WINDOW_NS) & (ns < DONE_NS), 0.0, SUPPLY)
    hs = np.where((ns >= WINDOW_NS) & (ns < check_from_ns), SUPPLY, 0.0)
    done = np.where(ns >= DONE_NS, SUPPLY, 0.0)
    codes = [(WINDOW_NS, 0b10000), (42.16, 0b11000), (58.16, 0b10100), (74.16, 0b10110),
             (90.16, 0b10111), (106.16, 0b10110)]
    code = np.full(t.size, 0b10000)
    for start, value in codes:
        code[ns >= start] = value
    bits = {f"v(d{bit})": ((code >> bit) & 1) * SUPPLY for bit in range(5)}

    # supply current of the IP, the detector's share only while it is on
    current = np.where(en < HALF, STANDBY_A, RUNNING_A) + np.where(pd < HALF, DETECTOR_A, 0.0)
    control = waveform.Columns("control.txt", {
        "time": t, "v(vdd)": np.full(t.size, SUPPLY), "supply_current": current, "v(en)": en,
        "v(pd)": pd, "v(hs)": hs, "v(cal_done)": done, **bits})

    # tanks growing from enable, with the lead of I over Q set by the state of the search
    lead = np.full(t.size, UNTRIMMED_LEAD)
    lead[ns >= 42.16] = SEARCH_LEAD
    lead[ns >= check_from_ns] = SETTLING_LEAD
    lead[ns >= check_from_ns + 2.0] = CHECK_LEAD
    lead[ns >= DONE_NS] = CHECK_LEAD + shift_deg
    envelope = np.clip(1.0 - np.exp(-(ns - ENABLE_NS) / 1.0), 0.0, None)
    phase = 2 * math.pi * FREQ * t
    i = 0.45 * envelope * np.sin(phase)
    q = 0.44 * envelope * np.sin(phase - np.radians(lead))
    waves = waveform.Columns("cal.txt", {
        "time": t, "v(ip)": 0.9 + i / 2, "v(in)": 0.9 - i / 2, "v(qp)": 0.9 + q / 2,
        "v(qn)": 0.9 - q / 2})
    return waves, control


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("shift", [1.5, -1.5, 0.4])
def test_powerdown_shift(capsys, shift):
    cal_post.report(*full_record(shift_deg=shift))
    figures = printed(capsys.readouterr().out)
    assert figures["check_lead_deg"] == pytest.approx(CHECK_LEAD, abs=0.02)
    assert figures["lead_deg"] == pytest.approx(CHECK_LEAD + shift, abs=0.02)
    assert figures["powerdown_shift_deg"] == pytest.approx(shift, abs=0.03)


def test_check_trial_leaves_the_other_figures(capsys):
    cal_post.report(*full_record(shift_deg=0.8))
    figures = printed(capsys.readouterr().out)
    assert figures["untrimmed_lead_deg"] == pytest.approx(UNTRIMMED_LEAD, abs=0.02)
    assert figures["untrimmed_error_deg"] == pytest.approx(UNTRIMMED_LEAD - 90.0, abs=0.02)
    assert figures["quad_error_deg"] == pytest.approx(CHECK_LEAD + 0.8 - 90.0, abs=0.02)
    assert figures["code_final"] == 0b10110
    assert figures["cal_done_ns"] == pytest.approx(DONE_NS - ENABLE_NS - 0.05, abs=0.01)
    assert figures["window_open_ns"] == pytest.approx(WINDOW_NS - ENABLE_NS - 0.05, abs=0.01)
    assert figures["power_mw"] == pytest.approx(SUPPLY * RUNNING_A * 1e3, rel=1e-6)


def test_standby_power(capsys):
    cal_post.report(*full_record())
    figures = printed(capsys.readouterr().out)
    assert figures["standby_mw"] == pytest.approx(SUPPLY * STANDBY_A * 1e3, rel=1e-6)


@pytest.mark.parametrize("check_from", [DONE_NS, DONE_NS - 0.02, DONE_NS - 12.0])
def test_record_without_a_check_trial_fails(capsys, check_from):
    # The search's last edge switches the half step off together with the power-down, as in the
    # circuit before the check trial, or leaves too little of a check trial to read.
    waves, control = full_record(check_from_ns=check_from)
    with pytest.raises(WaveformError, match="no check trial"):
        cal_post.report(waves, control)
    figures = printed(capsys.readouterr().out)
    assert "powerdown_shift_deg" not in figures
    assert "quad_error_deg" in figures and "standby_mw" in figures


# A cal_done pulse moves the held state's start into the check trial, where the detector is on.
@pytest.mark.parametrize("name, message", [("v(hs)", "half step rises inside the check trial"),
                                           ("v(cal_done)", "powered up again after cal_done")])
def test_line_rising_in_the_check_trial_fails(name, message):
    waves, control = full_record()
    control[name][(control["time"] > 110e-9) & (control["time"] < 111e-9)] = SUPPLY
    with pytest.raises(WaveformError, match=message):
        cal_post.report(waves, control)


def test_code_moving_in_the_check_trial_fails():
    waves, control = full_record()
    line = control["v(d0)"]
    line[(control["time"] > 115e-9) & (control["time"] < 116e-9)] = SUPPLY
    with pytest.raises(WaveformError, match="bit 0 moves inside the check trial"):
        cal_post.report(waves, control)


def test_short_standby_record_fails():
    waves, control = full_record()
    late = control["time"] >= 0.5e-9
    columns = {name: values[late] for name, values in control.items()}
    with pytest.raises(WaveformError, match="before enable"):
        cal_post.report(waves, waveform.Columns("control.txt", columns))


def write_record(folder, columns):
    header = "".join(f" {name:<16} " for name in columns)
    rows = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns.values())]
    (folder / pathlib.Path(columns.source).name).write_text("\n".join([header] + rows) + "\n")


def test_record_through_its_files(tmp_path, capsys):
    for columns in full_record(shift_deg=-0.7):
        write_record(tmp_path, columns)
    cal_post.main(["--dir", str(tmp_path)])
    assert printed(capsys.readouterr().out)["powerdown_shift_deg"] == pytest.approx(-0.7, abs=0.03)


@pytest.mark.parametrize("garble", ["cut row", "text", "missing file", "missing column"])
def test_garbled_record_fails(tmp_path, garble):
    waves, control = full_record()
    if garble == "missing column":
        del control["v(hs)"]
    for columns in (waves, control):
        write_record(tmp_path, columns)
    path = tmp_path / "control.txt"
    lines = path.read_text().splitlines()
    if garble == "cut row":
        lines[5000] = " ".join(lines[5000].split()[:-2])
    elif garble == "text":
        lines[9000] = lines[9000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    if garble == "missing file":
        path.unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("cal_post: ")
    assert "powerdown_shift_deg" not in result.stdout
