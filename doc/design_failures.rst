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
