#!/usr/bin/env python3
"""Logic bench: sar_cal co-simulated against the qvco model and a chopped detector over a sweep of
tank asymmetry."""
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

# Detector and comparator card
# Phases are in degrees of input phase at the decision that the logic uses.
DETECTOR = {
    # time to 63% of a phase step, comparator inputs tied (benches/detector.sp, f014e98, schematic)
    "settle_tau_ns": {"tt": 1.93, "slow_cold": 2.33},
    # share of the previous phase step left at the decision, worst corner (detector.residue_pct,
    # 0.19% at tt, f014e98)
    "residue": 0.002,
    # error at the first decision, 20 ns after pd falls, worst corner (detector.wakeup_deg at
    # slow_cold, f014e98); its decay is an estimate from the common-mode loop's settling
    "wakeup_deg": 0.116,
    "wakeup_after_ns": 20.0,
    "wakeup_tau_ns": 10.0,
    # offset of detector and comparator together, worst corner (make offsets, 30 seeds at
    # slow_cold, f014e98: mean 0.013, sigma 0.281)
    "offset_mean_deg": 0.013,
    "offset_sigma_deg": 0.281,
    # offset that the chopping cancels, the detector and comparator before chopping
    # (make offsets at tt, a777ba6)
    "cancelled_sigma_deg": 1.78,
    # input noise, rms, an estimate from kT/C of the 38 fF sampling capacitors at 27 to 50 mV per
    # degree; no transient noise run gives it
    "noise_deg": 0.02,
}

REFERENCE_STEPS = 15.5
TOP_CODE = 31
RUNS = 200
FIRST_NULL = -4.37
LAST_NULL = 35.23
DRAW_SEED = 1789
CAL_DONE_LIMIT_NS = 150.0
SEARCH_DECISIONS = 5
NOISE_SIGMAS = 4.0
JOBS = 2

# Clock of the deck: rising edges at 2 + 8k ns. Each cycle's noise draw starts 1 ns after its
# rising edge, well before the falling edge that uses it.
CLOCK_PERIOD_NS = 8.0
FIRST_EDGE_NS = 2.0
NOISE_STEP_NS = 1.0
STOP_NS = 140.0

# Null grid of the model alone
COARSE_TRIMS = np.linspace(-0.1, 0.1, 21)
FINE_HALF_SPAN_STEPS = 37.0
FINE_STEP_STEPS = 1.0
SETTLE_EARLY_NS = 60.0
SETTLE_LATE_NS = 80.0
SETTLE_TOLERANCE_DEG = 0.01

# Edges of the bridged outputs are 30 ps, so the held state is read from 200 ps past cal_done.
HOLD_MARGIN_NS = 0.2
LEVEL_LOW = 0.1
LEVEL_HIGH = 0.9

COLUMNS = ["time", "v(clk)", "v(en)", "v(cal_done)", "v(det_pd)", "v(half_en)", "v(chop)",
           "v(hold)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(cmp)",
           "v(decide)", "v(lead)"]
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


def falling_times(time, wave, level):
    """Times where wave falls through level, by linear interpolation."""
    above = wave >= level
    found = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (wave[found] - level) / (wave[found] - wave[found + 1])
    return time[found] + fraction * (time[found + 1] - time[found])


def phase_b_decisions(record, vdd):
    """Falling clock edges of phase B with the detector up, as (time, code) pairs."""
    time = record["time"]
    decisions = []
    for moment in falling_times(time, record["v(clk)"], 0.5 * vdd):
        index = int(np.searchsorted(time, moment))
        if record["v(hold)"][index] > 0.5 * vdd and record["v(det_pd)"][index] < 0.5 * vdd:
            decisions.append((moment, code_at(record, index, vdd)))
    return decisions


def search_decisions(record, vdd):
    """Decisions of the five bit trials, which are all but the check trial's."""
    return phase_b_decisions(record, vdd)[:SEARCH_DECISIONS]


def decision_guards_deg(errors_deg, times_ns, pd_fall_ns, settle_tau_ns):
    """Shift of each search decision that the card allows, in degrees.

    errors_deg are the steady errors at the trial codes with the half step on and the offset
    added, one for each decision. The residue carries a share of the step from the previous trial,
    the detector's own settling leaves the phase-A step's tail at the end of phase A, and the
    wake-up drift and the noise add to every decision.
    """
    card = DETECTOR
    guards = []
    for index, (error, moment) in enumerate(zip(errors_deg, times_ns)):
        since = moment - pd_fall_ns - card["wakeup_after_ns"]
        guard = NOISE_SIGMAS * card["noise_deg"]
        guard += card["wakeup_deg"] * math.exp(-since / card["wakeup_tau_ns"])
        if index > 0:
            previous = errors_deg[index - 1]
            guard += card["residue"] * abs(error - previous)
            guard += math.exp(-CLOCK_PERIOD_NS / settle_tau_ns) * abs(error + previous) / 2
        guards.append(guard)
    return guards


