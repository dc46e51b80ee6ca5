.. ----------------------------------------------------------------------------
.. design_failures.rst  Design failures met and how each was fixed
.. ----------------------------------------------------------------------------

==========================
drago-rail design failures
==========================

Each failure below was seen in a ``signoff sim`` run of one bench at one
corner on the schematic. The figures before a fix come from the circuit as it
was at the time, the figures after it from the circuit in this tree.

1. Floating source cut off in the n-pair region at ff_hot
=========================================================

The openloop run at ff_hot printed a UGF spread of 0.569 against the 0.40
limit. The UGF was flat (4.2 to 4.3 MHz) while the p pair ran alone, then
fell to 2.87 MHz at CM 0.94 V and only climbed back to 4.1 MHz at VDD. Both
pairs' gm was flat within 10% over their regions, so the loss was downstream.

Cause. When the n pair takes the tail, it pulls its current out of the top
fold nodes, so the mirror's input branch falls from 15.7 uA (CM 0.5 V) to
10 uA. The mirror gate fn drops about 45 mV with it, which raises the Vgs of
the floating source NMOS xmfn (W 5 um, a copy of xmabn). xmfn then carried the
whole branch and the PMOS half xmfp was cut off (0.3 nA at CM 0.96 V). With
xmfp off, fp is the drain of two current sources and the n pair's signal at
dn2 no longer reaches the mirror. At 3 MHz the ratio v(fp)/vd rose from 0.14
to 21.8.

Fix. xmfn is now 2 um wide, 0.4 of xmabn, so it carries well under the least
branch current and xmfp stays on at every common mode. The openloop spread
after the fix is 0.095 at ff_hot, 0.083 at tt and 0.072 at ss_cold, and the
least phase margin at ff_hot is 71.1 degrees. Two openloop runs at crossings of
the ranges (``--at vdd=1.62`` at ff_hot and ``--at vdd=1.98`` at ss_cold)
print spreads of 0.111 and 0.104. The offset bench without mismatch prints a
systematic offset of at most 0.19 mV (ff_hot, CM 0.1 V) after the change.

2. Top cascode without headroom at ff_hot
=========================================

With the output PMOS Mp at W 60 um the quiescent gp sat so close to VDD at
ff_hot that the top cascode xmcp1 was left with too little Vsd to stay
saturated. Mp is now 40 um wide, which lowers gp, and both top cascodes are
W 160 um, L 2 um in weak inversion, which lowers the Vsg they take. The
summing_block run prints a top-cascode Vsd of 214 mV at ff_hot.

3. iab sink without Vds at ss_cold
==================================

The class-AB PMOS stack (replica of Mp and of xmabp) left the iab sink xmas
with 0.19 V at ss_cold and 1.62 V. The replica of Mp was moved to 1/15.4 of
Mp and xmabp and its replica to W/L 40 in lvt, which shortens the stack.
The class_ab_block run prints 330 mV at ss_cold.

4. p pair without Vds at CM 0 V at ff, 85 C, 1.62 V
===================================================

With the first bottom mirror the p pair kept 92 mV of Vds at CM 0 V at ff,
85 C and 1.62 V, short of the 4 UT (123 mV) that saturation in weak inversion
needs. The mirror was widened to W 40 um and the n-cascode bias vbnc lowered,
which puts the fold nodes lower. The input_block run now prints 131 mV there.

5. Bias diodes on pfet_01v8
===========================

A pfet_01v8 diode takes a Vsg near 1 V at ss_cold. As the input stage's ibt
diode it left the bias_ref output sink under 0.3 V at 1.62 V. The diodes
feeding the input stage and the class-AB stacks are pfet_01v8_lvt.

6. A stuck start-up is an error, not a miss, on the startup row
===============================================================

With the start-up device tied on, the startup bench prints no start_us (the
start-up device carries more than 1% of the reference current), so the
startup row has no figure and is an error rather than a miss. signoff counts
only a miss as a catch, so the planted fault startup_stuck is aimed at the
supply_current row, which the extra reference current pushes over 130 uA.

7. AC operating point lost at some crossings
============================================

At fs, 0 C and 1.62 V the openloop bench stopped with "The operating point
could not be simulated successfully" at 11 of its 78 common-mode steps, and
loopgain and noise stopped in the same way, while every transient bench ran
there. The run of ``openloop`` at that crossing therefore had no figure.

