.. ----------------------------------------------------------------------------
.. model.rst  Behavioural model of the buffer and its agreement
.. ----------------------------------------------------------------------------

=============================
drago-rail behavioural model
=============================

The model (model/drago_rail.va) is a Verilog-A module with the buffer's five
pins (inp, inn, out, vdd, vss). It is compiled by OpenVAF into an OSDI
library, which ngspice loads with ``pre_osdi`` before the circuit, and it is
instantiated as ``N1 inp inn out vdd vss NAME`` with ``.model NAME
drago_rail`` and the parameters below. It is continuous-time only.

1. Equations
============

The model is a two-stage Miller amplifier whose input stage follows the
buffer's common mode. With CM = (V(inp) + V(inn)) / 2 referred to vss, the
transconductance gm(CM) and the offset vos(CM) are interpolated linearly
between 21 knots at CM = k VDD / 20. The input stage delivers

    i1 = itail tanh(gm (V(inp) - V(inn) - vos) / itail)

into the Miller node, which is the large-signal law of a pair in weak
inversion. Its current saturates at itail, so the slew rate is itail / cc.
The Miller node has the resistance r1 and the capacitance c1 to mid-supply,
and the branch cc in series with rz to out. The output stage is a
transconductance gm2 from the Miller node to out with the output resistance
ro. The load on out (10 pF and 10 kohm in every bench) closes the output
pole, so p2 is near gm2 cc / (c1 cload + cc (c1 + cload)) and is not a
parameter of its own. Soft clamps keep the Miller node within the rails and
out within swing_low of vss and swing_high of vdd.

2. Parameters
=============

Every parameter is measured at the corner where the model is used, by block
runs that the model bench and the thd bench make before they run the model
(meas/model.py, decks in benches/model/). The block runs put bias_ref, the
extracted input stage, summing and class_ab together, so the bias, the MIM
capacitor and the resistor all sit at that corner. The parameters and their
sources are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Parameter
     - Meaning
     - Block run
   * - gm_00 to gm_20
     - Summed transconductance of the two pairs at each knot
     - block.sp: 0 V probes on the four pair drains, open loop with the
       openloop bench's servo and grid. The differential drain current over
       the input difference at 100 kHz, where the Miller capacitors hold the
       fold nodes still. At 1 Hz the fold nodes move, and at CM 0 V at tt
       the pairs' output conductance takes about 40% of the current.
   * - vos_00 to vos_20
     - Input offset at each knot
     - block.sp: the input difference that the servo leaves with out at
       mid-supply.
   * - itail
     - Tail current, and with cc the slew rate
     - block.sp: the sum of the four pair drain currents at mid-supply.
   * - r1
     - Resistance of the Miller node
     - block.sp: the mean gain from the input to gp and gn at 1 Hz, over gm
       at mid-supply.
   * - cc, rz
     - The two Miller branches of class_ab together
     - miller.sp: class_ab with every pin held at the block run's levels and
       out driven. The admittance into gp and gn at 1 MHz is taken as one
       series RC.
   * - c1
     - Capacitance of the Miller node to the rails
     - miller.sp: the gates driven together, less the Miller branches, at
       100 kHz.
   * - gm2, ro
     - Output stage transconductance and output resistance
     - miller.sp: the current into the held out with both gates driven, and
       the admittance at out, at 1 kHz.
   * - swing_low, swing_high
     - Distance of out from each rail under the 10 kohm load
     - swing.sp: the whole buffer open loop, driven 50 mV high and then low.

3. Agreement with the transistors
=================================

The model bench runs the model in the openloop bench's set-up on the
openloop bench's common-mode grid (20 mV steps from 0 V to VDD - 0.1 V, and
VDD), and then the whole buffer on transistors in the same deck as the
openloop bench. The row model_agreement holds the worst ratio of the two UGFs
over the grid to within 10%. The model's own least UGF and spread are held
to the specification's limits by the project's rows model_ugf and
model_ugf_spread, so that a slip in a circuit that moves the model is caught
on the model. The figures of the last sign-off are given in the README.

The model's UGF sits 0.1% to 6.8% above the transistors' over the whole grid
at tt, ss_cold, ff_hot and fs_cold (``signoff sim signoff/drago_rail.toml
model --corner C``, extracted input stage). It lumps the gates gp and gn into
one Miller node and leaves out the summing block's non-dominant poles (the
bottom mirror near 23 MHz at tt), which take a few percent of loop gain at
the UGF. At tt the error is about 6% where the p pair carries the tail and
about 2% where the n pair does. The cause of that difference was not traced.

4. Limits
=========

The model has no noise, no supply current and no supply or common-mode
rejection, and its output stage is linear up to the clamps. Its distortion
comes from gm(CM), vos(CM) and its finite gain. The thd row is taken on the
model, as the specification sets it. The same follower record is also run on
transistors by the bench thd_transistors, which has no row, as a check of
the model. ``signoff sim signoff/drago_rail.toml thd thd_transistors
--corner tt`` gave -102.4 dBc on the model and -93.0 dBc on transistors
(extracted input stage).
