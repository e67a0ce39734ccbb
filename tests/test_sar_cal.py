"""Icarus testbench of the calibration logic."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def compile_sources(output, *sources, top=None):
    command = ["iverilog", "-g2012", "-Wall", "-o", str(output)]
    if top:
        command += ["-s", top]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_sar_cal_tb(tmp_path):
    image = tmp_path / "sar_cal_tb.vvp"
    compile_sources(image, ROOT / "tests" / "sar_cal_tb.sv", RTL / "sar_cal.sv")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures[:40])

    summaries = [SUMMARY.match(line.strip()) for line in output.splitlines()]
    summaries = [match for match in summaries if match]
    assert len(summaries) == 1, "no summary line in the testbench output:\n" + output[-2000:]
    passed, failed = (int(group) for group in summaries[0].groups())
    assert failed == 0 and passed > 0, output[-2000:]

    unknown = re.search(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert unknown and int(unknown.group(1)) == 0, output[-2000:]

    latency = re.findall(r"cal_done at rising edge (\d+) after en, ([\d.]+) ns", output)
    assert len(latency) == 2, output[-2000:]
    for edge, delay in latency:
        assert int(edge) == 16 and float(delay) <= 150.0


def test_cosim_top_compiles(tmp_path):
    result = compile_sources(tmp_path / "sar_cal.vvp", RTL / "sar_cal_cosim.sv",
                             RTL / "sar_cal.sv", top="sar_cal_cosim")
    assert "warning" not in (result.stdout + result.stderr).lower()
