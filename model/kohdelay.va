// kohdelay behavioural model: followers and allpass sections of kd_ota units
`include "constants.vams"
`include "disciplines.vams"

// Every block is differential. Each element sits between the p and n pins of a node, so a
// branch current is the per-side current for the differential voltage across the pair,
// and every y figure below is that current for 1 V across the pair. Capacitance to ground
// from the netlist is drawn per side as it is, and gcm ties each common mode to ground.

module kd_follower_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter real gain = 0.95;
    parameter real gout = 5e-3 from (0:inf);
    parameter real cout = 0;
    parameter real cforward = 0;
    parameter real gin = 0;
    parameter real cin = 0;
    parameter real greverse = 0;
    parameter real creverse = 0;
    parameter real noise = 0 from [0:inf);
    parameter real gcm = 1e-3 from (0:inf);

    real vin, vout;

    analog begin
        vin = V(inp, inn);
        vout = V(outp, outn);

        // Norton output: gout drives vout towards gain*vin
        I(outp, outn) <+ gout*(vout - gain*vin) + ddt(cout*vout + cforward*vin);
        I(outp, outn) <+ white_noise(noise, "follower");
        I(inp, inn) <+ gin*vin + greverse*vout + ddt(cin*vin + creverse*vout);

        // common mode
        I(inp) <+ gcm*(V(inp) + V(inn))/2;
        I(inn) <+ gcm*(V(inp) + V(inn))/2;
        I(outp) <+ gcm*(V(outp) + V(outn))/2;
        I(outn) <+ gcm*(V(outp) + V(outn))/2;
    end
endmodule

