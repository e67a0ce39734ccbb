// qvco: amplitude and phase dynamics of the two coupled tanks
`include "disciplines.vams"
`include "constants.vams"

// Each tank is a parallel G_L, L, C at its own natural frequency. Each core's first-harmonic
// conductance is the third-order law g_core + G_L mu_o (1 - (A/a_hat)^2), taken through its
// value g_core and its slope at the coupled amplitude a_hat, so mu_o = -(A/2G_L) dGmo/dA there.
// With g_core = G_L this is the van der Pol term mu_o (1 - (A/alpha)^2) with alpha = a_hat. Each
// coupling pair injects Gmc(A) exp(j phi_c) times the other tank's voltage, with the compression
// Gmc(A) = gmc (1 + mu_c - mu_c (A/a_hat)^2). The I to Q link inverts and the Q to I link does
// not, so I leads Q. With the envelopes a = A exp(j theta), the slowly varying parts of the
// node equations give, for lead = theta_I - theta_Q,
//   2 C_I dA_I/dt = (Gmo_I(A_I) - G_LI) A_I + Gmc_QI(A_Q) A_Q cos(phi_QI - lead)
//   2 C_Q dA_Q/dt = (Gmo_Q(A_Q) - G_LQ) A_Q - Gmc_IQ(A_I) A_I cos(phi_IQ + lead)
//   dlead/dt = w_I - w_Q + Gmc_QI(A_Q) (A_Q/A_I) sin(phi_QI - lead) / (2 C_I)
//                        + Gmc_IQ(A_I) (A_I/A_Q) sin(phi_IQ + lead) / (2 C_Q)
// which are the amplitude and phase equations of the cross-coupled quadrature oscillator in
// absolute time, with the coupling phase added and every tank, core and link its own. Each state
// is the voltage of its own pin, held by a 1 F capacitor per time unit, so V(amp_i) is the
// differential amplitude of tank I in volts and V(lead) the lead of I over Q in radians. trim
// adds V(trim) as a fraction of c_i to tank I.

module qvco(trim, amp_i, amp_q, lead);
    input trim;
    inout amp_i, amp_q, lead;
    electrical trim, amp_i, amp_q, lead;

    parameter real l = 1.5e-9 from (0:inf);
    parameter real c_i = 0.67e-12 from (0:inf);
    parameter real c_q = 0.67e-12 from (0:inf);
    parameter real g_l_i = 3.0e-3 from (0:inf);
    parameter real g_l_q = 3.0e-3 from (0:inf);
    parameter real g_core_i = 3.0e-3 from [0:inf);
    parameter real g_core_q = 3.0e-3 from [0:inf);
    parameter real mu_o_i = 0.3;
    parameter real mu_o_q = 0.3;
    parameter real a_hat_i = 0.5 from (0:inf);
    parameter real a_hat_q = 0.5 from (0:inf);
    // links named by source and destination, QI from tank Q into tank I
    parameter real gmc_qi = 2.0e-3 from [0:inf);
    parameter real gmc_iq = 2.0e-3 from [0:inf);
    parameter real mu_c_qi = 0.1;
    parameter real mu_c_iq = 0.1;
    parameter real phi_qi = 0.0;
    parameter real phi_iq = 0.0;
    // Time unit of the state equations. It keeps the branch currents near unity.
    parameter real tunit = 1e-9 from (0:inf);
    // Floor on the amplitudes in the phase equation, far under any start-up level
    parameter real a_min = 1e-6 from (0:inf);

    real ci, cq, wi, wq, ai, aq, lead_rad, phase_qi, phase_iq;
    real core_i, core_q, cpl_qi, cpl_iq;
    real dai, daq, dlead;

    analog begin
        ci = c_i * (1 + V(trim));
        cq = c_q;
        wi = 1 / sqrt(l * ci);
        wq = 1 / sqrt(l * cq);
        ai = max(V(amp_i), a_min);
        aq = max(V(amp_q), a_min);
        lead_rad = V(lead);
        phase_qi = phi_qi * `M_PI / 180;
        phase_iq = phi_iq * `M_PI / 180;

        // core conductance above the loss
        core_i = g_core_i - g_l_i + g_l_i * mu_o_i * (1 - (ai / a_hat_i) * (ai / a_hat_i));
        core_q = g_core_q - g_l_q + g_l_q * mu_o_q * (1 - (aq / a_hat_q) * (aq / a_hat_q));

        // coupling, compressed by the source tank's amplitude
        cpl_qi = gmc_qi * (1 + mu_c_qi - mu_c_qi * (aq / a_hat_q) * (aq / a_hat_q));
        cpl_iq = gmc_iq * (1 + mu_c_iq - mu_c_iq * (ai / a_hat_i) * (ai / a_hat_i));

        dai = (core_i * V(amp_i) + cpl_qi * aq * cos(phase_qi - lead_rad)) / (2 * ci);
        daq = (core_q * V(amp_q) - cpl_iq * ai * cos(phase_iq + lead_rad)) / (2 * cq);
        dlead = wi - wq + cpl_qi * (aq / ai) * sin(phase_qi - lead_rad) / (2 * ci)
                + cpl_iq * (ai / aq) * sin(phase_iq + lead_rad) / (2 * cq);

        I(amp_i) <+ tunit * (ddt(V(amp_i)) - dai);
        I(amp_q) <+ tunit * (ddt(V(amp_q)) - daq);
        I(lead) <+ tunit * (ddt(V(lead)) - dlead);
    end
endmodule