Cause. Every ``op`` that ngspice runs starts from its own initial guess and
ignores the solution of the step before. The buffer closes two high-gain
loops at DC (the bench servo or the follower around 80 dB of open-loop gain,
and the class-AB translinear loop), and the self-biased reference has a
zero-current state, so gmin stepping and source stepping both failed at some
steps. Solver settings did not cure it: ``itl1=1000``, ``gminsteps`` and
``srcsteps`` of 100, ``reltol=1e-4``, ``gshunt`` of 1e-12 and 1e-10, and Gear
integration each left 6 to 18 of the 78 steps failing. Fixed ``.nodeset``
values taken from one good corner still left 2 or 3.

Fix. The AC benches seed their first operating point from the last point of a
ramped transient (supply from 0 V in 10 us, run to 30 us, ``uic``), and every
later ``op`` starts from the one before it. benches/hints.inc holds a
``.nodeset`` on 29 nodes of the buffer (the openloop bench adds its servo's
three), set from parameters, and
benches/hints_take.inc copies the current solution into those parameters,
which the next ``reset`` applies. The transient-op fallback stays off. Each
``op`` records the reference current, and the post scripts refuse a step whose
reference lies outside 1 to 4 uA, so a false operating point gives no figure.
After the fix the openloop, loopgain and noise benches found every operating
point at all 11 crossings (doc/crossings.rst), and their figures at tt are
unchanged to the fourth digit. The hints were removed again once the cause
was found in the reference (section 13), and every ``op`` of the AC benches
is now plain.

8. Offset sigma above budget at 0.1 V
=====================================

The offset bench at ss_cold held 200 of 200 samples, but the worst offset was
7.51 mV against the 8 mV window and the sigma at CM 0.1 V was 2.35 mV (1.89 mV
at mid-supply, 1.91 mV at VDD - 0.1 V), so the row rested on the seed set.

Cause. At CM 0.1 V only the p pair works, and its 4 uA per side meets 16 uA in
each bottom mirror device. Referred to the input by the kit's Avt, the pair
gave about 1.2 mV, the top sources about 1.0 mV and the bottom mirror
(nfet_01v8, W 40 um, L 2 um) about 1.75 mV.

Fix. The bottom mirror is L 3 um at the same width, which lowers its gm and
raises its area, and the top sources are W 81 um, L 6 um, with their bias
diodes scaled to keep the 1:6 ratio. The drawn finger split of the input stage
moved the sigma as well, so both steps are given below, each from
``signoff sim signoff/drago_rail.toml offset --corner ss_cold --samples 200``
on the schematic.

The offset sigma at each level and the worst sample are listed below, in mV.

=====================================  ======  ==========  =============  =====
Circuit                                0.1 V   mid-supply  VDD - 0.1 V    worst
=====================================  ======  ==========  =============  =====
First circuit                          2.35    1.89        1.91           7.51
Input stage in its drawn finger split  2.12    1.66        1.72           6.71
Summing mirror and sources resized     1.75    1.37        1.53           5.37
=====================================  ======  ==========  =============  =====

The mirror's pole, taken from the -3 dB point of its gate in an .ac of the
summing block (``summing_block`` bench), fell from 55.6 MHz to 34.0 MHz at tt.
It is 38.1 MHz at ss_cold and 27.4 MHz at ff_hot, 6.4 times the UGF there.
With both steps the phase margin moved from 78.0 to 74.3 degrees at tt and
from 71.1 to 68.1 degrees at ff_hot. The p pair keeps 133.8 mV of Vds at CM 0 V at ff, 85 C and
1.62 V (``input_block`` with ``--at vdd=1.62``), above the 123 mV of 4 UT.

The same change is the first attempt at the 60 nV/rtHz stretch row. With both
steps the noise at 10 kHz fell from 115, 147 and 101 nV/rtHz to 82.4, 97.8 and 79.8 nV/rtHz at
tt, ss_cold and ff_hot. The bottom mirror still gives 83% of it at tt. Its
flicker referred to the input falls as 1/L, so the row would need L near
4.5 um at a width that keeps its Vds,sat under the 0.19 V that the fold node
allows, and no such size keeps the mirror's pole above 20 MHz.

9. Tail current off its design value in one wide device
=======================================================

