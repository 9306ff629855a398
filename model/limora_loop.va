`include "constants.vams"
`include "disciplines.vams"

module limora_loop(vin, ref, vout, en, cal, start, t4, t3, t2, t1, t0, cmp);
    inout vin, ref, vout, en, cal, start, t4, t3, t2, t1, t0, cmp;
    electrical vin, ref, vout, en, cal, start, t4, t3, t2, t1, t0, cmp;
    electrical stage1, lag, common, trial, soft, gate, cap_top, cap_mid, input_noise;

    // input offset and trim, input-referred
    parameter real vos = 0.0;
    parameter real step = 0.64e-3 from (0:inf);
    parameter real unit0 = 1.0;
    parameter real unit1 = 2.0;
    parameter real unit2 = 4.0;
    parameter real unit3 = 8.0;
    parameter real unit4 = 16.0;
    parameter real centre = 15.5;
    parameter real half = 0.5;

    // comparator, at out1 minus mir
    parameter real vos_cmp = 0.0;
    parameter real a1cal = 40.0 from (0:inf);
    parameter real tau_cal = 50e-9 from (0:inf);
    parameter real vsharp = 0.5e-3 from (0:inf);

    // loop, stage 1 as out1 minus mir and stage 2 reading that difference
    parameter real a1 = 15.0 from (0:inf);
    parameter real f1 = 6e6 from (0:inf);
    parameter real a2 = 20.0 from (0:inf);
    parameter real a2_common = 1.4;
    parameter real fcommon_zero = 1.5e6 from (0:inf);
    parameter real flag_pole = 50e3 from (0:inf);
    parameter real flag_zero = 500e3 from (0:inf);
    parameter real fbuf = 20e6 from (0:inf);
    parameter real beta = 0.5 / 0.85 from (0:1);
    parameter real vop = 0.0;

    // stage 1 noise at its input, white in V^2/Hz and flicker in V^2 at 1 Hz
    parameter real noise_white = 0.0 from [0:inf);
    parameter real noise_flicker = 0.0 from [0:inf);

    // supply paths, into stage 1's difference referred to its input, into its common mode at mir,
    // and through stage 2's vin-referenced load onto the gate
    parameter real share_input = 6e-3;
    parameter real fshare_input = 450e3 from (0:inf);
    parameter real share_common = 0.06;
    parameter real fshare_common = 10e6 from (0:inf);
    parameter real share = 0.8;
    parameter real fshare_zero = 10e6 from (0:inf);
    parameter real vnom = 1.2 from (0:inf);

    // pass device about its operating point
    parameter real gm = 80e-3 from (0:inf);
    parameter real gds = 5e-3 from [0:inf);
    parameter real iop = 5e-3;
    parameter real vsg_op = 0.45;
    parameter real vds_op = 0.3;
    parameter real ilim = 40e-3 from (0:inf);
    parameter real knee_floor = 1e-6 from (0:inf);
    parameter real knee_limit = 2e-3 from (0:inf);

    // output, divider, bleeder and soft start
    parameter real cout = 1e-6 from (0:inf);
    parameter real esr = 20e-3 from [0:inf);
    parameter real esl = 1e-9 from [0:inf);
    parameter real rdiv = 42.5e3 from (0:inf);
    parameter real ibleed = 1e-3 from [0:inf);
    parameter real ramp_rate = 25e3 from (0:inf);

    real high, b0, b1, b2, b3, b4, is_cal, is_on, is_start;
    real trim_in, imbalance, error, ratio, drive, supply, ipass, vsg, vds, headroom;

    analog function real level;
        input v, vdd;
        real v, vdd;
        level = 0.5 * (1 + tanh((v - 0.5 * vdd) / 0.02));
    endfunction

    analog begin
        high = V(vin);
        b0 = level(V(t0), high);
        b1 = level(V(t1), high);
        b2 = level(V(t2), high);
        b3 = level(V(t3), high);
        b4 = level(V(t4), high);
        is_cal = level(V(cal), high);
        is_on = level(V(en), high) * (1 - is_cal);
        is_start = level(V(start), high);

        // calibration, both inputs on the reference
        trim_in = step * (unit0 * b0 + unit1 * b1 + unit2 * b2 + unit3 * b3 + unit4 * b4 - centre);
        imbalance = vos + trim_in;
        I(trial) <+ V(trial) - a1cal * imbalance;
        I(trial) <+ tau_cal * ddt(V(trial));
        V(cmp) <+ high * 0.5 * (1 + tanh((V(trial) + vos_cmp) / vsharp));

        // soft start of the reference seen by the loop
        I(soft) <+ -is_on * ramp_rate * 1e-6 * tanh((V(ref) - V(soft)) / 10e-3);
        I(soft) <+ (1 - is_on) * V(soft) * 1e-6 / 100e-9;
        I(soft) <+ 1e-6 * ddt(V(soft));

        // a nanosiemens leak keeps the node defined while the slope saturates at the first newton step
        I(soft) <+ 1e-9 * V(soft);

        // stage 1 noise at its input
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(noise_white, "stage1_white");
        I(input_noise) <+ flicker_noise(noise_flicker, 1.0, "stage1_flicker");

        // stage 1's difference with its supply share and its pole
        error = V(soft) + imbalance + half * step + vop - beta * V(vout);
        error = error + share_input * (V(vin) - vnom + ddt(V(vin)) / (`M_TWO_PI * fshare_input));
        error = error + V(input_noise);
        I(stage1) <+ V(stage1) - a1 * error;
        I(stage1) <+ ddt(V(stage1)) / (`M_TWO_PI * f1);

        // stage 1's common mode, carried at mir
        I(common) <+ V(common) - share_common * (V(vin) - vnom);
        I(common) <+ ddt(V(common)) / (`M_TWO_PI * fshare_common);

        // stage 2 on the difference through the lag network, and on the common mode through its rejection
        I(lag) <+ V(lag) - V(stage1);
        I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * flag_pole);
        ratio = flag_pole / flag_zero;
        drive = a2 * (ratio * V(stage1) + (1 - ratio) * V(lag));
        drive = drive + a2_common * (V(common) + ddt(V(common)) / (`M_TWO_PI * fcommon_zero));

        // share of the supply that stage 2's load puts on the gate
        supply = share * (V(vin) - vnom + ddt(V(vin)) / (`M_TWO_PI * fshare_zero));

        // both pass the buffer pole onto the gate
        I(gate) <+ V(gate) - (vnom - vsg_op - drive + supply);
        I(gate) <+ ddt(V(gate)) / (`M_TWO_PI * fbuf);

        // pass device between zero and the limit, off while calibrating or disabled
        vsg = V(vin) - V(gate);
        vds = V(vin) - V(vout);
        headroom = 0.5 * (1 + tanh(vds / 0.02));
        ipass = iop + gm * (vsg - vsg_op) + gds * (vds - vds_op);
        ipass = 0.5 * (ipass + sqrt(ipass * ipass + knee_floor * knee_floor));
        ipass = ilim - 0.5 * (ilim - ipass + sqrt((ilim - ipass) * (ilim - ipass) + knee_limit * knee_limit));
        I(vin, vout) <+ is_on * headroom * ipass;

        // divider, bleeder and the output capacitor with esr and esl
        I(vout) <+ V(vout) / rdiv;
        I(vout) <+ is_start * ibleed * tanh(V(vout) / 0.05);
        I(vout, cap_top) <+ V(vout, cap_top) / esr;
        V(cap_top, cap_mid) <+ esl * ddt(I(cap_top, cap_mid));
        I(cap_mid) <+ cout * ddt(V(cap_mid));
    end
endmodule
