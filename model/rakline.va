// Rakline column buffer, behavioural model for OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module rakline(VDD, VSS, IBIAS, IN, OUT);
    inout VDD, VSS, IBIAS, IN, OUT;
    electrical VDD, VSS, IBIAS, IN, OUT;
    electrical OUT1, GP, GN, VGP, VGN, SDP, SDN, SLP, SLN;

    // input pairs, each a three-way split of its tail between its two gates and its tail switch
    parameter real tail_n = 2e-6;            // A, NMOS pair tail
    parameter real slope_n = 0.1;            // V, width of its split
    parameter real switch_n = 1.0;           // V, level of its tail switch
    parameter real tail_p = 2e-6;            // A, PMOS pair tail
    parameter real slope_p = 0.1;            // V
    parameter real switch_p = 1.0;           // V, below VDD
    parameter real fold_top = 3e-6;          // A, fold source into GP
    parameter real fold_bottom = 3e-6;       // A, summing mirror out of GN
    parameter real clip = 0.2e-6;            // A, knee of the summing side's cut-off

    // GP and GN with the floating control between them
    parameter real v_top = 0.1;              // V, headroom of the top cascode below VDD
    parameter real v_bottom = 0.1;           // V, headroom of the bottom cascode above VSS
    parameter real g_gp = 1e-6;              // S, rest load of GP
    parameter real i_load_gp = 0.3e-6;       // A, the most that it carries
    parameter real g_gn = 1e-6;              // S, rest load of GN
    parameter real i_load_gn = 0.3e-6;       // A
    parameter real gp_rest = 2.2;            // V
    parameter real gn_rest = 0.9;            // V
    parameter real k_float_p = 50e-6;        // A/V2, floating PMOS
    parameter real on_float_p = 1.3;         // V, its gate plus threshold, below VDD
    parameter real s_float_p = 0.1;          // V
    parameter real k_float_n = 50e-6;        // A/V2, floating NMOS
    parameter real on_float_n = 1.5;         // V, its gate less threshold
    parameter real s_float_n = 0.1;          // V

    // comparators, each a PMOS on GP and an NMOS on GN into a diode with a source resistor
    parameter real k_push_p = 500e-6;        // A/V2, with vt, s and the three below for every device
    parameter real vt_push_p = 0.8;          // V
    parameter real s_push_p = 0.1;           // V
    parameter real theta_push_p = 0.1;       // 1/V, fall of mobility with overdrive
    parameter real clm_push_p = 0.05;        // 1/V, channel-length modulation
    parameter real vsat_push_p = 2.0;        // V, velocity saturation
    parameter real eta_push_p = 0.02;        // V/V, threshold lowered per volt of drain
    parameter real knee_push_p = 4;          // sharpness of the knee into saturation
    parameter real k_push_n = 200e-6;
    parameter real vt_push_n = 0.8;
    parameter real s_push_n = 0.1;
    parameter real theta_push_n = 0.1;
    parameter real clm_push_n = 0.05;
    parameter real vsat_push_n = 2.0;
    parameter real eta_push_n = 0.02;
    parameter real knee_push_n = 4;
    parameter real k_push_d = 2e-3;
    parameter real vt_push_d = 0.8;
    parameter real s_push_d = 0.1;
    parameter real theta_push_d = 0.1;
    parameter real clm_push_d = 0.05;
    parameter real vsat_push_d = 2.0;
    parameter real eta_push_d = 0.02;
    parameter real knee_push_d = 4;
    parameter real r_push_d = 1e3;           // ohm
    parameter real k_pull_p = 300e-6;
    parameter real vt_pull_p = 0.8;
    parameter real s_pull_p = 0.1;
    parameter real theta_pull_p = 0.1;
    parameter real clm_pull_p = 0.05;
    parameter real vsat_pull_p = 2.0;
    parameter real eta_pull_p = 0.02;
    parameter real knee_pull_p = 4;
    parameter real k_pull_n = 500e-6;
    parameter real vt_pull_n = 0.8;
    parameter real s_pull_n = 0.1;
    parameter real theta_pull_n = 0.1;
    parameter real clm_pull_n = 0.05;
    parameter real vsat_pull_n = 2.0;
    parameter real eta_pull_n = 0.02;
    parameter real knee_pull_n = 4;
    parameter real k_pull_d = 2e-3;
    parameter real vt_pull_d = 0.8;
    parameter real s_pull_d = 0.1;
    parameter real theta_pull_d = 0.1;
    parameter real clm_pull_d = 0.05;
    parameter real vsat_pull_d = 2.0;
    parameter real eta_pull_d = 0.02;
    parameter real knee_pull_d = 4;
    parameter real r_pull_d = 1.3e3;

    // output stages
    parameter real k_drive_p = 3e-3;
    parameter real vt_drive_p = 0.8;
    parameter real s_drive_p = 0.1;
    parameter real theta_drive_p = 0.1;
    parameter real clm_drive_p = 0.05;
    parameter real vsat_drive_p = 2.0;
    parameter real eta_drive_p = 0.02;
    parameter real knee_drive_p = 4;
    parameter real k_drive_n = 3e-3;
    parameter real vt_drive_n = 0.8;
    parameter real s_drive_n = 0.1;
    parameter real theta_drive_n = 0.1;
    parameter real clm_drive_n = 0.05;
    parameter real vsat_drive_n = 2.0;
    parameter real eta_drive_n = 0.02;
    parameter real knee_drive_n = 4;
    parameter real k_loop_p = 500e-6;
    parameter real vt_loop_p = 0.8;
    parameter real s_loop_p = 0.1;
    parameter real theta_loop_p = 0.1;
    parameter real clm_loop_p = 0.05;
    parameter real vsat_loop_p = 2.0;
    parameter real eta_loop_p = 0.02;
    parameter real knee_loop_p = 4;
    parameter real r_loop_p = 2.2e3;
    parameter real k_loop_n = 500e-6;
    parameter real vt_loop_n = 0.8;
    parameter real s_loop_n = 0.1;
    parameter real theta_loop_n = 0.1;
    parameter real clm_loop_n = 0.05;
    parameter real vsat_loop_n = 2.0;
    parameter real eta_loop_n = 0.02;
    parameter real knee_loop_n = 4;
    parameter real r_loop_n = 2.2e3;

    // capacitances
    parameter real c_gp = 100e-15;           // F, GP to VSS
    parameter real c_gn = 150e-15;           // F, GN to VSS
    parameter real c_fold_top = 0;           // F, top fold node's share of GP near VDD
    parameter real edge_top = 3.0;           // V, where it is half handed over
    parameter real w_top = 0.05;             // V, over how much
    parameter real c_fold_bottom = 0;        // F, bottom fold node's share of GN near VSS
    parameter real edge_bottom = 0.3;        // V
    parameter real w_bottom = 0.05;          // V
    parameter real c_float = 15e-15;         // F, GP to GN
    parameter real c_miller_push = 35e-15;   // F, VGP to GN
    parameter real c_miller_pull = 35e-15;   // F, VGN to GP
    parameter real c_feedback = 35e-15;      // F, OUT1 into GN through Cf and the summing mirror
    parameter real c_vgp = 110e-15;          // F, VGP to VSS
    parameter real c_vgn = 70e-15;           // F, VGN to VSS
    parameter real c_out1 = 250e-15;         // F, OUT1 to VSS
    parameter real c_in = 250e-15;           // F, IN to VSS

    // passives and supply
    parameter real r_comp = 15e3;            // ohm, Rc from OUT1 to OUT
    parameter real r_ibias = 990e3;          // ohm, IBIAS to VSS
    parameter real i_quiescent = 10e-6;      // A, VDD to VSS besides the branches below

    // Square-law channel charge with a smooth weak-inversion tail. A device carries
    // k (channel(source side) - channel(drain side)), so it is saturated, in triode or
    // reversed by the same expression.
    analog function real channel;
        input v, s;
        real v, s, x;
        begin
            x = v / s;
            if (x > 40)
                channel = 0.5 * v * v;
            else
                channel = 0.5 * pow(s * ln(1 + exp(x)), 2);
        end
    endfunction

    analog function real overdrive;
        input v, s;
        real v, s, x;
        begin
            x = v / s;
            if (x > 40)
                overdrive = v;
            else
                overdrive = s * ln(1 + exp(x));
        end
    endfunction

    // drain current, with the mobility falling by theta per volt of overdrive, the channel
    // shortening by clm per volt from drain to source, the saturation voltage shortened by
    // vsat as velocity saturation does, the threshold lowered by eta per volt from drain to
    // source, and the knee into saturation as sharp as knee
    analog function real drain;
        input k, theta, clm, vsat, eta, knee, s, forward, reverse;
        real k, theta, clm, vsat, eta, knee, s, forward, reverse, vds, lowered, vov, vdsat, effective;
        begin
            vds = forward - reverse;
            lowered = forward + eta * abs(vds);
            vov = overdrive(lowered, s);
            vdsat = vov * vsat / (vov + vsat) + s;
            effective = vds / pow(1 + pow(abs(vds) / vdsat, knee), 1 / knee);
            drain = k * (channel(lowered, s) - channel(lowered - effective, s)) * (1 + clm * abs(vds))
                / (1 + theta * vov);
        end
    endfunction

    analog function real share;
        input mine, other, tail;
        real mine, other, tail, top;
        begin
            top = max(max(mine, other), tail);
            share = (exp(mine - top) + 0.5 * exp(tail - top))
                / (exp(mine - top) + exp(other - top) + exp(tail - top));
        end
    endfunction

    real vdd, gp, gn, vgp, vgn, i_n1, i_n2, i_p1, i_p2, sum, i_top, i_bottom;

    analog begin
        vdd = V(VDD, VSS);
        gp = V(GP, VSS);
        gn = V(GN, VSS);
        vgp = V(VGP, VSS);
        vgn = V(VGN, VSS);

        // input pairs
        i_n1 = tail_n * share(V(IN, VSS) / slope_n, V(OUT1, VSS) / slope_n, switch_n / slope_n);
        i_n2 = tail_n - i_n1;
        i_p1 = tail_p * share(V(VDD, IN) / slope_p, V(VDD, OUT1) / slope_p, switch_p / slope_p);
        i_p2 = tail_p - i_p1;

        // folds into GP and out of GN
        // The cascodes' headroom limits the fold sources, not the pairs' share of them.
        i_top = fold_top * tanh((vdd - gp) / v_top) - i_n2;
        sum = fold_bottom * tanh(gn / v_bottom) - i_n1 + i_p1 - i_p2;
        i_bottom = clip * ln(1 + exp(sum / clip));
        I(VDD, GP) <+ i_top;
        I(GN, VSS) <+ i_bottom;
        I(GP, VSS) <+ i_load_gp * tanh(g_gp * (gp - gp_rest) / i_load_gp);
        I(GN, VSS) <+ i_load_gn * tanh(g_gn * (gn - gn_rest) / i_load_gn);

        // floating control
        I(GP, GN) <+ drain(k_float_p, 0, 0, 1e3, 0, 4, s_float_p, gp - vdd + on_float_p, gn - vdd + on_float_p);
        I(GP, GN) <+ drain(k_float_n, 0, 0, 1e3, 0, 4, s_float_n, on_float_n - gn, on_float_n - gp);

        // push comparator into VGP
        I(VDD, VGP) <+ drain(k_push_p, theta_push_p, clm_push_p, vsat_push_p, eta_push_p, knee_push_p, s_push_p, vdd - gp - vt_push_p, vgp - gp - vt_push_p);
        I(VGP, VSS) <+ drain(k_push_n, theta_push_n, clm_push_n, vsat_push_n, eta_push_n, knee_push_n, s_push_n, gn - vt_push_n, gn - vgp - vt_push_n);
        I(SDP, VGP) <+ drain(k_push_d, theta_push_d, clm_push_d, vsat_push_d, eta_push_d, knee_push_d, s_push_d, V(SDP, VGP) - vt_push_d, -vt_push_d);
        I(VDD, SDP) <+ V(VDD, SDP) / r_push_d;

        // pull comparator into VGN
        I(VDD, VGN) <+ drain(k_pull_p, theta_pull_p, clm_pull_p, vsat_pull_p, eta_pull_p, knee_pull_p, s_pull_p, vdd - gp - vt_pull_p, vgn - gp - vt_pull_p);
        I(VGN, VSS) <+ drain(k_pull_n, theta_pull_n, clm_pull_n, vsat_pull_n, eta_pull_n, knee_pull_n, s_pull_n, gn - vt_pull_n, gn - vgn - vt_pull_n);
        I(VGN, SDN) <+ drain(k_pull_d, theta_pull_d, clm_pull_d, vsat_pull_d, eta_pull_d, knee_pull_d, s_pull_d, V(VGN, SDN) - vt_pull_d, -vt_pull_d);
        I(SDN, VSS) <+ V(SDN, VSS) / r_pull_d;

        // drive stage
        I(VDD, OUT) <+ drain(k_drive_p, theta_drive_p, clm_drive_p, vsat_drive_p, eta_drive_p, knee_drive_p, s_drive_p, vdd - vgp - vt_drive_p,
            V(OUT, VSS) - vgp - vt_drive_p);
        I(OUT, VSS) <+ drain(k_drive_n, theta_drive_n, clm_drive_n, vsat_drive_n, eta_drive_n, knee_drive_n, s_drive_n, vgn - vt_drive_n,
            vgn - V(OUT, VSS) - vt_drive_n);

        // loop stage under its source resistors
        I(SLP, OUT1) <+ drain(k_loop_p, theta_loop_p, clm_loop_p, vsat_loop_p, eta_loop_p, knee_loop_p, s_loop_p, V(SLP, VGP) - vt_loop_p,
            V(OUT1, VGP) - vt_loop_p);
        I(VDD, SLP) <+ V(VDD, SLP) / r_loop_p;
        I(OUT1, SLN) <+ drain(k_loop_n, theta_loop_n, clm_loop_n, vsat_loop_n, eta_loop_n, knee_loop_n, s_loop_n, V(VGN, SLN) - vt_loop_n,
            V(VGN, OUT1) - vt_loop_n);
        I(SLN, VSS) <+ V(SLN, VSS) / r_loop_n;

        // capacitances
        I(GP, VSS) <+ ddt(c_gp * gp + c_fold_top * overdrive(gp - edge_top, w_top));
        I(GN, VSS) <+ ddt(c_gn * gn - c_fold_bottom * overdrive(edge_bottom - gn, w_bottom));
        I(GP, GN) <+ c_float * ddt(V(GP, GN));
        I(VGP, GN) <+ c_miller_push * ddt(V(VGP, GN));
        I(VGN, GP) <+ c_miller_pull * ddt(V(VGN, GP));
        I(GN, VSS) <+ c_feedback * ddt(V(OUT1, VSS));
        I(VGP, VSS) <+ c_vgp * ddt(vgp);
        I(VGN, VSS) <+ c_vgn * ddt(vgn);
        I(OUT1, VSS) <+ c_out1 * ddt(V(OUT1, VSS));
        I(IN, VSS) <+ c_in * ddt(V(IN, VSS));

        // passives and supply
        I(OUT1, OUT) <+ V(OUT1, OUT) / r_comp;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
        I(VDD, VSS) <+ i_quiescent;
    end
endmodule
