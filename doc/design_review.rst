.. ----------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and what covers them
.. ----------------------------------------------------------------------------

==============================
drago-rail design review table
==============================

1. Findings
===========

The plan of the buffer was read against the specification before design work
began, and the faults that could be shown with a concrete failing case were
fixed in the plan. The table below gives each finding with its failing case,
its severity, the fix or the reason for none, and the test or run that covers
it. Findings L to N came from a review of the first circuit, O to S from
a review of the work that drew the input stage, T to Y from a review of
the drawn stage and the model, Z to AD from a review of the work beyond
the specification, AE, AK and AN from a review of the lower-noise
circuit and of the repair drafts, and AF to AI, AL and AM from an
operating-point survey of every device over the input range.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A
     - An offset sigma of 2.7 mV at each common-mode level puts about 3 of
       200 samples past 8 mV, so the offset_yield row fails on a third to
       half of the seed sets.
     - High
     - Gate areas set from the kit's Avt: p pair 165 um2 per device, n pair
       42 um2, summing sources 567 um2, bottom mirror 160 um2 of
       nfet_01v8_lvt (after findings N and T). The mirror's gate capacitance
       is part of the phase margin budget.
     - offset_yield row at ss_cold with 200 samples (offset bench, which
       prints offset_max_mv beside held).
   * - B
     - A reference that never starts sits within 2% of its own final value
       (zero), and a start-up device left on also passes the start-up row.
     - High
     - The startup bench runs to 40 us and prints start_us only when the
       final reference current lies between 1 and 4 uA and the start-up
       device carries under 1% of it. The iq bench prints no figure when the
       reference lies outside the same band.
     - startup and supply_current rows at every listed corner; tests of
       meas/startup.py and meas/iq.py (dead reference, start-up left on);
       the planted fault startup_stuck, caught by the pd_current row since
       en was added (finding AD).
   * - C
     - With its well at the source the p pair keeps only 30 to 80 mV of Vsd
       at CM 0 V at ff_hot, loses about 30% of its gm and pushes the spread
       near 0.66. The n pair starves the same way at CM = VDD.
     - High
     - p pair n-well at vdd, n pair bulk at vss. The bottom fold nodes sit
       near 0.18 V and the top fold nodes near VDD - 0.25 V.
     - openloop bench at CM 0 V and VDD at every corner, on the extracted
       input stage; block bench input_block printing both pairs' Vds at the
       CM ends at ff_hot and at ff, 85 C, 1.62 V (section 2), and at every
       range crossing (doc/crossings.rst).
   * - D
     - Model block runs from ideal currents and a fixed vsw, with Cc read
       from the netlist, miss the corner's bias and the MIM corner, so the
       model's UGF errs by up to 25%.
     - Medium
     - vsw is made inside input_stage from a copy of ibt. The model bench's
       block runs (benches/model/) put bias_ref, the extracted input stage,
       summing and class_ab together at the bench's corner, and Cc and Rz
       are measured from class_ab's two branches by .ac at that corner.
     - model_agreement row at every corner (model bench, with the model's
       own UGF rows model_ugf and model_ugf_spread).
   * - E
     - A 0.1 V grid that starts at 0 V never holds VDD - 0.1 V or VDD at
       1.62 V and 1.98 V, so the ends of the range are never measured.
     - High
     - Every grid holds 0 V, 0.1 V, VDD - 0.1 V and VDD exactly.
     - Tests of meas/grid.py and of the deck's grid loop at 1.62, 1.8 and
       1.98 V; the openloop post fails on a grid that lacks a required point.
   * - F
     - A stacked class-AB PMOS in a shared well leaves the iab sink 0.07 to
       0.17 V at ss_cold, so the quiescent current collapses.
     - High
     - The stacked PMOS and its loop partners sit in n-wells of their own
       tied to their sources, and all class-AB devices are lvt.
     - Block bench class_ab_block at every locked corner (section 2) and at
       every range crossing, ss at 0 C and 1.62 V among them
       (doc/crossings.rst), printing the iab sink's Vds and the output
       quiescent current.
   * - G
     - The gain basis did not add up and the CM ends at ff_hot cost about
       8 dB that the budget never held.
     - Medium
     - Gain is checked at both CM ends at every corner.
     - dc_gain row at every corner; the openloop post prints gain_low_db and
       gain_high_db.
   * - H
     - The gm/Id bump at half current alone is 16 to 19%, so a spread budget
       of 0.20 was spent before slope and end terms.
     - High
     - Named terms (bump 0.17, slope 0.06, ends 0.05, total 0.30). Both
       pairs sit near gm/Id 22, and Msw is twice a pair device so the split
       is even at CM = vsw.
     - ugf_spread row at every corner; UGF against CM in the datasheet (not
       made yet).
   * - I
     - Flicker noise of a plain nfet_01v8 summing mirror gives 110 to
       150 nV/rtHz at 10 kHz at the input, far over the 60 nV/rtHz stretch
       row.
     - Low
     - Summing flicker is a budget line of its own. After finding T the
       bottom mirror is nfet_01v8_lvt and the tail 12 uA, and the stretch
       row is met at every corner and crossing.
     - noise bench at three input levels at every corner, whose log lists
       the largest device contributions at 10 kHz at the worst level.
   * - J
     - The output stage inverts, so inp-side drains on the mirror's input
       branch would close the follower loop with positive feedback.
     - High
     - inn-side drains (dn2, dp2) feed the mirror's input branch (fp, fn);
       inp-side drains (dn1, dp1) feed the output branch (gp, gn).
     - function_tt and function rows (follow bench).
   * - K
     - One Rz and Cc shared between gp and gn leaves each gate with half the
       nulling resistance it needs.
     - Medium
     - One Rz and Cc from out to gp and another to gn.
     - phase_margin row (loopgain bench).
   * - L
     - With 0.1 V steps the openloop grid can miss the UGF peak of the
       steering transition. At ss_cold a split midway between two points
       reads the peak about 4% low, so a true spread of 0.44 prints as 0.38.
     - High
     - The openloop grid steps by 20 mV from 0 V to VDD - 0.1 V, so the
       whole transition is sampled at every corner.
     - ugf_spread row; tests of meas/grid.py that refuse a step over 20 mV.
   * - M
     - At fs, 0 C and 1.62 V the openloop, loopgain and noise benches
       stopped with "The operating point could not be simulated
       successfully" at some common-mode steps, while the transient benches
       ran there, so the AC rows had no figure at that crossing.
     - High
     - The AC benches first seeded each operating point from the one
       before through .nodeset hints (doc/design_failures.rst, section 7).
       Since the reference's cause was removed (finding X), each step is a
       plain op. The transient-op fallback stays off, and each step's
       reference current is checked in band.
     - openloop, loopgain and noise at all 11 range crossings on the
       schematic and on the extracted input stage (doc/crossings.rst), and
       at the project's own corner fs_cold in every sign-off; tests of
       meas/openloop.py, meas/loopgain.py and meas/noise.py that refuse a
       reference outside its band.
   * - N
     - 200 of 200 offset samples held at ss_cold, but the worst was 7.51 mV
       and the sigma at CM 0.1 V 2.35 mV, so the offset_yield row rested on
       the seed set.
     - High
     - Bottom mirror L 3 um and top sources W 81 um, L 6 um. The sigma is
       1.64, 1.27 and 1.47 mV at 0.1 V, mid-supply and VDD - 0.1 V on the
       extracted input stage, and the worst sample is 5.56 mV
       (doc/design_failures.rst, section 8). After finding T the mirror is
       nfet_01v8_lvt, W 40 um, L 4 um, and the top sources W 94.5 um. The
       sigma is then 1.83, 1.55 and 1.45 mV and the worst sample 4.79 mV
       (section 12).
     - offset_yield row at ss_cold with 200 samples; ``signoff sim
       signoff/drago_rail.toml offset --corner ss_cold --samples 200``
       prints the sigma of each level.
   * - O
     - Once input_stage is simulated from its extraction, a circuit fault
       patched into cells/input_stage.spice alone moves no figure and can
       never be caught.
     - Medium
     - The circuit fault that must move a model figure goes into a block
       that stays schematic (summing or class_ab), or patches both the
       Magic script and the schematic and rebuilds the layout.
     - Fault miller_cap_doubled (class_ab's Miller capacitors each drawn
       at the whole compensation) in the buffer's sign-off, caught by the
       model_ugf row at the slow corners.
   * - P
     - Kind models has no DRC or LVS check, so a layout fault aimed at LVS
       in signoff/drago_rail.toml is refused, and a guard ring left open is
       a wire to the same net that nothing can catch.
     - Medium
     - The layout fault n_pair_drain_swap sits in signoff/input_stage.toml
       (kind analog). It lands the inp-side n pair fingers on the dn2 bus
       and is rebuilt with ``make layout``.
     - LVS of input_stage, which catches the fault in every sign-off of
       signoff/input_stage.toml.
   * - Q
     - ``signoff run`` leaves out a bench that has no row, and values.csv
       holds row figures only, so block bench and crossing figures taken
       from a sign-off run would be missing.
     - Medium
     - ``make crossings`` runs each bench by ``signoff sim`` and records
       what it prints, with the command of each row.
     - doc/crossings.rst; tests of crossings/record.py.
   * - R
     - Growing the summing mirror for finding N lowers its pole, which
       stood only 5 to 7 times above the UGF at ff_hot by estimate, so the
       phase margin can fall at the fast crossings.
     - High
     - The mirror grew from L 2 um to L 3 um only, and the rest of the
       margin came from the top sources. The measured pole is 34.0, 38.1
       and 27.4 MHz at tt, ss_cold and ff_hot (27.2 MHz at ff, 85 C,
       1.62 V), and the least phase margin over the crossings is 66.6
       degrees on the extracted input stage. After finding T the pole is
       23.3, 26.0 and 19.6 MHz (19.5 MHz at ff, 85 C, 1.62 V), and the
       least phase margin over the crossings is 69.8 degrees, 70.2 degrees
       after the reference's fix of finding X.
     - loopgain at every range crossing; summing_block .ac of the mirror
       gate (section 2).
   * - S
     - Crossings recorded on the schematic alone miss the extracted stage's
       load on the fold nodes and on the switch, which moves the UGF spread
       and the phase margin at the fast end.
     - Medium
     - The crossings are run on the schematic and again on the extracted
       input stage, and both parts are kept.
     - doc/crossings.rst, parts 2 and 3.
   * - T
     - The noise bench ran at mid-supply alone, which at tt is the n pair's
       region. At ss, 85 C, 1.62 V the follower's noise at 10 kHz was
       127.9 nV/rtHz at CM 0.3 V against 110.6 at mid-supply, because the
       p pair's current adds to the bottom mirror's.
     - Low
     - The noise bench runs .noise at 0.1 V, mid-supply and VDD - 0.1 V and
       prints each level and the worst as en_10k_nv. The bottom mirror is
       nfet_01v8_lvt and the tail 12 uA, so the worst level reads 41.4 to
       42.5 nV/rtHz at the four corners (doc/design_failures.rst,
       section 12).
     - noise row (stretch) at every corner; noise at the 11 range
       crossings (doc/crossings.rst); tests of meas/noise.py with a known
       density at each level and the worst in each place.
   * - U
     - cap_mim_m3_1 at 32 x 32 um is over the 30 um that the kit's Magic
       generator draws, so the drawn Cc would be about 12% low.
       res_high_po at w = 1 um is none of the kit's widths (0.35, 0.69,
       1.41, 2.85, 5.73 um) and has no drawn equivalent.
     - Medium
     - Each Miller capacitor is two 28 x 28 um units, each its own
       instance, and Cc grew to 3.2 pF for the 12 uA tail of finding T.
       Rz is w = 1.41 um, l = 23 um and the reference resistor w = 1.41 um,
       l = 103.4 um, each within 0.1% of its value at w = 1 um (5.58 and
       24.1 kohm at tt, from an operating point of the resistor alone). The
       Miller fault is rebased to four units in each branch.
     - every row of the buffer's sign-off after the change; the fault
       miller_cap_doubled; LVS of class_ab and bias_ref once they are
       drawn.
   * - V
     - The class-AB replicas (W 1.3 to 2.6 um) fall in other model bins
       than the devices they copy (W 5 to 40 um), so the idle output
       current is 38 uA against the 31 uA of the ratios, and each replica
       holds 1.3 to 4 um2 of gate. Supply current sigma 4.0 uA over 40
       mismatch samples at tt, phase margin sigma 0.6 degrees over 16 at
       ff_hot. No row is at risk.
     - Low
     - No change yet. The ratios are to be built from unit fingers of one
       width when class_ab is drawn.
     - iq and loopgain with mismatch samples, once class_ab is drawn (not
       run yet).
   * - W
     - The model copies gm and offset against CM from the transistors, so
       model_agreement tests only UGF = gm / (2 pi Cc). A slip in Rz, the
       mirror pole or the output stage moves neither the model nor its
       rows.
     - Medium
     - The model carries both output gates, each with its own capacitance
       and Miller branch (Cc with Rz), the summing paths into them as
       maximally flat sections whose delays hold the mirror's pole and
       zero, the tail steering between the pairs, the input capacitance,
       and the class-AB control and output stage at 21 output-level knots.
       Every new parameter comes from block runs at the bench's corner
       (doc/model.rst), none from the loop-gain run it is judged against.
       The follower phase margin of the model lies within 0.78 to 0.90
       degrees of the transistors' at tt, ss_cold, ff_hot and fs_cold, and
       the gain-of-two bandwidth within 0.33 to 0.74%. With the Miller
       capacitance doubled (the planted fault) the model follows, 90.8
       against 90.6 degrees.
     - model_pm_error row (project, at most 5 degrees at every corner of
       signoff/drago_rail.toml); g2_model_bandwidth row (project, at most
       10% at every corner of signoff/drago_rail_g2.toml); tests of
       meas/model.py and meas/g2_model.py.
   * - X
     - With every block on its schematic and no hints, a plain ``op`` of the
       follower at fs, 0 C, 1.62 V failed at 29 of 79 levels and of the
       servo'd open loop at 4, so an integrator's own simulation could start
       from a false state through ngspice's transient fallback.
     - High
     - Cause in the circuit: the start-up device shorts vgp to vgn, and at
       fs, 0 C the pfet_01v8 diode of the reference left that stack at tens
       of nA below about 1.45 V, a second state that the start-up held. The
       reference's PMOS mirror is pfet_01v8_lvt, so the loop runs from
       0.7 V (doc/design_failures.rst, section 13, with the trials).
     - op and op_false rows (bench op: the open-loop grid and 0.405 V, no
       hints, no transient fallback) at every corner on the drawn stage in
       signoff/drago_rail.toml and on the schematic views in
       signoff/drago_rail_schematic.toml; op at the 11 range crossings on
       the schematic and on the extracted input stage (doc/crossings.rst);
       tests of meas/op.py.
   * - Y
     - (Part covered here.) No power-down, so a duty-cycled patch cannot
       turn the ADC driver off and two buffers cannot share one ADC input.
       No gain-of-two version for the driven-right-leg output.
     - Medium
     - Pin en, active high. With en low the reference is held at zero
       current, every bias and gate node is pulled to the rail that turns
       its devices off and Mp and Mn are off, so out is high impedance. The
       switches and inverters sit in bias_ref and class_ab. The gain-of-two
       version drago_rail_g2 is the buffer with a drawn res_high_po divider
       from out to inn and from inn to ref (findings Z and AA). The other
       drawn blocks are later work.
       At fs, 85 C, 1.98 V, a range crossing, the power-down current is
       1094 nA, over 1 uA, through the lvt class-AB control device xmabp
       (doc/design_failures.rst, section 14). It is listed on
       signoff/pending and left to the rebuild of class_ab.
     - pd_current_tt (10 nA at tt), pd_current (1 uA at every corner),
       out_leakage (10 nA at tt, printed at every corner by the stretch row
       out_leakage_corners) and wake (20 us at every corner); bench modes
       (en toggled at 0.1 V and VDD - 0.1 V, held low through the supply
       ramp, raised during it) at tt, ss_cold and ff_hot in the datasheet
       and at the 11 range crossings, fs, 0 C, 1.62 V among them, in the
       crossings record; tests of the five measurements.
   * - AB
     - A plain-op bench on a 0.1 V grid never holds 0.405 V, VDD - 0.1 V or
       VDD at 1.62 V, the failures were sparse, and a failed ``op`` voids
       the run rather than counting. An always-on start-up pull-up
       (0.14 uA at tt) would break a 10 nA power-down current.
     - Medium
     - The op bench solves the follower and the servo'd open loop at every
       level of the open-loop grid (20 mV steps with 0 V, 0.1 V,
       VDD - 0.1 V and VDD) and at 0.405 V, and a level with no operating
       point voids the run. The start-up pull-up's gates sit on the
       inverted en, and st is held low with en low.
     - op rows at every corner; pd_current rows; the planted fault
       startup_ungated (pull-up gates back on vss), caught by
       pd_current_tt.
   * - AC
     - An op row met through hints leaves its pending row with nothing
       failing, which the sign-off refuses, and fixed ``.nodeset`` values
       from one corner had left 2 or 3 steps failing.
     - Medium
     - Not needed: the cause was found in the circuit (finding X), so the
       op bench passes with no hints, no procedure and no pending row.
     - op rows in both configurations.
   * - AD
     - The Miller-cap patch carried lines that finding U rewrote, and the
       start-up patch the lines that the en gating rewrites, so a patch
       that no longer applies fails the faults check.
     - Medium
     - miller_cap_doubled adds two 28 um units to each branch (6.4 pF) and
       is caught by model_ugf. startup_stuck is rebased onto the gated
       start-up and aimed at pd_current, because with the lvt mirror its
       reference leaves its band, so the iq bench gives no figure and
       supply_current cannot count it as a miss.
     - faults check of ``signoff run signoff/drago_rail.toml``.
   * - Z
     - At ss_cold, 1.62 V, ref at 0.81 V, a full output swing needs inp
       from about 0.46 to 1.17 V, which crosses the steering transition.
       The offset passes from the p pair's to the n pair's, so a gain taken
       from a large-signal slope carries their difference, and about 7 of
       200 samples would exceed 0.5% before any divider mismatch.
     - Medium
     - The gain is taken from ref stepped 0.1 V each way about mid-supply
       with inp held at mid-supply, so the input stage stays at one level.
       The change of the input offset over the inp levels of a full swing
       is printed as its own figure (offset_change_mv). Over the 200
       samples at ss_cold it reaches 5.58 mV (sigma 1.06 mV) while the gain
       error stays within 0.21%.
     - g2_gain_error row at every corner and g2_gain_yield row (200
       samples at ss_cold, gain error within 0.5% and out - ref within
       16 mV) in signoff/drago_rail_g2.toml; tests of meas/g2_gain.py.
   * - AA
     - A loop broken at inn puts the tap's capacitance on the ideal test
       source, so the tap's pole leaves the measured loop and about
       10 degrees at ff_hot are read as margin that is not there.
     - Medium
     - The loop is not broken. A voltage and then a current are injected
       between out and the divider's top, and the two return ratios give
       T = (Tv Ti - 1) / (Tv + Ti + 2), so the tap keeps its capacitance
       and out its load and the divider. With 10 kohm at the tap the pole
       sits far above the 1.3 to 2.9 MHz closed-loop bandwidth. The same
       injection on the unity follower gives 77.2 degrees at tt against
       77.8 from the break at inn.
     - g2_phase_margin row (bench g2_loopgain) at every corner of
       signoff/drago_rail_g2.toml.
   * - AE
     - The steering transition sat at mid-supply, where the ECG signal
       idles at the ADC (the n pair's share of the tail from 10% to 90%
       between 0.78 and 0.97 V at tt), so every signal about mid-supply
       met the step between the two pairs' offsets (1.86 mV sigma over
       200 samples at ss_cold).
     - High
     - The n pair at L 3 um with the same W/L, xmvs as the n pair's own
       device at 2/3 of its current density, and Mb4/Mb5 in weak
       inversion at L 4 um with Mb5 3% wider, so the transition's upper
       edge sits 0.044 V or more under mid-supply - 0.15 V at every
       corner (design failures, section 16).
     - midband_clearance row at every corner of
       signoff/drago_rail_schematic.toml (bench transition, which prints
       transition_low_v and transition_high_v); midband_yield row (200
       samples at ss_cold) in signoff/drago_rail.toml; stretch rows
       thd_midband and cmrr_midband (20 samples at tt); tests of
       meas/transition.py and meas/offset.py.
   * - AK
     - Both input-stage block benches fed ibt from a fixed 3 uA source,
       so the split was read up to 88 mV low at ff_hot, and a clearance
       could pass with the transition still in the band.
     - Medium
     - The edges are taken in the whole buffer with its own bias_ref
       (transition bench, schematic views). The input_alone bench takes
       ibt at the current that xmb1 carries in the whole buffer at each
       corner (3.43, 2.67 and 4.74 uA) and prints it, because a row of
       the input stage's configuration cannot simulate bias_ref until it
       is drawn.
     - midband_clearance row; gm_spread row of signoff/input_stage.toml
       with ibt_ua printed.
   * - AN
     - The repair and drawing drafts held more work than their time, and
       mismatch figures had no route, because signoff samples only rows
       that ask for samples.
     - Medium
     - The crossover is repaired alone here. THD and CMRR under mismatch
       are stretch rows with 20 fixed-seed samples at tt, each sample its
       own run. The idle-current repair and the drawing of the other
       blocks follow as separate pieces of work.
     - thd_midband and cmrr_midband rows in signoff/drago_rail.toml.
   * - AF
     - The class-AB control current was the top source's current less the
       n pair's drain current, so it fell from 13.2 to 6.8 uA at tt as the
       input rose, the output idle current rose from 32.5 to 49.9 uA and
       the supply current from 102 to 119 uA (ratio 1.17). The P and N
       halves of the control carried 5.3 and 9.1 uA at CM 0 V.
     - High
     - Sinks xmq1 and xmq2 at the top fold nodes take the p pair's share
       of the tail (an eighth of it leaves the input stage at the new port
       ips and is mirrored four times), so the n pair and the sinks
       together always take half the tail from each top node and the
       control current is 15.8 to 15.9 uA at every CM at tt. The
       sinks draw from the top sources, so the supply current does not
       move with the input. The control halves are balanced by xmabn at
       W 3.2 um (design failures, section 17).
     - iq_cm_ratio row at every corner of signoff/drago_rail.toml (bench
       iq_cm, supply current at CM 0 V, mid-supply and VDD printed); the
       headroom bench of signoff/drago_rail_schematic.toml prints the idle
       current at the same levels, idle_ratio and control_split; tests of
       meas/iq_cm.py and meas/headroom.py.
   * - AG
     - The top sources were designed as 14 uA against a 12 uA tail but
       measured 13.16 against 13.07 uA at tt in the p region, 0.7% over,
       so a 1% ratio error between the two bias chains could starve a
       cascode in a full slew.
     - High
     - Top sources at W 145 um (21.9 uA at tt), which less their sinks
       leave 15.9 uA, and the tail brought to 12.1 uA by xmot at 1.3 times
       xmr1. fold_margin reads 0.24 to 0.32 at the four corners.
     - fold_margin row (at least 0.15) at every corner of
       signoff/drago_rail_schematic.toml (transition bench, which prints
       ibt, the tail at both ends, both top sources and the sinks' current);
       tests of meas/transition.py.
   * - AH
     - The 10 kHz noise row said nothing of the band the patch uses; from
       0.5 to 150 Hz the input noise was 10.1 uVrms at CM 0.1 V at tt,
       mostly the bottom mirror's flicker.
     - Medium
     - The noise bench sweeps .noise from 0.1 Hz and prints the integrated
       input noise from 0.5 to 150 Hz at each level (en_band_low_uv,
       en_band_mid_uv, en_band_high_uv and the worst, en_band_uv). No row.
     - noise bench figures at every corner; tests of meas/noise.py.
   * - AI
     - The summing block bench printed xmcp1's Vsd alone, with no Vdsat, at
       ideal bias; in the buffer at ff_hot, CM 0 V, xmcp2 kept 21 mV over
       its Vdsat, and six comments stated what devices were meant to do.
     - Medium
     - Bench headroom on the whole buffer: Vds - Vdsat of every signal-path
       device at CM 0 V, mid-supply and VDD with out servoed at mid-supply.
       xmfp was made twice xmabp, so fp sits near gp (xmcp2 99 mV at
       ff_hot), and xmncd at L 4.5 um shares the headroom at CM 0 V
       between the bottom mirror and the p pair. Every comment in cells/
       gives the figure measured in the whole buffer.
     - headroom row (at least 0 V) at every corner of
       signoff/drago_rail_schematic.toml and at the crossings (make
       crossings); tests of meas/headroom.py.
   * - AL
     - A headroom row over every device at every level fails on a device
       that is off by design (Mb5 at CM 0 V carries 4 pA).
     - Medium
     - A device is judged at a level only where it carries at least 10% of
       its largest current over the three levels, and the devices skipped
       at each level are printed.
     - headroom row; tests of meas/headroom.py (a device under a tenth
       skipped, the same device above it judged).
   * - AM
     - A copy of the n pair's tail into the fold nodes would draw 12.5 uA
       more where the n pair runs (supply ratio 1.13), and its mismatch
       would add to the offset.
     - Medium
     - The sinks take current from the top fold nodes rather than add it,
       so the current they carry comes from the same top sources at every
       CM, and the supply current moves only with the copy's residue in
       the transition (iq_cm_ratio 1.02 to 1.03). The sinks are nfet_01v8_lvt at
       W 4 um, L 16 um, 64 um2 each, in strong inversion.
     - iq_cm_ratio row; offset_yield and midband_yield rows (200 samples
       at ss_cold).
   * - AW
     - dc_gain, ugf and ugf_spread stated no condition, so read as the
       loaded follower's, whose loop UGF falls near a rail.
     - Low
     - Datasheet and README state that a servo holds out at mid-supply.
     - a test of the section 4 sentence.

2. Block runs
=============

The block runs below were made with ``signoff sim signoff/drago_rail.toml
BENCH --corner C``, one block bench at one corner, with the input stage
simulated from its extraction and the other blocks from their schematics.
Each block runs from bench bias currents (3 uA into ibt, 2 uA into ibs and
iab, and 0.75 uA into ips, the p share copy of a 6 uA p pair current) and is
loaded with its next stage. The figures are those of commit 15cbad9. Figures are in mV, uA and MHz. The same benches at the 11 range
crossings are in doc/crossings.rst.

The input_block run holds out at mid-supply with a bench servo and prints the
Vds of the p pair at CM 0 V and of the n pair at CM = VDD (finding C).
Saturation in weak inversion needs about 4 UT, which is 123 mV at 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - p pair Vds at CM 0 V
     - n pair Vds at CM = VDD
   * - tt (1.8 V, 27 C)
     - 335
     - 416
   * - ss_cold (1.62 V, 0 C)
     - 436
     - 440
   * - ff_hot (1.98 V, 85 C)
     - 181
     - 367
   * - ff, 85 C, 1.62 V (``--at vdd=1.62``)
     - 141
     - 329

Over the crossings the p pair's least Vds at CM 0 V is 117 mV (3.8 UT), at fs,
85 C and 1.98 V, where the headroom bench gives it 39.8 mV over its Vdsat.
That crossing's UGF spread of 0.169 and gain of 67.8 dB at CM 0.1 V are
inside their limits. The p pair's Vds at CM 0 V is 8 to 15 mV less than
before the idle-current repair, because the NMOS cascode gate now leaves the
bottom mirror a margin of its own (design failures, section 17).

The class_ab_block run drives the fold nodes with bench currents and prints
the iab sink's Vds and the output quiescent current (finding F).

.. list-table::
   :header-rows: 1

   * - Corner
     - iab sink Vds
     - Quiescent current of Mp and Mn
   * - tt (1.8 V, 27 C)
     - 744
     - 25.6
   * - ss_cold (1.62 V, 0 C)
     - 302
     - 21.9
   * - ff_hot (1.98 V, 85 C)
     - 1282
     - 29.3

Over the crossings the sink keeps 210 mV or more, and the output quiescent
current 18.8 uA or more, both at sf, 0 C and 1.62 V.

The summing_block run prints the Vds (or Vsd) of each summing device at its
quiescent point and the mirror's pole, taken where the mirror gate fn falls
3 dB below its low-frequency response to a current into the input fold node
(finding R).

.. list-table::
   :header-rows: 1

   * - Corner
     - Top source
     - Top cascode
     - Bottom cascode
     - Bottom mirror
     - Mirror pole
   * - tt (1.8 V, 27 C)
     - 218
     - 397
     - 379
     - 184
     - 25.8
   * - ss_cold (1.62 V, 0 C)
     - 204
     - 523
     - 402
     - 187
     - 28.7
   * - ff_hot (1.98 V, 85 C)
     - 242
     - 217
     - 336
     - 190
     - 22.0
