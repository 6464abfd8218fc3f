`include "constants.vams"
`include "disciplines.vams"

// gingham-lna behavioural model, one differential pair of pins in and out
// the mode is a parameter (1 high gain, 0 high linearity), as the hg pin is static

module lna_model(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical nc, n1, n2;

    parameter integer hg = 1 from [0:1];

    // high gain
    parameter real gm_hg = 0.1;          // S, low-frequency transconductance, differential in, per pin out
    parameter real fp1_hg = 3e9 from (0:inf);    // Hz
    parameter real fp2_hg = 10e9 from (0:inf);   // Hz
    parameter real fz_hg = 1e12 from (0:inf);    // Hz, left-half-plane zero
    parameter real rin_hg = 50 from (0:inf);     // ohm, each pin to vss
    parameter real cin_hg = 0 from [0:inf);      // F, each pin to vss
    parameter real rout_hg = 300 from (0:inf);   // ohm, each pin to vss
    parameter real cout_hg = 0 from [0:inf);     // F, each pin to vss
    parameter real c3_hg = 0 from [0:inf);       // 1/V^2, cubic coefficient on the differential input
    parameter real nout_hg = 0 from [0:inf);     // A^2/Hz, output noise current of each pin

    // high linearity
    parameter real gm_lg = 0.03;
    parameter real fp1_lg = 3e9 from (0:inf);
    parameter real fp2_lg = 10e9 from (0:inf);
    parameter real fz_lg = 1e12 from (0:inf);
    parameter real rin_lg = 50 from (0:inf);
    parameter real cin_lg = 0 from [0:inf);
    parameter real rout_lg = 300 from (0:inf);
    parameter real cout_lg = 0 from [0:inf);
    parameter real c3_lg = 0 from [0:inf);
    parameter real nout_lg = 0 from [0:inf);

    real gm, tp1, tp2, tz, rin, cin, rout, cout, c3, nout;
    real vd;

    analog begin
        // mode
        if (hg == 1) begin
            gm = gm_hg; rin = rin_hg; cin = cin_hg; rout = rout_hg; cout = cout_hg; c3 = c3_hg; nout = nout_hg;
            tp1 = 1 / (`M_TWO_PI * fp1_hg); tp2 = 1 / (`M_TWO_PI * fp2_hg); tz = 1 / (`M_TWO_PI * fz_hg);
        end else begin
            gm = gm_lg; rin = rin_lg; cin = cin_lg; rout = rout_lg; cout = cout_lg; c3 = c3_lg; nout = nout_lg;
            tp1 = 1 / (`M_TWO_PI * fp1_lg); tp2 = 1 / (`M_TWO_PI * fp2_lg); tz = 1 / (`M_TWO_PI * fz_lg);
        end

        // input: each pin to vss
        I(inp, vss) <+ V(inp, vss) / rin + cin * ddt(V(inp, vss));     // A
        I(inn, vss) <+ V(inn, vss) / rin + cin * ddt(V(inn, vss));     // A

        // cubic on the differential pin voltage
        vd = V(inp, inn);                                               // V
        I(nc) <+ V(nc) - (vd - c3 * vd * vd * vd);                      // V(nc) in V, 1 S branch

        // gain poles and zero: (1 + s tz) / ((1 + s tp1) (1 + s tp2))
        I(n1) <+ V(n1) - V(nc) + tp1 * ddt(V(n1));                      // V(n1) in V
        I(n2) <+ V(n2) - V(n1) - tz * ddt(V(n1)) + tp2 * ddt(V(n2));    // V(n2) in V

        // output: half the differential current into each pin, against its own rout and cout
        I(outp, vss) <+ -0.5 * gm * V(n2);                              // A
        I(outn, vss) <+ 0.5 * gm * V(n2);                               // A
        I(outp, vss) <+ V(outp, vss) / rout + cout * ddt(V(outp, vss)); // A
        I(outn, vss) <+ V(outn, vss) / rout + cout * ddt(V(outn, vss)); // A

        // output noise, independent on each pin
        I(outp, vss) <+ white_noise(nout, "output");                     // A^2/Hz
        I(outn, vss) <+ white_noise(nout, "output");                     // A^2/Hz
    end
endmodule