// A unit reading node x and writing node y with sign s puts s*gm*f(vx) into y, with
// f(v) = v + k3 v^3, and loads both nodes with its own y11, y12 and y22. The counts name
// the units of each path as in the section equations:
//   Cb dvb/dt = Gab va - Gq vb + Gin vin,  Ca dva/dt = -Gba vb,  GL vout = Gd vin - Ge vb
module kd_allpass_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical ap, an, bp, bn;

    // unit counts
    parameter integer nab = 1 from [0:inf);
    parameter integer nba = 1 from [0:inf);
    parameter integer nq = 1 from [0:inf);
    parameter integer nin = 1 from [0:inf);
    parameter integer nd = 1 from [0:inf);
    parameter integer ne = 1 from [0:inf);
    parameter integer nl = 1 from [0:inf);

    // gm of each path against the unit's, for mismatch between paths
    parameter real scale_ab = 1 from (0:inf);
    parameter real scale_ba = 1 from (0:inf);
    parameter real scale_q = 1 from (0:inf);
    parameter real scale_in = 1 from (0:inf);
    parameter real scale_d = 1 from (0:inf);
    parameter real scale_e = 1 from (0:inf);
    parameter real scale_l = 1 from (0:inf);

    // one kd_ota unit
    parameter real gm = 100e-6 from (0:inf);
    parameter real cx = 0;
    parameter real k3 = 0;
    parameter real gin = 0;
    parameter real cin = 0;
    parameter real greverse = 0;
    parameter real creverse = 0;
    parameter real gout = 0;
    parameter real cout = 0;
    parameter real noise_factor = 2 from [0:inf);

    // kd_cmfb sense on nodes a, b and the output
    parameter real gsense = 0;
    parameter real csense = 0;
    parameter real sense_noise = 0 from [0:inf);

    // netlist capacitance per side to ground, and between section nodes
    parameter real c_in = 0;
    parameter real c_a = 0;
    parameter real c_b = 0;
    parameter real c_out = 0;
    parameter real c_pair_in = 0;
    parameter real c_pair_a = 0;
    parameter real c_pair_b = 0;
    parameter real c_pair_out = 0;
    parameter real c_in_a = 0;
    parameter real c_in_a_cross = 0;
    parameter real c_in_b = 0;
    parameter real c_in_b_cross = 0;
    parameter real c_in_out = 0;
    parameter real c_in_out_cross = 0;
    parameter real c_a_b = 0;
    parameter real c_a_b_cross = 0;
    parameter real c_a_out = 0;
    parameter real c_a_out_cross = 0;
    parameter real c_b_out = 0;
    parameter real c_b_out_cross = 0;

    parameter real gcm = 1e-3 from (0:inf);

    real vi, va, vb, vo, unit_noise;

    analog function real cubic;
        input v, k;
        real v, k;
        cubic = v + k*v*v*v;
    endfunction

    analog begin
        vi = V(inp, inn);
        va = V(ap, an);
        vb = V(bp, bn);
        vo = V(outp, outn);
        unit_noise = 4*`P_K*$temperature*noise_factor*gm;

        // section input: gin and gd read it
        I(inp, inn) <+ (nin + nd)*(gin*vi + ddt(cin*vi));
        I(inp, inn) <+ nin*(greverse*vb + ddt(creverse*vb)) + nd*(greverse*vo + ddt(creverse*vo));

        // node a: gba writes it inverted, gab reads it
        I(ap, an) <+ nba*scale_ba*(gm*cubic(vb, k3) + ddt(cx*vb)) + nba*(gout*va + ddt(cout*va));
        I(ap, an) <+ nab*(gin*va + ddt(cin*va) + greverse*vb + ddt(creverse*vb));
        I(ap, an) <+ white_noise(nba*unit_noise, "units");

        // node b: gab and gin write it, gq damps it, gba, gq and ge read it
        I(bp, bn) <+ -nab*scale_ab*(gm*cubic(va, k3) + ddt(cx*va))
                      - nin*scale_in*(gm*cubic(vi, k3) + ddt(cx*vi));
        I(bp, bn) <+ nq*scale_q*(gm*cubic(vb, k3) + ddt(cx*vb));
        I(bp, bn) <+ (nab + nin + nq)*(gout*vb + ddt(cout*vb));
        I(bp, bn) <+ (nba + nq + ne)*(gin*vb + ddt(cin*vb));
        I(bp, bn) <+ -nba*(greverse*va + ddt(creverse*va)) - nq*(greverse*vb + ddt(creverse*vb));
        I(bp, bn) <+ -ne*(greverse*vo + ddt(creverse*vo));
        I(bp, bn) <+ white_noise((nab + nin + nq)*unit_noise, "units");

        // output: gd writes it, ge writes it inverted, gl loads it
        I(outp, outn) <+ -nd*scale_d*(gm*cubic(vi, k3) + ddt(cx*vi))
                      + ne*scale_e*(gm*cubic(vb, k3) + ddt(cx*vb));
        I(outp, outn) <+ nl*scale_l*(gm*cubic(vo, k3) + ddt(cx*vo));
        I(outp, outn) <+ (nd + ne + nl)*(gout*vo + ddt(cout*vo));
        I(outp, outn) <+ nl*(gin*vo + ddt(cin*vo)) - nl*(greverse*vo + ddt(creverse*vo));
        I(outp, outn) <+ white_noise((nd + ne + nl)*unit_noise, "units");

        // kd_cmfb sense on a, b and the output
        I(ap, an) <+ gsense*va + ddt(csense*va) + white_noise(sense_noise, "sense");
        I(bp, bn) <+ gsense*vb + ddt(csense*vb) + white_noise(sense_noise, "sense");
        I(outp, outn) <+ gsense*vo + ddt(csense*vo) + white_noise(sense_noise, "sense");

        // netlist capacitance: to ground, across each pair, then between nodes on the same
        // side and across the sides
        I(inp) <+ ddt(c_in*V(inp));
        I(inn) <+ ddt(c_in*V(inn));
        I(ap) <+ ddt(c_a*V(ap));
        I(an) <+ ddt(c_a*V(an));
        I(bp) <+ ddt(c_b*V(bp));
        I(bn) <+ ddt(c_b*V(bn));
        I(outp) <+ ddt(c_out*V(outp));
        I(outn) <+ ddt(c_out*V(outn));
        I(inp, inn) <+ ddt(c_pair_in*vi);
        I(ap, an) <+ ddt(c_pair_a*va);
        I(bp, bn) <+ ddt(c_pair_b*vb);
        I(outp, outn) <+ ddt(c_pair_out*vo);
        I(inp, ap) <+ ddt(c_in_a*V(inp, ap));
        I(inn, an) <+ ddt(c_in_a*V(inn, an));
        I(inp, an) <+ ddt(c_in_a_cross*V(inp, an));
        I(inn, ap) <+ ddt(c_in_a_cross*V(inn, ap));
        I(inp, bp) <+ ddt(c_in_b*V(inp, bp));
        I(inn, bn) <+ ddt(c_in_b*V(inn, bn));
        I(inp, bn) <+ ddt(c_in_b_cross*V(inp, bn));
        I(inn, bp) <+ ddt(c_in_b_cross*V(inn, bp));
        I(inp, outp) <+ ddt(c_in_out*V(inp, outp));
        I(inn, outn) <+ ddt(c_in_out*V(inn, outn));
        I(inp, outn) <+ ddt(c_in_out_cross*V(inp, outn));
        I(inn, outp) <+ ddt(c_in_out_cross*V(inn, outp));
        I(ap, bp) <+ ddt(c_a_b*V(ap, bp));
        I(an, bn) <+ ddt(c_a_b*V(an, bn));
        I(ap, bn) <+ ddt(c_a_b_cross*V(ap, bn));
        I(an, bp) <+ ddt(c_a_b_cross*V(an, bp));
        I(ap, outp) <+ ddt(c_a_out*V(ap, outp));
        I(an, outn) <+ ddt(c_a_out*V(an, outn));
        I(ap, outn) <+ ddt(c_a_out_cross*V(ap, outn));
        I(an, outp) <+ ddt(c_a_out_cross*V(an, outp));
        I(bp, outp) <+ ddt(c_b_out*V(bp, outp));
        I(bn, outn) <+ ddt(c_b_out*V(bn, outn));
        I(bp, outn) <+ ddt(c_b_out_cross*V(bp, outn));
        I(bn, outp) <+ ddt(c_b_out_cross*V(bn, outp));

        // common mode
        I(ap) <+ gcm*(V(ap) + V(an))/2;
        I(an) <+ gcm*(V(ap) + V(an))/2;
        I(bp) <+ gcm*(V(bp) + V(bn))/2;
        I(bn) <+ gcm*(V(bp) + V(bn))/2;
        I(outp) <+ gcm*(V(outp) + V(outn))/2;
        I(outn) <+ gcm*(V(outp) + V(outn))/2;
    end
endmodule

// Capacitively fed section: node b is the output, part of its capacitance floats from the
// section input (c_in_b from the netlist), gqin writes K Gq of the input into b inverted and
// gbain K Gba of it into a:
//   Cb dvb/dt = Cx dvin/dt + Gab va - Gq vb - K Gq vin,  Ca dva/dt = -Gba vb + K Gba vin
module kd_allpass_fed_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical ap, an;

    // unit counts
    parameter integer nab = 1 from [0:inf);
    parameter integer nba = 1 from [0:inf);
    parameter integer nq = 1 from [0:inf);
    parameter integer nqin = 1 from [0:inf);
    parameter integer nbain = 1 from [0:inf);

    // gm of each path against the unit's
    parameter real scale_ab = 1 from (0:inf);
    parameter real scale_ba = 1 from (0:inf);
    parameter real scale_q = 1 from (0:inf);
    parameter real scale_qin = 1 from (0:inf);
    parameter real scale_bain = 1 from (0:inf);

    // one kd_ota unit
    parameter real gm = 100e-6 from (0:inf);
    parameter real cx = 0;
    parameter real k3 = 0;
    parameter real gin = 0;
    parameter real cin = 0;
    parameter real greverse = 0;
    parameter real creverse = 0;
    parameter real gout = 0;
    parameter real cout = 0;
    parameter real noise_factor = 2 from [0:inf);

    // kd_cmfb sense on nodes a and b
    parameter real gsense = 0;
    parameter real csense = 0;
    parameter real sense_noise = 0 from [0:inf);

    // netlist capacitance per side to ground, across each pair, and between nodes
    parameter real c_in = 0;
    parameter real c_a = 0;
    parameter real c_b = 0;
    parameter real c_pair_in = 0;
    parameter real c_pair_a = 0;
    parameter real c_pair_b = 0;
    parameter real c_in_a = 0;
    parameter real c_in_a_cross = 0;
    parameter real c_in_b = 0;
    parameter real c_in_b_cross = 0;
    parameter real c_a_b = 0;
    parameter real c_a_b_cross = 0;

    parameter real gcm = 1e-3 from (0:inf);

    real vi, va, vb, unit_noise;

    analog function real cubic;
        input v, k;
        real v, k;
        cubic = v + k*v*v*v;
    endfunction

    analog begin
        vi = V(inp, inn);
        va = V(ap, an);
        vb = V(outp, outn);
        unit_noise = 4*`P_K*$temperature*noise_factor*gm;

        // section input: gqin and gbain read it
        I(inp, inn) <+ (nqin + nbain)*(gin*vi + ddt(cin*vi));
        I(inp, inn) <+ -nqin*(greverse*vb + ddt(creverse*vb)) + nbain*(greverse*va + ddt(creverse*va));

        // node a: gba writes it inverted, gbain writes it, gab reads it
        I(ap, an) <+ nba*scale_ba*(gm*cubic(vb, k3) + ddt(cx*vb))
                     - nbain*scale_bain*(gm*cubic(vi, k3) + ddt(cx*vi));
        I(ap, an) <+ (nba + nbain)*(gout*va + ddt(cout*va));
        I(ap, an) <+ nab*(gin*va + ddt(cin*va) + greverse*vb + ddt(creverse*vb));
        I(ap, an) <+ white_noise((nba + nbain)*unit_noise, "units");

        // node b: gab writes it, gq and gqin write it inverted, gba and gq read it
        I(outp, outn) <+ -nab*scale_ab*(gm*cubic(va, k3) + ddt(cx*va));
        I(outp, outn) <+ nq*scale_q*(gm*cubic(vb, k3) + ddt(cx*vb))
                         + nqin*scale_qin*(gm*cubic(vi, k3) + ddt(cx*vi));
        I(outp, outn) <+ (nab + nq + nqin)*(gout*vb + ddt(cout*vb));
        I(outp, outn) <+ (nba + nq)*(gin*vb + ddt(cin*vb));
        I(outp, outn) <+ -nba*(greverse*va + ddt(creverse*va)) - nq*(greverse*vb + ddt(creverse*vb));
        I(outp, outn) <+ white_noise((nab + nq + nqin)*unit_noise, "units");

        // kd_cmfb sense on a and b
        I(ap, an) <+ gsense*va + ddt(csense*va) + white_noise(sense_noise, "sense");
        I(outp, outn) <+ gsense*vb + ddt(csense*vb) + white_noise(sense_noise, "sense");

        // netlist capacitance, the floating MIM from the input to node b among it
        I(inp) <+ ddt(c_in*V(inp));
        I(inn) <+ ddt(c_in*V(inn));
        I(ap) <+ ddt(c_a*V(ap));
        I(an) <+ ddt(c_a*V(an));
        I(outp) <+ ddt(c_b*V(outp));
        I(outn) <+ ddt(c_b*V(outn));
        I(inp, inn) <+ ddt(c_pair_in*vi);
        I(ap, an) <+ ddt(c_pair_a*va);
        I(outp, outn) <+ ddt(c_pair_b*vb);
        I(inp, ap) <+ ddt(c_in_a*V(inp, ap));
        I(inn, an) <+ ddt(c_in_a*V(inn, an));
        I(inp, an) <+ ddt(c_in_a_cross*V(inp, an));
        I(inn, ap) <+ ddt(c_in_a_cross*V(inn, ap));
        I(inp, outp) <+ ddt(c_in_b*V(inp, outp));
        I(inn, outn) <+ ddt(c_in_b*V(inn, outn));
        I(inp, outn) <+ ddt(c_in_b_cross*V(inp, outn));
        I(inn, outp) <+ ddt(c_in_b_cross*V(inn, outp));
        I(ap, outp) <+ ddt(c_a_b*V(ap, outp));
        I(an, outn) <+ ddt(c_a_b*V(an, outn));
        I(ap, outn) <+ ddt(c_a_b_cross*V(ap, outn));
        I(an, outp) <+ ddt(c_a_b_cross*V(an, outp));

        // common mode
        I(ap) <+ gcm*(V(ap) + V(an))/2;
        I(an) <+ gcm*(V(ap) + V(an))/2;
        I(outp) <+ gcm*(V(outp) + V(outn))/2;
        I(outn) <+ gcm*(V(outp) + V(outn))/2;
    end
