// gmc_integrator behavioural model

`include "disciplines.vams"

module gmc_integrator_va(inp, inn, outp, outn, vc, vdd, vss);
    inout inp, inn, outp, outn, vc, vdd, vss;
    electrical inp, inn, outp, outn, vc, vdd, vss;

    // Output current terms at V_C = 1.4, 1.8 and 2.2 V (S, S/V^2, S/V^4)
    parameter real g1_low = 10.76e-6 from (0:inf);
    parameter real g1_mid = 19.76e-6 from (0:inf);
    parameter real g1_high = 27.91e-6 from (0:inf);
    parameter real g3_low = 0;
    parameter real g3_mid = 0;
    parameter real g3_high = 0;
    parameter real g5_low = 0;
    parameter real g5_mid = 0;
    parameter real g5_high = 0;

    // Differential output conductance seen by a floating source (S)
    parameter real gout_low = 24e-9 from [0:inf);
    parameter real gout_mid = 43e-9 from [0:inf);
    parameter real gout_high = 79e-9 from [0:inf);

    // Capacitance of each output and each input to vss (F)
    parameter real cout = 1.14e-12 from [0:inf);
    parameter real cin = 50e-15 from [0:inf);

    // Output common mode, its conductance (S) and the supply current (A)
    parameter real vocm = 1.857;
    parameter real gcm = 10e-6 from (0:inf);
    parameter real idd = 187.4e-6 from [0:inf);

    real control, weight_low, weight_mid, weight_high;
    real g1, g3, g5, conductance, vid, vcm, current;

    analog begin
        // Interpolate over V_C, held at the ends of its range
        control = min(max(V(vc, vss), 1.4), 2.2);
        weight_low = (control - 1.8) * (control - 2.2) / 0.32;
        weight_mid = (control - 1.4) * (control - 2.2) / -0.16;
        weight_high = (control - 1.4) * (control - 1.8) / 0.32;
        g1 = weight_low * g1_low + weight_mid * g1_mid + weight_high * g1_high;
        g3 = weight_low * g3_low + weight_mid * g3_mid + weight_high * g3_high;
        g5 = weight_low * g5_low + weight_mid * g5_mid + weight_high * g5_high;
        conductance = weight_low * gout_low + weight_mid * gout_mid + weight_high * gout_high;

        // Draw Ia from outn and Ib from outp, so that a positive input raises outp
        vid = V(inp, inn);
        current = g1 * vid + g3 * pow(vid, 3) + g5 * pow(vid, 5);
        I(outn, vss) <+ 0.5 * current;
        I(outp, vss) <+ -0.5 * current;

        // Load the outputs
        I(outp, outn) <+ conductance * V(outp, outn);
        vcm = 0.5 * (V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ 0.5 * gcm * (vcm - vocm) + cout * ddt(V(outp, vss));
        I(outn, vss) <+ 0.5 * gcm * (vcm - vocm) + cout * ddt(V(outn, vss));

        // Load the inputs and the supply
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(vdd, vss) <+ idd;
    end
endmodule
