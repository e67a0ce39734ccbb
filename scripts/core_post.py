#!/usr/bin/env python3
"""Figures of the core bench from its transient records."""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import waveform  # noqa: E402

STEADY_NS = 10.0
ROTATION_WINDOW_NS = 1.0


def logged(run_dir, name):
    text = (run_dir / "run.log").read_text()
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not found:
        raise waveform.WaveformError(f"run.log has no line {name}")
    return float(found[-1])


def rotation_time(t, i, q, t_start):
    """End of the last 1 ns window after t_start in which I does not lead Q by 45 to 135 degrees."""
    width = ROTATION_WINDOW_NS * 1e-9
    last_bad = t_start
    start = t_start
    while start + width <= t[-1]:
        try:
            good = 45.0 < waveform.phase_lead_deg(t, i, q, start, start + width) < 135.0
        except waveform.WaveformError:
            good = False
        if not good:
            last_bad = start + width
        start += width
    return last_bad


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    run_dir = pathlib.Path(parser.parse_args().dir)
    waves = waveform.read_wrdata(run_dir / "core.txt")
    tails = waveform.read_wrdata(run_dir / "tails.txt")
    junctions = waveform.read_wrdata(run_dir / "junctions.txt")
    t_enable = logged(run_dir, "enable_at_ns") * 1e-9

    t = waves["time"]
    i = waves["v(ip)"] - waves["v(in)"]
    q = waves["v(qp)"] - waves["v(qn)"]
    t1 = t[-1]
    t0 = t1 - STEADY_NS * 1e-9

    # oscillation
    frequency = waveform.frequency(t, i, t0, t1)
    swing, _ = waveform.weaker(waveform.swing_vpp(t, i, t0, t1), waveform.swing_vpp(t, q, t0, t1))
    startup = max(waveform.settle_time(t, i, t_enable), waveform.settle_time(t, q, t_enable))
    phase = waveform.quadrature(t, i, q, t0, t1)
    print(f"freq_ghz = {frequency / 1e9:.4f}")
    print(f"swing_vpp = {swing:.4f}")
    print(f"startup_ns = {(startup - t_enable) * 1e9:.3f}")
    print(f"rotation = {phase['rotation']}")
    print(f"lead_deg = {phase['lead_deg']:.3f}")
    print(f"rotation_ns = {(rotation_time(t, i, q, t_enable) - t_enable) * 1e9:.2f}")

    # headroom over the steady window
    tt = tails["time"]
    steady = tt >= tt[-1] - STEADY_NS * 1e-9
    tail_vds = min(np.min(tails["vds_core"][steady]), np.min(tails["vds_coreq"][steady]))
    emitters = min(np.min(tails[f"emitter_cpl{k}"][steady]) for k in range(1, 5))
    print(f"tail_vds_min_v = {tail_vds:.4f}")
    print(f"cpl_vds_min_v = {np.min(tails['vds_cpl'][steady]):.4f}")
    print(f"switch_drop_max_mv = {np.max(tails['switch_core'][steady]) * 1e3:.2f}")
    print(f"cpl_emitter_min_v = {emitters:.4f}")

    # junctions and device ratings over the steady window
    tj = junctions["time"]
    steady = tj >= tj[-1] - STEADY_NS * 1e-9
    vbc = max(np.max(junctions[name][steady]) for name in ("vbc_i1", "vbc_i2", "vbc_q1", "vbc_q2"))
    trim = [junctions[name][steady] for name in ("trim_i_a", "trim_i_b", "trim_q_a", "trim_q_b")]
    print(f"vbc_max_v = {vbc:.4f}")
    print(f"vbase_below_vdd_mv = {np.min(junctions['vbase_drop'][steady]) * 1e3:.1f}")
    print(f"trim_node_max_v = {max(np.max(node) for node in trim):.4f}")
    print(f"trim_node_min_v = {min(np.min(node) for node in trim):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        sys.exit(1)
