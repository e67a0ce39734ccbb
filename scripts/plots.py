#!/usr/bin/env python3
"""The datasheet's plots, drawn from recorded sign-off and design runs."""
import argparse
import csv
import pathlib
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import waveform  # noqa: E402

SPEC = ROOT / "build/signoff/berquadcal/spec"
LIMITS = ROOT / "signoff/berquadcal.limits.toml"
SWEEP = ROOT / "doc/asymmetry_sweep.csv"
OUT = ROOT / "doc"

# 800 x 500 pixels
SIZE_IN = (8.0, 5.0)
DPI = 100
MAX_BYTES = 100_000

CAL_RUN = "cal/tt_asym_0.02"
WINDOW_NS = 1.0
OFFSETS_HZ = {"pn_100khz_dbc": 1e5, "pn_1mhz_dbc": 1e6, "pn_10mhz_dbc": 1e7}
EXTRACTED_MARK = "* qcore, extracted by the project"
PLOTS = ("cal_transient", "corners", "phase_noise", "asymmetry_sweep")


class PlotError(RuntimeError):
    """A record that a plot needs is missing or cannot be read."""


# records

def need(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return path


def limits():
    """Corners in sign-off order and the spec rows by name."""
    with open(need(LIMITS), "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner["name"] for corner in table["corner"]]
    return corners, {row["name"]: row for row in table["spec"]}


def netlist_of(folder):
    """How the run folder's qcore was simulated, from the head of its cells.spice."""
    with open(need(pathlib.Path(folder) / "cells.spice")) as handle:
        head = [next(handle, "") for _ in range(5)]
    extracted = any(line.startswith(EXTRACTED_MARK) for line in head)
    return "extracted qcore" if extracted else "schematic"


def one_netlist(folders):
    found = {netlist_of(folder) for folder in folders}
    if len(found) != 1:
        raise PlotError(f"the runs mix netlists ({', '.join(sorted(found))})")
    return found.pop()


def printed_figures(path):
    figures = {}
    for line in need(path).read_text(errors="replace").splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.isidentifier():
            try:
                figures[name] = float(value)
            except ValueError:
                pass
    return figures


def values_csv(spec):
    with open(need(pathlib.Path(spec) / "values.csv"), newline="") as handle:
        return list(csv.DictReader(handle))


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def save(figure, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    print(f"{path}: {size // 1000} kB")
    if size > MAX_BYTES:
        print(f"plots: {path} is over {MAX_BYTES // 1000} kB", file=sys.stderr)


# calibration transient

def first_edge(t, v, level, after=0.0):
    above = v >= level
    steps = np.flatnonzero(~above[:-1] & above[1:])
    steps = steps[t[steps] >= after]
    if steps.size == 0:
        return None
    k = steps[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def held_code(lines, supply):
    """Trim code from the bit lines, held while any line is between its levels.

    The lines switch within tens of picoseconds of each other, so a code read at half the supply
    shows codes that the logic never set (24 on the way from 16 to 8).
    """
    weights = (1 << np.arange(lines.shape[0]))[:, None]
    settled = np.all((lines < 0.1 * supply) | (lines > 0.9 * supply), axis=0)
    raw = np.sum((lines > supply / 2) * weights, axis=0)
    if not settled[0]:
        raise PlotError("the code lines are not at their levels at the start of the record")
    last = np.maximum.accumulate(np.where(settled, np.arange(raw.size), 0))
    return raw[last]


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def cal_transient(spec, out):
    folder = pathlib.Path(spec) / CAL_RUN
    try:
        waves = waveform.read_wrdata(need(folder / "cal.txt"))
        control = waveform.read_wrdata(need(folder / "control.txt"))
        t = waves["time"]
        i = waves["v(ip)"] - waves["v(in)"]
        q = waves["v(qp)"] - waves["v(qn)"]
        tc = control["time"]
        supply = float(np.median(control["v(vdd)"]))
        lines = np.array([control[f"v(d{bit})"] for bit in range(5)])
        detector_on = control["v(pd)"] < supply / 2
        enable_line, done_line = control["v(en)"], control["v(cal_done)"]
    except waveform.WaveformError as error:
        raise PlotError(str(error)) from None
    half = supply / 2
    code = held_code(lines, supply)

    t_enable = first_edge(tc, enable_line, half)
    if t_enable is None:
        raise PlotError(f"{folder / 'control.txt'}: en never rises")
    t_done = first_edge(tc, done_line, half, t_enable)
    if t_done is None:
        raise PlotError(f"{folder / 'control.txt'}: cal_done never rises")

    # phase error per window from the zero crossings
    # Windows before the tanks have grown are left out, since no phase can be read there. After
    # the first readable window every window must read.
    starts = np.arange(t_enable, t[-1] - WINDOW_NS * 1e-9, WINDOW_NS * 1e-9)
    centres, errors = [], []
    for start in starts:
        try:
            lead = waveform.phase_lead_deg(t, i, q, start, start + WINDOW_NS * 1e-9)
        except waveform.WaveformError as error:
            if centres:
                raise PlotError(f"{folder / 'cal.txt'}: no phase at {start * 1e9:.1f} ns "
                                f"({error})") from None
            continue
        centres.append(start + WINDOW_NS * 0.5e-9)
        errors.append((lead - 90.0 + 180.0) % 360.0 - 180.0)
    if not centres:
        raise PlotError(f"{folder / 'cal.txt'}: no window with a readable phase")
    centres = np.array(centres)
    errors = np.array(errors)
    held = centres > t_done
    final_code = int(np.round(np.median(code[tc > t_done])))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                                         gridspec_kw={"height_ratios": [1, 1.4]})
    scale = 1e9
    tc = tc - t_enable
    centres = centres - t_enable
    t_done = t_done - t_enable
    top.step(tc * scale, code, where="post", color="tab:blue", linewidth=1.2)
    top.fill_between(tc * scale, 0, 31, where=detector_on, step="post", color="0.9",
                     label="detector on")
    top.set_ylim(0, 31)
    top.set_yticks([0, 8, 16, 24, 31])
    top.set_ylabel("trim code")
    top.legend(loc="upper right", fontsize=8)

    bottom.plot(centres * scale, errors, ".-", color="tab:red", markersize=3, linewidth=0.8)
    bottom.axhline(0, color="0.5", linewidth=0.6)
    bottom.set_ylabel("I-to-Q lead minus 90°, deg")
    bottom.set_xlabel("time from en, ns")
    for axis in (top, bottom):
        axis.axvline(t_done * scale, color="k", linestyle="--", linewidth=0.9)
        axis.grid(True, linewidth=0.3)
    bottom.annotate(f"cal_done, code {final_code}, {np.mean(errors[held]):+.2f}° held",
                    (t_done * scale, 0), xytext=(6, 12), textcoords="offset points", fontsize=8)
    top.set_title(f"Calibration at tt with +2% on tank I (transistors, {netlist_of(folder)}, "
                  "logic co-simulated)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"phase over {WINDOW_NS:g} ns windows from the zero crossings; "
            f"record {shown(folder)}")
    save(figure, pathlib.Path(out) / "cal_transient.png")


# corners

def corners(spec, out):
    names, rows = limits()
    table = values_csv(spec)
    found = {}
    for row in table:
        if row["row"] in ("frequency", "swing") and row["where"] in names:
            found[row["row"], row["where"]] = float(row["value"])
    missing = [f"{row} at {corner}" for row in ("frequency", "swing") for corner in names
               if (row, corner) not in found]
    if missing:
        raise PlotError(f"{pathlib.Path(spec) / 'values.csv'} has no {', '.join(missing)}")
    netlist = one_netlist(pathlib.Path(spec) / "core" / corner for corner in names)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    x = np.arange(len(names))
    frequency = [found["frequency", corner] for corner in names]
    swing = [found["swing", corner] for corner in names]
    low, high = rows["frequency"]["min"], rows["frequency"]["max"]
    left.axhspan(low, high, color="tab:green", alpha=0.08, label=f"limits {low:g} to {high:g} GHz")
    left.plot(x, frequency, "o", color="tab:blue", markersize=7)
    left.set_ylim(low - 0.2, high + 0.2)
    left.set_ylabel("oscillation frequency, GHz")
    right.axhline(rows["swing"]["min"], color="tab:red", linestyle="--", linewidth=1,
                  label=f"limit {rows['swing']['min']:g} Vpp")
    right.plot(x, swing, "o", color="tab:blue", markersize=7)
    right.set_ylim(0, max(swing) * 1.25)
    right.set_ylabel("weaker differential swing, Vpp")
    for axis, values, unit in ((left, frequency, "GHz"), (right, swing, "Vpp")):
        for k, value in enumerate(values):
            axis.annotate(f"{value:.3g}", (k, value), xytext=(8, -3), textcoords="offset points",
                          fontsize=8)
        axis.set_xticks(x, names)
        axis.set_xlim(-0.5, len(names) - 0.5)
        axis.grid(True, axis="y", linewidth=0.3)
        axis.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Frequency and swing over the corners (core bench, transistors, {netlist})",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"records {shown(pathlib.Path(spec) / 'values.csv')} and "
            f"{shown(pathlib.Path(spec) / 'core')}")
    save(figure, pathlib.Path(out) / "corners.png")


# phase noise

def noise_run(folders, corner):
    """The one phase_noise run folder of a corner among the given folders."""
    found = []
    for folder in folders:
        folder = pathlib.Path(folder)
        for pattern in (f"phase_noise/{corner}", f"spec/phase_noise/{corner}",
                        f"*/spec/phase_noise/{corner}"):
            found.extend(path for path in folder.glob(pattern) if path.is_dir())
    found = sorted(set(path.resolve() for path in found))
    if not found:
        raise PlotError(f"no phase_noise run at {corner} in {', '.join(map(str, folders))}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} phase_noise runs at {corner}: {', '.join(map(str, found))}")
    return found[0]


def phase_noise(folders, out):
    names, rows = limits()
    curves = {}
    runs = []
    for corner in names:
        run = noise_run(folders, corner)
        log = run / "command.log" if (run / "command.log").exists() else run / "run.log"
        figures = printed_figures(log)
        missing = [name for name in OFFSETS_HZ if name not in figures]
        if missing:
            raise PlotError(f"{log} has no {', '.join(missing)}")
        curves[corner] = [figures[name] for name in OFFSETS_HZ]
        runs.append(run)
    netlist = one_netlist(runs)
    limit = rows["phase_noise"]["max"]

    figure, axis = plt.subplots(figsize=SIZE_IN)
    offsets = list(OFFSETS_HZ.values())
    for corner, values in curves.items():
        axis.semilogx(offsets, values, "o-", markersize=5, label=corner)
    axis.plot([1e6], [limit], "v", color="tab:red", markersize=9,
              label=f"limit {limit:g} dBc/Hz at 1 MHz")
    axis.hlines(limit, 5e5, 2e6, color="tab:red", linewidth=1)
    axis.set_xlabel("offset from the carrier, Hz")
    axis.set_ylabel("single-sideband phase noise, dBc/Hz")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Phase noise, Leeson estimate from .noise (model, noise of the {netlist})",
                   fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, "white noise only, so the estimate falls 20 dB a decade; phase_noise runs in "
            + ", ".join(shown(folder) for folder in folders))
    save(figure, pathlib.Path(out) / "phase_noise.png")


# asymmetry sweep

def asymmetry_sweep(table, png):
    """Untrimmed error against asymmetry from the sweep's table, both sources and corners."""
    lines = need(table).read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{table} holds no rows")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    netlists = {row["core_netlist"] for row in rows if row["status"] == "ok"}
    source = netlists.pop() if len(netlists) == 1 else "mixed netlists"

    figure, (axis, below) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                                         gridspec_kw={"height_ratios": [2.6, 1]})
    styles = dict(zip(corners, (("tab:blue", "-", "o"), ("tab:orange", "--", "s"),
                                ("tab:green", "-.", "^"), ("tab:purple", ":", "D"))))
    failed_label = "run failed"
    miss_label = "miss, over 25% apart"
    for corner in corners:
        colour, line, marker = styles[corner]
        mine = [row for row in rows if row["corner"] == corner]
        good = [row for row in mine if row["status"] == "ok"]
        x = [float(row["asym_pct"]) for row in good]
        axis.plot(x, [float(row["model_error_deg"]) for row in good], line, color=colour,
                  linewidth=1.4, label=f"{corner}, model")
        axis.plot(x, [float(row["transistor_error_deg"]) for row in good], marker,
                  color=colour, markersize=5, label=f"{corner}, transistors")
        below.plot(x, [float(row["difference_deg"]) for row in good], line + marker, color=colour,
                   markersize=4, linewidth=1)
        for row in good:
            if row["miss"]:
                axis.plot(float(row["asym_pct"]), float(row["transistor_error_deg"]), "o",
                          markersize=11, markerfacecolor="none", markeredgecolor="tab:red",
                          label=miss_label)
                miss_label = None
        for row in mine:
            if row["status"] != "ok":
                axis.plot(float(row["asym_pct"]), 0, "x", color=colour, markersize=10,
                          markeredgewidth=2, label=failed_label)
                failed_label = None
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_ylabel("untrimmed error, deg")
    axis.legend(fontsize=8, ncol=2)
    below.axhline(0, color="0.5", linewidth=0.6)
    below.set_ylabel("model minus\ntransistors, deg")
    below.set_xlabel("asymmetry, % of the tank capacitance added to tank I (negative: to tank Q)")
    for panel in (axis, below):
        panel.grid(True, linewidth=0.3)
    axis.set_title(f"Untrimmed error at midscale against asymmetry (model, and transistors with "
                   f"the {source})", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"table {shown(table)}")
    save(figure, png)


