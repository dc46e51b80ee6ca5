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

The model is the buffer's own two-stage structure: an input stage that
follows the common mode, the summing circuit's paths into the two output
gates gp and gn, a Miller branch from each gate to out, the class-AB control
between the gates, and an output stage whose figures follow the output
level and the input common mode. All voltages are referred to vss.

1.1 Input stage
---------------

With CM = (V(inp) + V(inn)) / 2, the transconductance gm(CM), its share into
gp, share(CM), the n pair's part of the tail current, itailn(CM), and the
offset vos(CM) are interpolated linearly between 21 knots at CM = k VDD / 20.
The pairs' current is carried as the input difference that drives it,

    drive = (itail / gm) tanh(gm (V(inp) - V(inn) - vos) / itail)

which is the large-signal law of a pair in weak inversion. The current
gm drive saturates at itail, so the slew rate is itail / (ccp + ccn). The
inputs have the capacitance cin_dm between them and cin_cm from each to
vss.

1.2 Summing paths
-----------------

The n pair's current splits evenly between gp, through the PMOS cascodes,
and gn, through the floating current source and the bottom mirror. The p
pair's current reaches gn alone, half of it through the mirror. Each path is
a second-order section of unit gain and low-frequency delay tau,

    H(s, tau) = 1 / (1 + s tau + (s tau)^2 / 2)

which is maximally flat, so a path's phase lag near the unity-gain frequency
is carried without a loss of gain. The currents drawn from the gates are

    i(gp) = H(s, delay_n_gp) (share gm drive + itailn / 2)
    i(gn) = H(s, delay_n_gn) (share gm drive - itailn / 2) + H(s, delay_p_gn) (1 - 2 share) gm drive

The mirror's pole and zero sit inside delay_n_gn and delay_p_gn. The itailn
terms carry the tail's move between the pairs. Where common mode steers the
tail to the n pair, that pair draws more from gp and, through the mirror,
less from gn. The p pair's part reaches gn by both of its paths and cancels
there, so it is left out.

1.3 Gates and compensation
--------------------------

Each gate has the resistance 2 r1 to mid-supply, so the two together have
r1, and its own capacitance (cgp, cgn) to vss. The branch ccp in series with
rzp runs from gp to out, and ccn in series with rzn from gn to out. The
class-AB control carries the current

    i(gp to gn) = abp (V(gp) - VDD / 2) - abn (V(gn) - VDD / 2)

1.4 Output stage
----------------

The output stage draws

    i(out) = gmp (V(gp) - VDD / 2) + gmn (V(gn) - VDD / 2) + go (V(out) - V(level_out))

from out. The load on out (10 pF and 10 kohm in every bench) closes the
output pole.

Each of abp, abn, gmp, gmn and go (X below) is taken from two families of 21
knots. X_out is measured with the buffer as a follower, at out = 0.1 V + k
(VDD - 0.2 V) / 20, the span of the loopgain bench's levels, and is held at
the end knots beyond it. X_cm is measured with out held at mid-supply, at
the input stage's knots CM = k VDD / 20. Both are interpolated linearly, and
the stage uses

    X = X_out(V(out)) X_cm(CM) / X_cm(V(out))

where X_cm(V(out)) is X_cm read at a common mode equal to out's level. On
the follower, where CM equals out, X is X_out. With out at mid-supply X is
X_cm(CM), because the two families meet at out = CM = VDD / 2. The second
family is needed because the class-AB control current is the top source's
current less the n pair's drain current. The output stage's idle current
therefore falls where the p pair carries the tail, to 29.6 uA at CM = 0.1 V
against 45.5 uA at mid-supply (tt, out at mid-supply). Each figure keeps its
own ratio, because abp and abn rise there (1.97 and 1.54 times their values
at mid-supply, tt) while gmp, gmn and go fall (0.75 times).

The out level and the common mode are taken from the internal nodes
level_out and level_cm, which follow them with a time constant of 1000 s
(parameter hold). An operating point therefore sets the stage at its own
output level and common mode, and an AC analysis sees the stage's figures
there and not their slope against out or CM. At DC the go term vanishes, so
an operating point sees no output resistance of the stage. From 1 Hz up go
is in place.

Soft clamps keep both gates within the rails and out within swing_low of
vss and swing_high of vdd.

2. Parameters
=============

