"""Headroom and junction figures of the core bench on synthetic records."""
import numpy as np
import pytest

import core_post
import waveform
from waveform import WaveformError

STOP = 30e-9


def record(levels, dips=None, early_dip=None):
    # Flat levels, with an optional dip inside the steady window and one before it
    t = np.linspace(0.0, STOP, 3001)
    columns = {"time": t}
    for name, level in levels.items():
        columns[name] = np.full(t.size, level)
    for name, (at, value) in (dips or {}).items():
        columns[name][np.argmin(abs(t - at))] = value
    if early_dip:
        name, value = early_dip
        columns[name][t < STOP - 12e-9] = value
    return waveform.Columns("synthetic.txt", columns)


TAILS = {"vds_core": 0.30, "vds_coreq": 0.32, "vds_cpl": 0.25, "switch_core": 0.004,
         **{f"emitter_cpl{k}": 0.40 + 0.01 * k for k in range(1, 5)}}
JUNCTIONS = {"vbc_i1": 0.20, "vbc_i2": 0.21, "vbc_q1": 0.22, "vbc_q2": 0.23, "vbase_drop": 0.05,
             "trim_i_a": 0.80, "trim_i_b": 0.81, "trim_q_a": 0.79, "trim_q_b": 0.82}


def test_flat_levels_read_back():
    assert core_post.headroom(record(TAILS)) == {
        "tail_vds_min_v": "0.3000", "cpl_vds_min_v": "0.2500",
        "switch_drop_max_mv": "4.00", "cpl_emitter_min_v": "0.4100"}
    assert core_post.junction_limits(record(JUNCTIONS)) == {
        "vbc_max_v": "0.2300", "vbase_below_vdd_mv": "50.0",
        "trim_node_max_v": "0.8200", "trim_node_min_v": "0.7900"}


@pytest.mark.parametrize("first, second", [("vds_core", "vds_coreq"), ("vds_coreq", "vds_core")])
def test_worst_tail_in_either_order(first, second):
    dips = {first: (25e-9, 0.11), second: (26e-9, 0.17)}
    assert core_post.headroom(record(TAILS, dips))["tail_vds_min_v"] == "0.1100"


@pytest.mark.parametrize("first, second", [("vbc_i1", "vbc_q2"), ("vbc_q2", "vbc_i1")])
def test_worst_junction_in_either_order(first, second):
    dips = {first: (25e-9, 0.45), second: (26e-9, 0.38)}
    assert core_post.junction_limits(record(JUNCTIONS, dips))["vbc_max_v"] == "0.4500"


def test_trim_node_extremes_from_different_nodes():
    dips = {"trim_i_b": (24e-9, 0.95), "trim_q_a": (27e-9, 0.60)}
    figures = core_post.junction_limits(record(JUNCTIONS, dips))
    assert figures["trim_node_max_v"] == "0.9500"
    assert figures["trim_node_min_v"] == "0.6000"


def test_start_up_before_the_steady_window_is_ignored():
    figures = core_post.junction_limits(record(JUNCTIONS, early_dip=("vbc_i2", 0.9)))
    assert figures["vbc_max_v"] == "0.2300"
    headroom = core_post.headroom(record(TAILS, early_dip=("vds_cpl", 0.01)))
    assert headroom["cpl_vds_min_v"] == "0.2500"


@pytest.mark.parametrize("missing", ["vds_cpl", "emitter_cpl3", "time"])
def test_missing_tail_column_fails(missing):
    levels = {name: value for name, value in TAILS.items() if name != missing}
    broken = record(levels)
    if missing == "time":
        del broken["time"]
    with pytest.raises(WaveformError, match="no column"):
        core_post.headroom(broken)


def test_missing_junction_column_fails():
    levels = {name: value for name, value in JUNCTIONS.items() if name != "vbase_drop"}
    with pytest.raises(WaveformError, match="vbase_drop"):
        core_post.junction_limits(record(levels))
