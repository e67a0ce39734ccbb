"""Measurements of the model bench on records with known answers."""
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


def test_first_harmonic_gives_amplitude_and_phase():
    freq = 5e9
    t = np.linspace(0, 3e-9, 3001)
    v = 0.3 * np.cos(2 * np.pi * freq * t + 0.4) + 0.1 * np.cos(2 * np.pi * 2 * freq * t) + 1.2
    phasor = model_bench.first_harmonic(t, v, freq, 8)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_first_harmonic_sign_of_a_lagging_current():
    freq = 5e9
    t = np.linspace(0, 3e-9, 3001)
    voltage = model_bench.first_harmonic(t, np.sin(2 * np.pi * freq * t), freq, 8)
    current = model_bench.first_harmonic(t, -np.cos(2 * np.pi * freq * t), freq, 8)
    # a current lagging the voltage by 90 degrees is an inductive admittance
    assert np.angle(current / voltage) == pytest.approx(-math.pi / 2, abs=1e-3)


def test_first_harmonic_needs_enough_cycles():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(model_bench.BenchError):
        model_bench.first_harmonic(t, np.sin(2 * np.pi * 5e9 * t), 5e9, 8)


def test_resonance_of_a_parallel_tank():
    g, c, inductance = 2.7e-3, 0.65e-12, 1.5e-9
    freq = np.linspace(4e9, 6e9, 401)
    w = 2 * np.pi * freq
    found = model_bench.resonance(freq, np.full_like(freq, g), w * c - 1 / (w * inductance))
    assert found["f0"] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * c)), rel=1e-4)
    assert found["g"] == pytest.approx(g)
    assert found["c"] == pytest.approx(c, rel=2e-3)


def test_resonance_outside_the_sweep_fails():
    freq = np.linspace(4e9, 6e9, 401)
    w = 2 * np.pi * freq
    with pytest.raises(model_bench.BenchError):
        model_bench.resonance(freq, np.ones_like(freq), w * 0.2e-12 - 1 / (w * 1.5e-9))


def test_compression_of_a_cubic():
    amplitudes = np.array(model_bench.AMPLITUDES)
    g, beta = 4e-3, 6e-3
    values = g - 0.75 * beta * amplitudes ** 2
    value, mu = model_bench.compression(amplitudes, values, 0.55)
    assert value == pytest.approx(g - 0.75 * beta * 0.55 ** 2)
    assert mu == pytest.approx((g - value) / value)


def test_compression_refuses_a_negative_value():
    amplitudes = np.array(model_bench.AMPLITUDES)
    with pytest.raises(model_bench.BenchError):
        model_bench.compression(amplitudes, 1e-3 - 5e-3 * amplitudes ** 2, 0.75)


def test_compression_outside_the_drive_range_fails():
    amplitudes = np.array(model_bench.AMPLITUDES)
    with pytest.raises(model_bench.BenchError):
        model_bench.compression(amplitudes, 4e-3 - 1e-3 * amplitudes ** 2, 0.95)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_of_the_net_conductance(order):
    amplitudes = np.array(model_bench.AMPLITUDES)
    net = 0.6 - amplitudes
    if order < 0:
        # a rising net conductance has no stable amplitude
        with pytest.raises(model_bench.BenchError):
            model_bench.crossing(amplitudes, -net)
    else:
        assert model_bench.crossing(amplitudes, net) == pytest.approx(0.6)


def test_crossing_needs_exactly_one():
    amplitudes = np.array(model_bench.AMPLITUDES)
    with pytest.raises(model_bench.BenchError):
        model_bench.crossing(amplitudes, np.ones_like(amplitudes))


def test_leeson_of_the_tank_alone_without_coupling():
    inductance, c, g_l, amplitude = 1.5e-9, 0.65e-12, 2.7e-3, 0.5
    values = {"l": inductance, "c_i": c, "c_q": c, "g_l": g_l, "gmc": 0.0, "phi_c": 0.0,
              "mu_c": 0.3, "mu_o": 0.3, "a_hat": amplitude}
    current = math.sqrt(4 * 1.380649e-23 * 300 * g_l)
    w0 = 1 / math.sqrt(inductance * c)
    quality = w0 * c / g_l
    wm = 2 * math.pi * 1e6
    single = current ** 2 * w0 ** 2 / (4 * quality ** 2 * g_l ** 2 * amplitude ** 2 * wm ** 2)
    # two locked tanks halve it
    assert model_bench.leeson(values, current, 1e6) == pytest.approx(
        10 * math.log10(single / 2), abs=1e-6)


def test_leeson_rises_with_the_am_to_pm_term():
    values = {"l": 1.5e-9, "c_i": 0.65e-12, "c_q": 0.65e-12, "g_l": 2.7e-3, "gmc": 1.4e-3,
              "phi_c": 0.0, "mu_c": 0.3, "mu_o": 0.3, "a_hat": 0.5}
    linear = dict(values, mu_c=0.0)
    assert model_bench.leeson(values, 1e-11, 1e6) > model_bench.leeson(linear, 1e-11, 1e6)
    # 20 dB a decade of offset
    assert model_bench.leeson(values, 1e-11, 1e5) - model_bench.leeson(values, 1e-11, 1e6) == \
        pytest.approx(20.0)