# calibration against asymmetry

def asymmetry_cal(table, png):
    """Untrimmed and calibrated error against asymmetry from the sweep's table, every corner."""
    lines = need(table).read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise PlotError(f"{table} holds no rows")
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    netlists = {row["core_netlist"] for row in rows if row["core_netlist"] not in ("", "unknown")}
    source = netlists.pop() if len(netlists) == 1 else "mixed or unknown netlists"
    styles = dict(zip(corners, (("tab:blue", "o"), ("tab:orange", "s"), ("tab:green", "^"),
                                ("tab:purple", "D"))))

    figure, (above, below) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                                          gridspec_kw={"height_ratios": [1.3, 1]})
    failed_label = "run failed"
    miss_label = "miss"
    for corner in corners:
        colour, marker = styles[corner]
        mine = [row for row in rows if row["corner"] == corner]
        read = [row for row in mine if row["untrimmed_lead_deg"]]
        above.plot([float(row["asym_pct"]) for row in read],
                   [float(row["untrimmed_lead_deg"]) - 90.0 for row in read], marker + "-",
                   color=colour, markersize=4, linewidth=1, label=corner)
        done = [row for row in mine if row["cal_error_deg"]]
        below.plot([float(row["asym_pct"]) for row in done], [float(row["cal_error_deg"]) for row in done],
                   marker + "-", color=colour, markersize=4, linewidth=1, label=corner)
        bounds = [row for row in mine if row["bound_deg"]]
        if bounds:
            bound = float(bounds[0]["bound_deg"])
            for sign in (1, -1):
                below.axhline(sign * bound, color=colour, linestyle="--", linewidth=0.8,
                              label=f"{corner}, half a step + 0.2 deg" if sign > 0 else None)
        for row in done:
            if row["miss"]:
                below.plot(float(row["asym_pct"]), float(row["cal_error_deg"]), "o", markersize=11,
                           markerfacecolor="none", markeredgecolor="tab:red", label=miss_label)
                miss_label = None
        for row in mine:
            if row["status"] != "ok":
                error = float(row["cal_error_deg"]) if row["cal_error_deg"] else 0.0
                below.plot(float(row["asym_pct"]), error, "x", color=colour, markersize=9,
                           markeredgewidth=2, label=failed_label)
                failed_label = None
    above.set_ylabel("untrimmed, deg")
    below.set_ylabel("after calibration, deg")
    below.set_xlabel("asymmetry, % of the tank capacitance added to tank I (negative: to tank Q)")
    for panel in (above, below):
        panel.axhline(0, color="0.5", linewidth=0.6)
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7, ncol=3, loc="best")
    above.set_title(f"Lead of I over Q minus 90°, at midscale and after calibration (transistors, {source})",
                    fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"no mismatch; a cross is a run that failed; table {shown(table)}")
    save(figure, png)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=pathlib.Path, default=SPEC,
                        help="the spec folder of a sign-off or signoff sim run")
    parser.add_argument("--phase-noise", type=pathlib.Path, action="append",
                        help="folder holding the phase_noise runs, once per folder "
                             "(default: the spec folder)")
    parser.add_argument("--sweep", type=pathlib.Path, default=SWEEP)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--only", default=",".join(PLOTS))
    args = parser.parse_args()

    makers = {
        "cal_transient": lambda: cal_transient(args.spec, args.out),
        "corners": lambda: corners(args.spec, args.out),
        "phase_noise": lambda: phase_noise(args.phase_noise or [args.spec], args.out),
        "asymmetry_sweep": lambda: asymmetry_sweep(args.sweep, args.out / "asymmetry_sweep.png"),
    }
    chosen = [name for name in args.only.split(",") if name]
    unknown = [name for name in chosen if name not in makers]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)} (choose from {', '.join(PLOTS)})")
    failed = 0
    for name in chosen:
        try:
            makers[name]()
        except (PlotError, OSError, KeyError, ValueError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
