// Umbraedge channel, behavioural: the pins of ue_channel, the equations of its blocks.
// Continuous time only: no cross, timer, transition, idtmod or absdelay.

`include "constants.vams"
`include "disciplines.vams"

// logistic step of x over a width w
`define step(x, w) (1.0 / (1.0 + limexp(-(x) / (w))))

module ue_channel_va(VDDA, VSSA, PD, IREF, PHA, PHB, PHC, RST_PR, EN_DET, MR, ML, SR, SL);
    inout VDDA, VSSA, PD, IREF, PHA, PHB, PHC, RST_PR, EN_DET, MR, ML, SR, SL;
    electrical VDDA, VSSA, PD, IREF, PHA, PHB, PHC, RST_PR, EN_DET, MR, ML, SR, SL;

    // states, each on a 1 pF node: edge stages, ON-set pulse timers, memories, motion nodes
    electrical s_ab, s_bc, d_ab, d_bc, x_ab, x_bc, y_ab, y_bc, m_r, m_l;

    // receptor: log slope, level at i_ref, node capacitance with the bench's photodiode
    parameter real n_ut = 0.04 from (0:inf);
    parameter real v_ph = 0.8;
    parameter real i_ref = 1n from (0:inf);
    parameter real c_ph = 400f from (0:inf);
    parameter real c_pd = 100f from [0:inf);
    parameter real vdda_ref = 1.2 from (0:inf);

    // edge stage: thresholds up and back, gain at the switching point, delay
    parameter real theta_on = 7m from (0:inf);
    parameter real theta_off = 5m from (0:inf);
    parameter real edge_gain = 1000 from (0:inf);
    parameter real t_edge = 2u from (0:inf);

    // detectors: ON-set pulse, memory and OFF widths, levels, clearing, recovery below VSSA
    parameter real t_k = 3u from (0:inf);
    parameter real w_on = 1.6m from (0:inf);
    parameter real w_off = 60u from (0:inf);
    parameter real x_peak = 1.2 from (0:inf);
    parameter real y_peak = 1.0 from (0:inf);
    parameter real y_th = 0.4 from (0:inf);
    parameter real t_clear = 1u from (0:inf);
    parameter real y_dip = -0.3 from (-inf:0);
    parameter real t_y_rec = 5u from (0:inf);

    // correlation: pull-up current, the stack's strength over it, the motion node's capacitance
    parameter real i_r = 20n from (0:inf);
    parameter real stack_ratio = 10 from (1:inf);
    parameter real c_m = 10f from (0:inf);

    // pins: equalising switches in reset, IREF's path for the host's sink, output stages
    parameter real g_rst = 1u from (0:inf);
    parameter real r_iref = 50M from (0:inf);
    parameter real r_out = 10k from (0:inf);

    real c_n, vdda, pd, en, rst;
    real v_sg, c_own, d, gain_w, tau_e, tau_d, tau_clr, r_on, r_off, r_rec, w_g;
    real rise_ab, fall_ab, rise_bc, fall_bc, e_ab, e_bc, k_ab, k_bc, g_x, g_y;
    real stack_r, stack_l;

    analog begin
        c_n = 1p;
        vdda = V(VDDA, VSSA);
        pd = `step(V(PD, VSSA) - vdda / 2, 20m);
        en = `step(V(EN_DET, VSSA) - vdda / 2, 20m);
        rst = `step(V(RST_PR, VSSA) - vdda / 2, 20m);

        // receptors: diode-connected load, I = i_ref exp((V_SG - V_SG,ref) / n U_T)
        v_sg = vdda_ref - v_ph;
        c_own = max(c_ph - c_pd, 1f);
        I(VDDA, PHA) <+ i_ref * limexp((V(VDDA, PHA) - v_sg) / n_ut);
        I(VDDA, PHB) <+ i_ref * limexp((V(VDDA, PHB) - v_sg) / n_ut);
        I(VDDA, PHC) <+ i_ref * limexp((V(VDDA, PHC) - v_sg) / n_ut);
        I(PHA, VSSA) <+ c_own * ddt(V(PHA, VSSA));
        I(PHB, VSSA) <+ c_own * ddt(V(PHB, VSSA));
        I(PHC, VSSA) <+ c_own * ddt(V(PHC, VSSA));
        I(PHA, PHB) <+ g_rst * rst * V(PHA, PHB);
        I(PHB, PHC) <+ g_rst * rst * V(PHB, PHC);

        I(VDDA, IREF) <+ V(VDDA, IREF) / r_iref;

        // edge stages: a latch on abs(V1 - V2) with thresholds theta_on and theta_off.
        // The logistic width follows the measured gain (10 to 90 % over 0.8 VDDA / gain).
        // The latch crosses one half t_edge after its threshold, and E follows it with a
        // sharp step, so that E is late by t_edge but switches within a few hundred ns.
        gain_w = 0.8 * vdda_ref / edge_gain / 4.39;
        tau_e = t_edge / ln(2.0);
        d = sqrt(pow(V(PHA, PHB), 2) + 1e-8);
        rise_ab = `step(d - theta_on, gain_w) * (1 - pd);
        fall_ab = `step(theta_off - d, gain_w) + pd;
        d = sqrt(pow(V(PHB, PHC), 2) + 1e-8);
        rise_bc = `step(d - theta_on, gain_w) * (1 - pd);
        fall_bc = `step(theta_off - d, gain_w) + pd;
        I(s_ab) <+ c_n * (ddt(V(s_ab)) - (rise_ab * (1 - V(s_ab)) - fall_ab * V(s_ab)) / tau_e);
        I(s_bc) <+ c_n * (ddt(V(s_bc)) - (rise_bc * (1 - V(s_bc)) - fall_bc * V(s_bc)) / tau_e);
        e_ab = `step(V(s_ab) - 0.5, 5m);
        e_bc = `step(V(s_bc) - 0.5, 5m);

        // ON-set pulse: E and a copy of not E that falls over tau_d, above one half for t_k
        tau_d = t_k / ln(2.0);
        I(d_ab) <+ c_n * (ddt(V(d_ab)) - (1 - e_ab - V(d_ab)) / tau_d);
        I(d_bc) <+ c_n * (ddt(V(d_bc)) - (1 - e_bc - V(d_bc)) / tau_d);
        k_ab = `step(e_ab * V(d_ab) - 0.5, 0.03);
        k_bc = `step(e_bc * V(d_bc) - 0.5, 0.03);

        // ON memory: filled to x_peak by its own pulse, emptied by the other location's
        // pulse, discharged by the saturated sink so that it reaches y_th after w_on
        r_on = (x_peak - y_th) / w_on;
        tau_clr = t_clear / ln(x_peak / y_th);
        I(x_ab) <+ c_n * (ddt(V(x_ab)) - k_ab * (x_peak - V(x_ab)) / 0.2u
                    + r_on * tanh(V(x_ab) / 20m) + k_bc * V(x_ab) / tau_clr
                    + (1 - en) * V(x_ab) / 1u);
        I(x_bc) <+ c_n * (ddt(V(x_bc)) - k_bc * (x_peak - V(x_bc)) / 0.2u
                    + r_on * tanh(V(x_bc) / 20m) + k_ab * V(x_bc) / tau_clr
                    + (1 - en) * V(x_bc) / 1u);

        // OFF detector: Y follows EB through the coupling capacitor (a rise of VDDA lifts
        // it by y_peak), the sink brings it from y_peak to y_th in w_off, and below VSSA
        // the junction clamps it at y_dip and the reversed sink returns it in t_y_rec
        r_off = (y_peak - y_th) / w_off;
        r_rec = 0.9 * abs(y_dip) / t_y_rec;
        I(y_ab) <+ c_n * (ddt(V(y_ab)) + y_peak * ddt(e_ab)
                    + (r_rec + (r_off - r_rec) * `step(V(y_ab), 5m)) * tanh(V(y_ab) / 20m)
                    - 1e8 * 20m * ln(1 + limexp((y_dip - V(y_ab)) / 20m))
                    + (1 - en) * V(y_ab) / 1u);
        I(y_bc) <+ c_n * (ddt(V(y_bc)) + y_peak * ddt(e_bc)
                    + (r_rec + (r_off - r_rec) * `step(V(y_bc), 5m)) * tanh(V(y_bc) / 20m)
                    - 1e8 * 20m * ln(1 + limexp((y_dip - V(y_bc)) / 20m))
                    + (1 - en) * V(y_bc) / 1u);

        // correlation cells: I_R pulls M up; the stack, gated by one X and one Y, sinks
        // up to stack_ratio I_R and returns it by S. Right is Y_AB with X_BC.
        w_g = 5m;
        g_x = `step(V(x_bc) - y_th, w_g);
        g_y = `step(V(y_ab) - y_th, w_g);
        stack_r = stack_ratio * i_r * g_x * g_y * tanh(V(m_r, SR) / 50m);
        g_x = `step(V(x_ab) - y_th, w_g);
        g_y = `step(V(y_bc) - y_th, w_g);
        stack_l = stack_ratio * i_r * g_x * g_y * tanh(V(m_l, SL) / 50m);

        I(VDDA, m_r) <+ i_r * tanh(V(VDDA, m_r) / 50m) + (1 - en) * V(VDDA, m_r) / 1M;
        I(VDDA, m_l) <+ i_r * tanh(V(VDDA, m_l) / 50m) + (1 - en) * V(VDDA, m_l) / 1M;
        I(m_r, VSSA) <+ c_m * ddt(V(m_r, VSSA));
        I(m_l, VSSA) <+ c_m * ddt(V(m_l, VSSA));
        I(m_r, SR) <+ stack_r;
        I(m_l, SL) <+ stack_l;

        // squaring inverters: MR high while M is below half the supply
        I(MR, VSSA) <+ (V(MR, VSSA) - vdda * `step(vdda / 2 - V(m_r, VSSA), 20m)) / r_out;
        I(ML, VSSA) <+ (V(ML, VSSA) - vdda * `step(vdda / 2 - V(m_l, VSSA), 20m)) / r_out;
    end
endmodule
