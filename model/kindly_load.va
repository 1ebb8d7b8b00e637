// Small-signal and slew model of the kindly_load follower, one node for each node of the nodal sketch.
`include "disciplines.vams"

module kindly_load_model(vdd, vss, vref, vout, vsense, en_bias, en_out, trim0, trim1, trim2, trim3, trim4, trim5);
    inout vdd, vss, vref, vout, vsense, en_bias, en_out, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, vref, vout, vsense, en_bias, en_out, trim0, trim1, trim2, trim3, trim4, trim5;

    // Internal nodes hold the small-signal voltage of the matching circuit node about its operating point.
    electrical fold_out, fold_mirror, vbp_cas, md, vbn_cas, vo1, nd, nl, nq, drive, vq, vq_gate, vo2;

    // INPUT PAIR
    parameter real gm_pair = 20e-6 from (0:inf);        // current into each folding node per volt of vref - vsense
    parameter real cm_pair = 0.0 from [0:inf);          // transcapacitance, the long channel's lag
    parameter real i_tail = 5e-6 from (0:inf);          // largest current the pair steers
    parameter real vos = 0.0;                           // input offset, vout - vref
    parameter real trim_step = 0.25e-3 from [0:inf);    // V per trim code

    // FOLDING NODES AND CASCODES
    parameter real gmc_out = 100e-6 from [0:inf);       // M3b, fold_out into vo1
    parameter real gdsc_out = 0.0 from [0:inf);
    parameter real g_fold_out = 1e-6 from [0:inf);
    parameter real c_fold_out = 0.1e-12 from [0:inf);
    parameter real gmc_mirror = 100e-6 from [0:inf);    // M3a, fold_mirror into md
    parameter real gdsc_mirror = 0.0 from [0:inf);
    parameter real g_fold_mirror = 1e-6 from [0:inf);
    parameter real c_fold_mirror = 0.1e-12 from [0:inf);
    parameter real g_vbp_cas = 5e-6 from (0:inf);       // cascode gate net, a degenerated diode
    parameter real c_vbp_cas = 0.1e-12 from [0:inf);
    parameter real c_gs_out = 0.0 from [0:inf);
    parameter real c_gd_out = 0.0 from [0:inf);
    parameter real c_gs_mirror = 0.0 from [0:inf);
    parameter real c_gd_mirror = 0.0 from [0:inf);

    // M4 MIRROR
    parameter real g_md = 100e-6 from (0:inf);          // diode side
    parameter real c_md = 0.1e-12 from [0:inf);
    parameter real gm4 = 100e-6 from [0:inf);           // output side, current drawn from vo1
    parameter real cm4 = 0.0 from [0:inf);
    parameter real g_vbn_cas = 5e-6 from (0:inf);       // M4 cascode gate net
    parameter real c_vbn_cas = 0.1e-12 from [0:inf);
    parameter real c_vbn_vo1 = 0.0 from [0:inf);
    parameter real c_vbn_md = 0.0 from [0:inf);

    // VO1 AND ITS DAMPING BRANCHES
    parameter real g_vo1 = 1e-8 from (0:inf);
    parameter real c_vo1 = 0.1e-12 from [0:inf);
    parameter real rd = 240e3 from (0:inf);             // vo1 to nd
    parameter real cd = 52e-12 from (0:inf);            // nd to vss
    parameter real g_nd = 0.0 from [0:inf);
    parameter real rl = 14e3 from (0:inf);
    parameter real cl = 1e-12 from (0:inf);
    parameter real g_nl = 0.0 from [0:inf);

    // STAGE 2
    parameter real gmq = 100e-6 from [0:inf);           // Mq gate, current into drive per volt of fall of vo1
    parameter real gmq_source = 120e-6 from [0:inf);    // Mq source, current into drive per volt of vq
    parameter real gdsq = 0.0 from [0:inf);
    parameter real g_drive = 100e-6 from (0:inf);       // Mnd diode
    parameter real c_drive = 0.1e-12 from [0:inf);
    parameter real gm7 = 200e-6 from [0:inf);           // M7, current drawn from vo2
    parameter real g_vo2 = 200e-6 from (0:inf);         // Md diode
    parameter real c_vo2 = 0.1e-12 from [0:inf);
    parameter real c_gs_q = 0.0 from [0:inf);
    parameter real c_gd_q = 0.0 from [0:inf);
    parameter real c_gd7 = 0.0 from [0:inf);

    // VQ FOLLOWER
    parameter real g_vq = 1e-3 from (0:inf);            // Mqr and Ms at vq, vq_gate held
    parameter real c_vq = 4e-12 from [0:inf);           // Cv
    parameter real gms = 1e-3 from [0:inf);             // Ms, current drawn from vq per volt of vq_gate
    parameter real gm_fold = 100e-6 from [0:inf);       // Mqr through Mcg, current into vq_gate per volt of vq
    parameter real cm_fold = 0.0 from [0:inf);          // lag of the fold node
    parameter real g_vq_gate = 1e-7 from (0:inf);       // Mi2 and Mcg
    parameter real c_vq_gate = 0.5e-12 from [0:inf);    // vq_gate to ground
    parameter real c_gd_s = 0.0 from [0:inf);           // vq_gate to vq, Cs through Rz read at 1 MHz

    // OUTPUT STAGE
    parameter real gm3 = 300e-6 from [0:inf);           // Mp
    parameter real gmf = 500e-6 from [0:inf);           // Mn
    parameter real g_out = 10e-6 from (0:inf);
    parameter real c_out = 0.5e-12 from [0:inf);
    parameter real vout_op = 1.0;                       // vout at which g_out was taken
    parameter real i_source = 3e-3 from (0:inf);        // largest current sourced into vout
    parameter real i_sink = 2e-3 from (0:inf);          // largest current sunk from vout
    parameter real i_load = 0.0;                        // current sourced into vout at the fit, below i_source
    parameter real g_discharge = 1e-4 from [0:inf);     // vout to vss in power-down

    // CC_Q BRANCH
    parameter real cc_q = 1.5e-12 from [0:inf);         // vo2 to nq
    parameter real rq = 4.5e3 from (0:inf);             // nq to fold_mirror
    parameter real c_nq = 0.02e-12 from [0:inf);

    // COUPLING CAPACITORS
    parameter real cc_miller = 20e-12 from [0:inf);     // vout to fold_out
    parameter real c_vo1_out = 0.0 from [0:inf);        // Mn gate to drain
    parameter real c_vo2_out = 0.0 from [0:inf);        // Mp gate to drain

    // TRANSCAPACITANCES
    // Each drain current lags its gate by cm / gm. The fit can return either sign.
    parameter real cm3 = 0.0;                           // Mp
    parameter real cmf = 0.0;                           // Mn
    parameter real cmq = 0.0;                           // Mq
    parameter real cm7 = 0.0;                           // M7

    real logic_high, bias_on, output_on, code, vd, i_pair, i_drive;

    // A logic input as 0 or 1, smooth about the middle of the supply
    analog function real level;
        input v, supply;
        real v, supply;
        level = 0.5 * (1.0 + tanh((v - 0.5 * supply) / 0.05));
    endfunction

    // Linear near zero, limited to high above and to -low below
    analog function real limit;
        input x, low, high;
        real x, low, high;
        if (x >= 0.0)
            limit = high * tanh(x / high);
        else
            limit = low * tanh(x / low);
    endfunction

    analog begin
        logic_high = V(vdd, vss);
        bias_on = level(V(en_bias, vss), logic_high);
        output_on = bias_on * level(V(en_out, vss), logic_high);

        // TRIM CODE
        code = level(V(trim0, vss), logic_high) + 2.0 * level(V(trim1, vss), logic_high)
             + 4.0 * level(V(trim2, vss), logic_high) + 8.0 * level(V(trim3, vss), logic_high)
             + 16.0 * level(V(trim4, vss), logic_high);
        code = code * (1.0 - 2.0 * level(V(trim5, vss), logic_high));

        // INPUT PAIR
        vd = V(vref, vss) - V(vsense, vss) + vos + code * trim_step;
        i_pair = bias_on * i_tail * tanh(gm_pair * vd / i_tail);
        I(fold_out, vss) <+ i_pair - bias_on * cm_pair * ddt(vd);
        I(fold_mirror, vss) <+ -i_pair + bias_on * cm_pair * ddt(vd);

        // FOLDING NODES AND CASCODES
        I(fold_out, vo1) <+ bias_on * gmc_out * V(fold_out, vbp_cas) + gdsc_out * V(fold_out, vo1);
        I(fold_out, vss) <+ g_fold_out * V(fold_out, vss) + c_fold_out * ddt(V(fold_out, vss));
        I(fold_mirror, md) <+ bias_on * gmc_mirror * V(fold_mirror, vbp_cas) + gdsc_mirror * V(fold_mirror, md);
        I(fold_mirror, vss) <+ g_fold_mirror * V(fold_mirror, vss) + c_fold_mirror * ddt(V(fold_mirror, vss));
        I(vbp_cas, vss) <+ g_vbp_cas * V(vbp_cas, vss) + c_vbp_cas * ddt(V(vbp_cas, vss));
        I(fold_out, vbp_cas) <+ c_gs_out * ddt(V(fold_out, vbp_cas));
        I(vbp_cas, vo1) <+ c_gd_out * ddt(V(vbp_cas, vo1));
        I(fold_mirror, vbp_cas) <+ c_gs_mirror * ddt(V(fold_mirror, vbp_cas));
        I(vbp_cas, md) <+ c_gd_mirror * ddt(V(vbp_cas, md));

        // M4 MIRROR
        I(md, vss) <+ g_md * V(md, vss) + c_md * ddt(V(md, vss));
        I(vo1, vss) <+ bias_on * (gm4 * V(md, vss) - cm4 * ddt(V(md, vss)));
        I(vbn_cas, vss) <+ g_vbn_cas * V(vbn_cas, vss) + c_vbn_cas * ddt(V(vbn_cas, vss));
        I(vbn_cas, vo1) <+ c_vbn_vo1 * ddt(V(vbn_cas, vo1));
        I(vbn_cas, md) <+ c_vbn_md * ddt(V(vbn_cas, md));

        // VO1 AND ITS DAMPING BRANCHES
        I(vo1, vss) <+ g_vo1 * V(vo1, vss) + c_vo1 * ddt(V(vo1, vss));
        I(vo1, nd) <+ V(vo1, nd) / rd;
        I(nd, vss) <+ g_nd * V(nd, vss) + cd * ddt(V(nd, vss));
        I(vo1, nl) <+ V(vo1, nl) / rl;
        I(nl, vss) <+ g_nl * V(nl, vss) + cl * ddt(V(nl, vss));

        // STAGE 2
        I(vq, drive) <+ bias_on * (gmq_source * V(vq, vss) - gmq * V(vo1, vss)) + gdsq * V(vq, drive);
        I(drive, vss) <+ g_drive * V(drive, vss) + c_drive * ddt(V(drive, vss));
        I(drive, vss) <+ -bias_on * cmq * ddt(V(vo1, vss));
        I(vo2, vss) <+ bias_on * (gm7 * V(drive, vss) - cm7 * ddt(V(drive, vss)));
        I(vo2, vss) <+ g_vo2 * V(vo2, vss) + c_vo2 * ddt(V(vo2, vss));
        I(vo1, vq) <+ c_gs_q * ddt(V(vo1, vq));
        I(vo1, drive) <+ c_gd_q * ddt(V(vo1, drive));
        I(drive, vo2) <+ c_gd7 * ddt(V(drive, vo2));

        // VQ FOLLOWER
        I(vq, vss) <+ g_vq * V(vq, vss) + c_vq * ddt(V(vq, vss)) + bias_on * gms * V(vq_gate, vss);
        I(vq_gate, vss) <+ bias_on * (-gm_fold * V(vq, vss) + cm_fold * ddt(V(vq, vss)));
        I(vq_gate, vss) <+ g_vq_gate * V(vq_gate, vss) + c_vq_gate * ddt(V(vq_gate, vss));
        I(vq, vq_gate) <+ c_gd_s * ddt(V(vq, vq_gate));

        // OUTPUT STAGE
        // Current drawn from vout, so a fall of vo2 or vo1 sources current into the load. The limit is
        // centred on the fit's load current, so that its slope there is exactly gm3 and gmf.
        i_drive = limit(gm3 * V(vo2, vss) + gmf * V(vo1, vss), i_source - i_load, i_sink + i_load) - i_load;
        I(vout, vss) <+ output_on * (i_drive + g_out * (V(vout, vss) - vout_op)
                                     - cm3 * ddt(V(vo2, vss)) - cmf * ddt(V(vo1, vss)))
                      + (1.0 - output_on) * g_discharge * V(vout, vss) + c_out * ddt(V(vout, vss));

        // CC_Q BRANCH
        I(vo2, nq) <+ cc_q * ddt(V(vo2, nq));
        I(nq, fold_mirror) <+ V(nq, fold_mirror) / rq;
        I(nq, vss) <+ c_nq * ddt(V(nq, vss));

        // COUPLING CAPACITORS
        I(vout, fold_out) <+ cc_miller * ddt(V(vout, fold_out));
        I(vo1, vout) <+ c_vo1_out * ddt(V(vo1, vout));
        I(vo2, vout) <+ c_vo2_out * ddt(V(vo2, vout));
    end
endmodule