def judge(record, null_code, vdd, guards=None):
    """Check one run against its null. Returns the figures and the list of faults found.

    The final code must be the code nearest the null. A null close to the boundary between two
    codes may end on the other one of them, when it lies within the guard of the trial that
    decided that boundary. guards maps a trial code to its guard in steps.
    """
    guards = guards or {}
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

    decisions = phase_b_decisions(record, vdd)
    if len(decisions) != SEARCH_DECISIONS + 1:
        faults.append(f"{len(decisions)} decisions in phase B, not {SEARCH_DECISIONS + 1}")

    final_code = code_at(record, -1, vdd)
    code_error = final_code - null_code
    nearest = min(max(int(math.floor(null_code + 0.5)), 0), TOP_CODE)
    guard_steps = 0.0
    if final_code != nearest:
        boundary = max(final_code, nearest)
        guard_steps = guards.get(boundary, 0.0)
        if abs(final_code - nearest) != 1 or abs(null_code - (boundary - 0.5)) > guard_steps:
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
            if not (low("v(chop)") and low("v(hold)")):
                faults.append("chop or hold not low after cal_done")
            moved = [name for name in CODE_COLUMNS if not (low(name) or high(name))]
            if moved:
                faults.append("code moved after cal_done (" + " ".join(moved) + ")")

    return {"final_code": final_code, "code_error": code_error, "cal_done_ns": cal_done_ns,
            "guard_steps": guard_steps, "faults": faults}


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


def error_at(trims, errors_deg, asym, code, lsb):
    """Steady error of the model in degrees at a code, which may carry the half step."""
    value = float(np.interp(asym + lsb * (code - REFERENCE_STEPS), trims, errors_deg))
    if not math.isfinite(value):
        raise BenchError(f"the model did not settle at code {code} at asym {asym:+.5f}")
    return value


def draws(count):
    """Asymmetry targets, offsets, detector corners and noise seeds of every run, from fixed seeds."""
    generator = np.random.default_rng(DRAW_SEED)
    normal = generator.standard_normal((count, 2))
    corners = list(DETECTOR["settle_tau_ns"])
    runs = []
    for index, target in enumerate(np.linspace(FIRST_NULL, LAST_NULL, count)):
        runs.append({
            "target": float(target),
            "offset_deg": DETECTOR["offset_mean_deg"] + DETECTOR["offset_sigma_deg"] * normal[index, 0],
            "cancelled_deg": DETECTOR["cancelled_sigma_deg"] * normal[index, 1],
            "corner": corners[index % len(corners)],
            "noise_seed": DRAW_SEED + 1 + index,
        })
    return runs


