// Ammof current-mode biquad: node equations of the filter with the parameters of its block benches.

`include "disciplines.vams"

module ammof_filter(ipd, ilp, ibp, vss);

inout ipd, ilp, ibp, vss;
electrical ipd, ilp, ibp, vss;

// integrator nodes and their capacitor plates, in volts from VCM
electrical n1, c1p, n2, c2p;

// OTA outputs after their lag, as equivalent input volts
electrical ota1_n2, ota1_x, ota1_bp, ota2_n1, ota2_lp;

// MO-CCCA output, in microamperes
electrical core;

// output mirror diodes, log of their current
electrical lp_diode, bp_diode;

// FRONT MIRROR
(* type="instance" *) parameter real front_gain = 0.02 from (0:inf);      // incremental IPD to X ratio
(* type="instance" *) parameter real front_offset = 0;                    // A at X, beside the ratio
(* type="instance" *) parameter real rin = 1e3 from (0:inf);              // IPD pin resistance
(* type="instance" *) parameter real vin = 0.8;                           // IPD pin voltage at no current

// OTA1: copies onto node 2, X and the band-pass mirror
(* type="instance" *) parameter real gm1 = 4.44e-6 from (0:inf);
(* type="instance" *) parameter real gm1x = 4.44e-6 from (0:inf);
(* type="instance" *) parameter real gm1b = 4.44e-6 from (0:inf);
(* type="instance" *) parameter real ilim1 = 0.4e-6 from (0:inf);         // tanh limit of the pair
(* type="instance" *) parameter real tau1 = 0;                            // lag of each copy at f0, s
(* type="instance" *) parameter real tau1x = 0;
(* type="instance" *) parameter real tau1b = 0;

// OTA2: copies onto node 1 and the low-pass mirror
(* type="instance" *) parameter real gm2 = 4.44e-6 from (0:inf);
(* type="instance" *) parameter real gm2l = 4.44e-6 from (0:inf);
(* type="instance" *) parameter real ilim2 = 1.2e-6 from (0:inf);
(* type="instance" *) parameter real tau2 = 0;
(* type="instance" *) parameter real tau2l = 0;

// MO-CCCA: K of the Q code and its lag at f0 (a negative lag is a lead)
(* type="instance" *) parameter real k = 1 from (0:inf);
(* type="instance" *) parameter real tauk = 0;

// NODES: shunt conductance, and capacitance behind a series resistance
(* type="instance" *) parameter real g1 = 0 from [0:inf);
(* type="instance" *) parameter real c1 = 5e-12 from (0:inf);
(* type="instance" *) parameter real r1 = 1 from (0:inf);
(* type="instance" *) parameter real g2 = 0 from [0:inf);
(* type="instance" *) parameter real c2 = 10e-12 from (0:inf);
(* type="instance" *) parameter real r2 = 1 from (0:inf);

// OUTPUT MIRRORS: ratio, offset at the pin, and diode charge (current times pole time constant)
(* type="instance" *) parameter real lp_gain = 10 from (0:inf);
(* type="instance" *) parameter real lp_offset = 1e-6 from (0:inf);
(* type="instance" *) parameter real lp_charge = 0 from [0:inf);
(* type="instance" *) parameter real bp_gain = 10 from (0:inf);
(* type="instance" *) parameter real bp_offset = 2e-6 from (0:inf);
(* type="instance" *) parameter real bp_charge = 0 from [0:inf);

real i_pd, i_in, i_x, v1, v2, i_lp, i_bp, lp_rest, bp_rest;

analog begin
    // INPUT
    I(ipd, vss) <+ (V(ipd, vss) - vin) / rin;
    i_pd = (V(ipd, vss) - vin) / rin;
    i_in = -(front_gain * i_pd + front_offset);

    // DIFFERENTIAL PAIRS
    v1 = ilim1 / gm1 * tanh(gm1 * V(n1) / ilim1);
    v2 = ilim2 / gm2 * tanh(gm2 * V(n2) / ilim2);

    // OUTPUT LAGS
    // Each is a pole for a lag and a zero for a lead, at unit conductance.
    I(ota1_n2) <+ V(ota1_n2) - v1 + ddt(max(tau1, 0) * V(ota1_n2)) - ddt(max(-tau1, 0) * v1);
    I(ota1_x) <+ V(ota1_x) - v1 + ddt(max(tau1x, 0) * V(ota1_x)) - ddt(max(-tau1x, 0) * v1);
    I(ota1_bp) <+ V(ota1_bp) - v1 + ddt(max(tau1b, 0) * V(ota1_bp)) - ddt(max(-tau1b, 0) * v1);
    I(ota2_n1) <+ V(ota2_n1) - v2 + ddt(max(tau2, 0) * V(ota2_n1)) - ddt(max(-tau2, 0) * v2);
    I(ota2_lp) <+ V(ota2_lp) - v2 + ddt(max(tau2l, 0) * V(ota2_lp)) - ddt(max(-tau2l, 0) * v2);

    // DAMPING PATH
    i_x = i_in - gm1x * V(ota1_x);
    I(core) <+ V(core) - 1e6 * i_x + ddt(max(tauk, 0) * V(core)) - ddt(max(-tauk, 0) * 1e6 * i_x);

    // NODE 1: K i_x - Gm2 v2
    I(n1) <+ g1 * V(n1) - k * 1e-6 * V(core) + gm2 * V(ota2_n1);
    I(n1, c1p) <+ V(n1, c1p) / r1;
    I(c1p) <+ ddt(c1 * V(c1p));

    // NODE 2: Gm1 v1
    I(n2) <+ g2 * V(n2) - gm1 * V(ota1_n2);
    I(n2, c2p) <+ V(n2, c2p) / r2;
    I(c2p) <+ ddt(c2 * V(c2p));

    // OUTPUT MIRRORS
    // The negative copies push current into each mirror's diode, whose pole follows its current.
    lp_rest = lp_offset / lp_gain;
    bp_rest = bp_offset / bp_gain;
    i_lp = lp_rest * limexp(V(lp_diode));
    i_bp = bp_rest * limexp(V(bp_diode));
    I(lp_diode) <+ 1e6 * (ddt(lp_charge * V(lp_diode)) + i_lp - lp_rest + gm2l * V(ota2_lp));
    I(bp_diode) <+ 1e6 * (ddt(bp_charge * V(bp_diode)) + i_bp - bp_rest + gm1b * V(ota1_bp));
    I(ilp, vss) <+ lp_gain * i_lp;
    I(ibp, vss) <+ bp_gain * i_bp;
end

endmodule
