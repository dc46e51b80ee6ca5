// ----------------------------------------------------------------------------
// drago_rail.va  Behavioural model of the rail-to-rail buffer
// ----------------------------------------------------------------------------
// Every parameter is a figure of the circuit at one corner, taken by
// meas/model.py from block runs: the gates' transconductance, its share into
// gp, the n pair's tail current and the offset at 21 common-mode knots, the
// input capacitances, the delays of the summing paths, the tail current, the
// gate nodes, both Miller branches, the class-AB control and output stage at
// 21 output-level knots of the follower and at 21 common-mode knots with out
// at mid-supply, and the output swing under load. The defaults only let the
// file compile.
`include "constants.vams"
`include "disciplines.vams"

// Second-order section of unit gain, maximally flat, whose delay at low
// frequency is tau: y + tau y' + tau^2 y'' / 2 = x. The node rate carries
// tau y' / 2.
`define section(y, rate, tau, x) \
    I(rate) <+ V(rate) - 0.5 * (tau) * ddt(V(y)); \
    I(y) <+ V(y) + 2 * V(rate) + (tau) * ddt(V(rate)) - (x);

module drago_rail(inp, inn, out, vdd, vss);
  inout inp, inn, out, vdd, vss;
  electrical inp, inn, out, vdd, vss;
  electrical gp, gn, zp, zn, level_out, level_cm;
  electrical direct, direct_rate, folded, folded_rate, ppair, ppair_rate;

  // input stage, knots at CM = k VDD / 20
  parameter real gm_00 = 80e-6, gm_01 = 80e-6, gm_02 = 80e-6;
  parameter real gm_03 = 80e-6, gm_04 = 80e-6, gm_05 = 80e-6;
  parameter real gm_06 = 80e-6, gm_07 = 80e-6, gm_08 = 80e-6;
  parameter real gm_09 = 80e-6, gm_10 = 80e-6, gm_11 = 80e-6;
  parameter real gm_12 = 80e-6, gm_13 = 80e-6, gm_14 = 80e-6;
  parameter real gm_15 = 80e-6, gm_16 = 80e-6, gm_17 = 80e-6;
  parameter real gm_18 = 80e-6, gm_19 = 80e-6, gm_20 = 80e-6;
  parameter real share_00 = 0.25, share_01 = 0.25, share_02 = 0.25;
  parameter real share_03 = 0.25, share_04 = 0.25, share_05 = 0.25;
  parameter real share_06 = 0.25, share_07 = 0.25, share_08 = 0.25;
  parameter real share_09 = 0.25, share_10 = 0.25, share_11 = 0.25;
  parameter real share_12 = 0.25, share_13 = 0.25, share_14 = 0.25;
  parameter real share_15 = 0.25, share_16 = 0.25, share_17 = 0.25;
  parameter real share_18 = 0.25, share_19 = 0.25, share_20 = 0.25;
  parameter real vos_00 = 0, vos_01 = 0, vos_02 = 0, vos_03 = 0;
  parameter real vos_04 = 0, vos_05 = 0, vos_06 = 0, vos_07 = 0;
  parameter real vos_08 = 0, vos_09 = 0, vos_10 = 0, vos_11 = 0;
  parameter real vos_12 = 0, vos_13 = 0, vos_14 = 0, vos_15 = 0;
  parameter real vos_16 = 0, vos_17 = 0, vos_18 = 0, vos_19 = 0;
  parameter real vos_20 = 0;
  parameter real itailn_00 = 0, itailn_01 = 0, itailn_02 = 0, itailn_03 = 0;
  parameter real itailn_04 = 0, itailn_05 = 0, itailn_06 = 0, itailn_07 = 0;
  parameter real itailn_08 = 0, itailn_09 = 0, itailn_10 = 0, itailn_11 = 0;
  parameter real itailn_12 = 0, itailn_13 = 0, itailn_14 = 0, itailn_15 = 0;
  parameter real itailn_16 = 0, itailn_17 = 0, itailn_18 = 0, itailn_19 = 0;
  parameter real itailn_20 = 0;
  parameter real itail  = 8e-6     from (0:inf);
  parameter real cin_dm = 0.1e-12  from [0:inf);
  parameter real cin_cm = 0.4e-12  from [0:inf);

  // summing paths into the gates
  parameter real delay_n_gp = 4e-9  from [0:inf);
  parameter real delay_n_gn = 20e-9 from [0:inf);
  parameter real delay_p_gn = 6e-9  from [0:inf);

  // gate nodes and compensation
  parameter real r1  = 20e6     from (0:inf);
  parameter real cgp = 0.3e-12  from [0:inf);
  parameter real cgn = 0.1e-12  from [0:inf);
  parameter real ccp = 3.2e-12  from (0:inf);
  parameter real rzp = 5.6e3    from [0:inf);
  parameter real ccn = 3.2e-12  from (0:inf);
  parameter real rzn = 5.6e3    from [0:inf);

  // class-AB control and output stage, knots at out = inset + k (VDD - 2 inset) / 20
  parameter real inset = 0.1 from (0:inf);
  parameter real abp_00 = 100e-6, abp_01 = 100e-6, abp_02 = 100e-6;
  parameter real abp_03 = 100e-6, abp_04 = 100e-6, abp_05 = 100e-6;
  parameter real abp_06 = 100e-6, abp_07 = 100e-6, abp_08 = 100e-6;
  parameter real abp_09 = 100e-6, abp_10 = 100e-6, abp_11 = 100e-6;
  parameter real abp_12 = 100e-6, abp_13 = 100e-6, abp_14 = 100e-6;
  parameter real abp_15 = 100e-6, abp_16 = 100e-6, abp_17 = 100e-6;
  parameter real abp_18 = 100e-6, abp_19 = 100e-6, abp_20 = 100e-6;
  parameter real abn_00 = 100e-6, abn_01 = 100e-6, abn_02 = 100e-6;
  parameter real abn_03 = 100e-6, abn_04 = 100e-6, abn_05 = 100e-6;
  parameter real abn_06 = 100e-6, abn_07 = 100e-6, abn_08 = 100e-6;
  parameter real abn_09 = 100e-6, abn_10 = 100e-6, abn_11 = 100e-6;
  parameter real abn_12 = 100e-6, abn_13 = 100e-6, abn_14 = 100e-6;
  parameter real abn_15 = 100e-6, abn_16 = 100e-6, abn_17 = 100e-6;
  parameter real abn_18 = 100e-6, abn_19 = 100e-6, abn_20 = 100e-6;
  parameter real gmp_00 = 500e-6, gmp_01 = 500e-6, gmp_02 = 500e-6;
  parameter real gmp_03 = 500e-6, gmp_04 = 500e-6, gmp_05 = 500e-6;
  parameter real gmp_06 = 500e-6, gmp_07 = 500e-6, gmp_08 = 500e-6;
  parameter real gmp_09 = 500e-6, gmp_10 = 500e-6, gmp_11 = 500e-6;
  parameter real gmp_12 = 500e-6, gmp_13 = 500e-6, gmp_14 = 500e-6;
  parameter real gmp_15 = 500e-6, gmp_16 = 500e-6, gmp_17 = 500e-6;
  parameter real gmp_18 = 500e-6, gmp_19 = 500e-6, gmp_20 = 500e-6;
  parameter real gmn_00 = 500e-6, gmn_01 = 500e-6, gmn_02 = 500e-6;
  parameter real gmn_03 = 500e-6, gmn_04 = 500e-6, gmn_05 = 500e-6;
  parameter real gmn_06 = 500e-6, gmn_07 = 500e-6, gmn_08 = 500e-6;
  parameter real gmn_09 = 500e-6, gmn_10 = 500e-6, gmn_11 = 500e-6;
  parameter real gmn_12 = 500e-6, gmn_13 = 500e-6, gmn_14 = 500e-6;
  parameter real gmn_15 = 500e-6, gmn_16 = 500e-6, gmn_17 = 500e-6;
  parameter real gmn_18 = 500e-6, gmn_19 = 500e-6, gmn_20 = 500e-6;
  parameter real go_00 = 10e-6, go_01 = 10e-6, go_02 = 10e-6;
  parameter real go_03 = 10e-6, go_04 = 10e-6, go_05 = 10e-6;
  parameter real go_06 = 10e-6, go_07 = 10e-6, go_08 = 10e-6;
  parameter real go_09 = 10e-6, go_10 = 10e-6, go_11 = 10e-6;
  parameter real go_12 = 10e-6, go_13 = 10e-6, go_14 = 10e-6;
  parameter real go_15 = 10e-6, go_16 = 10e-6, go_17 = 10e-6;
  parameter real go_18 = 10e-6, go_19 = 10e-6, go_20 = 10e-6;

  // the same with out at mid-supply, knots at CM = k VDD / 20
  parameter real abp_cm_00 = 100e-6, abp_cm_01 = 100e-6, abp_cm_02 = 100e-6;
  parameter real abp_cm_03 = 100e-6, abp_cm_04 = 100e-6, abp_cm_05 = 100e-6;
  parameter real abp_cm_06 = 100e-6, abp_cm_07 = 100e-6, abp_cm_08 = 100e-6;
  parameter real abp_cm_09 = 100e-6, abp_cm_10 = 100e-6, abp_cm_11 = 100e-6;
  parameter real abp_cm_12 = 100e-6, abp_cm_13 = 100e-6, abp_cm_14 = 100e-6;
  parameter real abp_cm_15 = 100e-6, abp_cm_16 = 100e-6, abp_cm_17 = 100e-6;
  parameter real abp_cm_18 = 100e-6, abp_cm_19 = 100e-6, abp_cm_20 = 100e-6;
  parameter real abn_cm_00 = 100e-6, abn_cm_01 = 100e-6, abn_cm_02 = 100e-6;
  parameter real abn_cm_03 = 100e-6, abn_cm_04 = 100e-6, abn_cm_05 = 100e-6;
  parameter real abn_cm_06 = 100e-6, abn_cm_07 = 100e-6, abn_cm_08 = 100e-6;
  parameter real abn_cm_09 = 100e-6, abn_cm_10 = 100e-6, abn_cm_11 = 100e-6;
  parameter real abn_cm_12 = 100e-6, abn_cm_13 = 100e-6, abn_cm_14 = 100e-6;
  parameter real abn_cm_15 = 100e-6, abn_cm_16 = 100e-6, abn_cm_17 = 100e-6;
  parameter real abn_cm_18 = 100e-6, abn_cm_19 = 100e-6, abn_cm_20 = 100e-6;
  parameter real gmp_cm_00 = 500e-6, gmp_cm_01 = 500e-6, gmp_cm_02 = 500e-6;
  parameter real gmp_cm_03 = 500e-6, gmp_cm_04 = 500e-6, gmp_cm_05 = 500e-6;
  parameter real gmp_cm_06 = 500e-6, gmp_cm_07 = 500e-6, gmp_cm_08 = 500e-6;
  parameter real gmp_cm_09 = 500e-6, gmp_cm_10 = 500e-6, gmp_cm_11 = 500e-6;
  parameter real gmp_cm_12 = 500e-6, gmp_cm_13 = 500e-6, gmp_cm_14 = 500e-6;
  parameter real gmp_cm_15 = 500e-6, gmp_cm_16 = 500e-6, gmp_cm_17 = 500e-6;
  parameter real gmp_cm_18 = 500e-6, gmp_cm_19 = 500e-6, gmp_cm_20 = 500e-6;
  parameter real gmn_cm_00 = 500e-6, gmn_cm_01 = 500e-6, gmn_cm_02 = 500e-6;
  parameter real gmn_cm_03 = 500e-6, gmn_cm_04 = 500e-6, gmn_cm_05 = 500e-6;
  parameter real gmn_cm_06 = 500e-6, gmn_cm_07 = 500e-6, gmn_cm_08 = 500e-6;
  parameter real gmn_cm_09 = 500e-6, gmn_cm_10 = 500e-6, gmn_cm_11 = 500e-6;
  parameter real gmn_cm_12 = 500e-6, gmn_cm_13 = 500e-6, gmn_cm_14 = 500e-6;
  parameter real gmn_cm_15 = 500e-6, gmn_cm_16 = 500e-6, gmn_cm_17 = 500e-6;
  parameter real gmn_cm_18 = 500e-6, gmn_cm_19 = 500e-6, gmn_cm_20 = 500e-6;
  parameter real go_cm_00 = 10e-6, go_cm_01 = 10e-6, go_cm_02 = 10e-6;
  parameter real go_cm_03 = 10e-6, go_cm_04 = 10e-6, go_cm_05 = 10e-6;
  parameter real go_cm_06 = 10e-6, go_cm_07 = 10e-6, go_cm_08 = 10e-6;
  parameter real go_cm_09 = 10e-6, go_cm_10 = 10e-6, go_cm_11 = 10e-6;
  parameter real go_cm_12 = 10e-6, go_cm_13 = 10e-6, go_cm_14 = 10e-6;
  parameter real go_cm_15 = 10e-6, go_cm_16 = 10e-6, go_cm_17 = 10e-6;
  parameter real go_cm_18 = 10e-6, go_cm_19 = 10e-6, go_cm_20 = 10e-6;

  // output swing under load
  parameter real swing_low  = 0.02 from [0:inf);
  parameter real swing_high = 0.02 from [0:inf);

  // out level and common mode seen by the output stage follow at 1 / (2 pi hold)
  parameter real hold = 1e3 from (0:inf);

  // volts on the path nodes per ampere
  localparam real scale = 1e4;

  // rail clamps, stiff and narrow beside every conductance above
  parameter real gclamp_gate = 1e-3 from (0:inf);
  parameter real gclamp_out  = 0.1  from (0:inf);
  parameter real vclamp      = 2e-3 from (0:inf);

  // value at position from 21 knots, linear between them
  analog function real knots;
    input position, k00, k01, k02, k03, k04, k05, k06, k07, k08, k09, k10;
    input k11, k12, k13, k14, k15, k16, k17, k18, k19, k20;
    real position, k00, k01, k02, k03, k04, k05, k06, k07, k08, k09, k10;
    real k11, k12, k13, k14, k15, k16, k17, k18, k19, k20;
    begin
      knots =
        k00 * max(0.0, 1.0 - abs(position -  0)) + k01 * max(0.0, 1.0 - abs(position -  1)) +
        k02 * max(0.0, 1.0 - abs(position -  2)) + k03 * max(0.0, 1.0 - abs(position -  3)) +
        k04 * max(0.0, 1.0 - abs(position -  4)) + k05 * max(0.0, 1.0 - abs(position -  5)) +
        k06 * max(0.0, 1.0 - abs(position -  6)) + k07 * max(0.0, 1.0 - abs(position -  7)) +
        k08 * max(0.0, 1.0 - abs(position -  8)) + k09 * max(0.0, 1.0 - abs(position -  9)) +
        k10 * max(0.0, 1.0 - abs(position - 10)) + k11 * max(0.0, 1.0 - abs(position - 11)) +
        k12 * max(0.0, 1.0 - abs(position - 12)) + k13 * max(0.0, 1.0 - abs(position - 13)) +
        k14 * max(0.0, 1.0 - abs(position - 14)) + k15 * max(0.0, 1.0 - abs(position - 15)) +
        k16 * max(0.0, 1.0 - abs(position - 16)) + k17 * max(0.0, 1.0 - abs(position - 17)) +
        k18 * max(0.0, 1.0 - abs(position - 18)) + k19 * max(0.0, 1.0 - abs(position - 19)) +
        k20 * max(0.0, 1.0 - abs(position - 20));
    end
  endfunction

  // value at position over that at reference, both from the same 21 knots
  analog function real ratio;
    input position, reference, k00, k01, k02, k03, k04, k05, k06, k07, k08, k09, k10;
    input k11, k12, k13, k14, k15, k16, k17, k18, k19, k20;
    real position, reference, k00, k01, k02, k03, k04, k05, k06, k07, k08, k09, k10;
    real k11, k12, k13, k14, k15, k16, k17, k18, k19, k20;
    begin
      ratio = knots(position, k00, k01, k02, k03, k04, k05, k06, k07, k08, k09, k10,
                    k11, k12, k13, k14, k15, k16, k17, k18, k19, k20)
            / knots(reference, k00, k01, k02, k03, k04, k05, k06, k07, k08, k09, k10,
                    k11, k12, k13, k14, k15, k16, k17, k18, k19, k20);
    end
  endfunction

  real supply, centre, common, at_cm, at_out, gm, share, tail_n, vos, vid, drive;
  real at_cm_held, at_cm_out, abp, abn, gmp, gmn, go, high;

  analog begin
    supply = V(vdd, vss);
    centre = supply / 2;

    // input stage against common mode
    common = (V(inp, vss) + V(inn, vss)) / 2;
    at_cm = min(max(20 * common / supply, 0.0), 20.0);
    gm = knots(at_cm, gm_00, gm_01, gm_02, gm_03, gm_04, gm_05, gm_06, gm_07, gm_08, gm_09, gm_10,
               gm_11, gm_12, gm_13, gm_14, gm_15, gm_16, gm_17, gm_18, gm_19, gm_20);
    share = knots(at_cm, share_00, share_01, share_02, share_03, share_04, share_05, share_06,
                  share_07, share_08, share_09, share_10, share_11, share_12, share_13, share_14,
                  share_15, share_16, share_17, share_18, share_19, share_20);
    tail_n = knots(at_cm, itailn_00, itailn_01, itailn_02, itailn_03, itailn_04, itailn_05,
                   itailn_06, itailn_07, itailn_08, itailn_09, itailn_10, itailn_11, itailn_12,
                   itailn_13, itailn_14, itailn_15, itailn_16, itailn_17, itailn_18, itailn_19,
                   itailn_20);
    vos = knots(at_cm, vos_00, vos_01, vos_02, vos_03, vos_04, vos_05, vos_06, vos_07, vos_08,
                vos_09, vos_10, vos_11, vos_12, vos_13, vos_14, vos_15, vos_16, vos_17, vos_18,
                vos_19, vos_20);

    // pair law of weak inversion, as an input difference: the current
    // gm drive saturates at itail, so the slew rate is itail / (ccp + ccn)
    vid = V(inp, inn) - vos;
    drive = itail * tanh(gm * vid / itail) / gm;

    // input capacitances
    I(inp, inn) <+ cin_dm * ddt(V(inp, inn));
    I(inp, vss) <+ cin_cm * ddt(V(inp, vss));
    I(inn, vss) <+ cin_cm * ddt(V(inn, vss));

    // Summing paths. The n pair's current splits evenly between gp (through
    // the PMOS cascodes) and gn (through the floating source and the
    // mirror); the p pair's reaches gn alone, half of it through the mirror.
    // The n pair's tail, which common mode steers from the p pair, is drawn
    // from gp and given back to gn.
    `section(direct, direct_rate, delay_n_gp, scale * (share * gm * drive + tail_n / 2))
    `section(folded, folded_rate, delay_n_gn, scale * (share * gm * drive - tail_n / 2))
    `section(ppair, ppair_rate, delay_p_gn, scale * (1 - 2 * share) * gm * drive)
    I(gp, vss) <+ V(direct) / scale;
    I(gn, vss) <+ (V(folded) + V(ppair)) / scale;

    // gate nodes, each with half the Miller node's conductance
    I(gp, vss) <+ (V(gp, vss) - centre) / (2 * r1) + cgp * ddt(V(gp, vss));
    I(gn, vss) <+ (V(gn, vss) - centre) / (2 * r1) + cgn * ddt(V(gn, vss));

    // Cc with its nulling resistor, each gate to out
    I(gp, zp) <+ ccp * ddt(V(gp, zp));
    I(zp, out) <+ V(zp, out) / rzp;
    I(gn, zn) <+ ccn * ddt(V(gn, zn));
    I(zn, out) <+ V(zn, out) / rzn;

    // The stage's figures follow the operating point's out level and common
    // mode, which the nodes level_out and level_cm hold, so an AC analysis or
    // a transient sees them fixed there and not their slope. Each figure X is
    //   X = X_out(out) X_cm(CM) / X_cm(out)
    // with X_out the follower's family and X_cm the family with out at
    // mid-supply. It is exact on the follower (CM = out) and with out at
    // mid-supply, where the two families meet. The spans stay positive for
    // supplies ramped from zero.
    I(level_out) <+ V(level_out) - V(out, vss) + hold * ddt(V(level_out));
    I(level_cm) <+ V(level_cm) - common + hold * ddt(V(level_cm));
    at_out = min(max(20 * (V(level_out) - inset) / max(supply - 2 * inset, inset), 0.0), 20.0);
    at_cm_held = min(max(20 * V(level_cm) / max(supply, inset), 0.0), 20.0);
    at_cm_out = min(max(20 * V(level_out) / max(supply, inset), 0.0), 20.0);
    abp = knots(at_out, abp_00, abp_01, abp_02, abp_03, abp_04, abp_05, abp_06, abp_07, abp_08, abp_09,
                abp_10, abp_11, abp_12, abp_13, abp_14, abp_15, abp_16, abp_17, abp_18, abp_19, abp_20)
        * ratio(at_cm_held, at_cm_out, abp_cm_00, abp_cm_01, abp_cm_02, abp_cm_03, abp_cm_04, abp_cm_05,
                abp_cm_06, abp_cm_07, abp_cm_08, abp_cm_09, abp_cm_10, abp_cm_11, abp_cm_12, abp_cm_13,
                abp_cm_14, abp_cm_15, abp_cm_16, abp_cm_17, abp_cm_18, abp_cm_19, abp_cm_20);
    abn = knots(at_out, abn_00, abn_01, abn_02, abn_03, abn_04, abn_05, abn_06, abn_07, abn_08, abn_09,
                abn_10, abn_11, abn_12, abn_13, abn_14, abn_15, abn_16, abn_17, abn_18, abn_19, abn_20)
        * ratio(at_cm_held, at_cm_out, abn_cm_00, abn_cm_01, abn_cm_02, abn_cm_03, abn_cm_04, abn_cm_05,
                abn_cm_06, abn_cm_07, abn_cm_08, abn_cm_09, abn_cm_10, abn_cm_11, abn_cm_12, abn_cm_13,
                abn_cm_14, abn_cm_15, abn_cm_16, abn_cm_17, abn_cm_18, abn_cm_19, abn_cm_20);
    gmp = knots(at_out, gmp_00, gmp_01, gmp_02, gmp_03, gmp_04, gmp_05, gmp_06, gmp_07, gmp_08, gmp_09,
                gmp_10, gmp_11, gmp_12, gmp_13, gmp_14, gmp_15, gmp_16, gmp_17, gmp_18, gmp_19, gmp_20)
        * ratio(at_cm_held, at_cm_out, gmp_cm_00, gmp_cm_01, gmp_cm_02, gmp_cm_03, gmp_cm_04, gmp_cm_05,
                gmp_cm_06, gmp_cm_07, gmp_cm_08, gmp_cm_09, gmp_cm_10, gmp_cm_11, gmp_cm_12, gmp_cm_13,
                gmp_cm_14, gmp_cm_15, gmp_cm_16, gmp_cm_17, gmp_cm_18, gmp_cm_19, gmp_cm_20);
    gmn = knots(at_out, gmn_00, gmn_01, gmn_02, gmn_03, gmn_04, gmn_05, gmn_06, gmn_07, gmn_08, gmn_09,
                gmn_10, gmn_11, gmn_12, gmn_13, gmn_14, gmn_15, gmn_16, gmn_17, gmn_18, gmn_19, gmn_20)
        * ratio(at_cm_held, at_cm_out, gmn_cm_00, gmn_cm_01, gmn_cm_02, gmn_cm_03, gmn_cm_04, gmn_cm_05,
                gmn_cm_06, gmn_cm_07, gmn_cm_08, gmn_cm_09, gmn_cm_10, gmn_cm_11, gmn_cm_12, gmn_cm_13,
                gmn_cm_14, gmn_cm_15, gmn_cm_16, gmn_cm_17, gmn_cm_18, gmn_cm_19, gmn_cm_20);
    go = knots(at_out, go_00, go_01, go_02, go_03, go_04, go_05, go_06, go_07, go_08, go_09, go_10, go_11,
               go_12, go_13, go_14, go_15, go_16, go_17, go_18, go_19, go_20)
       * ratio(at_cm_held, at_cm_out, go_cm_00, go_cm_01, go_cm_02, go_cm_03, go_cm_04, go_cm_05, go_cm_06,
               go_cm_07, go_cm_08, go_cm_09, go_cm_10, go_cm_11, go_cm_12, go_cm_13, go_cm_14, go_cm_15,
               go_cm_16, go_cm_17, go_cm_18, go_cm_19, go_cm_20);

    // class-AB control, a current from gp to gn
    I(gp, gn) <+ abp * (V(gp, vss) - centre) - abn * (V(gn, vss) - centre);

    // inverting output stage; the load makes the output pole
    I(out, vss) <+ gmp * (V(gp, vss) - centre) + gmn * (V(gn, vss) - centre)
                 + go * (V(out, vss) - V(level_out));

    // gates within the rails, out within the measured swing
    I(gp, vss) <+ gclamp_gate * vclamp * (ln(1 + limexp(V(gp, vdd) / vclamp))
                                        - ln(1 + limexp(V(vss, gp) / vclamp)));
    I(gn, vss) <+ gclamp_gate * vclamp * (ln(1 + limexp(V(gn, vdd) / vclamp))
                                        - ln(1 + limexp(V(vss, gn) / vclamp)));
    high = supply - swing_high;
    I(out, vss) <+ gclamp_out * vclamp * (ln(1 + limexp((V(out, vss) - high) / vclamp))
                                        - ln(1 + limexp((swing_low - V(out, vss)) / vclamp)));
  end
endmodule
