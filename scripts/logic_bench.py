#!/usr/bin/env python3
"""Logic bench: sar_cal co-simulated against the qvco model over a sweep of tank asymmetry."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import waveform  # noqa: E402

DECK = ROOT / "benches" / "logic.sp"
CARD = ROOT / "benches" / "qvco_tt.inc"
IMAGE = ROOT / "build" / "logic" / "verilator" / "sar_cal_vl.so"
OSDI = ROOT / "build" / "model" / "qvco.osdi"

REFERENCE_STEPS = 15.5
TOP_CODE = 31
RUNS = 45
FIRST_NULL = -4.37
LAST_NULL = 35.23
OFFSET_SIGMA_DEG = 1.78
OFFSET_SEED = 1789
CAL_DONE_LIMIT_NS = 150.0
CODE_TOLERANCE_STEPS = 1.0
JOBS = 2

# Null grid of the model alone
COARSE_TRIMS = np.linspace(-0.1, 0.1, 21)
FINE_HALF_SPAN_STEPS = 37.0
FINE_STEP_STEPS = 0.5
SETTLE_EARLY_NS = 60.0
SETTLE_LATE_NS = 80.0
SETTLE_TOLERANCE_DEG = 0.01

# Edges of the bridged outputs are 30 ps, so the held state is read from 200 ps past cal_done.
HOLD_MARGIN_NS = 0.2
LEVEL_LOW = 0.1
LEVEL_HIGH = 0.9

COLUMNS = ["time", "v(clk)", "v(en)", "v(cal_done)", "v(det_pd)", "v(half_en)", "v(code4)",
           "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(cmp)", "v(detector)", "v(lead)",
           "v(trim)"]
CODE_COLUMNS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


class BenchError(Exception):
    """A run that could not be made or read."""


def deck_param(text, name):
    match = re.search(rf"^\.param\b.*\b{name}=([^\s{{}}]+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"benches/logic.sp sets no {name}")
    return float(match.group(1))


def read_record(path):
    try:
        record = waveform.read_wrdata(path)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    if list(record) != COLUMNS:
        raise BenchError(f"{path}: unexpected header")
    if len(record["time"]) < 10:
        raise BenchError(f"{path}: {len(record['time'])} rows")
    if np.any(np.diff(record["time"]) <= 0):
        raise BenchError(f"{path}: time out of order")
    return dict(record)


def rising_time(time, wave, level, after=0.0):
    above = wave >= level
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def code_at(record, index, vdd):
    return sum((record[name][index] > 0.5 * vdd) << (4 - bit)
               for bit, name in enumerate(CODE_COLUMNS))


def judge(record, null_code, vdd):
    """Check one run against its null. Returns the figures and the list of faults found."""
    time = record["time"]
    faults = []

    en_rise = rising_time(time, record["v(en)"], 0.5 * vdd)
    if en_rise is None:
        raise BenchError("en never rose")
    done_rise = rising_time(time, record["v(cal_done)"], 0.5 * vdd, after=en_rise)
    if done_rise is None:
        faults.append("cal_done never rose")
        cal_done_ns = (time[-1] - en_rise) * 1e9
    else:
        cal_done_ns = (done_rise - en_rise) * 1e9
        if cal_done_ns > CAL_DONE_LIMIT_NS:
            faults.append(f"cal_done {cal_done_ns:.1f} ns after en")

    final_code = code_at(record, -1, vdd)
    code_error = final_code - null_code
    if abs(code_error) > CODE_TOLERANCE_STEPS:
        faults.append(f"code {final_code} against null {null_code:.2f}")

    if done_rise is not None:
        held = time >= done_rise + HOLD_MARGIN_NS * 1e-9
        if not np.any(held):
            faults.append("no held state after cal_done")
        else:
            def low(name):
                return np.all(record[name][held] < LEVEL_LOW * vdd)

            def high(name):
                return np.all(record[name][held] > LEVEL_HIGH * vdd)

            if not high("v(cal_done)"):
                faults.append("cal_done fell")
            if not high("v(det_pd)"):
                faults.append("detector not down after cal_done")
            if not low("v(half_en)"):
                faults.append("half_en not low after cal_done")
            moved = [name for name in CODE_COLUMNS if not (low(name) or high(name))]
            if moved:
                faults.append("code moved after cal_done (" + " ".join(moved) + ")")

    return {"final_code": final_code, "code_error": code_error, "cal_done_ns": cal_done_ns,
            "faults": faults}


def crossing(xs, ys):
    """First x where ys falls through zero, by linear interpolation, or None."""
    for index in range(1, len(xs)):
        if ys[index - 1] > 0 >= ys[index]:
            fraction = ys[index - 1] / (ys[index - 1] - ys[index])
            return xs[index - 1] + fraction * (xs[index] - xs[index - 1])
    return None


def find_null(trims, errors_deg, asym, offset_deg, lsb):
    """Code at which the model's steady error plus the offset crosses zero, clipped to 0..31."""
    trims = np.asarray(trims, dtype=float)
    errors = np.asarray(errors_deg, dtype=float) + offset_deg
    codes = (trims - asym) / lsb + REFERENCE_STEPS
    if codes[0] > 0 or codes[-1] < TOP_CODE:
        raise BenchError(f"the null grid does not span codes 0 to {TOP_CODE} at asym {asym:+.5f}")
    inside = (codes > 0) & (codes < TOP_CODE)
    span_codes = np.concatenate(([0.0], codes[inside], [float(TOP_CODE)]))
    span_errors = np.concatenate(([np.interp(0.0, codes, errors)], errors[inside],
                                  [np.interp(TOP_CODE, codes, errors)]))
    if not np.all(np.isfinite(span_errors)):
        raise BenchError(f"the model did not settle between codes 0 and {TOP_CODE} at asym {asym:+.5f}")
    if span_errors[0] <= 0 and span_errors[-1] >= 0 and span_errors[-1] > span_errors[0]:
        raise BenchError("the model's error rises with the trim of tank I")
    if span_errors[0] <= 0:
        return 0.0
    if span_errors[-1] > 0:
        return float(TOP_CODE)
    return float(crossing(span_codes, span_errors))