Every parameter is measured at the corner where the model is used, by block
runs that the model bench and the thd bench make before they run the model
(meas/model.py, decks in benches/model/). The block runs put bias_ref, the
extracted input stage, summing and class_ab together, or class_ab alone, so
the bias, the MIM capacitors and the resistors all sit at that corner. No
parameter is taken from the loopgain or openloop bench, against which the
model is judged. The block runs are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Deck
     - Set-up
   * - block.sp
     - The buffer open loop with 0 V probes on the four pair drains, the
       openloop bench's servo and its common-mode grid. A first sweep reads
       the gates at 1 Hz. A second and a third sweep hold gp, gn and out with
       1 F, which is open at the operating point, drive the inputs
       differentially and then in common mode, and read the currents into
       gp, gn and inp.
   * - levels.sp
     - The buffer as a DC follower at each of the 21 output-level knots. It
       gives the pin levels of class_ab there (fp, fn, gp, gn, iab, out).
   * - cm_levels.sp
     - The buffer open loop with the openloop bench's servo, which holds out
       at mid-supply, at each of the 21 CM knots. It gives the pin levels of
       class_ab there.
   * - miller.sp
     - class_ab alone with every pin held at one knot's levels, from
       levels.sp or cm_levels.sp. Three sweeps drive out, gp and gn in turn,
       with the other two held, and read the currents into all three.
   * - swing.sp
     - The whole buffer open loop, driven 50 mV high and then low.

The parameters and their sources are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 38 44

   * - Parameter
     - Meaning
     - Block run
   * - gm_00 to gm_20
     - Transconductance of the pairs into the gates at each CM knot
     - block.sp, second sweep: the currents into the held gp and gn
       together, over the input difference, at 100 kHz.
   * - share_00 to share_20
     - Share of gm delivered into gp
     - block.sp, second sweep: the current into gp over that sum.
   * - vos_00 to vos_20
     - Input offset at each CM knot
     - block.sp: the input difference that the servo leaves with out at
       mid-supply.
   * - itailn_00 to itailn_20
     - The n pair's part of the tail current at each CM knot
     - block.sp: the sum of the n pair's drain currents at the operating
       point.
   * - itail
     - Tail current, and with ccp and ccn the slew rate
     - block.sp: the sum of the four pair drain currents at mid-supply.
   * - cin_dm, cin_cm
     - Input capacitance between the inputs and from each input to vss
     - block.sp, second and third sweeps at mid-supply: the current into inp
       at 1 MHz per volt of common mode gives cin_cm, and per volt of input
       difference cin_dm + cin_cm / 2.
   * - delay_n_gp, delay_n_gn
     - Delays of the n pair's paths into gp and into gn
     - block.sp, second sweep at CM = VDD - 0.1 V, where the n pair carries
       the whole tail: the lag of the current into each gate at 1 MHz
       against 10 kHz, taken as that of H(s, tau).
   * - delay_p_gn
     - Delay of the p pair's path into gn
     - block.sp, second sweep at CM = 0.1 V, where the p pair carries the
       whole tail, as above.
   * - r1
     - Resistance of both gates together to mid-supply
     - block.sp: the mean gain from the input to gp and gn at 1 Hz, over gm
       at mid-supply.
   * - ccp, rzp, ccn, rzn
     - The Miller branch of each gate
     - miller.sp at the middle knot (out at mid-supply), out driven: the
       admittance into each held gate at 1 MHz, taken as one series RC.
   * - cgp, cgn
     - Capacitance of each gate to the rails
     - miller.sp at the middle knot: the current into each gate with both
       driven, less its own branch, at 100 kHz.
   * - abp_00 to abp_20, abn_00 to abn_20
     - Class-AB control at each output knot
     - miller.sp at that knot: the current into gp per volt on gp (abp) and
       on gn (less abn), at 1 kHz.
   * - gmp_00 to gmp_20, gmn_00 to gmn_20, go_00 to go_20
     - Output stage at each output knot
     - miller.sp at that knot: the current into out per volt on gp, gn and
       out, at 1 kHz.
   * - abp_cm_00 to go_cm_20
     - The same five figures at each CM knot, out at mid-supply
     - miller.sp at the levels that cm_levels.sp gives at that knot, read as
       above.
   * - swing_low, swing_high
     - Distance of out from each rail under the 10 kohm load
     - swing.sp.

The delays are those of the paths as a whole. At VDD - 0.1 V the current
into gn is within 5% of that into gp, and at 0.1 V the current into gp is
below 2% of the total, or the bench refuses the run. The bench also refuses
the run if the middle knots of the two output-stage families, which share
out = CM = VDD / 2, differ by more than 1% in any figure.

3. Agreement with the transistors
=================================