The first schematic gave every device as one instance of its total width, so
the kit chose each model bin by that width. The tail Mb2 (W 16 um) and its
diode Mb1 (W 4 um) then fell in different bins and the tail gave 7.28 uA in
place of 8 uA at tt. The drawn input stage splits them into 1 um fingers, and
the schematic now gives the same split with ``nf``, which signoff's ngspice
(in the kit's HSPICE-compatible mode) uses to pick the bin by finger width.
The tail gives 8.28 uA at tt, the UGF at tt rose from 2.82 to 3.11 MHz and the
supply current from 101.1 to 103.6 uA.

10. Follower error taken for a figure without its prefix
========================================================

At ss, 0 C and 1.62 V with low resistors and capacitors the follow bench
printed an error of 0.3027 mV, and signoff refused to judge it, since a value
that small looks like a figure printed in volts. The error is in mV, so the
follow bench lists ``error_max_mv`` in ``as_printed``.

11. Floating source cut off again by the lvt mirror
===================================================

With the bottom mirror changed to nfet_01v8_lvt and the tail raised to
12 uA (section 12), the openloop run at tt printed a UGF spread of 0.134.
The UGF was smooth from 2.98 to 3.22 MHz except for a narrow dip to
2.83 MHz at CM 0.86 V. A run in 5 mV steps put the dip between 0.85 and
0.87 V.

Cause. The same as in section 1. The lvt mirror holds its gate fn lower
than the nfet_01v8 mirror did, which raises the Vgs of the floating source
NMOS xmfn, and the larger tail leaves the mirror's input branch only
12 - 6 = 6 uA once the n pair takes the tail. xmfn then carried the whole
branch (8.1 uA at CM 0.86 V), and the PMOS half xmfp fell from 3.3 uA at
CM 0.80 V to 0.2 nA at 0.865 V.

Fix. The top sources are 14 uA (W 94.5 um, L 6 um, at the same current
density), so a fold node keeps 8 uA with the whole tail in it, and xmfn is
W 1 um, L 2 um, a tenth of xmabn, so it carries about 2 uA. At tt xmfp keeps
5.6 uA at CM 0.92 V, and the UGF runs from 2.92 to 3.17 MHz with no dip
(spread 0.087).

12. Noise at 10 kHz, second attempt
===================================

The noise bench now runs .noise at 0.1 V, mid-supply and VDD - 0.1 V and
prints the worst level as en_10k_nv. On the circuit of the first attempt
(section 8) the worst level is 0.1 V at every corner, where the p pair's
current adds to the top sources' in the bottom mirror, and it read 119.0,
125.1, 113.6 and 125.4 nV/rtHz at tt, ss_cold, ff_hot and fs_cold (127.3 at
ss, 85 C, 1.62 V). The mirror (nfet_01v8, 16 uA at 0.1 V) gave 94% of it
at tt.

Cause. Referred to the input, the mirror's noise scales with its gm over
the input pair's gm and with its own gate-referred noise. At 0.1 V the
mirror carried four times the current of one p pair device, and plain
nfet_01v8 has about 4.5 times the gate-referred flicker of nfet_01v8_lvt of
the same size and bias. Area alone could not close the gap without moving
the mirror's pole too close to the UGF.

Changes. Each of them was run with ``signoff sim signoff/drago_rail.toml
BENCH --corner C`` on the extracted input stage:

- bottom mirror nfet_01v8_lvt, W 40 um, L 4 um (160 um2, W/L 10);
- tail 12 uA, from a 3 uA ibt (xmot in bias_ref at 1.5 times xmr1), so the
  input stage and its drawing are unchanged and the pairs' gm rises 1.4
  times;
- top sources 14 uA and xmfn a tenth of xmabn (section 11);
- Miller capacitance 3.2 pF in each branch (two 28 x 28 um units), so the
  UGF stays near 3 MHz.

With the mirror at L 3 um the offset sigma at 0.1 V was 2.12 mV at ss_cold
(200 samples), over the 2.0 mV margin that the offset row needs, because
the lvt mirror's Avt is 1.6 times that of nfet_01v8. L 4 um at the same
width brought it to 1.83 mV, and cost 3 degrees of phase margin at ff_hot
(74.3 to 71.3 degrees). L 4.6 um gave 1.71 mV but 68.5 degrees.

The noise at 10 kHz after the change is given below in nV/rtHz, from the
noise bench at each corner.

=========  ======  ==========  ===========  =====
Corner     0.1 V   mid-supply  VDD - 0.1 V  worst
=========  ======  ==========  ===========  =====
tt         41.4    34.7        34.6         41.4
ss_cold    42.5    39.0        36.3         42.5
ff_hot     41.7    36.0        35.6         41.7
fs_cold    42.2    37.9        33.2         42.2
=========  ======  ==========  ===========  =====

The stretch row of 60 nV/rtHz is met at every level of every corner, so no
third attempt was made. The figures at the range crossings are in
doc/crossings.rst. What the change cost, at tt unless a corner is named:

- supply current 103.6 to 109.2 uA;
- Miller capacitance 2 x 2.1 to 2 x 3.2 pF, 1088 um2 more MIM;
- mirror pole 34.0 to 23.3 MHz (19.6 MHz at ff_hot), with the least phase
  margin at ff_hot 71.3 degrees (67.6 before);
- offset sigma at ss_cold 1.64, 1.27 and 1.47 mV to 1.83, 1.55 and
  1.45 mV at 0.1 V, mid-supply and VDD - 0.1 V;
- rising slew rate 1.63 to 1.58 V/us.

13. Start-up held in a second state at fs and 0 C
=================================================

With every block on its schematic and no hints, a plain ``op`` of the
follower at fs, 0 C and 1.62 V failed at 29 of the 79 levels of the
open-loop grid and 0.405 V, and of the servo'd open loop at 4 (both in one
deck, 37). gmin stepping and source stepping both failed, and with the
transient-op fallback on ngspice would have reported success. The same
decks found every operating point at the other eleven corners and range
crossings. These counts come from plain ngspice runs of the benches' circuit
with signoff's model files and start-up settings (``ngbehavior=hsa``), one
``op`` a level after a ``reset``.

