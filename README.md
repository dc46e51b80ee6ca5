# drago-rail

drago-rail is a rail-to-rail input and output unity-gain buffer on SKY130 that drives the ADC of a
wearable ECG and bio-impedance patch. It runs from 1.62 to 1.98 V and from 0 to 85 C. With out held
at mid-supply, its open-loop unity-gain frequency stays within 0.40 of its least value as the input
common mode moves from 0 V to VDD. Two complementary lvt pairs in weak-to-moderate inversion keep
the summed gm constant by steering one tail current between them. A PMOS switch at the p pair's
common source takes over the tail as the common mode rises, and a 1:1 NMOS mirror hands its current
to the n pair. A folded-cascode summing circuit and a class-AB output stage with a floating current
source follow. The ECG signal idles at mid-supply at the ADC, so the handover from the p pair to the
n pair is placed below mid-supply - 0.15 V at every corner, and a signal about mid-supply sees the n
pair alone. A copy of the p pair's share of the tail leaves the input stage at ips, and sinks at the
summing block's top fold nodes take it there, so the n pair and the sinks always take half the tail
from each top node. The class-AB control current, the output idle current and the supply current
then stay the same at every input level.

## 1. Block diagram

The buffer is four leaf blocks under one wiring level. Bias crosses the block boundaries as
currents, each into a diode of the block that uses it.

```
        +------------------------------------------------------------------+
  vdd --| bias_ref        beta multiplier with res_high_po, start-up        |
  vss --|                 sinks ibt, ibs, iab; en low holds it off         |-- en
        +------+------------------------+-------------------+--------------+
               | ibt                    | ibs               | iab
        +------v-----------+    +-------v----------+   +----v--------------------+
  inp --| input_stage      |dn1 | summing          |fp | class_ab                |
  inn --| p pair, tail Mb2 |dn2 | PMOS sources     |fn | floating source  fp-fn  |
        | Msw, vsw stack   |--->| PMOS cascodes    |-->| class-AB control gp-gn  |--- out
        | 1:1 NMOS mirror  |dp1 | NMOS cascoded    |gp | Mp and Mn output        |
        | n pair           |dp2 | mirror           |gn | Rz and Cc to gp and gn  |-- en
        | p share copy     |ips | p share sinks    |   |                         |
        +------------------+    +------------------+   +-------------------------+
```

The blocks and their ports, in SPICE order, are listed below. The buffer is inn tied to out.

| Cell | File | Ports |
|---|---|---|
| bias_ref | cells/bias_ref.spice | vdd vss ibt ibs iab en |
| input_stage | cells/input_stage.spice | vdd vss inp inn ibt dp1 dp2 dn1 dn2 ips |
| summing | cells/summing.spice | vdd vss dn1 dn2 dp1 dp2 ibs ips fp fn gp gn |
| class_ab | cells/class_ab.spice | vdd vss fp fn gp gn out iab en |
| drago_rail | cells/drago_rail.spice | inp inn out vdd vss en |
| divider | cells/divider.spice | top tap bottom vss |
| drago_rail_g2 | cells/drago_rail_g2.spice | inp out ref vdd vss en |

The gain-of-two version drago_rail_g2 drives the patch's driven-right-leg electrode. It is the
buffer with a feedback divider from out to inn and from inn to ref, so out = 2 inp - ref. The divider
is two strings of four res_high_po units (2.85 um by 42.5 um, 19.9 kohm a string) with a dummy at
each end of the row. 20 kohm a string keeps out's load at 8 kohm beside the 10 kohm of the benches,
adds 12.9 nV/rtHz at inn (4kT R/2) to the buffer's noise, and leaves the tap's pole far above the
closed-loop bandwidth. ref must come from a low-impedance mid-supply, because it carries up to 20 uA
of divider current. The benches drive it through 10 ohm, which lowers the gain by 0.025%.