def model_grid(trims, folder, card, osdi):
    """Steady quadrature error in degrees of the model alone at each trim; nan where unsettled."""
    folder.mkdir(parents=True, exist_ok=True)
    values = " ".join(f"{trim:.7f}" for trim in trims)
    deck = f"""logic null: the model alone over a grid of trim
.control
set num_threads=1
pre_osdi {osdi}
.endc
.include {card}
Vtrim trim 0 0
Ntank trim amp_i amp_q lead qvco_tt
.ic v(amp_i)=0.02 v(amp_q)=0.02 v(lead)=1.5708
.control
foreach trim {values}
alter vtrim dc = $trim
tran 20p {SETTLE_LATE_NS + 1}n uic
meas tran early find v(lead) at={SETTLE_EARLY_NS}n
meas tran late find v(lead) at={SETTLE_LATE_NS}n
echo "point $trim $&early $&late"
destroy all
end
.endc
.end
"""
    (folder / "null.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "null.sp"], cwd=folder, capture_output=True,
                            text=True)
    (folder / "null.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{folder}/null.sp: ngspice exit {result.returncode}")
    points = {}
    for line in result.stdout.splitlines():
        if line.startswith("point "):
            fields = line.split()
            try:
                points[round(float(fields[1]), 7)] = (float(fields[2]), float(fields[3]))
            except (IndexError, ValueError):
                raise BenchError(f"{folder}/null.log: unparsed line {line!r}") from None
    errors = []
    for trim in trims:
        if round(trim, 7) not in points:
            raise BenchError(f"{folder}/null.log: no point at trim {trim:.7f}")
        early, late = points[round(trim, 7)]
        error = math.degrees(late - math.pi / 2)
        settled = abs(math.degrees(late - early)) < SETTLE_TOLERANCE_DEG
        errors.append(error if settled else math.nan)
    return np.array(errors)


