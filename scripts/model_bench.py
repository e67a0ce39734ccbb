#!/usr/bin/env python3
"""Model bench: the Verilog-A model's parameters from block benches, against the transistors."""
import argparse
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

BENCHES = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "qvco.osdi"

# Differential peak drive of the pair benches, V. The coupled amplitude must fall inside.
AMPLITUDES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
DRIVE_NS = 2.0
DRIVE_CYCLES = 5
STEADY_NS = 10.0
MODEL_STEADY_NS = 20.0
DEFAULT_ASYM = 0.02
BOLTZMANN = 1.380649e-23


class BenchError(RuntimeError):
    """A block run that failed or gave nothing to measure."""


# runs

def deck_text(template, params=None, kit=True, cards=()):
    """Title line, the corner's header and netlist (or the cards alone), then the body.

    The netlist holds the drawn qcore, so a deck's own include of its schematic goes.
    """
    lines = (BENCHES / template).read_text().splitlines(keepends=True)
    body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = "\n".join(line for line in body.split("\n")
                     if not line.startswith(f".include {ROOT}/cells/qcore.sp"))
    head = ""
    if kit:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        head = f".include {header}\n.include {netlist}\n"
    head += "".join(f"{card}\n" for card in cards)
    overrides = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    body = body.replace("\n.end\n", "\n" + overrides + ".end\n")
    return lines[0] + head + body


def run(name, text, work, control=None):
    """Run one deck in its own folder and return that folder."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    if control:
        text = text.replace(".control\n", ".control\n" + "".join(f"{line}\n" for line in control), 1)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    failed = ("simulation(s) aborted" in log_text or "timestep too small" in log_text
              or re.search(r"^Error", log_text, re.MULTILINE))
    if result.returncode or failed:
        raise BenchError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return folder


# measurements

def first_harmonic(t, v, freq, cycles):
    """Complex amplitude at freq over the last whole cycles of a record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1.0 / freq
    if cycles < 1 or t[-1] - t[0] < cycles * period * (1 - 1e-9):
        raise BenchError(f"record of {t[-1] - t[0]:.3g} s is shorter than {cycles} cycles")
    grid = np.linspace(t[-1] - cycles * period, t[-1], 64 * cycles, endpoint=False)
    samples = np.interp(grid, t, v)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def resonance(freq, g, b):
    """Natural frequency, conductance and capacitance where the susceptance crosses zero."""
    freq, g, b = (np.asarray(x, dtype=float) for x in (freq, g, b))
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if len(rising) != 1:
        raise BenchError(f"susceptance crosses zero upwards {len(rising)} times, not once")
    k = rising[0]
    share = -b[k] / (b[k + 1] - b[k])
    f0 = freq[k] + share * (freq[k + 1] - freq[k])
    # B = w C - 1/(w L), so dB/dw is 2 C at the natural frequency
    slope = (b[k + 1] - b[k]) / (2 * math.pi * (freq[k + 1] - freq[k]))
    return {"f0": f0, "g": g[k] + share * (g[k + 1] - g[k]), "c": slope / 2}


def compression(amplitudes, values, at):
    """Value and third-order compression mu = (g - G(at))/G(at) of G(A) = g - (3/4) beta A^2.

    The law is taken through the value and slope at `at` of a cubic fitted to every point, so
    that it moves smoothly with the amplitude.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.asarray(values, dtype=float)
    if not amplitudes[0] <= at <= amplitudes[-1]:
        raise BenchError(f"amplitude {at:.3f} V is outside the drive range")
    fit = np.polynomial.Polynomial.fit(amplitudes, values, 3)
    value = float(fit(at))
    if value <= 0:
        raise BenchError(f"first-harmonic value {value:.4g} at {at:.3f} V is not positive")
    return value, -0.5 * at * float(fit.deriv()(at)) / value


def crossing(amplitudes, net):
    """Amplitude where a falling net conductance crosses zero."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    net = np.asarray(net, dtype=float)
    falling = np.nonzero((net[:-1] > 0) & (net[1:] <= 0))[0]
    if len(falling) != 1:
        raise BenchError(f"net conductance crosses zero {len(falling)} times in "
                         f"{amplitudes[0]:.2f} to {amplitudes[-1]:.2f} V, not once")
    k = falling[0]
    return amplitudes[k] + net[k] / (net[k] - net[k + 1]) * (amplitudes[k + 1] - amplitudes[k])


