// Essquad 10 MHz Gm-C Butterworth low-pass, continuous-time behavioural view at a fixed code.
`include "disciplines.vams"

module essquad(inp, inn, outp, outn, vcm, vdd, vss);
inout inp, inn, outp, outn, vcm, vdd, vss;
electrical inp, inn, outp, outn, vcm, vdd, vss;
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
parameter real go = 8e-6 from [0:inf);        // output conductance per side, S
parameter real tau_g = 0.2e-9 from [0:inf);   // lag of the transconductance, s
parameter real cin = 0.3e-12 from [0:inf);    // Gm_in's gates per side, F

// LOAD 1 AND LOAD 2
parameter real g1s = 450e-6 from [0:inf);     // self, S
parameter real g1x = 470e-6 from [0:inf);     // cross, S
parameter real b1s = 0 from (-inf:inf);       // square laws, 1/V
parameter real b1x = 0 from (-inf:inf);
parameter real a1s = 0 from (-inf:inf);       // cubics, 1/V^2
parameter real a1x = 0 from (-inf:inf);
parameter real g2s = 890e-6 from [0:inf);
parameter real g2x = 260e-6 from [0:inf);
parameter real b2s = 0 from (-inf:inf);
parameter real b2x = 0 from (-inf:inf);
parameter real a2s = 0 from (-inf:inf);
parameter real a2x = 0 from (-inf:inf);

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

real vd, vc, id, ic;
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
    id = g * (vd + a3 * vd * vd * vd + 2 * a2 * vc * vd);
    ic = g * (2 * vc + a2 * (2 * vc * vc + 0.5 * vd * vd));
    I(n1p, vss) <+ 0.5 * (ic + id) + go * V(n1p, trip);
    I(n1n, vss) <+ 0.5 * (ic - id) + go * V(n1n, trip);

    // GM_FB: output to node 1, crossed
    vd = V(lfb, vss);
    vc = 0.5 * (V(outp, trip) + V(outn, trip));
    id = g * (vd + a3 * vd * vd * vd + 2 * a2 * vc * vd);
    ic = g * (2 * vc + a2 * (2 * vc * vc + 0.5 * vd * vd));
    I(n1p, vss) <+ 0.5 * (ic + id) + go * V(n1p, trip);
    I(n1n, vss) <+ 0.5 * (ic - id) + go * V(n1n, trip);

    // GM_2: node 1 to the output
    vd = V(l2, vss);
    vc = 0.5 * (V(n1p, trip) + V(n1n, trip));
    id = g * (vd + a3 * vd * vd * vd + 2 * a2 * vc * vd);
    ic = g * (2 * vc + a2 * (2 * vc * vc + 0.5 * vd * vd));
    I(outp, vss) <+ 0.5 * (ic + id) + go * V(outp, trip);
    I(outn, vss) <+ 0.5 * (ic - id) + go * V(outn, trip);

    // LOAD 1
    I(n1p, vss) <+ g1s * law(V(n1p, trip), b1s, a1s) + g1x * law(V(n1n, trip), b1x, a1x);
    I(n1n, vss) <+ g1s * law(V(n1n, trip), b1s, a1s) + g1x * law(V(n1p, trip), b1x, a1x);

    // LOAD 2
    I(outp, vss) <+ g2s * law(V(outp, trip), b2s, a2s) + g2x * law(V(outn, trip), b2x, a2x);
    I(outn, vss) <+ g2s * law(V(outn, trip), b2s, a2s) + g2x * law(V(outp, trip), b2x, a2x);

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
end

endmodule