Cause. The start-up device xmsu, when on, shorts vgp to vgn, so the beta
multiplier turns into a pfet_01v8 diode stacked on an nfet_01v8 diode. At
fs and 0 C that PMOS diode takes about 1 V of Vsg, so the stack carries only
tens of nA until the supply passes about 1.45 V. That is too little for
xmsn to outrun the pull-up on st (0.1 uA), so the start-up holds itself on
and the reference rests in a second, low-current state. A DC sweep of
bias_ref alone at fs, 0 C showed it. Rising from 0 V, the reference sat at
54 nA at 1.30 V with st at 1.25 V and vgp equal to vgn, and it jumped
between that state and 1.8 uA from one 20 mV step to the next between 1.2
and 1.45 V. ngspice's gmin and source stepping pass through that region, and
the buffer's nodes, biased from the reference, lose their DC path there.

Tried. Each change below was run with the follower's 79 levels at fs, 0 C
and 1.62 V, and the count of levels whose ``op`` failed is given. The
experiments with ideal sources served the diagnosis only.

The failing levels of each trial are listed below.

=====================================================  ======
Change                                                 Failed
=====================================================  ======
none                                                   29
bias_ref replaced by ideal sinks of 3, 2 and 2 uA      0
ibs alone from an ideal sink                           0
ibt alone from an ideal sink                           34
iab alone from an ideal sink                           38
start-up device removed                                24
pull-up as an 8 Mohm resistor                          32
pull-up ten times stronger (L 2 um)                    25
start-up device W 4 um, L 0.5 um                       32
10 Mohm from vdd to vgn                                31
2 Mohm from vdd to vgn                                 21
10 Mohm from vgp to vss                                34
5 Mohm from ibs to vss                                 23
ideal 1 uA added into ibs                              0
xmp1 and xmp2 pfet_01v8_lvt                            0
=====================================================  ======

Fix. The PMOS mirror of the reference (xmp1, xmp2) is pfet_01v8_lvt at the
same size. Its diode takes 0.58 V at tt, 0.69 V at ss_cold and 0.49 V at
fs_cold, so the loop runs from about 0.7 V and the start-up's diode stack
carries microamps, which lets xmsn release it. Swept up and down at fs,
0 C with a diode load on each sink, the reference now takes the same path
both ways, rising smoothly from about 0.4 V to 1.76 uA at 0.8 V and
1.97 uA at 1.62 V. The follower and the open loop then found every level at all twelve
corners and crossings, and the op bench (no hints, no transient fallback)
holds the row op at 0 levels on the drawn stage (signoff/drago_rail.toml)
and on the schematic views (signoff/drago_rail_schematic.toml).