The model bench runs the model in the openloop bench's set-up on the
openloop bench's common-mode grid (20 mV steps from 0 V to VDD - 0.1 V, and
VDD), and the whole buffer on transistors in benches/openloop.sp. It then
runs the model in the loopgain bench's set-up (benches/model/loopgain.sp,
the same sources, load and loop break, at the follower levels 0.1 V to
VDD - 0.1 V in 0.1 V steps), and the whole buffer in benches/loopgain.sp.
Each operating point of the model there starts from out at the level
(.nodeset), because from out = 0 V the pairs saturate and Newton iteration
can fail near 1 V.
The rows are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Row
     - Figure
     - Limit
   * - model_agreement
     - model.ugf_error_pct
     - Worst \|UGF_model / UGF_transistors - 1\| over the CM grid, at most
       10% (locked).
   * - model_ugf
     - model.ugf_min_mhz
     - The model's least UGF, at least 1.5 MHz.
   * - model_ugf_spread
     - model.ugf_spread
     - The model's UGF spread over CM, at most 0.40.
   * - model_pm_error
     - model.pm_error_deg
     - Worst \|PM_model - PM_transistors\| over the follower levels, at most
       5 degrees.

The model's own least UGF and spread are held to the specification's limits,
so that a slip in a circuit that moves the model is caught on the model.
The model carries the summing paths, both Miller branches and the output
stage against the output level, so model_pm_error checks each of them
against the transistors' loop. model_agreement checks the stage against
common mode, with out at mid-supply. The bench also prints the level where
the PM error falls (level_pm_error_v) and the least PM of the model and of
the transistors (pm_min_deg, transistors_pm_min_deg).

The figures at each corner are given in the following table. They come from
the model with the extracted input stage, ``signoff sim
signoff/drago_rail.toml model --corner tt,ss_cold,ff_hot,fs_cold -j 2``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
   * - UGF error (%)
     - 0.64
     - 0.38
     - 0.79
     - 0.57
   * - CM of the UGF error (V)
     - 0.50
     - 0.56
     - 0.46
     - 0.56
   * - Model least UGF (MHz)
     - 3.10
     - 2.21
     - 4.26
     - 2.88
   * - Model UGF spread
     - 0.172
     - 0.171
     - 0.170
     - 0.200
   * - PM error (deg)
     - 1.21
     - 1.69
     - 1.18
     - 1.77
   * - Level of the PM error (V)
     - 0.3
     - 0.4
     - 0.3
     - 0.4
   * - Model least PM (deg)
     - 79.7
     - 83.1
     - 73.2
     - 78.2
   * - Transistors' least PM (deg)
     - 79.9
     - 83.3
     - 73.3
     - 78.5

Over the four corners the model's UGF is within 0.7% of the transistors'
where one pair carries the tail, and within 0.8% in the steering transition
(CM 0.4 V to 0.6 V), where the tail moves between the pairs across one or
two knots. The model's PM is between 0.6 degrees below and 1.8 degrees above
the transistors', the largest errors falling at the follower levels 0.3 V
and 0.4 V.

The g2_model bench (meas/g2_model.py) serves the gain-of-two version. It
makes the same block runs at its corner, runs the model with the kit divider
from the cells (benches/model/g2_bandwidth.sp, the set-up of
benches/g2/bandwidth.sp), and then benches/g2/bandwidth.sp on transistors.
It prints bw_error_pct, the error of the model's closed-loop -3 dB frequency
against the transistors', each taken against its own low-frequency gain,
beside bw_model_mhz and bw_transistors_mhz. The row g2_model_bandwidth holds
it to 10%. There the input capacitance at inn and the divider's 10 kohm
place a pole in the loop, and the tail steering is in play at mid-supply, so
the figure depends on cin_dm, cin_cm and itailn. The figures at each corner
are given in the following table. They come from the model with the
extracted input stage, ``signoff sim signoff/drago_rail_g2.toml g2_model
--corner tt,ss_cold,ff_hot,fs_cold``. Out and CM both sit at mid-supply
there, so the output stage's ratio X_cm(CM) / X_cm(V(out)) is 1 and the
figure does not test the X_cm family.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
   * - Bandwidth error (%)
     - 0.63
     - 0.39
     - 0.97
     - 0.77
   * - Model bandwidth (MHz)
     - 1.965
     - 1.314
     - 3.062
     - 1.907
   * - Transistors' bandwidth (MHz)
     - 1.953
     - 1.309
     - 3.033
     - 1.892

4. Limits
=========

The model has no noise, no supply current and no supply or common-mode
rejection. Its input capacitances are those at mid-supply, and the p pair's
part of the tail steering is left out (section 1.2). A transient sees the
output stage at its starting level and common mode, since the nodes
level_out and level_cm hold them, so the stage is linear about that point up
to the clamps. Its distortion comes from gm(CM), vos(CM), the tail steering
and its finite gain. The thd row is taken on the model, as the specification
sets it. The same follower record is also run on transistors by the bench
thd_transistors, which has no row, as a check of the model. ``signoff sim
signoff/drago_rail.toml thd thd_transistors --corner tt`` gave -100.8 dBc on
the model and -89.0 dBc on transistors (extracted input stage).
