"""The Verilog-A model against the closed-form results of the amplitude and phase equations."""
import math
import pathlib
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "qvco.osdi"

# A van der Pol pair well inside the quasi-sinusoidal condition mu_o / Q <= 0.1, at Q = 14
L = 1.5e-9
C = 0.67e-12
G_L = 1.5e-3
MU_O = 0.3
ALPHA = 0.5


def steady(tmp_path, card, trim=0.0):
    """Final amplitudes and quadrature error (radians) of one model run."""
    assert OSDI.exists(), f"{OSDI} is missing (make model)"
    deck = f"""qvco test
.model pair qvco {card}
Vtrim trim 0 {trim}
N1 trim ai aq lead pair
.ic v(ai)=0.02 v(aq)=0.02 v(lead)=1.5708
.control
pre_osdi {OSDI}
tran 10p 120n 0 10p uic
set wr_singlescale
set wr_vecnames
wrdata out.txt v(ai) v(aq) v(lead)
.endc
.end
"""
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(tmp_path / "out.txt", skiprows=1)
    final = table[table[:, 0] > table[-1, 0] - 10e-9]
    assert np.ptp(final[:, 3]) < 1e-6, "the model has not settled"
    return final[:, 1].mean(), final[:, 2].mean(), final[:, 3].mean() - math.pi / 2


def card(gmc, mu_c, phi_c=0.0, c_i=C, g_core=G_L, mu_o=MU_O, a_hat=ALPHA):
    """A symmetric pair: both tanks, cores and links alike."""
    text = f"l={L} c_i={c_i} c_q={C}"
    for tank in ("i", "q"):
        text += f" g_l_{tank}={G_L} g_core_{tank}={g_core} mu_o_{tank}={mu_o} a_hat_{tank}={a_hat}"
    for link in ("qi", "iq"):
        text += f" gmc_{link}={gmc} mu_c_{link}={mu_c} phi_{link}={phi_c}"
    return text


def test_free_running_amplitude_is_the_single_oscillators(tmp_path):
    # A van der Pol core g - (3/4) beta A^2, described through its value and slope at 0.4 V, must
    # settle alone at alpha = sqrt(4 (g - G_L) / (3 beta)) = 0.5 V.
    g = G_L * (1 + MU_O)
    beta = 4 * (g - G_L) / (3 * ALPHA ** 2)
    at = 0.4
    value = g - 0.75 * beta * at ** 2
    mu_o = 0.75 * beta * at ** 2 / G_L
    amp_i, amp_q, _ = steady(tmp_path, card(gmc=0.0, mu_c=0.0, g_core=value, mu_o=mu_o, a_hat=at))
    expected = math.sqrt(4 * (g - G_L) / (3 * beta))
    assert amp_i == pytest.approx(expected, rel=1e-3)
    assert amp_q == pytest.approx(expected, rel=1e-3)


def test_symmetric_pair_is_in_quadrature(tmp_path):
    amp_i, amp_q, error = steady(tmp_path, card(gmc=1.5e-3, mu_c=0.2, phi_c=30.0))
    assert abs(error) < 1e-6
    assert amp_i == pytest.approx(amp_q, rel=1e-6)


def closed_form(asymmetry, zeta, mu_c):
    """sin of the phase error for a capacitor asymmetry alone, with lambda of the nonlinearities.

    The closed form drops the ratio of the two tanks' capacitances from their phase slopes, an
    error of about zeta / Q, so the cases below keep zeta / Q under 0.05.
    """
    quality = math.sqrt(C / L) / G_L
    k_ratio = (mu_c / (1 + mu_c)) / (MU_O / (1 + MU_O))
    lam = k_ratio * MU_O / (1 + (1 - k_ratio) * MU_O)
    return -MU_O / (1 - lam) * asymmetry * quality / (2 * zeta ** 2)


@pytest.mark.parametrize("asymmetry", [0.001, 0.002, 0.004])
@pytest.mark.parametrize("zeta,mu_c", [(0.3, 0.1), (0.6, 0.3)])
def test_phase_error_follows_the_closed_form(tmp_path, asymmetry, zeta, mu_c):
    _, _, error = steady(tmp_path, card(gmc=zeta * G_L, mu_c=mu_c, c_i=C * (1 + asymmetry)))
    expected = closed_form(asymmetry, zeta, mu_c)
    assert error < 0, "more capacitance on tank I must lower its lead"
    assert math.sin(error) == pytest.approx(expected, rel=0.06)


def test_links_are_their_own(tmp_path):
    # A stronger link on one side moves the error one way, and on the other side the other way
    base = card(gmc=0.5 * G_L, mu_c=0.15, phi_c=30.0)
    _, _, even = steady(tmp_path, base)
    _, _, strong_qi = steady(tmp_path, base.replace(f"gmc_qi={0.5 * G_L}", f"gmc_qi={0.55 * G_L}"))
    _, _, strong_iq = steady(tmp_path, base.replace(f"gmc_iq={0.5 * G_L}", f"gmc_iq={0.55 * G_L}"))
    assert abs(even) < 1e-6
    assert strong_qi * strong_iq < 0, "the two links must move the error in opposite directions"


def test_trim_pin_moves_tank_i_like_its_capacitance(tmp_path):
    _, _, by_pin = steady(tmp_path, card(gmc=0.5 * G_L, mu_c=0.15), trim=0.004)
    _, _, by_card = steady(tmp_path, card(gmc=0.5 * G_L, mu_c=0.15, c_i=C * 1.004))
    assert by_pin == pytest.approx(by_card, rel=1e-6)
