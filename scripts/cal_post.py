#!/usr/bin/env python3
"""Figures of the calibration bench from its transient records."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waveform  # noqa: E402

SETTLE_NS = 4.0
HELD_NS = 10.0
BEFORE_NS = 6.0
LINE_GUARD_NS = 0.5
UNTRIMMED_FROM_NS = 8.0
UNTRIMMED_TO_NS = 16.0
CHECK_SETTLE_NS = 5.0
CHECK_NS = 10.0
STANDBY_NS = 1.0

# The held state counts as steady when its two halves agree this closely.
STEADY_SWING_PCT = 0.5
STEADY_PHASE_DEG = 0.05
STEADY_CURRENT_PCT = 0.5


def edge(t, v, level, rising, after=0.0):
    """First crossing of level in the given direction after a time."""
    above = v >= level
    steps = np.nonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))[0]
    steps = steps[t[steps] >= after]
    if steps.size == 0:
        raise waveform.WaveformError(f"no {'rising' if rising else 'falling'} edge after {after * 1e9:.1f} ns")
    k = steps[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def check_held_state(tc, control, t_done, half):
    """Fail unless, from just after cal_done to the end, the detector is down, the half step is
    off and no code line crosses half the supply."""
    after = tc >= t_done + LINE_GUARD_NS * 1e-9
    if np.count_nonzero(after) < 2:
        raise waveform.WaveformError("no record after cal_done")
    if np.min(control["v(pd)"][after]) <= half:
        raise waveform.WaveformError("the detector is powered up again after cal_done")
    if np.max(control["v(hs)"][after]) >= half:
        raise waveform.WaveformError("the half step is on after cal_done")
    for bit in range(5):
        line = control[f"v(d{bit})"][after]
        if np.min(line) <= half < np.max(line):
            raise waveform.WaveformError(f"code bit {bit} moves after cal_done")


def check_trial(tc, control, t_window, half):
    """Window of the check trial to read its lead in, the last CHECK_NS before the detector powers
    down. The check trial is the stretch after the search with the half step off, the detector on
    and cal_done low, and it fails if it is missing, too short, or the code moves inside it."""
    try:
        t_check = edge(tc, control["v(hs)"], half, False, t_window)
        t_end = edge(tc, control["v(pd)"], half, True, t_window)
    except waveform.WaveformError as error:
        raise waveform.WaveformError(f"no check trial ({error})") from None
    length = t_end - t_check
    needed = (CHECK_SETTLE_NS + CHECK_NS) * 1e-9
    if length < needed:
        raise waveform.WaveformError(f"no check trial: the half step is off for {max(length, 0) * 1e9:.2f} ns "
                                     f"before the detector powers down, {needed * 1e9:g} ns needed")

    inside = (tc >= t_check + LINE_GUARD_NS * 1e-9) & (tc <= t_end - LINE_GUARD_NS * 1e-9)
    for name, words in (("v(hs)", "the half step"), ("v(cal_done)", "cal_done")):
        if np.max(control[name][inside]) >= half:
            raise waveform.WaveformError(f"{words} rises inside the check trial")
    t_read = t_end - CHECK_NS * 1e-9
    read = (tc >= t_read) & (tc <= t_end)
    for bit in range(5):
        line = control[f"v(d{bit})"][read]
        if np.min(line) <= half < np.max(line):
            raise waveform.WaveformError(f"code bit {bit} moves inside the check trial")
    return t_read, t_end


def standby_window(tc, control, supply, t_enable):
    """From the start of the record until en leaves its low level, with the logic in reset."""
    low = np.flatnonzero((tc < t_enable) & (control["v(en)"] < 0.1 * supply))
    if low.size < 2 or tc[low[-1]] - tc[0] < STANDBY_NS * 1e-9:
        raise waveform.WaveformError(f"less than {STANDBY_NS:g} ns of record before enable")
    return tc[0], tc[low[-1]]


def check_steady(t, i, q, tc, current, t0, t1):
    """Fail unless the swing, the phase and the supply current agree in both halves of the held
    window, so the figures are read in a steady state."""
    middle = (t0 + t1) / 2
    halves = [(t0, middle), (middle, t1)]
    swings = [waveform.weaker(waveform.swing_vpp(t, i, a, b), waveform.swing_vpp(t, q, a, b))[0]
              for a, b in halves]
    errors = [waveform.quadrature(t, i, q, a, b)["error_deg"] for a, b in halves]
    currents = [waveform.time_average(tc, current, a, b) for a, b in halves]
    drift_swing = 100 * abs(swings[1] - swings[0]) / swings[1]
    drift_phase = abs(errors[1] - errors[0])
    drift_current = 100 * abs(currents[1] - currents[0]) / abs(currents[1])
    print(f"held_swing_drift_pct = {drift_swing:.3f}")
    print(f"held_phase_drift_deg = {drift_phase:.4f}")
    print(f"held_current_drift_pct = {drift_current:.3f}")
    if drift_swing > STEADY_SWING_PCT or drift_phase > STEADY_PHASE_DEG or drift_current > STEADY_CURRENT_PCT:
        raise waveform.WaveformError("the held state is still moving at the end of the record")


def report(waves, control):
    """Print every figure of one run from its two records."""
    t = waves["time"]
    i = waves["v(ip)"] - waves["v(in)"]
    q = waves["v(qp)"] - waves["v(qn)"]
    tc = control["time"]
    supply = float(np.median(control["v(vdd)"]))
    half = supply / 2

    # schedule from the logic's outputs
    t_enable = edge(tc, control["v(en)"], half, True)
    t_window = edge(tc, control["v(pd)"], half, False, t_enable)
    t_done = edge(tc, control["v(cal_done)"], half, True, t_enable)
    t_after = t_done + SETTLE_NS * 1e-9
    if t[-1] - t_after < HELD_NS * 1e-9 * 0.999:
        raise waveform.WaveformError(f"less than {HELD_NS:g} ns of held record after cal_done")
    check_held_state(tc, control, t_done, half)

    # start-up, which must be over when the midscale window opens
    # The amplitude drops by about a tenth while the detector runs, so each tank is held to the
    # level that it settled at before the window, not to the level at the end of the record.
    before = t <= t_window
    start_i = waveform.settle_time(t[before], i[before], t_enable, final_cycles=10)
    start_q = waveform.settle_time(t[before], q[before], t_enable, final_cycles=10)
    print(f"tank_i_90_ns = {(start_i - t_enable) * 1e9:.3f}")
    print(f"tank_q_90_ns = {(start_q - t_enable) * 1e9:.3f}")
    print(f"window_open_ns = {(t_window - t_enable) * 1e9:.3f}")
    print(f"startup_ns = {(max(start_i, start_q) - t_enable) * 1e9:.3f}")
    if max(start_i, start_q) > t_window:
        raise waveform.WaveformError("a tank reaches 90% of its amplitude after the midscale window opens")

    # midscale window
    untrimmed = waveform.quadrature(t, i, q, t_window + UNTRIMMED_FROM_NS * 1e-9,
                                    t_window + UNTRIMMED_TO_NS * 1e-9)
    print(f"untrimmed_error_deg = {untrimmed['error_deg']:.3f}")
    print(f"untrimmed_lead_deg = {untrimmed['lead_deg']:.3f}")

    # after calibration, detector down and the held state steady
    check_steady(t, i, q, tc, control["supply_current"], t_after, t[-1])
    trimmed = waveform.quadrature(t, i, q, t_after, t[-1])
    swing_i = waveform.swing_vpp(t, i, t_after, t[-1])
    swing_q = waveform.swing_vpp(t, q, t_after, t[-1])

    # weaker swing across the power-down, against the last compare with the detector on
    t_before = t_done - BEFORE_NS * 1e-9
    if t_before < t_window:
        raise waveform.WaveformError(f"cal_done rises less than {BEFORE_NS:g} ns after the midscale window opens")
    before_swing, _ = waveform.weaker(waveform.swing_vpp(t, i, t_before, t_done),
                                      waveform.swing_vpp(t, q, t_before, t_done))
    after_swing, _ = waveform.weaker(swing_i, swing_q)
    print(f"swing_change_pct = {100 * abs(after_swing - before_swing) / before_swing:.3f}")
    after = tc >= t_after
    bits = [float(np.mean(control[f"v(d{k})"][after])) > half for k in range(5)]
    code = sum(1 << k for k, bit in enumerate(bits) if bit)
    print(f"quad_error_deg = {trimmed['error_deg']:.3f}")
    print(f"lead_deg = {trimmed['lead_deg']:.3f}")
    print(f"rotation = {trimmed['rotation']}")
    print(f"code_final = {code}")
    print(f"cal_done_ns = {(t_done - t_enable) * 1e9:.3f}")
    current = waveform.time_average(tc, control["supply_current"], t_after, tc[-1])
    print(f"power_mw = {supply * current * 1e3:.3f}")
    print(f"amp_imbalance_pct = {waveform.imbalance_pct(swing_i, swing_q):.3f}")
    print(f"freq_ghz = {waveform.frequency(t, i, t_after, t[-1]) / 1e9:.4f}")

    # standby before enable, counted as the power after calibration
    start, stop = standby_window(tc, control, supply, t_enable)
    standby = waveform.time_average(tc, control["supply_current"], start, stop)
    print(f"standby_mw = {supply * standby * 1e3:.4f}")

    # check trial at the final code, against the held state
    # Read last, so that a record without a check trial still gives every figure above.
    check = waveform.quadrature(t, i, q, *check_trial(tc, control, t_window, half))
    shift = (trimmed["lead_deg"] - check["lead_deg"] + 180.0) % 360.0 - 180.0
    print(f"check_lead_deg = {check['lead_deg']:.3f}")
    print(f"powerdown_shift_deg = {shift:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    run_dir = pathlib.Path(parser.parse_args(argv).dir)
    waves = waveform.read_wrdata(run_dir / "cal.txt")
    control = waveform.read_wrdata(run_dir / "control.txt")
    report(waves, control)


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError) as error:
        print(f"cal_post: {error}", file=sys.stderr)
        sys.exit(1)