endmodule

// Gm-R gain stage: gg writes the input into the output, gl loads it, GL vout = Gg vin
module kd_gain_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter integer ngg = 1 from [0:inf);
    parameter integer ngl = 1 from [0:inf);
    parameter real scale_gg = 1 from (0:inf);
    parameter real scale_gl = 1 from (0:inf);

    parameter real gm = 100e-6 from (0:inf);
    parameter real cx = 0;
    parameter real k3 = 0;
    parameter real gin = 0;
    parameter real cin = 0;
    parameter real greverse = 0;
    parameter real creverse = 0;
    parameter real gout = 0;
    parameter real cout = 0;
    parameter real noise_factor = 2 from [0:inf);

    parameter real gsense = 0;
    parameter real csense = 0;
    parameter real sense_noise = 0 from [0:inf);

    parameter real c_in = 0;
    parameter real c_out = 0;
    parameter real c_pair_in = 0;
    parameter real c_pair_out = 0;
    parameter real c_in_out = 0;
    parameter real c_in_out_cross = 0;

    parameter real gcm = 1e-3 from (0:inf);

    real vi, vo, unit_noise;

    analog function real cubic;
        input v, k;
        real v, k;
        cubic = v + k*v*v*v;
    endfunction

    analog begin
        vi = V(inp, inn);
        vo = V(outp, outn);
        unit_noise = 4*`P_K*$temperature*noise_factor*gm;

        I(inp, inn) <+ ngg*(gin*vi + ddt(cin*vi) + greverse*vo + ddt(creverse*vo));

        I(outp, outn) <+ -ngg*scale_gg*(gm*cubic(vi, k3) + ddt(cx*vi));
        I(outp, outn) <+ ngl*scale_gl*(gm*cubic(vo, k3) + ddt(cx*vo));
        I(outp, outn) <+ (ngg + ngl)*(gout*vo + ddt(cout*vo));
        I(outp, outn) <+ ngl*(gin*vo + ddt(cin*vo)) - ngl*(greverse*vo + ddt(creverse*vo));
        I(outp, outn) <+ white_noise((ngg + ngl)*unit_noise, "units");
        I(outp, outn) <+ gsense*vo + ddt(csense*vo) + white_noise(sense_noise, "sense");

        I(inp) <+ ddt(c_in*V(inp));
        I(inn) <+ ddt(c_in*V(inn));
        I(outp) <+ ddt(c_out*V(outp));
        I(outn) <+ ddt(c_out*V(outn));
        I(inp, inn) <+ ddt(c_pair_in*vi);
        I(outp, outn) <+ ddt(c_pair_out*vo);
        I(inp, outp) <+ ddt(c_in_out*V(inp, outp));
        I(inn, outn) <+ ddt(c_in_out*V(inn, outn));
        I(inp, outn) <+ ddt(c_in_out_cross*V(inp, outn));
        I(inn, outp) <+ ddt(c_in_out_cross*V(inn, outp));

        I(outp) <+ gcm*(V(outp) + V(outn))/2;
        I(outn) <+ gcm*(V(outp) + V(outn))/2;
    end
endmodule
