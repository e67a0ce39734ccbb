"""Measurement of the logic bench on synthetic records and curves."""
import numpy as np
import pytest

import logic_bench
from logic_bench import BenchError

SUPPLY = 1.2
LSB = 0.0025
EN_AT = 9e-9
DONE_AT = 124e-9
STOP = 170e-9


def synthetic_record(code=13, done_at=DONE_AT, pd_low_at=None, toggle_bit=None, toggle_at=None):
    # en at 9 ns, the code held and the detector down from cal_done on
    time = np.linspace(0.0, STOP, 17001)
    record = {name: np.zeros(time.size) for name in logic_bench.COLUMNS}
    record["time"] = time
    record["v(en)"] = np.where(time >= EN_AT, SUPPLY, 0.0)
    if done_at is not None:
        record["v(cal_done)"] = np.where(time >= done_at, SUPPLY, 0.0)
        record["v(det_pd)"] = np.where(time >= done_at, SUPPLY, 0.0)
        record["v(half_en)"] = np.where((time >= 28e-9) & (time < done_at), SUPPLY, 0.0)
    if pd_low_at is not None:
        record["v(det_pd)"][time >= pd_low_at] = 0.0
    for bit, name in enumerate(logic_bench.CODE_COLUMNS):
        record[name] = np.full(time.size, SUPPLY * ((code >> (4 - bit)) & 1))
        if bit == toggle_bit:
            flip = time >= toggle_at
            record[name][flip] = SUPPLY - record[name][flip]
    return record


def write_record(path, record):
    rows = np.column_stack([record[name] for name in logic_bench.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(logic_bench.COLUMNS) + "\n")
        np.savetxt(handle, rows, fmt="%.8e")


# final code against the null

def test_code_a_little_above_the_null_passes():
    result = logic_bench.judge(synthetic_record(code=14), 13.2, SUPPLY)
    assert result["final_code"] == 14
    assert result["code_error"] == pytest.approx(0.8)
    assert result["faults"] == []
    assert result["cal_done_ns"] == pytest.approx(115.0, abs=0.02)


def test_code_a_little_below_the_null_passes():
    result = logic_bench.judge(synthetic_record(code=13), 13.9, SUPPLY)
    assert result["code_error"] == pytest.approx(-0.9)
    assert result["faults"] == []


def test_code_too_high_fails():
    result = logic_bench.judge(synthetic_record(code=15), 13.9, SUPPLY)
    assert result["code_error"] == pytest.approx(1.1)
    assert any("against null" in fault for fault in result["faults"])


def test_code_too_low_fails():
    result = logic_bench.judge(synthetic_record(code=12), 13.2, SUPPLY)
    assert result["code_error"] == pytest.approx(-1.2)
    assert any("against null" in fault for fault in result["faults"])


# schedule and held state

def test_late_cal_done_fails():
    result = logic_bench.judge(synthetic_record(done_at=EN_AT + 151e-9), 13.0, SUPPLY)
    assert any("after en" in fault for fault in result["faults"])


def test_missing_cal_done_fails():
    result = logic_bench.judge(synthetic_record(done_at=None), 13.0, SUPPLY)
    assert "cal_done never rose" in result["faults"]


def test_detector_up_after_cal_done_fails():
    result = logic_bench.judge(synthetic_record(pd_low_at=150e-9), 13.0, SUPPLY)
    assert "detector not down after cal_done" in result["faults"]


def test_code_moving_after_cal_done_fails():
    result = logic_bench.judge(synthetic_record(code=13, toggle_bit=4, toggle_at=140e-9), 13.0,
                               SUPPLY)
    assert any("code moved" in fault for fault in result["faults"])


# records

def test_clean_record_reads(tmp_path):
    path = tmp_path / "logic.txt"
    write_record(path, synthetic_record(code=21))
    record = logic_bench.read_record(path)
    assert logic_bench.judge(record, 21.3, SUPPLY)["final_code"] == 21


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.read_record(tmp_path / "logic.txt")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "logic.txt"
    write_record(path, synthetic_record())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        logic_bench.read_record(path)


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "logic.txt"
    write_record(path, synthetic_record())
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(BenchError):
        logic_bench.read_record(path)


def test_record_with_other_columns_fails(tmp_path):
    path = tmp_path / "logic.txt"
    write_record(path, synthetic_record())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(det_pd)", "v(pd)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        logic_bench.read_record(path)


# null finding

def curve(crossing_trim=0.004, slope_deg=-450.0, curvature=2000.0):
    # falls through zero at crossing_trim, bent so that the null is not a straight-line guess
    trims = np.linspace(-0.1, 0.1, 161)
    offset = trims - crossing_trim
    return trims, slope_deg * offset - curvature * offset * np.abs(offset)


def test_null_of_synthetic_curve():
    trims, errors = curve()
    # 0.004 lies 2.4 steps below the midscale trim of asym 0.01, so the null is at code 13.1
    null = logic_bench.find_null(trims, errors, 0.01, 0.0, LSB)
    assert null == pytest.approx(13.1, abs=0.02)


def test_null_moves_with_the_offset():
    trims, errors = curve(curvature=0.0)
    # +1.8 deg on a slope of -450 deg per unit trim asks for 0.004 more trim, or 1.6 steps
    null = logic_bench.find_null(trims, errors, 0.01, 1.8, LSB)
    assert null == pytest.approx(14.7, abs=1e-6)


def test_null_clips_at_both_ends():
    trims, errors = curve()
    assert logic_bench.find_null(trims, errors, 0.06, 0.0, LSB) == 0.0
    assert logic_bench.find_null(trims, errors, -0.06, 0.0, LSB) == 31.0


def test_null_outside_the_grid_fails():
    trims, errors = curve()
    with pytest.raises(BenchError):
        logic_bench.find_null(trims, errors, 0.09, 0.0, LSB)


def test_unsettled_point_in_the_span_fails():
    trims, errors = curve()
    errors[80] = np.nan
    with pytest.raises(BenchError):
        logic_bench.find_null(trims, errors, 0.0, 0.0, LSB)


def test_rising_error_fails():
    trims, errors = curve()
    with pytest.raises(BenchError):
        logic_bench.find_null(trims, -errors, 0.01, 0.0, LSB)