Every passive is one the kit can draw as netlisted. Each Miller capacitor is two 28 x 28 um
cap_mim_m3_1 units (the kit's Magic generator draws at most 30 x 30 um), and every res_high_po is
1.41 um wide, one of the kit's widths.

The pin en is active high, a 1.8 V CMOS level from the patch's controller. With en low the
reference is held in its zero-current state and its start-up pull-up is off, the bias diodes of
every consumer (ibt, ibs, iab) are pulled to vdd, the gates of Mp and Mn and of the translinear
loop are pulled to the rails that turn them off, and the summing mirror's gate fn is pulled to vss.
out is then high impedance, so two buffers can share one ADC input. The switches and an inverter
for en sit in bias_ref and class_ab. input_stage and summing need none, because each of their bias
nodes is diode-connected and settles at a rail once its feed is off. Every bench ties en high
through 1 kohm from a source with a 10 ns edge.

## 2. Results

The input stage is drawn in Magic (layout/input_stage.tcl, 45.0 um by 90.8 um, 4114 um2) and every
row below simulates its capacitance-only extraction, with the other three blocks on their schematics
(junction areas and estimated wire loads). Each figure comes from one run of `signoff run
signoff/drago_rail.toml`, and `make` prints them again. The model rows compare the Verilog-A model
(model/drago_rail.va) with the same transistors, and thd comes from the model alone. The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff,
1.98 V, 85 C). The project adds fs_cold (fs, 1.62 V, 0 C), where the AC benches once lost their
operating point.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 65 dB | 75.4 | 74.7 | 70.8 | 74.6 | openloop | met |
| ugf | at least 1.5 MHz | 2.66 | 1.88 | 3.67 | 2.60 | openloop | met |
| ugf_spread | at most 0.40 | 0.165 | 0.150 | 0.178 | 0.145 | openloop | met |
| phase_margin | at least 55 deg | 80.1 | 82.8 | 74.3 | 79.1 | loopgain | met |
| settling | at most 4 us | 0.75 | 1.06 | 0.47 | 0.78 | step | met |
| offset_yield | at least 0.99 | | 1.00 (200 of 200) | | | offset, 200 mismatch samples | met |
| swing at 1.62 V | at most 80 mV | 30.1 | 30.7 | 32.4 | 24.8 | swing | met |
| startup | at most 20 us | 9.39 | 10.9 | 8.52 | 10.8 | startup | met |
| supply_current | at most 130 uA | 112.3 | | | | iq | met |
| function_tt | at most 10 mV | 0.50 | | | | follow | met |
| function | at most 10 mV | 0.50 | 0.55 | 0.72 | 0.44 | follow | met |
| noise (stretch) | at most 60 nV/rtHz | 49.4 | 50.9 | 49.9 | 50.3 | noise | met |
| model_agreement | at most 10% | 1.17 | 0.90 | 1.46 | 0.30 | model | met |
| thd (stretch) | at most -60 dBc | -99.3 | | | | thd (model) | met |
| midband_yield (project) | at least 0.99 | | 1.00 (200 of 200) | | | offset, 200 mismatch samples | met |
| thd_midband (project, stretch) | at most -70 dBc | -92.6 (worst of 20) | | | | thd_mid, 20 mismatch samples | met |
| cmrr_midband (project, stretch) | at least 60 dB | 70.7 (least of 20) | | | | cmrr_mid, 20 mismatch samples | met |
| iq_cm_ratio (project) | at most 1.10 | 1.024 | 1.022 | 1.025 | 1.020 | iq_cm | met |
| model_ugf (project) | at least 1.5 MHz | 2.69 | 1.90 | 3.71 | 2.61 | model (model's own) | met |
| model_ugf_spread (project) | at most 0.40 | 0.152 | 0.141 | 0.164 | 0.142 | model (model's own) | met |
| model_pm_error (project) | at most 5 deg | 1.87 | 1.69 | 2.26 | 2.06 | model | met |
| op (project) | at most 0 levels | 0 | 0 | 0 | 0 | op | met |
| op_false (project) | at most 0 levels | 0 | 0 | 0 | 0 | op | met |
| pd_current_tt (project) | at most 10 nA | 7.03 | | | | pd_current | met |
| pd_current (project) | at most 1000 nA | 7.03 | 5.62 | 372 | 16.2 | pd_current | met |
| out_leakage (project) | at most 10 nA | 0.88 | | | | out_leakage | met |
| out_leakage_corners (project, stretch) | at most 10 nA | 0.88 | 0.042 | 41.4 | 1.22 | out_leakage | missed at ff_hot, printed |
| wake (project) | at most 20 us | 4.65 | 6.70 | 3.20 | 5.37 | wake | met |

The figures are those of the run of commit 15cbad9. dc_gain, ugf and ugf_spread are taken open loop,
with out held at mid-supply by a bench-only DC servo, so the load carries no current. The offset
sigma at ss_cold over the 200 samples is 1.84, 1.55 and 1.46 mV at 0.1 V, mid-supply and
VDD - 0.1 V, and the worst sample is 5.63 mV. The offset step between mid-supply - 0.2 V and
mid-supply + 0.2 V has a sigma of 0.100 mV and reaches 0.339 mV, so all 200 samples are within the
0.5 mV of the midband_yield row. The noise row takes the worst of three input levels (0.1 V,
mid-supply and VDD - 0.1 V), which is 0.1 V at every corner, where the top sources, the p share
sinks and the p pair's current all reach the summing block's bottom mirror. The noise bench also
integrates the input noise from 0.5 to 150 Hz, the band of the ECG: 13.1, 9.4 and 8.8 uVrms at
0.1 V, mid-supply and VDD - 0.1 V at tt (9.2 and 10.3 uVrms at mid-supply at ss_cold and ff_hot),
mostly the bottom mirror's flicker. The constant control current doubled the mirror's current at
mid-supply, which raised that band noise from 5.2 uVrms and the offset sigma there from 0.93 mV
(doc/design_failures.rst, section 17). Items not built yet are listed in signoff/pending.

The supply current with out servoed at mid-supply is 112.3, 112.3 and 112.7 uA at tt with the input
at 0 V, mid-supply and VDD, and the output idle current 28.9, 29.0 and 29.5 uA, where they were
101.9 to 118.9 uA and 29.6 to 46.7 uA before the class-AB control current was held (iq_cm bench,
and the headroom bench on the schematic views). The following table gives the project's rows of
`signoff run signoff/drago_rail_schematic.toml`, which read device currents and so run on the
schematic views of every block.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| op, op_false | at most 0 levels | 0 | 0 | 0 | 0 | op | met |
| midband_clearance | at least 0 V | 0.185 | 0.076 | 0.295 | 0.051 | transition | met |
| fold_margin | at least 0.15 | 0.281 | 0.263 | 0.320 | 0.235 | transition | met |
| headroom | at least 0 V | 0.065 | 0.062 | 0.057 | 0.069 | headroom | met |

fold_margin is the least over CM of a top source's current less its sink's, over the whole tail,
less one. headroom is the least Vds - Vdsat (Vsd - |Vdsat| for PMOS) of every signal-path device at
CM 0 V, mid-supply and VDD, judging a device at a level only where it carries a tenth or more of
its largest current there. The class-AB control's two halves carry currents within 1.01, 1.32, 1.32
and 1.07 of each other at the four corners.

The project's rows op and op_false run a plain `.op` of the follower and of the servo'd open loop,
with no hints and no transient fallback, at every level of the open-loop grid and at 0.405 V. Every
level converges to the true state at every corner, on the drawn stage here and on the schematic
views of every block in `signoff run signoff/drago_rail_schematic.toml`, so an integrator's own
first simulation needs no nodeset. Before the reference's PMOS mirror was moved to lvt, 29 of the
79 levels failed on the schematic views at fs_cold (doc/design_failures.rst, section 13). The
power-down rows are the project's, since the specification has no power-down. The output leakage is
held to 10 nA at tt and printed at every corner by a stretch row, which reads 41.4 nA at ff_hot. The
bench modes, with no row, toggles en with the input at 0.1 V and at VDD - 0.1 V, holds it low
through the supply ramp and raises it during the ramp, and every case ends following its input with
the reference in its band (doc/datasheet.rst).

The model's UGF lies at most 1.46% from the transistors' over the whole common-mode grid at the four
corners, most in the steering transition. The model also answers for the loop: it carries both
output gates with their own Miller branches, the summing paths' lag and the output stage over the
output level and over the input level, each measured by block runs at the corner, and its follower
phase margin lies within 2.3 degrees of
the transistors' at every level of the four corners (project row
model_pm_error, at most 5 degrees). The project's rows model_ugf and model_ugf_spread hold the model itself to the specification's UGF
and spread limits, so that a circuit slip that moves the model fails on the model. The planted fault
miller_cap_doubled (each class_ab Miller branch drawn with four units, the whole compensation) is
caught by model_ugf. startup_stuck (the start-up device's gate on vdd) is caught by pd_current, and
startup_ungated (the start-up pull-up left on with en low) by pd_current_tt. As a check of the model,
the thd record on transistors (bench thd_transistors, no row) gives -93.2 dBc at tt
(`signoff sim signoff/drago_rail.toml thd_transistors --corner tt`). The model's equations, the block
runs that give its parameters and its limits are in doc/model.rst.

The datasheet, doc/datasheet.rst, gives every row at the locked corners with the crossings'
extremes, and the figures that have no row (slew rate, gain margin, PSRR and CMRR, noise at 1 kHz
and 10 kHz, supply current at every corner and crossing, swing, area, the model's parameters) with
the command of each run, and its curves. Its sections 7 and 8 give the gain-of-two version and the
phase margin of both versions against load capacitance from 10 pF to 1 nF.

The gain-of-two version has a configuration of its own, signoff/drago_rail_g2.toml, with the
corners of the first and the project's own rows, since the specification locks none for it. Its
input stage and divider are simulated from their extractions. The following table gives each row
from one run of `signoff run signoff/drago_rail_g2.toml` on commit 15cbad9.

| Row | Limit | tt | ss_cold | ff_hot | fs_cold | Bench | Status |
|---|---|---|---|---|---|---|---|
| g2_gain_error | at most 0.5% | 0.037 | 0.038 | 0.052 | 0.038 | g2_gain | met |
| g2_gain_yield | at least 0.99 | | 1.00 (200 of 200) | | | g2_gain, 200 mismatch samples | met |
| g2_bandwidth | at least 0.75 MHz | 1.64 | 1.10 | 2.49 | 1.58 | g2_bandwidth | met |
| g2_phase_margin | at least 55 deg | 80.9 | 83.1 | 77.4 | 80.6 | g2_loopgain | met |
| g2_settling | at most 4 us | 0.98 | 1.45 | 0.64 | 1.05 | g2_step | met |
| g2_swing at 1.62 V | at most 80 mV | 35.6 | 36.1 | 38.5 | 29.4 | g2_swing | met |
| g2_model_bandwidth | at most 10% | 0.37 | 0.15 | 0.71 | 0.34 | g2_model | met |

The gain is taken from ref stepped 0.1 V each way about mid-supply with inp held there, so the
input stage stays at one level and its offset drops out. Over the 200 mismatch samples at ss_cold
the gain error reaches 0.21% and out - ref 9.1 mV, and the input offset changes by up
to 2.75 mV (sigma 0.55 mV) over the input levels of a full output swing, because
that swing crosses the steering transition. The loop gain is taken by double injection of a voltage
and a current between out and the divider's top, so the tap's pole stays in the loop. The input
noise at 10 kHz, divider included, is 49.7 nV/rtHz at tt with out at 0.1 V (45.8 at mid-supply),
of which the divider's eight units give 12.7 nV/rtHz, and 9.4 uVrms from 0.5 to 150 Hz with out at
mid-supply. With out at ref the supply current at tt is 112.3 uA, and 98.7 and 195.6 uA with out
0.1 V from vss and from vdd, where out also carries the load and divider currents. The power-down
current is that of the buffer. The phase margin at mid-supply falls with the load on out from 81.3
degrees at 10 pF to 16.8 at 1 nF at tt (80.9 to 12.9 for the follower), so the
driven-right-leg electrode is driven through its series resistor, which is outside the IP. These
figures come from `signoff sim signoff/drago_rail_g2.toml g2_noise g2_iq g2_pm_load --corner tt` and
`signoff sim signoff/drago_rail.toml pm_load --corner tt` on commit 15cbad9.

The divider is drawn in Magic (layout/divider.tcl, 35.0 um by 51.9 um, 1838 um2): the two strings'
units alternate as A B B A A B B A between a dummy at each end of the row, inside a p+ ring. Its
sign-off, `signoff run signoff/divider.toml`, ends in SIGNOFF PASS with DRC clean and LVS matched,
and its row holds the gain error that unit mismatch alone gives, over 30 samples at each of tt,
ss_cold and ff_hot, to 0.25% (worst 0.19%). The planted fault divider_tap_misplaced (the tap taken
from the strap between the second and third units of string A, so the gain is 1 + 2/6) is caught
by LVS, because the merged strings then differ from the schematic's.

The benches g2_gain, g2_bandwidth, g2_loopgain, g2_step, g2_swing and g2_pd_current ran once at the
11 range crossings on the extracted input stage and divider (`signoff sim crossings/crossings_g2.toml
BENCH --corner C --samples 0`, outside CI, on commit d204e35, whose circuit is that of 15cbad9).
Every row they feed held there: phase margin 76.7 to 83.8 degrees, bandwidth 1.10 to 2.49 MHz,
settling 0.64 to 1.45 us, swing at 1.62 V 29.4 to 46.1 mV and gain error 0.065% at most. The
power-down current reads 1089 nA at fs, 85 C, 1.98 V, as the buffer's does. g2_model did not run at
the crossings.

The input stage has a sign-off of its own, `signoff run signoff/input_stage.toml`, which ends in
SIGNOFF PASS. Its DRC (KLayout and Magic) is clean, its LVS matches, its extraction adds 829 fF of
wiring, and its row holds the summed gm of the two pairs, with the stage alone, to a spread of at
most 0.40 over CM 0 V to VDD. Its bench feeds ibt with the current that xmb1 carries in the whole
buffer at each corner (2.99, 2.33 and 4.13 uA at tt, ss_cold and ff_hot), so the pairs split where
they do in the buffer. A row of that configuration cannot simulate bias_ref itself until bias_ref
is drawn.

The following table gives that row at each corner, on the extracted input stage.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gm_spread | at most 0.40 | 0.146 | 0.139 | 0.149 | input_alone |

Every bench also ran once at 11 crossings of the supply, temperature and process ranges, on the
schematic and on the extracted input stage (`make crossings`, both on commit 15cbad9). Every run
found its operating point and every binding row held, and the plain operating point of the op bench
was true at every level of every crossing on both views. On the extracted input stage the least
phase margin there is 72.3 degrees (ff, 85 C, 1.62 V), the largest UGF spread 0.209, the least DC
gain 67.8 dB (fs, 85 C, 1.98 V) and the worst noise at 10 kHz 56.7 nV/rtHz (ss, 85 C, 1.62 V). The
supply current over the input level stays within 1.028 of its least value, fold_margin is 0.235 or
more and the least headroom 25.9 mV (xmcp1 at CM 0 V, fs, 85 C, 1.98 V), and the class-AB control's
halves stay within 1.41 of each other (sf, 0 C, 1.62 V). The steering transition's upper edge lies
0.051 V or more under mid-supply - 0.15 V at every crossing, least at fs, 0 C, 1.62 V (transition
and headroom benches, on the schematic views). One project row misses at a crossing: the power-down
current is 1089 nA at fs, 85 C, 1.98 V against 1 uA, because the lvt class-AB control device xmabp
leaks with the whole supply across it (doc/design_failures.rst, section 14). It stands on
signoff/pending. The figures are in doc/crossings.rst.

## 3. Use

The sign-off command `signoff` is a tool this project needs, together with ngspice, OpenVAF, Magic, Netgen,
KLayout and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that fails is on the pending list. Every make target that needs the kit or a tool stops
in one line when PDK_ROOT is not set, holds no sky130A, or a tool is missing from PATH.

| Command | What it does |
|---|---|
| `make` | Draws the input stage and the divider, then runs the sign-off of both versions (`signoff run signoff/drago_rail.toml` and `signoff run signoff/drago_rail_g2.toml`) and prints the results. |
| `make layout` | Draws the input stage and the divider from layout/input_stage.tcl and layout/divider.tcl into build/layout/ with Magic. |
| `make test` | Draws both blocks, runs the measurement tests, then `signoff run` on each configuration in signoff/ (drago_rail, drago_rail_g2, drago_rail_schematic, input_stage and divider). |
| `make sim BENCH=openloop CORNER=ff_hot` | Runs one bench at one corner while designing. |
| `make datasheet` | Runs the sign-offs of both versions, the input stage and the divider, and every datasheet bench at tt, ss_cold and ff_hot by `signoff sim`, then draws doc/plots/ and writes doc/datasheet.rst. It installs matplotlib (pinned) for the plots and is not part of CI. |
| `make crossings VIEW=extracted` | Runs every bench at every range crossing by `signoff sim` and rewrites that part of doc/crossings.rst (VIEW is schematic or extracted). It is not part of CI. |

The model is compiled by OpenVAF (`openvaf`) inside the model and thd benches. The measurements
under meas/ need Python with NumPy, and their tests need pytest. .ci/run installs both, pinned, and
calls `make test`.

## 4. Documents

- doc/datasheet.rst is the datasheet, with its curves in doc/plots/. Both are generated by `make
  datasheet` (doc/datasheet.py and doc/plots.py).
- doc/model.rst describes the Verilog-A model, where each of its parameters comes from, and its
  agreement with the transistors.
- doc/design_review.rst holds the faults found in the plan, each with the run or test that covers
  it, and the block runs of the pairs' headroom and the class-AB stack.
- doc/design_failures.rst holds each design failure met so far, with its cause and fix.
- doc/crossings.rst holds every bench's figures at the 11 range crossings, on the schematic and on
  the extracted input stage. It is written by `make crossings`.
- doc/input_stage_layout.png and doc/divider_layout.png are pictures of the drawn input stage and
  divider, made by `klayout -zz -rd cell=NAME -r doc/layout_picture.py` after `make layout`.
