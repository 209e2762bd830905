// ------------------------------------------------------------------------------
// agrella.va  behavioural model of one channel
// ------------------------------------------------------------------------------

// OpenVAF is continuous-time only, so the gain pins pass through tanh thresholds; cross, timer,
// transition, idtmod and absdelay would compile and be wrong.
// The segment unit counts are the drawn core's and are never fitted, so a wrongly drawn
// segment shows as a gain error against the transistors.

`include "constants.vams"
`include "disciplines.vams"

module agrella_va(vdd, vss, inp, inn, outp, outn, ibias,
                  g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11, dcoc_en, dcoc_fast, fast);
    inout vdd, vss, inp, inn, outp, outn, ibias;
    inout g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11;
    inout dcoc_en, dcoc_fast, fast;
    electrical vdd, vss, inp, inn, outp, outn, ibias;
    electrical g0, g1, g2, g3, g4, g5, g6, g7, g8, g9, g10, g11;
    electrical dcoc_en, dcoc_fast, fast;
    electrical gp, gn;   // follower gates, behind the coupling capacitors
    electrical ny;       // M2's signal current through the follower loop's pole pair, on r0
    electrical nd;       // its time derivative over 2 pi fy (the pair's second state)
    electrical nn;       // input-referred noise voltage (no signal)
    electrical ni;       // servo integrator: the correction as an output voltage at rl, on r0

    // input network (the design's values; rg is fitted from the high-pass corner)
    parameter real cc    = 16e-12  from (0:inf);   // coupling capacitor per side (F)
    parameter real rg    = 1.1e6   from (0:inf);   // gate resistor per side (ohm)
    parameter real rsw   = 2e4     from (0:inf);   // gate switch across rg, closed by fast (ohm)
    parameter real vgate = 1.267;                  // gate level from the replica (V)
    parameter real rin   = 4e5     from (0:inf);   // input CM sense resistors, differential (ohm)
    // follower and RS
    parameter real af    = 0.956   from (0:inf);   // follower-loop loss, (Xp - Xn) / (gp - gn)
    parameter real rs    = 1144    from (0:inf);   // degeneration resistor, effective (ohm)
    parameter real cs    = 0       from [0:inf);   // capacitive degeneration across RS (F)
    parameter real vc    = 0.82    from (0:inf);   // compression voltage of the follower (V)
    parameter real fy    = 727e6   from (0:inf);   // follower loop: natural frequency (Hz)
    parameter real qy    = 0.59    from (0:inf);   // follower loop: quality factor
    // mirror, load, output
    parameter real m     = 100.0/60.0 from (0:inf); // mirror ratio, M3 units per side / M2 units
    parameter real rl    = 2392    from (0:inf);   // load resistor between the outputs (ohm)
    parameter real go0   = 1.11e-5;                // array and partners: output conductance at w = 0 (S, differential)
    parameter real gow   = 1.29e-5;                // its part that follows the weight w (S)
    parameter real cout  = 0.65e-12 from [0:inf);   // the block's own capacitance on each output (F)
    parameter real vocm  = 0.892;                  // output common mode (V)
    parameter real gcm   = 1e-3    from (0:inf);   // common-mode conductance of the CMFB loop (S)
    parameter integer sgn = 1      from [-1:1] exclude 0; // output polarity
    // noise, supply, bias pin, gain pins
    parameter real vnw   = 14e-9   from [0:inf);   // input-referred white noise (V/rtHz)
    parameter real fc    = 1.46e6  from [0:inf);   // flicker corner of the input noise (Hz)
    parameter real idd0  = 2.1e-3;                 // supply current at w = 0 (A)
    parameter real iddw  = 0;                      // supply current per unit weight (A)
    parameter real rib   = 3.75e4  from (0:inf);   // ibias pin to vss (ohm): its level at 20 uA
    parameter real vsw   = 0.02    from (0:inf);   // width of the pins' smooth threshold (V)
    // output offset and DC-offset servo
    parameter real vos   = 0;                      // the amplifier's own output offset (V, differential)
    parameter real fhp   = 4.5e3   from (0:inf);   // servo loop unity gain with rl alone on the outputs (Hz)
    parameter real kfast = 25      from [1:inf);   // its factor with dcoc_fast high
    parameter real idcoc = 2.2e-5  from (0:inf);   // injection range, differential current (A)
    parameter real nlim  = 1       from [1:inf);   // sharpness of the range's knee (1: plain tanh)
    parameter real adcoc = 1e3     from (0:inf);   // integrator DC gain, normal mode
    parameter real adcocf = 1e3    from (0:inf);   // integrator DC gain, fast mode
    parameter real trst  = 1e-7    from (0:inf);   // integrator reset with dcoc_en low (s, not fitted)

    // r0 scales the internal current node ny (any value: it does not reach the pins)
    localparam real r0 = 1e3;

    real vh, w, vd, ix, io, go, vcm, ef, en, sf, kf, kl, xi, ai, idc;

    analog begin
        // gain pins: each one's share, 0..1, about vdd/2
        vh = V(vdd, vss) / 2;
        w = (25
             +  3 * 0.5 * (1 + tanh((V(g0,  vss) - vh) / vsw))
             +  3 * 0.5 * (1 + tanh((V(g1,  vss) - vh) / vsw))
             +  4 * 0.5 * (1 + tanh((V(g2,  vss) - vh) / vsw))
             +  4 * 0.5 * (1 + tanh((V(g3,  vss) - vh) / vsw))
             +  5 * 0.5 * (1 + tanh((V(g4,  vss) - vh) / vsw))
             +  5 * 0.5 * (1 + tanh((V(g5,  vss) - vh) / vsw))
             +  6 * 0.5 * (1 + tanh((V(g6,  vss) - vh) / vsw))
             +  7 * 0.5 * (1 + tanh((V(g7,  vss) - vh) / vsw))
             +  8 * 0.5 * (1 + tanh((V(g8,  vss) - vh) / vsw))
             +  9 * 0.5 * (1 + tanh((V(g9,  vss) - vh) / vsw))
             + 10 * 0.5 * (1 + tanh((V(g10, vss) - vh) / vsw))
             + 11 * 0.5 * (1 + tanh((V(g11, vss) - vh) / vsw))) / 100.0;

        // servo and gate-switch pins, 0..1
        en = 0.5 * (1 + tanh((V(dcoc_en, vss) - vh) / vsw));
        sf = 0.5 * (1 + tanh((V(dcoc_fast, vss) - vh) / vsw));
        kf = 1 + (kfast - 1) * sf;
        kl = (1 - sf) / adcoc + sf * kfast / adcocf;
        ef = 0.5 * (1 + tanh((V(fast, vss) - vh) / vsw));

        // input: coupling capacitors, gate resistors with their switches (thermal noise of rg at
        // the device temperature), the differential load of the input common-mode sense resistors
        I(inp, gp) <+ cc * ddt(V(inp, gp));
        I(inn, gn) <+ cc * ddt(V(inn, gn));
        I(gp, vss) <+ (V(gp, vss) - vgate) * (1 / rg + ef / rsw);
        I(gn, vss) <+ (V(gn, vss) - vgate) * (1 / rg + ef / rsw);
        I(gp, vss) <+ white_noise(4 * `P_K * $temperature / rg, "rg");
        I(gn, vss) <+ white_noise(4 * `P_K * $temperature / rg, "rg");
        I(inp, inn) <+ V(inp, inn) / rin;

        // input-referred noise voltage: a noise current into r0 on a node of its own
        I(nn) <+ V(nn) / r0;
        I(nn) <+ white_noise(vnw * vnw / (r0 * r0), "vn_white");
        I(nn) <+ flicker_noise(vnw * vnw * fc / (r0 * r0), 1.0, "vn_flicker");

        // follower: the current through RS and its capacitors
        vd = V(gp, gn) + V(nn);
        ix = af * (vc * tanh(vd / vc) / rs + cs * ddt(vd));

        // follower loop: V(ny) = r0 ix / (1 + s / (wy qy) + s^2 / wy^2), wy = 2 pi fy
        I(nd) <+ V(nd) / r0;
        I(nd) <+ -ddt(V(ny)) / (`M_TWO_PI * fy * r0);
        I(ny) <+ (V(ny) + V(nd) / qy - r0 * ix) / r0;
        I(ny) <+ ddt(V(nd)) / (`M_TWO_PI * fy * r0);

        // mirror and segments: the current steered to the load, into outp and out of outn
        io = sgn * m * w * V(ny) / r0;
        I(outn, outp) <+ io;

        // load, output resistance, output offset as a current across them
        go = go0 + gow * w;
        I(outp, outn) <+ V(outp, outn) * (1 / rl + go);
        I(outn, outp) <+ vos * (1 / rl + go);

        // servo integrator: d V(ni) / dt = 2 pi fhp (kf Vout - kl V(ni)) while enabled, so its
        // DC gain is kf / kl. Reset to zero through trst with dcoc_en low.
        I(ni) <+ ddt(V(ni)) / (`M_TWO_PI * fhp * r0);
        I(ni) <+ -en * (kf * V(outp, outn) - kl * V(ni)) / r0;
        I(ni) <+ (1 - en) * V(ni) / (`M_TWO_PI * fhp * trst * r0);

        // servo injection: V(ni) / rl, limited to idcoc, out of outp and into outn.
        // The limit is tanh(|x|^nlim)^(1 / nlim), written as x (tanh(a) / a)^(1 / nlim) so that
        // it stays smooth through x = 0, where the reset holds it.
        xi = V(ni) / (rl * idcoc);
        ai = pow(abs(xi), nlim);
        if (ai > 1e-6)
            idc = en * idcoc * xi * pow(tanh(ai) / ai, 1 / nlim);
        else
            idc = en * idcoc * xi * (1 - ai * ai / (3 * nlim));
        I(outp, outn) <+ idc;

        // output capacitance, common mode
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
        vcm = (V(outp, vss) + V(outn, vss)) / 2;
        I(outp, vss) <+ gcm * (vcm - vocm);
        I(outn, vss) <+ gcm * (vcm - vocm);

        // supply and bias pin
        I(vdd, vss) <+ idd0 + iddw * w;
        I(ibias, vss) <+ V(ibias, vss) / rib;
    end
endmodule
