# drago-rail

drago-rail is a rail-to-rail input and output unity-gain buffer on SKY130 that drives the ADC of a
wearable ECG and bio-impedance patch. It runs from 1.62 to 1.98 V and from 0 to 85 C. Its unity-gain
frequency stays within 0.40 of its least value as the input common mode moves from 0 V to VDD. Two
complementary lvt pairs in weak-to-moderate inversion keep the summed gm constant by steering one
tail current between them. A PMOS switch at the p pair's common source takes over the tail as the
common mode rises, and a 1:1 NMOS mirror hands its current to the n pair. A folded-cascode summing
circuit and a class-AB output stage with a floating current source follow.

## 1. Block diagram

The buffer is four leaf blocks under one wiring level. Bias crosses the block boundaries as
currents, each into a diode of the block that uses it.

```
        +------------------------------------------------------------------+
  vdd --| bias_ref        beta multiplier with res_high_po, start-up        |
  vss --|                 sinks ibt, ibs, iab                              |
        +------+------------------------+-------------------+--------------+
               | ibt                    | ibs               | iab
        +------v-----------+    +-------v----------+   +----v--------------------+
  inp --| input_stage      |dn1 | summing          |fp | class_ab                |
  inn --| p pair, tail Mb2 |dn2 | PMOS sources     |fn | floating source  fp-fn  |
        | Msw, vsw stack   |--->| PMOS cascodes    |-->| class-AB control gp-gn  |--- out
        | 1:1 NMOS mirror  |dp1 | NMOS cascoded    |gp | Mp and Mn output        |
        | n pair           |dp2 | mirror           |gn | Rz and Cc to gp and gn  |
        +------------------+    +------------------+   +-------------------------+
```

The blocks and their ports, in SPICE order, are listed below. The buffer is inn tied to out.

| Cell | File | Ports |
|---|---|---|
| bias_ref | cells/bias_ref.spice | vdd vss ibt ibs iab |
| input_stage | cells/input_stage.spice | vdd vss inp inn ibt dp1 dp2 dn1 dn2 |
| summing | cells/summing.spice | vdd vss dn1 dn2 dp1 dp2 ibs fp fn gp gn |
| class_ab | cells/class_ab.spice | vdd vss fp fn gp gn out iab |
| drago_rail | cells/drago_rail.spice | inp inn out vdd vss |

## 2. Results

The figures below come from the schematic of the cells in this tree, with junction areas and
estimated wire loads. Each was printed by `signoff sim signoff/drago_rail.toml BENCH --corner C`,
one bench at one corner, and `make` prints them all again. No layout is drawn and no model is built
yet, so no figure comes from an extracted layout or from the model. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 65 dB | 79.5 | 78.3 | 76.1 | openloop | met |
| ugf | at least 1.5 MHz | 2.83 | 1.91 | 4.18 | openloop | met |
| ugf_spread | at most 0.40 | 0.083 | 0.072 | 0.095 | openloop | met |
| phase_margin | at least 55 deg | 78.0 | 81.8 | 71.1 | loopgain | met |
| settling | at most 4 us | 0.70 | 1.14 | 0.41 | step | met |
| offset_yield | at least 0.99 | | 1.00 (200 of 200, worst 7.51 mV) | | offset, 200 mismatch samples | met |
| swing at 1.62 V | at most 80 mV | 24.6 | 25.5 | 25.7 | swing | met |
| startup | at most 20 us | 10.1 | 11.8 | 8.78 | startup | met |
| supply_current | at most 130 uA | 101.2 | | | iq | met |
| function_tt | at most 10 mV | 0.52 | | | follow | met |
| function | at most 10 mV | 0.52 | 0.54 | 0.52 | follow | met |
| noise (stretch) | at most 60 nV/rtHz | 115 | 147 | 101 | noise | unmet |
| model_agreement | at most 10% | | | | model | not built |
| thd (stretch) | at most -60 dBc | | | | model | not built |

The noise at 10 kHz is flicker of the plain nfet_01v8 summing mirror, as the noise bench's list of
device contributions shows (each mirror device 44% at tt). Open items, with their best figures,
are listed in signoff/pending.

## 3. Use

The sign-off command `signoff` is a tool this project needs, together with ngspice and the SKY130
kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that fails is on the pending list.

| Command | What it does |
|---|---|
| `make` | Runs the sign-off of the whole buffer (`signoff run signoff/drago_rail.toml`) and prints the results. |
| `make test` | Runs the measurement tests, then `signoff run` on each configuration in signoff/. |
| `make sim BENCH=openloop CORNER=ff_hot` | Runs one bench at one corner while designing. |

The measurements under meas/ need Python with NumPy, and their tests need pytest. .ci/run installs
both, pinned, and calls `make test`.

## 4. Documents

- doc/design_review.rst holds the faults found in the plan, each with the run or test that covers
  it, and the block runs of the pairs' headroom and the class-AB stack.
- doc/design_failures.rst holds each design failure met so far, with its cause and fix.
