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


def _steady(record, names):
    missing = [name for name in ("time", *names) if name not in record]
    if missing:
        raise waveform.WaveformError(f"record has no column {', '.join(missing)}")
    t = record["time"]
    window = t >= t[-1] - STEADY_NS * 1e-9
    return {name: record[name][window] for name in names}


def headroom(tails):
    """Tail and switch headroom over the steady window."""
    emitter_names = [f"emitter_cpl{k}" for k in range(1, 5)]
    steady = _steady(tails, ["vds_core", "vds_coreq", "vds_cpl", "switch_core", *emitter_names])
    return {
        "tail_vds_min_v": f"{min(np.min(steady['vds_core']), np.min(steady['vds_coreq'])):.4f}",
        "cpl_vds_min_v": f"{np.min(steady['vds_cpl']):.4f}",
        "switch_drop_max_mv": f"{np.max(steady['switch_core']) * 1e3:.2f}",
        "cpl_emitter_min_v": f"{min(np.min(steady[name]) for name in emitter_names):.4f}",
    }


def junction_limits(junctions):
    """Base-collector forward bias, vbase margin and trim node levels over the steady window."""
    vbc_names = ["vbc_i1", "vbc_i2", "vbc_q1", "vbc_q2"]
    trim_names = ["trim_i_a", "trim_i_b", "trim_q_a", "trim_q_b"]
    steady = _steady(junctions, [*vbc_names, *trim_names, "vbase_drop"])
    return {
        "vbc_max_v": f"{max(np.max(steady[name]) for name in vbc_names):.4f}",
        "vbase_below_vdd_mv": f"{np.min(steady['vbase_drop']) * 1e3:.1f}",
        "trim_node_max_v": f"{max(np.max(steady[name]) for name in trim_names):.4f}",
        "trim_node_min_v": f"{min(np.min(steady[name]) for name in trim_names):.4f}",
    }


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

    for name, value in headroom(tails).items():
        print(f"{name} = {value}")
    for name, value in junction_limits(junctions).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (waveform.WaveformError, OSError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        sys.exit(1)