# block benches

def logged(folder, name):
    found = re.findall(rf"^{name} = (\S+)$", (folder / "run.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{folder / 'run.log'}: {len(found)} lines {name}, not one")
    return float(found[0])



def tank(work, asym):
    folder = run("tank", deck_text("tank.sp", {"asym": asym}), work)
    found = {}
    for side in ("i", "q"):
        record = waveform.read_wrdata(folder / f"tank_{side}.txt", scale="frequency")
        found[side] = resonance(record["frequency"], record["g"], record["b"])
    return found


def drive(work, freq):
    """First-harmonic currents of the drawn core per volt of one driven tank, tails on.

    For each driven tank, the current drawn at that tank (its core and the pairs that load it)
    and the current drawn at the other tank (the link from the driven tank), at each amplitude.
    """
    control = [f"set amplitudes = ( {' '.join(f'{a:g}' for a in AMPLITUDES)} )",
               f"set stop = {DRIVE_NS:g}n"]
    nodes = {"i": ("ip", "in"), "q": ("qp", "qn")}
    result = {}
    for driven, other in (("i", "q"), ("q", "i")):
        params = {"freq": freq, "drive_i": int(driven == "i"), "drive_q": int(driven == "q")}
        folder = run(f"drive_{driven}", deck_text("qcore_drive.sp", params), work, control)
        own, link = [], []
        for level in AMPLITUDES:
            record = waveform.read_wrdata(folder / f"qcore_{level:g}")
            t = record["time"]
            (sp, sn), (op, on) = nodes[driven], nodes[other]
            voltage = first_harmonic(t, record[f"v{sp}"] - record[f"v{sn}"], freq, DRIVE_CYCLES)
            own.append(first_harmonic(t, (record[f"i{sp}"] - record[f"i{sn}"]) / 2, freq,
                                      DRIVE_CYCLES) / voltage)
            link.append(first_harmonic(t, (record[f"i{op}"] - record[f"i{on}"]) / 2, freq,
                                       DRIVE_CYCLES) / voltage)
        result[driven] = (np.array(own), np.array(link))
    return result


def off_admittance(work, freq):
    folder = run("qcore_off", deck_text("qcore_off.sp"), work, [f"set freq = {freq:.6g}"])
    return {tank: complex(logged(folder, f"off_{tank}_g"), logged(folder, f"off_{tank}_b"))
            for tank in ("i", "q")}


def parameters(work, asym):
    """Model card values at this corner, from the tanks' admittance and the drawn core driven."""
    tanks = tank(work, asym)
    f0 = 0.5 * (tanks["i"]["f0"] + tanks["q"]["f0"])
    w0 = 2 * math.pi * f0
    on = drive(work, f0)
    off = off_admittance(work, f0)

    # A link's current is drawn at its destination. The Q to I link is crossed, so the current
    # that it injects into tank I is the drawn current of the I side with its sign kept, and the
    # straight I to Q link injects the negative of what it draws.
    links = {"qi": -on["q"][1], "iq": on["i"][1]}
    values = {"f0": f0}

    inductances = {s: 1 / ((2 * math.pi * tanks[s]["f0"]) ** 2 * tanks[s]["c"]) for s in "iq"}
    inductance = 0.5 * (inductances["i"] + inductances["q"])
    values["l"] = inductance
    for tank_name, feed_name in (("i", "qi"), ("q", "iq")):
        # Enabling the core changes the tank's admittance from what the tank bench saw.
        change = on[tank_name][0] - off[tank_name]
        gain = -change.real
        loss = tanks[tank_name]["g"]
        feed = links[feed_name]
        a_hat = crossing(AMPLITUDES, gain + np.abs(feed) * np.sin(np.angle(feed)) - loss)
        g_core, mu_core = compression(AMPLITUDES, gain, a_hat)
        # the core's law through its value and slope at a_hat
        mu_o = mu_core * g_core / loss
        if mu_o <= 0:
            raise BenchError(f"core {tank_name.upper()}'s conductance does not fall with "
                             f"amplitude at {a_hat:.3f} V")
        active = float(np.interp(a_hat, AMPLITUDES, change.imag)) / w0
        # one inductance for both tanks, and each capacitance set so that its tank keeps its own
        # natural frequency, less the pairs' added susceptance
        values[f"c_{tank_name}"] = inductances[tank_name] * (tanks[tank_name]["c"] + active) \
            / inductance
        values.update({f"g_l_{tank_name}": loss, f"g_core_{tank_name}": g_core,
                       f"mu_o_{tank_name}": mu_o, f"a_hat_{tank_name}": a_hat})
    for name, source in (("qi", "q"), ("iq", "i")):
        gmc, mu_c = compression(AMPLITUDES, np.abs(links[name]), values[f"a_hat_{source}"])
        phase = np.unwrap(np.angle(links[name]))
        values.update({f"gmc_{name}": gmc, f"mu_c_{name}": mu_c,
                       f"phi_{name}": math.degrees(float(np.interp(values[f"a_hat_{source}"],
                                                                   AMPLITUDES, phase)))})
    for key in ("g_l", "g_core", "mu_o", "a_hat"):
        values[key] = 0.5 * (values[f"{key}_i"] + values[f"{key}_q"])
    values["gmc"] = 0.5 * (values["gmc_qi"] + values["gmc_iq"])
    values["mu_c"] = 0.5 * (values["mu_c_qi"] + values["mu_c_iq"])
    values["phi_c"] = 0.5 * (values["phi_qi"] + values["phi_iq"])
    return values


CARD_KEYS = ("l", "c_i", "c_q", "g_l_i", "g_l_q", "g_core_i", "g_core_q", "mu_o_i", "mu_o_q",
             "a_hat_i", "a_hat_q", "gmc_qi", "gmc_iq", "mu_c_qi", "mu_c_iq", "phi_qi", "phi_iq")


def model_card(values, name="qvco_corner"):
    return f".model {name} qvco " + " ".join(f"{key}={values[key]:.6g}" for key in CARD_KEYS)


def model_error(work, values):
    """Steady quadrature error of the Verilog-A model, degrees, and its two amplitudes."""
    if not OSDI.exists():
        raise BenchError(f"{OSDI} is missing (make model)")
    folder = run("qvco", deck_text("qvco.sp", kit=False, cards=[model_card(values)]), work)
    record = waveform.read_wrdata(folder / "qvco.txt")
    t = record["time"]
    window = t >= t[-1] - MODEL_STEADY_NS * 1e-9
    error = record["error_deg"][window]
    if np.ptp(error) > 0.01:
        raise BenchError(f"the model's error still moves by {np.ptp(error):.3f} deg at the end")
    return float(np.mean(error)), float(np.mean(record["v(amp_i)"][window])), \
        float(np.mean(record["v(amp_q)"][window]))


def transistor_error(work, asym):
    """Steady quadrature error of the transistor core at midscale, degrees."""
    folder = run("core", deck_text(ROOT / "benches" / "core.sp", {"asym": asym}), work)
    record = waveform.read_wrdata(folder / "core.txt")
    t = record["time"]
    i = record["v(ip)"] - record["v(in)"]
    q = record["v(qp)"] - record["v(qn)"]
    t1 = t[-1]
    t0 = t1 - STEADY_NS * 1e-9
    lead = waveform.phase_lead_deg(t, i, q, t0, t1)
    return lead - 90.0, waveform.swing_vpp(t, i, t0, t1) / 2, waveform.swing_vpp(t, q, t0, t1) / 2


def resistor_noise_ratio(work, temp):
    """Output noise of one rppd against 4kTR, which must be near 1."""
    folder = run("rppd_noise", deck_text("rppd_noise.sp"), work)
    resistance = logged(folder, "resistance")
    density = logged(folder, "output_noise_density")
    return density ** 2 / (4 * BOLTZMANN * (temp + 273.15) * resistance)


def leeson(values, noise_current, offset):
    """Single-sideband phase noise of the coupled pair, dBc/Hz, from the white noise across a tank.

    The single oscillator's Leeson form i_n^2 w0^2 / (4 Q^2 G_L^2 A^2 wm^2) is lowered by the
    mutual locking of the two tanks and raised by the AM-to-PM conversion, as in the noise
    spectrum of the cross-coupled oscillator (its equation 23), with tan(psi) the quadrature part
    of the coupling over the loss.
    """
    c = 0.5 * (values["c_i"] + values["c_q"])
    w0 = 1 / math.sqrt(values["l"] * c)
    g_l = values["g_l"]
    quality = w0 * c / g_l
    tan_psi = values["gmc"] * math.cos(math.radians(values["phi_c"])) / g_l
    w1 = w0 - values["gmc"] * math.cos(math.radians(values["phi_c"])) / (2 * c)
    conversion = 1 + (values["mu_c"] / values["mu_o"]) ** 2 * tan_psi ** 2
    wm = 2 * math.pi * offset
    ratio = (w1 ** 2 * noise_current ** 2 * conversion
             / (2 * (4 * quality ** 2 + tan_psi ** 2) * values["a_hat"] ** 2 * g_l ** 2 * wm ** 2))
    return 10 * math.log10(ratio)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def noise_main(work):
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    values = parameters(work, 0.0)
    ratio = resistor_noise_ratio(work, temp)
    folder = run("noise", deck_text("noise.sp"), work, [f"set freq = {values['f0']:.6g}"])
    density = logged(folder, "input_noise_density")
    tank_only = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * values["g_l"])
    print("note: phase noise is a Leeson estimate from .noise of the biased core at its operating "
          "point and the tank loss, with the AM-to-PM factor of the amplitude and phase equations")
    figures = {
        "rppd_noise_ratio": ratio,
        "noise_current_pa": density * 1e12,
        "noise_factor": (density / tank_only) ** 2,
        "mu_o": values["mu_o"],
        "mu_c": values["mu_c"],
        "pn_100khz_dbc": leeson(values, density, 1e5),
        "pn_1mhz_dbc": leeson(values, density, 1e6),
        "pn_10mhz_dbc": leeson(values, density, 1e7),
    }
    report(figures)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--asym", type=float,
                        default=float(os.environ.get("SIGNOFF_ASYM", DEFAULT_ASYM)))
    parser.add_argument("--noise", action="store_true", help="the phase-noise estimate")
    args = parser.parse_args()
    work = pathlib.Path(args.dir)
    if args.noise:
        try:
            return noise_main(work)
        except (BenchError, waveform.WaveformError, OSError) as error:
            print(f"phase_noise: {error}", file=sys.stderr)
            return 1
    try:
        values = parameters(work, args.asym)
        (work / "qvco_corner.inc").write_text(model_card(values) + "\n")
        model, amp_i, amp_q = model_error(work, values)
        transistors, swing_i, swing_q = transistor_error(work, args.asym)
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if transistors == 0:
        print("model: the transistors' untrimmed error is exactly zero", file=sys.stderr)
        return 1
    agreement = 100 * abs(model - transistors) / abs(transistors)
    figures = {}
    for tank_name in ("i", "q"):
        figures.update({f"g_l_{tank_name}_ms": values[f"g_l_{tank_name}"] * 1e3,
                        f"g_core_{tank_name}_ms": values[f"g_core_{tank_name}"] * 1e3,
                        f"mu_o_{tank_name}": values[f"mu_o_{tank_name}"],
                        f"a_hat_{tank_name}_v": values[f"a_hat_{tank_name}"]})
    for name in ("qi", "iq"):
        figures.update({f"gmc_{name}_ms": values[f"gmc_{name}"] * 1e3,
                        f"mu_c_{name}": values[f"mu_c_{name}"],
                        f"phi_{name}_deg": values[f"phi_{name}"]})
    figures.update({
        "tank_q": 2 * math.pi * values["f0"] * values["c_q"] / values["g_l"],
        "coupling_ratio": values["gmc"] / values["g_l"],
        "model_amp_i_v": amp_i,
        "model_amp_q_v": amp_q,
        "transistor_amp_i_v": swing_i,
        "transistor_amp_q_v": swing_q,
        "model_error_deg": model,
        "transistor_error_deg": transistors,
        "agreement_pct": agreement,
    })
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