What it cost. The lvt mirror copies 2.7% high at tt (xmp1 has 1.22 V of Vsd
against xmp2's 0.58 V), so the reference current rose about 5%. The tail
bias ibt is 3.33, 2.59 and 4.63 uA at tt, ss_cold and ff_hot against 3.16,
2.48 and 4.35 uA before (``bias_block`` bench). With it the supply current
at tt rose from 109.2 to 116.3 uA, the least UGF from 2.92 to 3.16 MHz at
tt and from 2.08 to 2.22 MHz at ss_cold, and the least phase margin at
ff_hot moved from 71.3 to 71.5 degrees (``signoff run
signoff/drago_rail.toml``).

The hints of section 7 then turned from cure to fault. In the crossings run
on the fixed circuit, the openloop bench, each of whose ``op`` started from
the level before through ``.nodeset``, failed at 4 levels at ff, 0 C,
1.98 V and at 2 at sf, 85 C, 1.98 V, while the plain ``op`` of the op bench
found every level there. The AC benches (openloop, loopgain, noise,
rejection and the model's block run) now solve each level with a plain
``op`` and no hints, and benches/hints.inc and benches/hints_take.inc are
gone.

14. Power-down current over 1 uA at fs, 85 C, 1.98 V
====================================================

This one is open. In the crossings run on the extracted input stage, the
pd_current bench printed 1094 nA at fs, 85 C and 1.98 V, over the project's
1 uA. Every signed-off corner is met (373 nA at ff_hot is the most), and the
other ten crossings read 326 nA or less.

Cause. With en low, gp is held at vdd and gn at vss, so the class-AB
control device xmabp (pfet_01v8_lvt, W 20 um, L 0.5 um) has the whole supply
across it with its gate at its source. A plain ``op`` with en low at that
crossing gives 1.07 uA from vdd, of which xmabp carries 0.80 uA, Mp
0.14 uA into the load and the input stage's tail branch 0.04 uA. A lone
pfet_01v8_lvt off at 1.98 V there leaks 0.90 uA at W 20 um, L 0.5 um and
0.16 uA at W 40 um, L 1 um, and a pfet_01v8 of W 20 um, L 0.5 um leaks
73 fA.

Trials. A longer xmabp at the same W/L, with its replica xmabpr and xmfp
scaled with it, cuts the leak but lowers vabp, which is the Vds of the iab
sink (finding F). The power-down current at that crossing (plain ``op``)
and the sink's Vds at ss_cold and at sf, 0 C, 1.62 V are given below, from
operating points of the follower on the schematic views.

The trials are listed below.

==================  =============  ================  ==================
xmabp               Power-down     Sink at ss_cold   Sink at sf, 0 C
==================  =============  ================  ==================
W 20 um, L 0.5 um   1074 nA        346 mV            228 mV
W 24 um, L 0.6 um   731 nA         326 mV            207 mV
W 28 um, L 0.7 um   581 nA         314 mV            195 mV
W 40 um, L 1 um     421 nA         297 mV            179 mV
==================  =============  ================  ==================

The change moves the class-AB loop that the idle-current repair (finding AF)
and the drawing of class_ab (finding V) rebuild next, so it is left to that
work, and the crossing stays on signoff/pending until it reads 1 uA or less.
After the change of section 16 it reads 1078 nA there on the extracted input
stage.

15. Model phase margin 14 degrees off the transistors'
======================================================

With the gain-of-two version came a project row that holds the model's
follower phase margin to the transistors' within 5 degrees. The model as it
stood (one gate node, one Miller branch, one output transconductance taken
at mid-supply) gave about 91.7 degrees at every level at tt, against 77.8 to
94.4 degrees on the transistors, 14.0 degrees off at 0.9 V.

Cause. The model's UGF matched because it is gm / (2 pi Cc), but the
second pole and the zeros were not the circuit's. The buffer drives two
gates, each with its own Miller branch, the n pair's current reaches them by
paths of different lag (the PMOS cascodes into gp, the floating source and
the bottom mirror into gn), and the output stage's transconductance moves
with the output level.

Fix. The model now carries both gates with their own capacitance and Miller
branch, each summing path as a maximally flat second-order section whose
delay is measured at 1 MHz with the pairs alone, and the class-AB control
and output stage at 21 output-level knots (doc/model.rst). Each step was
tried at tt before it was kept, and the error at each corner is given in the
following table (model bench, ``signoff sim signoff/drago_rail.toml model
--corner C``, extracted input stage).

=================================================  ====  =======  ======  =======
Model                                              tt    ss_cold  ff_hot  fs_cold
=================================================  ====  =======  ======  =======
One gate, output stage at mid-supply               14.0  -        -       -
Two gates, no tail steering, no input capacitance  1.65  1.60     2.35    1.73
Two gates, tail steering, input capacitance        0.84  0.81     0.90    0.78
=================================================  ====  =======  ======  =======

The second line also read the gain-of-two bandwidth 7.6% low at tt (1.83
against 1.98 MHz), because the tap of the divider sees the pairs' input
capacitance, which the model lacked. With it the bandwidth error is 0.33 to
0.74% at the four corners.

16. Steering transition at the signal's idle level
==================================================

The ECG signal idles at mid-supply at the ADC, and the steering transition
sat there. In the whole buffer with its own bias (plain operating points of
the open-loop set-up, schematic views, CM in 10 mV steps) the n pair carried
10% and 90% of the tail at the common modes in the following table, against
an upper edge that must lie at mid-supply - 0.15 V or lower. Over the 200
offset samples at ss_cold the offset at VDD - 0.1 V less that at 0.1 V had a
sigma of 1.86 mV (finding AE), so every signal about mid-supply met the step
between the two pairs' offsets.

=========  ===================  ==========================
Corner     10% to 90%, before   Mid-supply - 0.15 V
=========  ===================  ==========================
tt         0.779 to 0.973 V     0.75 V
ss_cold    0.785 to 0.968 V     0.66 V
ff_hot     0.794 to 1.015 V     0.84 V
fs_cold    0.803 to 0.996 V     0.66 V
=========  ===================  ==========================

Cause. xmvs was a strong-inversion nfet_01v8_lvt (W 0.42 um, L 2 um) that
put vsw near Vgs,n + 0.25 V, 0.85 to 0.88 V, and the split follows vsw. The
n pair could not have taken the tail much lower, because it needed its Vgs
at half the tail (0.51 V at ss_cold) plus the Vds at which Mb5 copies Mb4,
and Mb5 (nfet_01v8, W 8 um, L 2 um, moderate inversion at 11 to 14 uA)
copied only 0.81 of Mb4 at 0.1 V.

Budget. The corners at 1.62 V and 0 C decide it, because mid-supply is
lowest there and both Vgs are highest. The kit's fs corner slows the
nfet_01v8_lvt (its Vgs reads 8 mV over ss at the same current) and speeds the
pfet_01v8_lvt, so fs_cold is the worst of the two. The budget, worked per
device with lone-device operating points at the corner, is given in the
following table.

=====================================================  ===============  ===============
Term at ss_cold / fs_cold                              Before           After
=====================================================  ===============  ===============
n pair Vgs at half the tail (5.4 / 6.4 uA)             0.507 / 0.523 V  0.480 / 0.495 V
Mb5's copy of Mb4 at 0.1 V of Vds                      0.81 / 0.79      0.95 / 0.94
vsw                                                    0.854 / 0.873 V  0.464 / 0.479 V
Split, 10% to 90%, about ln 81 / (gm/Id) at gm/Id 24   0.18 V           0.18 V
Upper edge (90%)                                       0.968 / 0.996 V  0.591 / 0.616 V
=====================================================  ===============  ===============

The offset step over mid-supply +- 0.2 V sets the edge's margin. Inside one
pair's region the step is that pair's CMRR alone, but wherever the p pair
still carries a share of gm, the step carries that share of the two pairs'
offset difference (1.9 mV sigma), and 99% of samples within 0.5 mV needs a
sigma near 0.19 mV, so the p pair's share at mid-supply - 0.2 V must stay
under about 10%, and under 6% for margin.

Fix. The n pair moved from L 1.5 um to L 3 um at the same W/L (W 56 um),
where the kit's lvt threshold is about 27 mV lower and gm/Id is unchanged
(22.9 against 22.6 at ss_cold), so the n-region UGF stays near the p
region's. xmvs is now the n pair's own device and length (W 42 um, L 3 um)
at 2/3 of its current density, so vsw tracks the n pair's Vgs over the
corners and sits about 20 mV under it. Mb4 and Mb5 are nfet_01v8 at L 4 um
in weak inversion (W 64 and 66 um), and Mb5 is 3% wider, so the n pair
carries the whole tail from about 0.1 V across Mb5.

Trials. Each was an operating-point scan of the whole buffer for the edges
and an openloop run for the UGF spread, both on the schematic views, at
ss_cold and fs_cold. The ones that shaped the fix are given in the
following table (clearance is mid-supply - 0.15 V less the upper edge).

===============================================  ===============  ================  ===================================
n pair, xmvs, Mb4/Mb5                            Clearance (V)    UGF spread        Left because
===============================================  ===============  ================  ===================================
W/L 4x (112/1.5), xmvs 56/1.5, Mb 32/2           0.053 / 0.027    -                 edge held up by Mb5's copy
W/L 4x, Mb4 under an lvt device (Vds matched)    0.097 / 0.071    0.37 / 0.45       Mb5 copies 9% over at VDD
W/L 1.5x (42/1.5), bulk at tn, Mb 32/2 +5%       0.073 / 0.048    0.21 / 0.24       UGF falls at CM = VDD at ff_hot
W/L 1.5x (42/1.5), bulk at vss, Mb 32/2 +5%      0.065 / 0.040    0.27 / 0.27       spread near its 0.30 budget
84/3 (W/L 28), xmvs 56/3, Mb 64/4 +3%            0.082 / 0.057    0.18 / 0.24       phase margin 66.6 deg at ff_hot
56/3 (W/L 18.7), xmvs 42/3, Mb 64/4 +3%          0.069 / 0.044    0.15 / 0.17       kept
===============================================  ===============  ================  ===================================

Both rows at W/L 1.5x had xmvs 42/1.5. Deep n-well with the n pair's bulk
at its source lowered the edge by only 6 to 9 mV (about 20 mV of body effect
at the low end) and took gm at CM = VDD at ff_hot, where the pair's Vds then
falls under 5 UT (finding C), so it is not used.

Knock-on. With mid-supply now in the n pair's region, the output stage's
idle current is the higher of its two values (finding AF), and the supply
current at tt with the input at mid-supply read 125.7 uA against the 120 uA
budget. Larger top sources (14% more current) gave 122.6 uA at a cost of
3.3 dB of DC gain at ff_hot, so Mp and Mn were cut by 15% instead (W 34 and
17 um), for 117.6 uA, 45.5 uA of idle current at mid-supply and 29.6 uA at
CM 0.1 V. The least phase margin then fell to 66.7 degrees at ff_hot, and
the nulling resistors went from 5.6 to 7.9 kohm (L 23 to 33 um), which
gave 74.0 degrees there (schematic views). The drawn input stage grew from
2336 to 4114 um2, 3% over its 4000 um2 budget, mostly the mirror at L 4 um.

Model. With the p pair's region now wholly away from mid-supply, the
model's UGF read 9.6 to 10.3% high there against the transistors (the
model_agreement row allows 10%), while it stayed within 0.3% in the n pair's
region. The model took the class-AB control and output stage from follower
runs, where the input level is out's level, so in the openloop set-up (out
at mid-supply, CM stepped) it kept the n region's output stage, whose idle
current is 45.5 uA at tt against 29.6 uA in the p region (finding AF). The
model now also takes those five figures with out held at mid-supply at each
common-mode knot and scales each output-level figure by their ratio at the
input level against that at the output level (doc/model.rst). The error
fell to 0.38 to 0.79% at the four corners, with the phase margin error
unchanged (1.2 to 1.8 degrees). One ratio for all five figures left 1.8 to
3.9% at tt, because abp and abn rise where gmp, gmn and go fall.

