// Essquad 10 MHz Gm-C Butterworth low-pass, continuous-time behavioural view at a fixed code.
// Its ports are those of the subcircuit essquad, in the same order. The view is the filter
// after calibration: the code is an instance parameter, the code and done outputs hold it,
// and the calibration inputs (step, reference, clock, reset) load nothing but a 1 Tohm leak
// that keeps an unconnected one defined.
`include "disciplines.vams"

module essquad(inp, inn, outp, outn, vcm, stepp, stepn, refp, refn, clk, rst_n, done,
               code0, code1, code2, code3, code4, code5, vdd, vss);
inout inp, inn, outp, outn, vcm, vdd, vss;
input stepp, stepn, refp, refn, clk, rst_n;
output done, code0, code1, code2, code3, code4, code5;
electrical inp, inn, outp, outn, vcm, vdd, vss;
electrical stepp, stepn, refp, refn, clk, rst_n, done, code0, code1, code2, code3, code4, code5;
electrical n1p, n1n;                  // node 1, between the two integrators
electrical s1p, s1n, s2p, s2n;        // bottom of each bank, behind its switches
electrical trip;                      // trip point of the unit inverters
electrical lin, lfb, l2;              // each transconductor's lagged input

// BANK CODE
// The code is frozen after calibration, so it is an instance parameter and not six
// threshold inputs: a capacitance that steps on a port voltage is not continuous.
(* type="instance" *) parameter real code = 28 from [0:63];

// TRANSCONDUCTOR (Gm_in, Gm_fb, Gm_2)
parameter real g = 436e-6 from (0:inf);       // per side, S
parameter real a2 = 0 from (-inf:inf);        // square law of each side, 1/V
parameter real a3 = 0 from (-inf:inf);        // cubic of the differential input, 1/V^2
parameter real a5 = 0 from (-inf:inf);        // fifth power of the differential input, 1/V^4
parameter real go = 8e-6 from [0:inf);        // output conductance per side, S
parameter real ao = 0 from (-inf:inf);        // cubic of each side's output conductance, 1/V^2
parameter real kg = 0 from (-inf:inf);        // change of go with the square of half the input, 1/V^2
parameter real kg4 = 0 from (-inf:inf);       // and with its fourth power, 1/V^4
parameter real tau_g = 0.2e-9 from [0:inf);   // lag of the transconductance, s
parameter real cin = 0.3e-12 from [0:inf);    // Gm_in's gates per side, F

// LOAD 1 AND LOAD 2
// Each load is a common-mode conductance on each side, gc (u + bc u^2 + ac u^3) with u the
// common mode from the trip point, and a differential current gd v + kd v^3 + kd5 v^5
// between the sides, v = V(p, n). Load 1's self and cross halves cancel, so its gd is small and of
// either sign; its kd is what is left of their cubics.
parameter real g1c = 920e-6 from [0:inf);     // common mode, S
parameter real b1c = 0 from (-inf:inf);       // 1/V
parameter real a1c = 0 from (-inf:inf);       // 1/V^2
parameter real g1d = 0 from (-inf:inf);       // differential, S
parameter real k1d = 0 from (-inf:inf);       // differential cubic, A/V^3
parameter real k1d5 = 0 from (-inf:inf);      // differential fifth power, A/V^5
parameter real g2c = 1150e-6 from [0:inf);
parameter real b2c = 0 from (-inf:inf);
parameter real a2c = 0 from (-inf:inf);
parameter real g2d = 630e-6 from (-inf:inf);
parameter real k2d = 0 from (-inf:inf);
parameter real k2d5 = 0 from (-inf:inf);

// NODE CAPACITANCE, C0 + code Cu
parameter real c1_0 = 3.7e-12 from (0:inf);   // node 1 at code 0, F
parameter real c1_u = 123e-15 from [0:inf);   // node 1 per code, F
parameter real c1_fix = 0.5e-12 from [0:inf); // node 1, part not behind switches, F
parameter real tau1 = 0.3e-9 from (0:inf);    // node 1 switch R times the switched C, s
parameter real c2_0 = 3.7e-12 from (0:inf);
parameter real c2_u = 123e-15 from [0:inf);
parameter real c2_fix = 0.5e-12 from [0:inf);
parameter real tau2 = 0.3e-9 from (0:inf);

// NOISE
// Differential output current noise of one gm_cell and of each load, white + flicker / f,
// each from a .noise run of the block with its outputs held.
parameter real nw_g = 0 from [0:inf);         // gm_cell, A^2/Hz
parameter real nf_g = 0 from [0:inf);         // gm_cell, A^2
parameter real nw_1 = 0 from [0:inf);         // load 1, A^2/Hz
parameter real nf_1 = 0 from [0:inf);         // load 1, A^2
parameter real nw_2 = 0 from [0:inf);         // load 2, A^2/Hz
parameter real nf_2 = 0 from [0:inf);         // load 2, A^2

// COMMON-MODE REFERENCE
parameter real trip_fraction = 0.45 from (0:1);  // trip point over the supply
parameter real gref = 90e-6 from (0:inf);        // drive of the vcm port, S
parameter real cref = 0.6e-12 from [0:inf);      // capacitance on the vcm port, F

real vd, vc, id, ic, gof;
integer bits;
real cbank1, cbank2;

analog function real law;
    input x, b, a;
    real x, b, a;
    begin
        law = x + b * x * x + a * x * x * x;
    end
endfunction

analog begin
    V(trip, vss) <+ trip_fraction * V(vdd, vss);

    // TRANSCONDUCTOR LAG
    // Each differential input passes a first-order lag before the transconductance. The
    // lag stands for the units' channel delay and their gate-drain feedthrough, which
    // raise the filter's Q.
    I(lin, vss) <+ V(lin, vss) - V(inp, inn) + ddt(tau_g * V(lin, vss));
    I(lfb, vss) <+ V(lfb, vss) - V(outn, outp) + ddt(tau_g * V(lfb, vss));
    I(l2, vss) <+ V(l2, vss) - V(n1p, n1n) + ddt(tau_g * V(l2, vss));

    // GM_IN: input to node 1, inverting
    I(inp, vss) <+ ddt(cin * V(inp, vss));
    I(inn, vss) <+ ddt(cin * V(inn, vss));
    vd = V(lin, vss);
    vc = 0.5 * (V(inp, trip) + V(inn, trip));
    id = g * (vd + a3 * vd * vd * vd + a5 * vd * vd * vd * vd * vd + 2 * a2 * vc * vd);
    ic = g * (2 * vc + a2 * (2 * vc * vc + 0.5 * vd * vd));
    gof = go * (1 + kg * vd * vd / 4 + kg4 * vd * vd * vd * vd / 16);
    I(n1p, vss) <+ 0.5 * (ic + id) + gof * law(V(n1p, trip), 0, ao);
    I(n1n, vss) <+ 0.5 * (ic - id) + gof * law(V(n1n, trip), 0, ao);

    // GM_FB: output to node 1, crossed
    vd = V(lfb, vss);
    vc = 0.5 * (V(outp, trip) + V(outn, trip));
    id = g * (vd + a3 * vd * vd * vd + a5 * vd * vd * vd * vd * vd + 2 * a2 * vc * vd);
    ic = g * (2 * vc + a2 * (2 * vc * vc + 0.5 * vd * vd));
    gof = go * (1 + kg * vd * vd / 4 + kg4 * vd * vd * vd * vd / 16);
    I(n1p, vss) <+ 0.5 * (ic + id) + gof * law(V(n1p, trip), 0, ao);
    I(n1n, vss) <+ 0.5 * (ic - id) + gof * law(V(n1n, trip), 0, ao);

    // GM_2: node 1 to the output
    vd = V(l2, vss);
    vc = 0.5 * (V(n1p, trip) + V(n1n, trip));
    id = g * (vd + a3 * vd * vd * vd + a5 * vd * vd * vd * vd * vd + 2 * a2 * vc * vd);
    ic = g * (2 * vc + a2 * (2 * vc * vc + 0.5 * vd * vd));
    gof = go * (1 + kg * vd * vd / 4 + kg4 * vd * vd * vd * vd / 16);
    I(outp, vss) <+ 0.5 * (ic + id) + gof * law(V(outp, trip), 0, ao);
    I(outn, vss) <+ 0.5 * (ic - id) + gof * law(V(outn, trip), 0, ao);

    // LOAD 1
    vc = 0.5 * (V(n1p, trip) + V(n1n, trip));
    vd = V(n1p, n1n);
    I(n1p, vss) <+ g1c * law(vc, b1c, a1c) + 0.5 * (g1d * vd + k1d * vd * vd * vd + k1d5 * vd * vd * vd * vd * vd);
    I(n1n, vss) <+ g1c * law(vc, b1c, a1c) - 0.5 * (g1d * vd + k1d * vd * vd * vd + k1d5 * vd * vd * vd * vd * vd);

    // LOAD 2
    vc = 0.5 * (V(outp, trip) + V(outn, trip));
    vd = V(outp, outn);
    I(outp, vss) <+ g2c * law(vc, b2c, a2c) + 0.5 * (g2d * vd + k2d * vd * vd * vd + k2d5 * vd * vd * vd * vd * vd);
    I(outn, vss) <+ g2c * law(vc, b2c, a2c) - 0.5 * (g2d * vd + k2d * vd * vd * vd + k2d5 * vd * vd * vd * vd * vd);

    // NODE 1
    cbank1 = c1_0 - c1_fix + code * c1_u;
    I(n1p, vss) <+ ddt(c1_fix * V(n1p, vss));
    I(n1n, vss) <+ ddt(c1_fix * V(n1n, vss));
    I(n1p, s1p) <+ V(n1p, s1p) * cbank1 / tau1;
    I(n1n, s1n) <+ V(n1n, s1n) * cbank1 / tau1;
    I(s1p, vss) <+ ddt(cbank1 * V(s1p, vss));
    I(s1n, vss) <+ ddt(cbank1 * V(s1n, vss));

    // NODE 2
    cbank2 = c2_0 - c2_fix + code * c2_u;
    I(outp, vss) <+ ddt(c2_fix * V(outp, vss));
    I(outn, vss) <+ ddt(c2_fix * V(outn, vss));
    I(outp, s2p) <+ V(outp, s2p) * cbank2 / tau2;
    I(outn, s2n) <+ V(outn, s2n) * cbank2 / tau2;
    I(s2p, vss) <+ ddt(cbank2 * V(s2p, vss));
    I(s2n, vss) <+ ddt(cbank2 * V(s2n, vss));

    // NOISE
    // A source between the two sides gives the differential current four times its density.
    I(n1p, n1n) <+ white_noise(nw_g / 4, "gm_in") + flicker_noise(nf_g / 4, 1, "gm_in_flicker");
    I(n1p, n1n) <+ white_noise(nw_g / 4, "gm_fb") + flicker_noise(nf_g / 4, 1, "gm_fb_flicker");
    I(outp, outn) <+ white_noise(nw_g / 4, "gm_2") + flicker_noise(nf_g / 4, 1, "gm_2_flicker");
    I(n1p, n1n) <+ white_noise(nw_1 / 4, "load_1") + flicker_noise(nf_1 / 4, 1, "load_1_flicker");
    I(outp, outn) <+ white_noise(nw_2 / 4, "load_2") + flicker_noise(nf_2 / 4, 1, "load_2_flicker");

    // VCM PORT
    I(vcm, trip) <+ gref * V(vcm, trip);
    I(vcm, vss) <+ ddt(cref * V(vcm, vss));

    // CALIBRATION PORTS
    I(stepp, vss) <+ 1e-12 * V(stepp, vss);
    I(stepn, vss) <+ 1e-12 * V(stepn, vss);
    I(refp, vss) <+ 1e-12 * V(refp, vss);
    I(refn, vss) <+ 1e-12 * V(refn, vss);
    I(clk, vss) <+ 1e-12 * V(clk, vss);
    I(rst_n, vss) <+ 1e-12 * V(rst_n, vss);
    bits = floor(code + 0.5);
    V(code0, vss) <+ (bits % 2) * V(vdd, vss);
    V(code1, vss) <+ ((bits / 2) % 2) * V(vdd, vss);
    V(code2, vss) <+ ((bits / 4) % 2) * V(vdd, vss);
    V(code3, vss) <+ ((bits / 8) % 2) * V(vdd, vss);
    V(code4, vss) <+ ((bits / 16) % 2) * V(vdd, vss);
    V(code5, vss) <+ ((bits / 32) % 2) * V(vdd, vss);
    V(done, vss) <+ V(vdd, vss);
end

endmodule
