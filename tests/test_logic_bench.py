"""Measurement of the logic bench on synthetic records and curves, and a truncating search run
through the whole bench."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import logic_bench
from logic_bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLY = 1.2
LSB = 0.0025
EN_AT = 1.5e-9
PD_FALL_AT = 18.2e-9
DONE_AT = 122.2e-9
STOP = 140e-9


def synthetic_record(code=13, done_at=DONE_AT, pd_low_at=None, toggle_bit=None, toggle_at=None,
                     chop_high_at=None, phase_b=True, stop=STOP):
    # the cal bench's schedule: rising edges at 2 + 8k ns, phase B from 34 ns every 16 ns
    time = np.linspace(0.0, stop, int(round(stop * 1e11)) + 1)
    record = {name: np.zeros(time.size) for name in logic_bench.COLUMNS}
    record["time"] = time
    nanoseconds = time * 1e9
    record["v(clk)"] = np.where(((nanoseconds - 2.0) % 8.0 < 4.0) & (nanoseconds >= 2.0),
                                SUPPLY, 0.0)
    record["v(en)"] = np.where(time >= EN_AT, SUPPLY, 0.0)
    end = done_at if done_at is not None else stop + 1e-9
    record["v(det_pd)"] = np.where((time >= PD_FALL_AT) & (time < end), 0.0, SUPPLY)
    record["v(half_en)"] = np.where((time >= PD_FALL_AT) & (time < 106.2e-9), SUPPLY, 0.0)
    if phase_b:
        window = (nanoseconds >= 34.2) & ((nanoseconds - 34.2) % 16.0 < 8.0) & (time < end)
        record["v(chop)"] = np.where(window, SUPPLY, 0.0)
        record["v(hold)"] = record["v(chop)"].copy()
    if done_at is not None:
        record["v(cal_done)"] = np.where(time >= done_at, SUPPLY, 0.0)
    if pd_low_at is not None:
        record["v(det_pd)"][time >= pd_low_at] = 0.0
    if chop_high_at is not None:
        record["v(chop)"][time >= chop_high_at] = SUPPLY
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

def test_nearest_code_above_the_null_passes():
    result = logic_bench.judge(synthetic_record(code=14), 13.6, SUPPLY)
    assert result["final_code"] == 14
    assert result["code_error"] == pytest.approx(0.4)
    assert result["faults"] == []
    assert result["cal_done_ns"] == pytest.approx(120.7, abs=0.02)


def test_nearest_code_below_the_null_passes():
    result = logic_bench.judge(synthetic_record(code=13), 13.45, SUPPLY)
    assert result["code_error"] == pytest.approx(-0.45)
    assert result["faults"] == []


def test_neighbour_code_fails_without_a_guard():
    # 0.55 steps off, which a tolerance of one step would have passed
    result = logic_bench.judge(synthetic_record(code=14), 13.45, SUPPLY)
    assert any("against null" in fault for fault in result["faults"])
    result = logic_bench.judge(synthetic_record(code=12), 12.6, SUPPLY)
    assert any("against null" in fault for fault in result["faults"])


def test_neighbour_code_passes_within_the_guard_of_its_trial():
    # the boundary between 13 and 14 is the threshold of the trial at code 14
    result = logic_bench.judge(synthetic_record(code=14), 13.45, SUPPLY, {14: 0.06})
    assert result["faults"] == []
    assert result["guard_steps"] == pytest.approx(0.06)


def test_neighbour_code_fails_outside_the_guard_or_on_another_trial():
    result = logic_bench.judge(synthetic_record(code=14), 13.45, SUPPLY, {14: 0.04})
    assert any("against null" in fault for fault in result["faults"])
    result = logic_bench.judge(synthetic_record(code=14), 13.45, SUPPLY, {13: 0.5, 12: 0.5})
    assert any("against null" in fault for fault in result["faults"])


def test_two_codes_off_fails_whatever_the_guard():
    result = logic_bench.judge(synthetic_record(code=15), 13.45, SUPPLY, {14: 1.0, 15: 1.0})
    assert any("against null" in fault for fault in result["faults"])


def test_clipped_null_takes_the_end_code():
    assert logic_bench.judge(synthetic_record(code=0), 0.0, SUPPLY)["faults"] == []
    assert logic_bench.judge(synthetic_record(code=31), 31.0, SUPPLY)["faults"] == []
    result = logic_bench.judge(synthetic_record(code=1), 0.0, SUPPLY)
    assert any("against null" in fault for fault in result["faults"])


# schedule and held state

def test_search_decisions_are_the_falling_edges_of_phase_b():
    record = synthetic_record(code=9)
    decisions = logic_bench.phase_b_decisions(record, SUPPLY)
    assert [round(moment * 1e9, 1) for moment, _ in decisions] == [38.0, 54.0, 70.0, 86.0, 102.0,
                                                                    118.0]
    assert all(code == 9 for _, code in decisions)
    assert logic_bench.search_decisions(record, SUPPLY) == decisions[:5]


def test_missing_phase_b_fails():
    result = logic_bench.judge(synthetic_record(phase_b=False), 13.0, SUPPLY)
    assert "0 decisions in phase B, not 6" in result["faults"]


def test_late_cal_done_fails():
    result = logic_bench.judge(synthetic_record(done_at=EN_AT + 151e-9, stop=170e-9), 13.0,
                               SUPPLY)
    assert any("after en" in fault for fault in result["faults"])


def test_missing_cal_done_fails():
    result = logic_bench.judge(synthetic_record(done_at=None), 13.0, SUPPLY)
    assert "cal_done never rose" in result["faults"]


def test_detector_up_after_cal_done_fails():
    result = logic_bench.judge(synthetic_record(pd_low_at=130e-9), 13.0, SUPPLY)
    assert "detector not down after cal_done" in result["faults"]


def test_chop_after_cal_done_fails():
    result = logic_bench.judge(synthetic_record(chop_high_at=130e-9), 13.0, SUPPLY)
    assert "chop or hold not low after cal_done" in result["faults"]


def test_code_moving_after_cal_done_fails():
    result = logic_bench.judge(synthetic_record(code=13, toggle_bit=4, toggle_at=130e-9), 13.0,
                               SUPPLY)
    assert any("code moved" in fault for fault in result["faults"])


# guards, draws and decks

def test_guards_follow_the_card():
    card = logic_bench.DETECTOR
    guards = logic_bench.decision_guards_deg([4.0, -3.0], [38.0, 54.0], 18.0, 2.0)
    noise = logic_bench.NOISE_SIGMAS * card["noise_deg"]
    assert guards[0] == pytest.approx(noise + card["wakeup_deg"])
    expected = (noise + card["wakeup_deg"] * math.exp(-16.0 / card["wakeup_tau_ns"])
                + card["residue"] * 7.0 + math.exp(-8.0 / 2.0) * 0.5)
    assert guards[1] == pytest.approx(expected)


def test_draws_are_fixed_and_span_beyond_the_code_range():
    first = logic_bench.draws(200)
    assert first == logic_bench.draws(200)
    targets = [run["target"] for run in first]
    assert min(targets) < 0 and max(targets) > 31
    offsets = np.array([run["offset_deg"] for run in first])
    assert len(set(offsets)) == 200
    assert abs(offsets.std() - logic_bench.DETECTOR["offset_sigma_deg"]) < 0.05
    assert {run["corner"] for run in first} == set(logic_bench.DETECTOR["settle_tau_ns"])


def test_noise_steps_after_each_rising_edge():
    line = logic_bench.noise_source(7)
    assert line == logic_bench.noise_source(7) and line != logic_bench.noise_source(8)
    pairs = re.findall(r"([\d.]+)n (-?[\d.]+)", line)
    moments = [float(moment) for moment, _ in pairs]
    assert moments[1:4] == [3.0, 3.01, 11.0]
    assert all(((moment - 2.0) % 8.0) < 4.0 for moment in moments[1:])


def test_deck_takes_the_run_figures():
    run = logic_bench.draws(3)[1]
    text = logic_bench.make_deck(logic_bench.DECK.read_text(), 0.0123, run)
    assert ".param asym=0.0123000 " in text
    assert f"settle_tau={logic_bench.DETECTOR['settle_tau_ns'][run['corner']]}n" in text
    assert text.count("Vnoise noise 0 pwl(") == 1
    with pytest.raises(BenchError):
        logic_bench.make_deck("title\n.end\n", 0.0, run)


# records

def test_clean_record_reads(tmp_path):
    path = tmp_path / "logic.txt"
    write_record(path, synthetic_record(code=21))
    record = logic_bench.read_record(path)
    result = logic_bench.judge(record, 21.3, SUPPLY)
    assert result["final_code"] == 21 and result["faults"] == []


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


# a search that truncates in place of rounding

def build_image(folder, rtl_text):
    """Verilator image of the bench's top around the given sar_cal source."""
    folder.mkdir(parents=True)
    copy = folder / "sar_cal.sv"
    copy.write_text(rtl_text)
    command = ["ngspice", "vlnggen", "--", "--top-module", "sar_cal_vl",
               str(ROOT / "rtl" / "sar_cal_vl.sv"), str(copy)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    # vlnggen names its output after the first .v source, and there is none.
    image = folder / "sar_cal_vl.so"
    shutil.move(folder / ".so", image)
    return image


def test_truncating_search_fails_the_bench(tmp_path):
    source = (ROOT / "rtl" / "sar_cal.sv").read_text()
    truncating = source.replace("half_en <= 1'b1;", "half_en <= 1'b0;")
    assert truncating.count("half_en <= 1'b0;") == source.count("half_en <= 1'b0;") + 1
    image = build_image(tmp_path / "image", truncating)
    command = [sys.executable, str(ROOT / "scripts" / "logic_bench.py"), "--dir",
               str(tmp_path / "bench"), "--runs", "40", "--image", str(image)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    failed = [line for line in result.stdout.splitlines() if "FAIL" in line]
    assert int(figures["failures"]) == len(failed) >= 5, result.stdout
    assert all("against null" in line for line in failed), result.stdout