17. Output idle current that followed the input level
=====================================================

An operating-point survey of every device over the input range (plain
operating points of the open-loop set-up with out servoed at mid-supply,
schematic views) found the output stage's idle current following the input
level, and the top sources barely above the tail (findings AF, AG). The
figures before the repair come from the iq_cm and headroom benches run on
the circuit of commit 4cc6583, and those after from the same benches in the
sign-off runs of commit 15cbad9. Currents are in uA at CM 0 V, mid-supply
and VDD.

=========  ======================  ======================  ======================  ======================
Corner     Supply, before          Supply, after           Idle, before            Idle, after
=========  ======================  ======================  ======================  ======================
tt         101.9 / 117.6 / 118.9   112.3 / 112.3 / 112.7   29.6 / 45.5 / 46.7      28.9 / 29.0 / 29.5
ss_cold    76.5 / 88.4 / 89.4      84.3 / 83.8 / 84.2      21.0 / 33.2 / 34.2      20.1 / 19.9 / 20.3
ff_hot     144.6 / 165.5 / 166.9   158.9 / 159.7 / 160.2   43.3 / 64.1 / 65.4      42.1 / 42.9 / 43.4
fs_cold    92.7 / 107.4 / 108.6    102.9 / 102.6 / 103.1   27.1 / 41.7 / 42.9      27.4 / 27.1 / 27.6
=========  ======================  ======================  ======================  ======================

