// qvco: amplitude and phase dynamics of the two coupled tanks
`include "disciplines.vams"
`include "constants.vams"

// Each tank is a parallel G_L, L, C at its own natural frequency. The core's first-harmonic
// conductance is the third-order law g_core + G_L mu_o (1 - (A/a_hat)^2), taken through its value
// g_core and its slope at the coupled amplitude a_hat, so mu_o = -(A/2G_L) dGmo/dA there. With
// g_core = G_L this is the van der Pol term mu_o (1 - (A/alpha)^2) with alpha = a_hat. Each
// coupling pair injects Gmc(A) exp(j phi_c) times the other tank's voltage, with the compression
// Gmc(A) = gmc (1 + mu_c - mu_c (A/a_hat)^2). The I to Q link inverts and the Q to I link does
// not, so I leads Q. With the envelopes a = A exp(j theta), the slowly varying parts of the
// node equations give, for lead = theta_I - theta_Q,
//   2 C_I dA_I/dt = (Gmo(A_I) - G_L) A_I + Gmc(A_Q) A_Q cos(phi_c - lead)
//   2 C_Q dA_Q/dt = (Gmo(A_Q) - G_L) A_Q - Gmc(A_I) A_I cos(phi_c + lead)
//   dlead/dt = w_I - w_Q + Gmc(A_Q) (A_Q/A_I) sin(phi_c - lead) / (2 C_I)
//                        + Gmc(A_I) (A_I/A_Q) sin(phi_c + lead) / (2 C_Q)
// which are the amplitude and phase equations of the cross-coupled quadrature oscillator in
// absolute time, with the coupling phase added. Each state is the voltage of its own pin, held by
// a 1 F capacitor per time unit, so V(amp_i) is the differential amplitude of tank I in volts and
// V(lead) the lead of I over Q in radians. trim adds V(trim) as a fraction of c_i to tank I.

module qvco(trim, amp_i, amp_q, lead);
    input trim;
    inout amp_i, amp_q, lead;
    electrical trim, amp_i, amp_q, lead;

    parameter real l = 1.5e-9 from (0:inf);
    parameter real c_i = 0.67e-12 from (0:inf);
    parameter real c_q = 0.67e-12 from (0:inf);
    parameter real g_l = 3.0e-3 from (0:inf);
    parameter real g_core = 3.0e-3 from [0:inf);
    parameter real mu_o = 0.3;
    parameter real gmc = 2.0e-3 from [0:inf);
    parameter real mu_c = 0.1;
    parameter real a_hat = 0.5 from (0:inf);
    parameter real phi_c = 0.0;
    // Time unit of the state equations. It keeps the branch currents near unity.
    parameter real tunit = 1e-9 from (0:inf);
    // Floor on the amplitudes in the phase equation, far under any start-up level
    parameter real a_min = 1e-6 from (0:inf);

    real ci, cq, wi, wq, ai, aq, lead_rad, phase;
    real core_i, core_q, cpl_i, cpl_q;
    real dai, daq, dlead;

    analog begin
        ci = c_i * (1 + V(trim));
        cq = c_q;
        wi = 1 / sqrt(l * ci);
        wq = 1 / sqrt(l * cq);
        ai = max(V(amp_i), a_min);
        aq = max(V(amp_q), a_min);
        lead_rad = V(lead);
        phase = phi_c * `M_PI / 180;

        // core conductance above the loss
        core_i = g_core - g_l + g_l * mu_o * (1 - (ai / a_hat) * (ai / a_hat));
        core_q = g_core - g_l + g_l * mu_o * (1 - (aq / a_hat) * (aq / a_hat));

        // coupling driven by each tank
        cpl_i = gmc * (1 + mu_c - mu_c * (ai / a_hat) * (ai / a_hat));
        cpl_q = gmc * (1 + mu_c - mu_c * (aq / a_hat) * (aq / a_hat));

        dai = (core_i * V(amp_i) + cpl_q * aq * cos(phase - lead_rad)) / (2 * ci);
        daq = (core_q * V(amp_q) - cpl_i * ai * cos(phase + lead_rad)) / (2 * cq);
        dlead = wi - wq + cpl_q * (aq / ai) * sin(phase - lead_rad) / (2 * ci)
                + cpl_i * (ai / aq) * sin(phase + lead_rad) / (2 * cq);

        I(amp_i) <+ tunit * (ddt(V(amp_i)) - dai);
        I(amp_q) <+ tunit * (ddt(V(amp_q)) - daq);
        I(lead) <+ tunit * (ddt(V(lead)) - dlead);
    end
endmodule
