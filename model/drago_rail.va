// ----------------------------------------------------------------------------
// drago_rail.va  Behavioural model of the rail-to-rail buffer
// ----------------------------------------------------------------------------
// Every parameter is a figure of the circuit at one corner, taken by
// meas/model.py from block runs: gm and offset at 21 common-mode knots, the
// tail current, the Miller node, the compensation branches, the output
// stage and the output swing under load. The defaults only let the file
// compile.
`include "constants.vams"
`include "disciplines.vams"

// tent of unit height about knot k, so a sum of tents interpolates linearly
`define knot(k, value) (value) * max(0.0, 1.0 - abs(position - (k)))

module drago_rail(inp, inn, out, vdd, vss);
  inout inp, inn, out, vdd, vss;
  electrical inp, inn, out, vdd, vss;
  electrical gate, zero;

  // input stage, knots at CM = k VDD / 20
  parameter real gm_00 = 80e-6, gm_01 = 80e-6, gm_02 = 80e-6;
  parameter real gm_03 = 80e-6, gm_04 = 80e-6, gm_05 = 80e-6;
  parameter real gm_06 = 80e-6, gm_07 = 80e-6, gm_08 = 80e-6;
  parameter real gm_09 = 80e-6, gm_10 = 80e-6, gm_11 = 80e-6;
  parameter real gm_12 = 80e-6, gm_13 = 80e-6, gm_14 = 80e-6;
  parameter real gm_15 = 80e-6, gm_16 = 80e-6, gm_17 = 80e-6;
  parameter real gm_18 = 80e-6, gm_19 = 80e-6, gm_20 = 80e-6;
  parameter real vos_00 = 0, vos_01 = 0, vos_02 = 0, vos_03 = 0;
  parameter real vos_04 = 0, vos_05 = 0, vos_06 = 0, vos_07 = 0;
  parameter real vos_08 = 0, vos_09 = 0, vos_10 = 0, vos_11 = 0;
  parameter real vos_12 = 0, vos_13 = 0, vos_14 = 0, vos_15 = 0;
  parameter real vos_16 = 0, vos_17 = 0, vos_18 = 0, vos_19 = 0;
  parameter real vos_20 = 0;
  parameter real itail = 8e-6 from (0:inf);

  // Miller node and compensation
  parameter real r1 = 20e6    from (0:inf);
  parameter real c1 = 0.4e-12 from [0:inf);
  parameter real cc = 4.2e-12 from (0:inf);
  parameter real rz = 3e3     from [0:inf);

  // output stage
  parameter real gm2        = 1e-3  from (0:inf);
  parameter real ro         = 100e3 from (0:inf);
  parameter real swing_low  = 0.02  from [0:inf);
  parameter real swing_high = 0.02  from [0:inf);

  // rail clamps, stiff and narrow beside every conductance above
  parameter real gclamp_gate = 1e-3 from (0:inf);
  parameter real gclamp_out  = 0.1  from (0:inf);
  parameter real vclamp      = 2e-3 from (0:inf);

  real supply, centre, common, position, gm, vos, vid, i1, high;

  analog begin
    supply = V(vdd, vss);
    centre = supply / 2;

    // gm and offset against common mode
    common = (V(inp, vss) + V(inn, vss)) / 2;
    position = min(max(20 * common / supply, 0.0), 20.0);
    gm =
      `knot( 0, gm_00) + `knot( 1, gm_01) + `knot( 2, gm_02) + `knot( 3, gm_03) +
      `knot( 4, gm_04) + `knot( 5, gm_05) + `knot( 6, gm_06) + `knot( 7, gm_07) +
      `knot( 8, gm_08) + `knot( 9, gm_09) + `knot(10, gm_10) + `knot(11, gm_11) +
      `knot(12, gm_12) + `knot(13, gm_13) + `knot(14, gm_14) + `knot(15, gm_15) +
      `knot(16, gm_16) + `knot(17, gm_17) + `knot(18, gm_18) + `knot(19, gm_19) +
      `knot(20, gm_20);
    vos =
      `knot( 0, vos_00) + `knot( 1, vos_01) + `knot( 2, vos_02) + `knot( 3, vos_03) +
      `knot( 4, vos_04) + `knot( 5, vos_05) + `knot( 6, vos_06) + `knot( 7, vos_07) +
      `knot( 8, vos_08) + `knot( 9, vos_09) + `knot(10, vos_10) + `knot(11, vos_11) +
      `knot(12, vos_12) + `knot(13, vos_13) + `knot(14, vos_14) + `knot(15, vos_15) +
      `knot(16, vos_16) + `knot(17, vos_17) + `knot(18, vos_18) + `knot(19, vos_19) +
      `knot(20, vos_20);

    // pair law of weak inversion: the current saturates at itail, so the
    // slew rate is itail / cc
    vid = V(inp, inn) - vos;
    i1 = itail * tanh(gm * vid / itail);
    I(gate, vss) <+ i1;

    // Miller node, referred to mid-supply
    I(gate, vss) <+ (V(gate, vss) - centre) / r1;
    I(gate, vss) <+ c1 * ddt(V(gate, vss));

    // Cc with its nulling resistor, gate to out
    I(gate, zero) <+ cc * ddt(V(gate, zero));
    I(zero, out) <+ V(zero, out) / rz;

    // inverting output stage; the load makes the output pole
    I(out, vss) <+ gm2 * (V(gate, vss) - centre) + (V(out, vss) - centre) / ro;

    // gate within the rails, out within the measured swing
    I(gate, vss) <+ gclamp_gate * vclamp * (ln(1 + limexp(V(gate, vdd) / vclamp))
                                          - ln(1 + limexp(V(vss, gate) / vclamp)));
    high = supply - swing_high;
    I(out, vss) <+ gclamp_out * vclamp * (ln(1 + limexp((V(out, vss) - high) / vclamp))
                                        - ln(1 + limexp((swing_low - V(out, vss)) / vclamp)));
  end
endmodule
