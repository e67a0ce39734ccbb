"""Self-test of the reset test's counting."""
import os
import pathlib
import re
import subprocess
import sys

import pytest

import reset_test

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNNER = ROOT / "scripts" / "reset_test.py"


def test_rtl_gives_no_unknown_output(tmp_path):
    results = reset_test.simulate([reset_test.RTL], tmp_path, "rtl")
    assert results["unknown_outputs"] == 0


@pytest.mark.parametrize("register", ["cal_done", "code", "det_pd", "half_en", "chop", "hold"])
def test_planted_register_is_counted(tmp_path, register):
    assert reset_test.planted_count(tmp_path, register) > 0


def test_enable_sampled_on_the_clock_fails_the_drop(tmp_path):
    # en taken through the synchroniser's data input, and only rst_n on its clear, misses a drop
    # between two edges
    source = reset_test.RTL.read_text()
    source = source.replace("assign sync_clear_n = rst_n & en;", "assign sync_clear_n = rst_n;")
    source = source.replace("en_meta <= 1'b1;", "en_meta <= en;")
    copy = tmp_path / "sar_cal.sv"
    copy.write_text(source)
    results = reset_test.simulate([copy], tmp_path, "sampled")
    assert results["en_drop_errors"] > 0
    with pytest.raises(reset_test.ResetTestError):
        reset_test.require_restart(results, "sampled", tmp_path)


def test_plant_removes_exactly_one_line():
    source = reset_test.RTL.read_text()
    planted = reset_test.plant(source, "half_en")
    assert len(planted.splitlines()) == len(source.splitlines()) - 1
    assert planted.count("half_en  <=") == source.count("half_en  <=") - 1


def test_plant_refuses_a_name_outside_the_reset():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.plant(reset_test.RTL.read_text(), "cmp")


def test_runner_counts_rtl_and_gates(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert figures["unknown_outputs"] == "0"
    assert figures["unknown_outputs_gates"] == "0"
    assert int(figures["planted_unknown_outputs"]) > 0
    assert int(figures["planted_unknown_outputs_gates"]) > 0
