// Rakline column buffer, behavioural model for OpenVAF

`include "constants.vams"
`include "disciplines.vams"

module rakline(VDD, VSS, IBIAS, IN, OUT);
    inout VDD, VSS, IBIAS, IN, OUT;
    electrical VDD, VSS, IBIAS, IN, OUT;
    electrical OUT1, X, VOVP, VOVN;

    // input stage, X is the shift of GP and GN from rest
    parameter real gm_low = 15e-6;           // S, transconductance at IN = 0.15 V
    parameter real gm_mid = 30e-6;           // S, at IN = VDD/2
    parameter real gm_high = 15e-6;          // S, at IN = VDD - 0.15 V
    parameter real i_in_rise = 7e-6;         // A, large-signal current into X, IN above OUT1
    parameter real i_in_fall = 10e-6;        // A, the same, IN below OUT1
    parameter real r_int = 700e3;            // ohm, resistance of X
    parameter real c_int = 400e-15;          // F, capacitance of X
    parameter real x_high = 1.0;             // V, X with GP at VDD
    parameter real x_low = -0.9;             // V, X with GN at VSS
    parameter real c_in = 200e-15;           // F, IN to VSS
    parameter real c_out1 = 300e-15;         // F, OUT1 to VSS

    // comparators, drive-stage current against X
    parameter real k_push = 2.3e-3;          // A/V2, square law of the push side
    parameter real origin_push = -0.07;      // V, X at which that square law starts
    parameter real th_push = 0.045;          // V, tanh threshold of the push comparator
    parameter real w_push = 0.02;            // V, its width
    parameter real i_push_peak = 4e-3;       // A, peak drive-stage current of the push side
    parameter real k_pull = 3.6e-3;          // A/V2, square law of the pull side
    parameter real origin_pull = 0.13;       // V
    parameter real th_pull = -0.035;         // V, tanh threshold of the pull comparator
    parameter real w_pull = 0.02;            // V
    parameter real i_pull_peak = 4e-3;       // A, peak drive-stage current of the pull side
    parameter real tau_gate = 5e-9;          // s, lag of the gate lines

    // output stages
    parameter real k_drive_p = 3.4e-3;       // A/V2, drive stage PMOS
    parameter real k_drive_n = 3.3e-3;       // A/V2, drive stage NMOS
    parameter real k_loop_p = 530e-6;        // A/V2, loop stage PMOS
    parameter real k_loop_n = 420e-6;        // A/V2, loop stage NMOS
    parameter real r_source_p = 3.7e3;       // ohm, loop stage PMOS source resistor
    parameter real r_source_n = 2.9e3;       // ohm, loop stage NMOS source resistor
    parameter real v_edge = 0.02;            // V, least overdrive of the triode edge
    parameter real v_floor = 1e-6;           // V, keeps the overdrive's slope finite at zero current

    // passives and supply
    parameter real r_comp = 15e3;            // ohm, Rc from OUT1 to OUT
    parameter real r_ibias = 990e3;          // ohm, IBIAS to VSS
    parameter real i_quiescent = 17e-6;      // A, VDD to VSS at rest

    parameter real w_rail = 0.01;            // V, knee of the rail limits on X
    parameter real g_rail = 1e-3;            // S, slope beyond them

    real vdd, half, mid, gm, vid, i_x, x, u, over_high, under_low;
    real i_push, i_pull, vov_p, vov_n, edge_p, edge_n, a_p, a_n;
    real i_drive_p, i_drive_n, i_loop_p, i_loop_n;

    analog begin
        vdd = V(VDD, VSS);
        x = V(X, VSS);

        // transconductance through the three levels of IN
        mid = vdd / 2;
        half = mid - 0.15;
        u = V(IN, VSS) - mid;
        gm = gm_mid + (gm_high - gm_low) / (2 * half) * u
            + (gm_high + gm_low - 2 * gm_mid) / (2 * half * half) * u * u;
        gm = max(gm, 0.1 * gm_mid);

        // input stage into X
        vid = V(IN, OUT1);
        if (vid > 0)
            i_x = i_in_rise * tanh(gm * vid / i_in_rise);
        else
            i_x = i_in_fall * tanh(gm * vid / i_in_fall);
        I(X, VSS) <+ -i_x + x / r_int + c_int * ddt(x);

        // GP and GN stop at the rails
        u = x - x_high;
        if (u > 0)
            over_high = u + w_rail * ln(1 + exp(-u / w_rail));
        else
            over_high = w_rail * ln(1 + exp(u / w_rail));
        u = x_low - x;
        if (u > 0)
            under_low = u + w_rail * ln(1 + exp(-u / w_rail));
        else
            under_low = w_rail * ln(1 + exp(u / w_rail));
        I(X, VSS) <+ g_rail * (over_high - under_low);

        // comparators
        u = max(x - origin_push, 0);
        i_push = 0.5 * k_push * u * u * 0.5 * (1 + tanh((x - th_push) / w_push));
        i_push = i_push_peak * tanh(i_push / i_push_peak);
        u = max(origin_pull - x, 0);
        i_pull = 0.5 * k_pull * u * u * 0.5 * (1 - tanh((x - th_pull) / w_pull));
        i_pull = i_pull_peak * tanh(i_pull / i_pull_peak);

        // gate lines lag the comparators; VOVP and VOVN carry their currents in mA
        I(VOVP, VSS) <+ V(VOVP, VSS) - 1e3 * i_push + tau_gate * ddt(V(VOVP, VSS));
        I(VOVN, VSS) <+ V(VOVN, VSS) - 1e3 * i_pull + tau_gate * ddt(V(VOVN, VSS));
        vov_p = sqrt(2e-3 * max(V(VOVP, VSS), 0) / k_drive_p + v_floor * v_floor);
        vov_n = sqrt(2e-3 * max(V(VOVN, VSS), 0) / k_drive_n + v_floor * v_floor);
        edge_p = sqrt(vov_p * vov_p + v_edge * v_edge);
        edge_n = sqrt(vov_n * vov_n + v_edge * v_edge);

        // drive stage
        i_drive_p = 0.5 * k_drive_p * vov_p * vov_p * tanh(2 * V(VDD, OUT) / edge_p);
        i_drive_n = 0.5 * k_drive_n * vov_n * vov_n * tanh(2 * V(OUT, VSS) / edge_n);

        // loop stage, square law under a source resistor
        a_p = k_loop_p * r_source_p * vov_p;
        a_n = k_loop_n * r_source_n * vov_n;
        i_loop_p = (1 + a_p - sqrt(1 + 2 * a_p)) / (k_loop_p * r_source_p * r_source_p)
            * tanh(2 * V(VDD, OUT1) / edge_p);
        i_loop_n = (1 + a_n - sqrt(1 + 2 * a_n)) / (k_loop_n * r_source_n * r_source_n)
            * tanh(2 * V(OUT1, VSS) / edge_n);

        I(VDD, OUT) <+ i_drive_p;
        I(OUT, VSS) <+ i_drive_n;
        I(VDD, OUT1) <+ i_loop_p;
        I(OUT1, VSS) <+ i_loop_n;

        // passives and supply
        I(OUT1, OUT) <+ V(OUT1, OUT) / r_comp;
        I(OUT1, VSS) <+ c_out1 * ddt(V(OUT1, VSS));
        I(IN, VSS) <+ c_in * ddt(V(IN, VSS));
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
        I(VDD, VSS) <+ i_quiescent;
    end
endmodule