def noise_source(seed):
    """PWL line of the comparator input noise, one draw for each clock cycle."""
    cycles = int(STOP_NS // CLOCK_PERIOD_NS) + 1
    values = DETECTOR["noise_deg"] * np.random.default_rng(seed).standard_normal(cycles)
    points = [(0.0, values[0])]
    for cycle in range(1, cycles):
        start = FIRST_EDGE_NS + CLOCK_PERIOD_NS * (cycle - 1) + NOISE_STEP_NS
        points += [(start, values[cycle - 1]), (start + 0.01, values[cycle])]
    return "Vnoise noise 0 pwl(" + " ".join(f"{moment:g}n {value:.6f}" for moment, value in points) + ")"


def replace_line(text, pattern, line):
    text, count = re.subn(pattern, line.replace("\\", "\\\\"), text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"benches/logic.sp has no single line matching {pattern}")
    return text


def make_deck(template, asym, run):
    card = DETECTOR
    drift = card["wakeup_deg"] * math.exp(card["wakeup_after_ns"] / card["wakeup_tau_ns"])
    text = template.replace("$ROOT", str(ROOT))
    text = replace_line(text, r"^\.param asym=.*$",
                        f".param asym={asym:.7f} offset_deg={run['offset_deg']:.4f} "
                        f"cancelled_deg={run['cancelled_deg']:.4f} "
                        f"settle_tau={card['settle_tau_ns'][run['corner']]}n")
    text = replace_line(text, r"^\.param residue=.*$",
                        f".param residue={card['residue']} drift_deg={drift:.5f} "
                        f"wake_tau={card['wakeup_tau_ns']}n")
    return replace_line(text, r"^Vnoise noise 0 .*$", noise_source(run["noise_seed"]))


def simulate(template, folder, asym, run, image):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "logic.sp").write_text(make_deck(template, asym, run))
    link = folder / "sar_cal_vl.so"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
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
    result = subprocess.run(["make", "--no-print-directory", "-s", "logic-image"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("make logic-image failed:\n" + result.stdout + result.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR",
                                                        str(ROOT / "build" / "logic" / "bench")))
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--image", help="a Verilator image built elsewhere, in place of make "
                                        "logic-image")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for needed in (DECK, CARD, ROOT / "rtl" / "sar_cal.sv", ROOT / "model" / "qvco.va"):
        if not needed.is_file():
            raise BenchError(f"missing {needed}")
    if arguments.image:
        image = pathlib.Path(arguments.image).resolve()
        if not image.is_file():
            raise BenchError(f"missing {image}")
    else:
        build_image()
        image = IMAGE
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
    plan = draws(arguments.runs)
    asymmetries = [center + (REFERENCE_STEPS - run["target"]) * lsb for run in plan]
    nulls = [find_null(trims, errors, asym, run["offset_deg"], lsb)
             for asym, run in zip(asymmetries, plan)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(simulate, template, folder / f"run{index:03d}", asym, run, image)
                   for index, (asym, run) in enumerate(zip(asymmetries, plan))]
        records = [future.result() for future in futures]

    # judgement
    # Each trial's guard is what the card lets its decision move by, in steps at the null.
    lines = []
    results = []
    inside_errors = []
    guarded = 0
    for index, (asym, run, null, record) in enumerate(zip(asymmetries, plan, nulls, records)):
        decisions = search_decisions(record, vdd)
        guards = {}
        if decisions:
            trial_errors = [error_at(trims, errors, asym, code - 0.5, lsb) + run["offset_deg"]
                            for _, code in decisions]
            pd_fall = falling_times(record["time"], record["v(det_pd)"], 0.5 * vdd)
            if pd_fall.size == 0:
                raise BenchError(f"run{index:03d}: det_pd never fell")
            guards_deg = decision_guards_deg(trial_errors,
                                             [moment * 1e9 for moment, _ in decisions],
                                             pd_fall[0] * 1e9,
                                             DETECTOR["settle_tau_ns"][run["corner"]])
            slope = abs(error_at(trims, errors, asym, null + 0.5, lsb)
                        - error_at(trims, errors, asym, null - 0.5, lsb))
            guards = {int(code): guard / slope for (_, code), guard in zip(decisions, guards_deg)}
        result = judge(record, null, vdd, guards)
        result["error_deg"] = error_at(trims, errors, asym, result["final_code"], lsb)
        results.append(result)
        if result["guard_steps"] > 0 and not result["faults"]:
            guarded += 1
        if 0.0 < null < TOP_CODE:
            inside_errors.append(result["error_deg"])
        verdict = "pass" if not result["faults"] else "FAIL " + "; ".join(result["faults"])
        lines.append(f"run{index:03d} asym={asym:+.6f} offset_deg={run['offset_deg']:+.3f} "
                     f"cancelled_deg={run['cancelled_deg']:+.3f} corner={run['corner']} "
                     f"null={null:.2f} code={result['final_code']} "
                     f"error_steps={result['code_error']:+.2f} guard_steps={result['guard_steps']:.3f} "
                     f"error_deg={result['error_deg']:+.3f} "
                     f"cal_done_ns={result['cal_done_ns']:.2f} {verdict}")
    (folder / "logic_runs.txt").write_text("\n".join(lines) + "\n")
    if not inside_errors:
        raise BenchError("no run has its null inside the code range")
    inside_errors = np.array(inside_errors)

    failures = sum(1 for result in results if result["faults"])
    for line in lines:
        if "FAIL" in line:
            print(line)
    print(f"failures = {failures}")
    print(f"runs = {len(results)}")
    print(f"runs_inside = {inside_errors.size}")
    print(f"guarded_runs = {guarded}")
    print(f"worst_code_error_steps = {max(abs(r['code_error']) for r in results):.3f}")
    print(f"cal_done_max_ns = {max(r['cal_done_ns'] for r in results):.2f}")
    # 3 sigma is taken about zero, so the mean counts in it.
    print(f"error_mean_deg = {inside_errors.mean():.4f}")
    print(f"error_3sigma_deg = {3 * math.sqrt(np.mean(inside_errors ** 2)):.4f}")
    print(f"error_worst_deg = {np.max(np.abs(inside_errors)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