def zero_offset_null(trims, errors):
    """Trim at which the model's own error crosses zero."""
    valid = np.isfinite(errors)
    trim = crossing(trims[valid], errors[valid])
    if trim is None:
        raise BenchError("the model's error does not cross zero on the coarse grid")
    return trim


def offsets(count):
    draw = OFFSET_SIGMA_DEG * np.random.default_rng(OFFSET_SEED).standard_normal(count)
    draw[::4] = 0.0
    return draw


def make_deck(template, asym, offset_deg):
    text = template.replace("$ROOT", str(ROOT))
    text, count = re.subn(r"^\.param asym=\S+ offset_deg=\S+$",
                          f".param asym={asym:.7f} offset_deg={offset_deg:.4f}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise BenchError("benches/logic.sp has no single .param asym= offset_deg= line")
    return text


def simulate(template, folder, asym, offset_deg):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic.sp").write_text(make_deck(template, asym, offset_deg))
    link = folder / "sar_cal_vl.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(IMAGE)
    for stale in ("logic.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exit {result.returncode}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise BenchError(f"{folder}/run.log: {line.strip()}")
    return read_record(folder / "logic.txt")


def build_image():
    result = subprocess.run(["make", "--no-print-directory", "-s", "logic-image"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("make logic-image failed:\n" + result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR",
                                                        str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--runs", type=int, default=RUNS)
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for needed in (DECK, CARD, ROOT / "rtl" / "sar_cal.sv", ROOT / "model" / "qvco.va"):
        if not needed.is_file():
            raise BenchError(f"missing {needed}")
    build_image()
    template = DECK.read_text()
    vdd = deck_param(template, "vdd")
    lsb = deck_param(template, "lsb")

    # model null
    coarse = model_grid(COARSE_TRIMS, folder / "null_coarse", CARD, OSDI)
    center = zero_offset_null(COARSE_TRIMS, coarse)
    count = int(round(2 * FINE_HALF_SPAN_STEPS / FINE_STEP_STEPS)) + 1
    trims = center + lsb * np.linspace(-FINE_HALF_SPAN_STEPS, FINE_HALF_SPAN_STEPS, count)
    errors = model_grid(trims, folder / "null_fine", CARD, OSDI)
    with open(folder / "null_grid.txt", "w") as grid:
        grid.write("trim error_deg\n")
        for trim, error in zip(trims, errors):
            grid.write(f"{trim:+.7f} {error:+.5f}\n")

    # runs
    targets = np.linspace(FIRST_NULL, LAST_NULL, arguments.runs)
    asymmetries = center + (REFERENCE_STEPS - targets) * lsb
    draws = offsets(arguments.runs)
    nulls = [find_null(trims, errors, asym, offset, lsb)
             for asym, offset in zip(asymmetries, draws)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(simulate, template, folder / f"run{index:02d}", asym, offset)
                   for index, (asym, offset) in enumerate(zip(asymmetries, draws))]
        records = [future.result() for future in futures]

    # judgement
    results = [judge(record, null, vdd) for record, null in zip(records, nulls)]
    lines = []
    for index, (asym, offset, null, result) in enumerate(zip(asymmetries, draws, nulls, results)):
        verdict = "pass" if not result["faults"] else "FAIL " + "; ".join(result["faults"])
        lines.append(f"run{index:02d} asym={asym:+.6f} offset_deg={offset:+.3f} null={null:.2f} "
                     f"code={result['final_code']} error_steps={result['code_error']:+.2f} "
                     f"cal_done_ns={result['cal_done_ns']:.2f} {verdict}")
    (folder / "logic_runs.txt").write_text("\n".join(lines) + "\n")

    failures = sum(1 for result in results if result["faults"])
    for line in lines:
        if "FAIL" in line:
            print(line)
    print(f"failures = {failures}")
    print(f"runs = {len(results)}")
    print(f"worst_code_error_steps = {max(abs(r['code_error']) for r in results):.3f}")
    print(f"cal_done_max_ns = {max(r['cal_done_ns'] for r in results):.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