Cause. The class-AB control sits in the output branch of the summing
circuit, whose current is the top source's less the n pair's drain current.
The p pair's current lands on the bottom mirror, which adapts, so only the n
pair's current reached the control: 14.3 uA at CM 0 V and 7.4 uA at
mid-supply at tt. As the control's current fell, its devices' Vgs fell, and
the translinear loop gave the output devices the difference. The top
sources measured 14.3 uA against a 14.2 uA tail at tt in the p region,
because ibt was 3.43 uA and the copies sit at other Vds than their diodes.

Fix. An eighth of the tail less 0.156 of the switch current leaves the input
stage at a new port ips (xmb6 from ibt, xmb7 from Mb4, 25% over an eighth so
that it takes all of xmb6's current once the switch has the tail). That is
an eighth of the p pair's share. In the summing block it enters the diode
xmqd, and the sinks xmq1 and xmq2 (4 x xmqd, nfet_01v8_lvt at L 16 um) take
half the p pair's share from each top node. The n pair and the sinks then
always take half the tail from each top node, and the control current is
15.8 to 15.9 uA at tt at every CM, up 11% inside the transition, where
Mb5 is in triode and the n pair takes less than the switch hands over. The
sinks draw their current from the top sources, so the supply current does
not move with the input (iq_cm_ratio 1.02 to 1.03). The top sources went
to W 145 um (21.9 uA at tt), and xmot to 1.3 times xmr1, so the tail is
12.1 uA and fold_margin reads 0.24 to 0.32 at the four corners. The
summing block's cascode bias branches run at half current and the class-AB
sink diode at 1.7 uA, which paid for the larger top sources.

Attempts on the control's halves. The output devices must carry one
current, so the loop sets how the control current splits between xmabp and
xmabn, and the split moves with the corner.

- xmabn narrowed from W 5 to 3.5 um with xmabp at L 0.5 um: 1.03 at tt,
  but 1.50 at ss_cold and 1.41 at ff_hot. xmabp sees gp - gn, 0.35 V at
  ss_cold and 0.95 V at ff_hot, against its diode replica's 0.44 to 0.56 V,
  so drain-induced barrier lowering at L 0.5 um moves its current with the
  supply.
- xmabp, xmabpr and xmfp at L 1 um (W 46, 16 and 80 um): 1.41 at worst
  over the 11 crossings, but the model's own capacitance of gp came out at
  -0.54 pF at tt, and the model's transient failed with a time step too
  small. xmabp's source sits on gp and its gate on the stack node vabp,
  which follows gp through xmabp's gate capacitance. xmabp carries three
  times the stack's current, so its gm through that node outweighs the
  capacitance below the node's pole. A P stack at twice the current brought
  cgp to -0.14 pF only, for 2.7 uA more supply current.
- Every control device and its replica at L 0.5 um: 1.58 at ss_cold and
  1.60 at sf, 0 C, 1.62 V, worse.
- Kept: xmabp and xmabpr at L 0.5 um as before (W 20 and 8 um), xmabn at W
  3.2 um with both stacks at 2.7 uA. The split reads 1.01, 1.32, 1.32 and
  1.07 at tt, ss_cold, ff_hot and fs_cold, and 1.41 at sf, 0 C, 1.62 V (make
  crossings), and cgp is +74 fF at tt.

Headroom. The headroom bench found xmcp2 21 mV over its Vdsat at ff_hot,
CM 0 V, because the floating source's xmfp carries most of the floating
current at the size of xmabp, which carries half, so fp sat above gp. xmfp
is now twice xmabp (99 mV at ff_hot). The bottom mirror kept only 37 to 43
mV over its Vdsat at CM 0 V at the fast crossings once it carried the
larger control current. xmncd at L 6 um lifted the NMOS cascode gate and
gave the mirror 101 mV or more, but the bottom fold nodes rose with it, and
the extracted crossings left the p pair 2 mV over its Vdsat at CM 0 V at
fs, 85 C, 1.98 V (UGF spread 0.286 and DC gain 67.3 dB there). At L 4.5 um
the two share the headroom: over the extracted crossings the mirror keeps
50.9 mV (ff, 85 C, 1.98 V, passives high) and the p pair 39.8 mV (fs, 85 C,
1.98 V), the least of all being xmcp1's 25.9 mV at fs, 85 C, 1.98 V, and the
headroom row reads 57 to 69 mV at the four corners.

What it cost. The tail at its design value lowers the UGF by 13% (1.88 MHz
at ss_cold against 2.21 MHz) and the gain-of-two bandwidth with it. The
bottom mirror now carries the full control current in the n region (15.8
uA at tt, 7.4 uA before), and its flicker sets the noise from 0.5 to 150 Hz
at mid-supply, which rose from 5.2 to 9.4 uVrms at tt. At CM 0.1 V the
top sources carry 21.9 uA and the sinks add their own noise, so the worst
noise at 10 kHz rose from 40.5 to 50.9 nV/rtHz, against the stretch limit
of 60. The DC gain at ff_hot fell from 73.3 to 70.8 dB. A quieter bottom
mirror (lower gm at the same area, within the headroom now gained) is open
for later work. The mirror and the top sources carry more current, so their
mismatch moves more current: over the 200 offset samples at ss_cold the
offset sigma at mid-supply rose from 0.93 to 1.55 mV, and at 0.1 V from
1.76 to 1.84 mV, inside the 2.0 mV budget (offset_yield 1.00).
