// esd_detector: behavioural model of the RC detector of rail_clamp, with the ports of its cell.
//
// R1 and C set the rc node; Mp1 (gate rc) and Mp2 (gate gl) in series push current from VDDH into TRIG, with
// Mp2's body on VDDH; R2, R3 and Cgl set gl from VDDL; Mn1 (gate gl) pulls TRIG down and Mn2 (gate TRIG)
// pulls gl down. Each transistor is a bulk-referenced EKV law, symmetric in source and drain, with
// drain-induced barrier lowering, mobility reduction, velocity saturation and channel-length modulation, and a
// gate charge whose channel part turns on smoothly at each end of the channel. The junctions of mid_p and of
// Mp2's drain to the n-well on VDDH are depletion charges, and the wiring capacitances between its nets come from
// the extracted detector. Every parameter is fitted or taken per corner by `fosrail model rail_clamp` into
// models/esd_detector.lib; the defaults below are placeholders of the right order, not a corner.

`include "disciplines.vams"
`include "constants.vams"

module esd_detector(VDDH, VDDL, VSS, TRIG);
    inout VDDH, VDDL, VSS, TRIG;
    electrical VDDH, VDDL, VSS, TRIG;
    electrical rc, mid_p, gl;

    // passives
    parameter real r1 = 1.4e5 from (0:inf);     // Ohm, VDDH to rc
    parameter real c = 2.5e-12 from (0:inf);    // F, rc to VSS
    parameter real r2 = 4e3 from (0:inf);       // Ohm, VDDL to gl
    parameter real r3 = 5e4 from (0:inf);       // Ohm, gl to VSS
    parameter real cgl = 7e-13 from (0:inf);    // F, gl to VSS

    // Mp1
    parameter real mp1_beta = 1e-3 from (0:inf);      // A/V^2, W/L included
    parameter real mp1_vto = 0.7 from (-2:3);         // V
    parameter real mp1_gamma = 0.5 from [0:6];        // V^0.5
    parameter real mp1_phi = 0.8 from (0.05:6);       // V
    parameter real mp1_theta = 0.1 from [0:10];       // 1/V, mobility reduction
    parameter real mp1_theta2 = 0 from [0:10];        // 1/V^2, its second order
    parameter real mp1_vsat = 0.1 from [0:10];        // 1/V, velocity saturation
    parameter real mp1_lambda = 0.01 from [0:1];      // 1/V, channel-length modulation
    parameter real mp1_sigma = 0 from [0:1];          // drain-induced barrier lowering, V/V
    parameter real mp1_cgs0 = 1e-15 from [0:inf);     // F, gate to source outside the channel
    parameter real mp1_cgd0 = 1e-15 from [0:inf);     // F, gate to drain outside the channel
    parameter real mp1_cgb0 = 0 from [0:inf);         // F, gate to bulk
    parameter real mp1_cch = 1e-14 from [0:inf);      // F, the channel, half to each end
    parameter real mp1_vtc = 0.7 from (-2:3);         // V, where the channel's charge turns on
    parameter real mp1_swc = 0.1 from (0:2);          // V, how sharply

    // Mp2
    parameter real mp2_beta = 1e-3 from (0:inf);      // A/V^2, W/L included
    parameter real mp2_vto = 0.7 from (-2:3);         // V
    parameter real mp2_gamma = 0.5 from [0:6];        // V^0.5
    parameter real mp2_phi = 0.8 from (0.05:6);       // V
    parameter real mp2_theta = 0.1 from [0:10];       // 1/V, mobility reduction
    parameter real mp2_theta2 = 0 from [0:10];        // 1/V^2, its second order
    parameter real mp2_vsat = 0.1 from [0:10];        // 1/V, velocity saturation
    parameter real mp2_lambda = 0.01 from [0:1];      // 1/V, channel-length modulation
    parameter real mp2_sigma = 0 from [0:1];          // drain-induced barrier lowering, V/V
    parameter real mp2_cgs0 = 1e-15 from [0:inf);     // F, gate to source outside the channel
    parameter real mp2_cgd0 = 1e-15 from [0:inf);     // F, gate to drain outside the channel
    parameter real mp2_cgb0 = 0 from [0:inf);         // F, gate to bulk
    parameter real mp2_cch = 1e-14 from [0:inf);      // F, the channel, half to each end
    parameter real mp2_vtc = 0.7 from (-2:3);         // V, where the channel's charge turns on
    parameter real mp2_swc = 0.1 from (0:2);          // V, how sharply

    // Mn1
    parameter real mn1_beta = 1e-3 from (0:inf);      // A/V^2, W/L included
    parameter real mn1_vto = 0.7 from (-2:3);         // V
    parameter real mn1_gamma = 0.5 from [0:6];        // V^0.5
    parameter real mn1_phi = 0.8 from (0.05:6);       // V
    parameter real mn1_theta = 0.1 from [0:10];       // 1/V, mobility reduction
    parameter real mn1_theta2 = 0 from [0:10];        // 1/V^2, its second order
    parameter real mn1_vsat = 0.1 from [0:10];        // 1/V, velocity saturation
    parameter real mn1_lambda = 0.01 from [0:1];      // 1/V, channel-length modulation
    parameter real mn1_sigma = 0 from [0:1];          // drain-induced barrier lowering, V/V
    parameter real mn1_cgs0 = 1e-15 from [0:inf);     // F, gate to source outside the channel
    parameter real mn1_cgd0 = 1e-15 from [0:inf);     // F, gate to drain outside the channel
    parameter real mn1_cgb0 = 0 from [0:inf);         // F, gate to bulk
    parameter real mn1_cch = 1e-14 from [0:inf);      // F, the channel, half to each end
    parameter real mn1_vtc = 0.7 from (-2:3);         // V, where the channel's charge turns on
    parameter real mn1_swc = 0.1 from (0:2);          // V, how sharply

    // Mn2
    parameter real mn2_beta = 1e-3 from (0:inf);      // A/V^2, W/L included
    parameter real mn2_vto = 0.7 from (-2:3);         // V
    parameter real mn2_gamma = 0.5 from [0:6];        // V^0.5
    parameter real mn2_phi = 0.8 from (0.05:6);       // V
    parameter real mn2_theta = 0.1 from [0:10];       // 1/V, mobility reduction
    parameter real mn2_theta2 = 0 from [0:10];        // 1/V^2, its second order
    parameter real mn2_vsat = 0.1 from [0:10];        // 1/V, velocity saturation
    parameter real mn2_lambda = 0.01 from [0:1];      // 1/V, channel-length modulation
    parameter real mn2_sigma = 0 from [0:1];          // drain-induced barrier lowering, V/V
    parameter real mn2_cgs0 = 1e-15 from [0:inf);     // F, gate to source outside the channel
    parameter real mn2_cgd0 = 1e-15 from [0:inf);     // F, gate to drain outside the channel
    parameter real mn2_cgb0 = 0 from [0:inf);         // F, gate to bulk
    parameter real mn2_cch = 1e-14 from [0:inf);      // F, the channel, half to each end
    parameter real mn2_vtc = 0.7 from (-2:3);         // V, where the channel's charge turns on
    parameter real mn2_swc = 0.1 from (0:2);          // V, how sharply

    // mid_p (Mp1's drain and Mp2's source) and TRIG (Mp2's drain) to the n-well on VDDH
    parameter real jmid_cj0 = 1e-14 from [0:inf);      // F at zero bias
    parameter real jmid_pb = 0.7 from (0.1:3);         // V
    parameter real jmid_mj = 0.4 from (0:0.95);        // grading
    parameter real jtrig_cj0 = 1e-14 from [0:inf);      // F at zero bias
    parameter real jtrig_pb = 0.7 from (0.1:3);         // V
    parameter real jtrig_mj = 0.4 from (0:0.95);        // grading

    // wiring capacitance between every two nets of the extracted detector (F)
    parameter real w_vddh_vddl = 0 from [0:inf);
    parameter real w_vddh_vss = 0 from [0:inf);
    parameter real w_vddh_trig = 0 from [0:inf);
    parameter real w_vddh_rc = 0 from [0:inf);
    parameter real w_vddh_mid_p = 0 from [0:inf);
    parameter real w_vddh_gl = 0 from [0:inf);
    parameter real w_vddl_vss = 0 from [0:inf);
    parameter real w_vddl_trig = 0 from [0:inf);
    parameter real w_vddl_rc = 0 from [0:inf);
    parameter real w_vddl_mid_p = 0 from [0:inf);
    parameter real w_vddl_gl = 0 from [0:inf);
    parameter real w_vss_trig = 0 from [0:inf);
    parameter real w_vss_rc = 0 from [0:inf);
    parameter real w_vss_mid_p = 0 from [0:inf);
    parameter real w_vss_gl = 0 from [0:inf);
    parameter real w_trig_rc = 0 from [0:inf);
    parameter real w_trig_mid_p = 0 from [0:inf);
    parameter real w_trig_gl = 0 from [0:inf);
    parameter real w_rc_mid_p = 0 from [0:inf);
    parameter real w_rc_gl = 0 from [0:inf);
    parameter real w_mid_p_gl = 0 from [0:inf);

    // stable ln(1 + exp(x))
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // |x| rounded off within 10 mV of zero
    analog function real smooth_abs;
        input x;
        real x;
        begin
            smooth_abs = sqrt(x * x + 1e-4) - 1e-2;
        end
    endfunction

    // drain current of an n-type channel from its bulk-referenced voltages; the p-type devices pass their
    // voltages negated
    analog function real ekv;
        input vg, vs, vd, beta, vto, gamma, phi, theta, theta2, vsat, lambda, sigma, ut;
        real vg, vs, vd, beta, vto, gamma, phi, theta, theta2, vsat, lambda, sigma, ut;
        real vgp, vp, n, qf, qr, qm;
        begin
            vgp = vg + sigma * smooth_abs(vd - vs) - vto + phi + gamma * sqrt(phi);
            vgp = 0.5 * (vgp + sqrt(vgp * vgp + 16 * ut * ut));
            vp = vgp - phi - gamma * (sqrt(vgp + 0.25 * gamma * gamma) - 0.5 * gamma);
            n = 1 + gamma / (2 * sqrt(phi + vp + 4 * ut));
            qf = 2 * ut * softplus((vp - vs) / (2 * ut));
            qr = 2 * ut * softplus((vp - vd) / (2 * ut));
            qm = 0.5 * (qf + qr);
            ekv = 0.5 * n * beta * (qf * qf - qr * qr) * (1 + lambda * smooth_abs(vd - vs))
                  / ((1 + theta * qm + theta2 * qm * qm) * (1 + vsat * smooth_abs(qf - qr)));
        end
    endfunction

    // charge of one end of the gate: the overlap, and half the channel once vge (gate over that end) passes vtc
    analog function real gate_end;
        input vge, c0, cch, vtc, swc;
        real vge, c0, cch, vtc, swc;
        begin
            gate_end = c0 * vge + 0.5 * cch * swc * softplus((vge - vtc) / swc);
        end
    endfunction

    // depletion charge of a junction under reverse bias v, continued linearly in capacitance past half pb forward
    analog function real depletion;
        input v, cj0, pb, mj;
        real v, cj0, pb, mj, knee, c_knee;
        begin
            knee = -0.5 * pb;
            if (v > knee)
                depletion = cj0 * pb / (1 - mj) * (pow(1 + v / pb, 1 - mj) - 1);
            else begin
                c_knee = cj0 * pow(0.5, -mj);
                depletion = cj0 * pb / (1 - mj) * (pow(0.5, 1 - mj) - 1) + c_knee * (v - knee)
                            - 0.5 * c_knee * mj / (0.5 * pb) * (v - knee) * (v - knee);
            end
        end
    endfunction

    real ut;

    analog begin
        ut = $vt;

        // passives
        I(VDDH, rc) <+ V(VDDH, rc) / r1;
        I(rc, VSS) <+ ddt(c * V(rc, VSS));
        I(VDDL, gl) <+ V(VDDL, gl) / r2;
        I(gl, VSS) <+ V(gl, VSS) / r3 + ddt(cgl * V(gl, VSS));

        // Mp1: source and bulk VDDH, gate rc, drain mid_p
        I(VDDH, mid_p) <+ ekv(V(VDDH, rc), 0, V(VDDH, mid_p), mp1_beta, mp1_vto, mp1_gamma, mp1_phi,
                              mp1_theta, mp1_theta2, mp1_vsat, mp1_lambda, mp1_sigma, ut);
        I(VDDH, rc) <+ ddt(gate_end(V(VDDH, rc), mp1_cgs0 + mp1_cgb0, mp1_cch, mp1_vtc, mp1_swc));
        I(mid_p, rc) <+ ddt(gate_end(V(mid_p, rc), mp1_cgd0, mp1_cch, mp1_vtc, mp1_swc));

        // Mp2: source mid_p, gate gl, drain TRIG, bulk VDDH
        I(mid_p, TRIG) <+ ekv(V(VDDH, gl), V(VDDH, mid_p), V(VDDH, TRIG), mp2_beta, mp2_vto, mp2_gamma, mp2_phi,
                              mp2_theta, mp2_theta2, mp2_vsat, mp2_lambda, mp2_sigma, ut);
        I(mid_p, gl) <+ ddt(gate_end(V(mid_p, gl), mp2_cgs0, mp2_cch, mp2_vtc, mp2_swc));
        I(TRIG, gl) <+ ddt(gate_end(V(TRIG, gl), mp2_cgd0, mp2_cch, mp2_vtc, mp2_swc));
        I(VDDH, gl) <+ ddt(mp2_cgb0 * V(VDDH, gl));

        // Mn1: drain TRIG, gate gl, source and bulk VSS
        I(TRIG, VSS) <+ ekv(V(gl, VSS), 0, V(TRIG, VSS), mn1_beta, mn1_vto, mn1_gamma, mn1_phi,
                              mn1_theta, mn1_theta2, mn1_vsat, mn1_lambda, mn1_sigma, ut);
        I(gl, VSS) <+ ddt(gate_end(V(gl, VSS), mn1_cgs0 + mn1_cgb0, mn1_cch, mn1_vtc, mn1_swc));
        I(gl, TRIG) <+ ddt(gate_end(V(gl, TRIG), mn1_cgd0, mn1_cch, mn1_vtc, mn1_swc));

        // Mn2: drain gl, gate TRIG, source and bulk VSS
        I(gl, VSS) <+ ekv(V(TRIG, VSS), 0, V(gl, VSS), mn2_beta, mn2_vto, mn2_gamma, mn2_phi,
                              mn2_theta, mn2_theta2, mn2_vsat, mn2_lambda, mn2_sigma, ut);
        I(TRIG, VSS) <+ ddt(gate_end(V(TRIG, VSS), mn2_cgs0 + mn2_cgb0, mn2_cch, mn2_vtc, mn2_swc));
        I(TRIG, gl) <+ ddt(gate_end(V(TRIG, gl), mn2_cgd0, mn2_cch, mn2_vtc, mn2_swc));

        // junctions to the n-well
        I(VDDH, mid_p) <+ ddt(depletion(V(VDDH, mid_p), jmid_cj0, jmid_pb, jmid_mj));
        I(VDDH, TRIG) <+ ddt(depletion(V(VDDH, TRIG), jtrig_cj0, jtrig_pb, jtrig_mj));

        // wiring
        I(VDDH, VDDL) <+ ddt(w_vddh_vddl * V(VDDH, VDDL));
        I(VDDH, VSS) <+ ddt(w_vddh_vss * V(VDDH, VSS));
        I(VDDH, TRIG) <+ ddt(w_vddh_trig * V(VDDH, TRIG));
        I(VDDH, rc) <+ ddt(w_vddh_rc * V(VDDH, rc));
        I(VDDH, mid_p) <+ ddt(w_vddh_mid_p * V(VDDH, mid_p));
        I(VDDH, gl) <+ ddt(w_vddh_gl * V(VDDH, gl));
        I(VDDL, VSS) <+ ddt(w_vddl_vss * V(VDDL, VSS));
        I(VDDL, TRIG) <+ ddt(w_vddl_trig * V(VDDL, TRIG));
        I(VDDL, rc) <+ ddt(w_vddl_rc * V(VDDL, rc));
        I(VDDL, mid_p) <+ ddt(w_vddl_mid_p * V(VDDL, mid_p));
        I(VDDL, gl) <+ ddt(w_vddl_gl * V(VDDL, gl));
        I(VSS, TRIG) <+ ddt(w_vss_trig * V(VSS, TRIG));
        I(VSS, rc) <+ ddt(w_vss_rc * V(VSS, rc));
        I(VSS, mid_p) <+ ddt(w_vss_mid_p * V(VSS, mid_p));
        I(VSS, gl) <+ ddt(w_vss_gl * V(VSS, gl));
        I(TRIG, rc) <+ ddt(w_trig_rc * V(TRIG, rc));
        I(TRIG, mid_p) <+ ddt(w_trig_mid_p * V(TRIG, mid_p));
        I(TRIG, gl) <+ ddt(w_trig_gl * V(TRIG, gl));
        I(rc, mid_p) <+ ddt(w_rc_mid_p * V(rc, mid_p));
        I(rc, gl) <+ ddt(w_rc_gl * V(rc, gl));
        I(mid_p, gl) <+ ddt(w_mid_p_gl * V(mid_p, gl));
    end
endmodule
