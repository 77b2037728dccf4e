# mestau

mestau is a 2-bit coarse true-time delay for one element channel of a
wideband phased-array receiver on IHP SG13G2. It delays a differential RF
signal by 0, 25, 50 or 75 ps, flat from 1 to 3 GHz. Three identical Gm-C
first-order all-pass cells are cascaded, and a single-pole four-throw
selector of transmission gates taps the chain after zero to three cells,
so the delay is linear in the state code. Every tap carries a delay
equaliser, a cross-coupled pair with a MIM between its split sources,
which cancels part of the tap's own capacitance and keeps the cell
delay flat across the band. A constant-gm bias holds gm RL of every cell
pair fixed, and a 3-bit trim scales every load and the bias resistor
together. In test mode the chain is closed into an inverting ring
through a limiter whose injector drives tap 0, the ring is divided by 16
in CML, and a SystemVerilog counter turns the divided ring into a 14-bit
word. The core (one cell, its equaliser and its throw) is drawn, and
every sign-off bench simulates its extracted netlist. A Verilog-A model,
fitted from the transistor blocks at each corner, carries the test
procedure through the full counter gate in d_cosim, and the counter
goes through the stock OpenROAD flow. The datasheet is
`doc/datasheet.rst`.

The block diagram below shows the signal path, the test loop and the
bias.

```
            +---------+ tap0 +------+ tap1 +------+ tap2 +------+ tap3 +-------+
 inp/inn -->| input   |--+-->| cell |--+-->| cell |--+-->| cell |--+-->| dummy |
 100 ohm    | gain 0.5|  |   | + eq |  |   | + eq |  |   | + eq |  |   | core  |
            +---------+  |   +------+  |   +------+  |   +------+  |   +-------+
                        eq    sw1           sw2           sw3
                        sw0      |             |             |
                         +-------+------+------+-------------+
                         ^              | shared tap line
                         |              v
                         |        +-----------+
                         |        | buffer SF |---> outp/outn, 100 ohm and C_next
                         |        +-----------+
                         | injector     | (test only)
                         +------<--- limiter, ten CML stages ---> CML /16 ---> div_out ---> counter
   state[1:0] --> decoder --> sw0..sw3         trim[2:0] --> bias --> vbn, vbt, vcm, loads
```

## 1 Results

The table below holds every row of the specification and every row of
the project's own, with its figure at each corner and its worst. The
source column says what was simulated: extracted for the whole
transistor circuit with the drawn core's extracted netlist and every
other block from its schematic with junction areas and estimated wire
loads (the sign-off tool labels these schematic), model for the
Verilog-A model fitted at the same corner, RTL for the counter in
Icarus and routed for the counter's routed layout. Rows not yet met
stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Worst | Where | Source | State |
|---|---|---|---|---|---|---|---|---|
| delay_step | <= 2.5 ps | 1.179 | 3.247 | 2.745 | 3.247 ps | slow | extracted | missed |
| rms_delay_error | <= 3 ps | 1.321 | 4.802 | 3.519 | 4.802 ps | slow | extracted | missed |
| gain_spread | <= 2 dB | 0.651 | 2.332 | 0.98 | 2.332 dB | slow | extracted | missed |
| input_p1db | >= -12 dBm | -1.695 | -3.727 | 0.339 | -3.727 dBm | slow | extracted | met |
| fit_agreement | <= 2 ps | 0.095 | 1.696 | 1.247 | 1.696 ps | slow | extracted | met |
| idle_power | <= 34 mW | 29.62 |  |  | 29.62 mW | tt | extracted | met |
| model_agreement | <= 1 ps | 0.167 |  |  | 0.167 ps | tt | model | met |
| delay_step_mc | <= 2.5 ps |  |  |  | 2.278 ps | tt sample 3 | extracted | met |
| rms_delay_error_mc | <= 3 ps |  |  |  | 3.232 ps | tt sample 6 | extracted | missed |
| gain_spread_mc | <= 2 dB |  |  |  | 1.709 dB | tt sample 3 | extracted | met |
| tone_delay | >= 45 and <= 55 ps | 46.12 |  |  | 46.12 ps | tt | extracted | met |
| tone_steps | <= 10 ps | 2.821 | 2.311 | 5.303 | 5.303 ps | fast | extracted | met |
| bias_startup | <= 1000 ns | 134.3 | 169.7 | 114.2 | 169.7 ns | slow | extracted | met |
| bias_stability | <= 200 ns | 28.26 | 51.85 | 18.36 | 51.85 ns | slow | extracted | met |
| counter_bench | <= 0 | 0 |  |  | 0 | tt | RTL | met |
| counter_reset | <= 0 | 0 |  |  | 0 | tt | RTL | met |
| counter_setup_slack | >= 0 ns | 0.1942 |  |  | 0.1942 ns | tt | routed | met |
| counter_hold_slack | >= 0 ns | 0.1252 |  |  | 0.1252 ns | tt | routed | met |
| counter_route | <= 0 | 0 |  |  | 0 | tt | routed | met |
| rms_delay_error_tight | <= 1.5 ps | 1.321 | 4.802 | 3.519 | 4.802 ps | slow | extracted | stretch, missed |
| rms_delay_error_4ghz | <= 3 ps | 1.321 | 4.965 | 4.13 | 4.965 ps | slow | extracted | stretch, missed |
| ring_fastest | <= 5 GHz | 3.103 | 2.655 | 3.547 | 3.547 GHz | fast | extracted | met |
| ring_slowest | >= 2 GHz | 2.35 | 2.057 | 2.644 | 2.057 GHz | slow | extracted | met |
| divider_count | <= 0 | 0 | 0 | 0 | 0 | tt | extracted | met |
| tap_decay | <= 400 ps | 274.5 | 303.5 | 247.5 | 303.5 ps | slow | extracted | met |
| midway_rms_delay_error | <= 3 ps | 1.146 |  |  | 1.146 ps | tt | extracted | met |
| model_trim_step | <= 2.5 ps | 1.304 | 3.147 | 2.779 | 3.147 ps | slow | model | missed |

Generated by tools/results_table.py from the sign-off run of .ci/run on a clean clone of commit ad8d608 with an empty HOME.

The run ended SIGNOFF PASS for the core and SIGNOFF FAIL for mestau,
on two fault entries only: the layout build of the planted cell fault
failed when its two entries drew the core at once, because the kit's
PCell library removes scratch files under fixed names in the temporary
folder, and the model's trim row fails without the fault at slow and
fast, so that fault entry could not be judged there. Each drawing now
keeps its scratch files in a folder of its own, and the model fault is
listed in `signoff/pending`. `signoff run signoff/mestau.toml --only
faults` on a clean clone of commit e172a70 is reported in section 13. Every other failure of the run stands in the pending list.

The trimmed rows are met at tt, and at tt they meet the stretch rows
too. At slow the test-mode fit reads the steps 1.7 ps short and at fast
1.2 ps long, so the search keeps a code one away from the best, and the
delay step and RMS delay error are missed there. The gain spread at
slow comes from the cells, each losing 0.4 to 0.65 dB where gm RL is
0.96 to 0.99 (doc/failures.rst, items 27 and 42). Under mismatch every
sample meets the delay step and the gain spread, and samples 3 and 6
miss the RMS row because the fit keeps code 3. The model agrees with
the transistors within 0.17 ps at tt. The divider divides by 16 at
both ring extremes at every corner, and the ring window holds.

## 2 Chip response

The chip's absolute delay and gain from the source to the 100 ohm load
at tt, code 3, are given in the following table. They come from
`make typ STATE=0` to `STATE=3` on commit 9174df8 (extracted core). The
line pole is that of the selected tap's throw and the shared line.

| State | Delay at 1, 2, 3 GHz (ps) | Gain at 1, 2, 3 GHz (dB) | Line pole (GHz) |
|---|---|---|---|
| 0 | 65.20, 53.43, 42.94 | -19.16, -20.29, -21.78 | 6.96 |
| 1 | 87.31, 75.97, 66.20 | -18.91, -20.13, -21.78 | 7.22 |
| 2 | 111.25, 99.76, 89.75 | -18.66, -20.06, -22.00 | 7.25 |
| 3 | 135.58, 124.47, 114.42 | -18.42, -19.99, -22.25 | 7.12 |

The steps at 2 GHz are 22.54, 23.79 and 24.71 ps at code 3 before
trim. The slope common to every state comes from the input stage, whose
tap is a plain pole node, and from the line. The buffer's gain and the
input stage's gain of 0.5 put the insertion loss near -20 dB.

## 3 Cell review

One cell's response from tap 1 to tap 2 inside the whole chip, with the
extracted core, is given in the following table (`make review` on
commit 74f6f98). The delay budget is 0.6 ps of spread from 1 to 3 GHz,
the gain budget 0.25 dB about its 2 GHz value, gm RL 1.03 +- 0.03 and gx
RL 0.6 to 0.75. slow_hot is the crossing ss, 1.08 V, 85 C.

| Corner | Code | Delay 1/2/3 GHz (ps) | Gain 1/2/3 GHz (dB) | gm RL | gx RL | Tap C (fF) | Cell tail (V) | Eq. tail (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 20.44/20.63/20.90 | 0.10/0.03/-0.10 | 1.022 | 0.695 | 118.3 | 0.192 | 0.339 |
| tt | 1 | 21.60/21.72/21.87 | 0.17/0.08/-0.08 | 1.032 | 0.684 | 121.5 | 0.201 | 0.347 |
| tt | 2 | 22.57/22.73/22.91 | 0.22/0.12/-0.05 | 1.040 | 0.671 | 122.2 | 0.213 | 0.358 |
| tt | 3 | 23.95/24.02/24.05 | 0.26/0.14/-0.07 | 1.046 | 0.659 | 125.5 | 0.225 | 0.369 |
| tt | 4 | 25.11/25.28/25.38 | 0.23/0.11/-0.12 | 1.046 | 0.641 | 125.3 | 0.244 | 0.385 |
| tt | 5 | 26.82/26.88/26.75 | 0.20/0.04/-0.24 | 1.043 | 0.628 | 128.8 | 0.262 | 0.399 |
| tt | 6 | 28.37/28.50/28.32 | 0.08/-0.09/-0.41 | 1.033 | 0.610 | 129.7 | 0.284 | 0.418 |
| tt | 7 | 30.48/30.47/29.93 | -0.05/-0.26/-0.65 | 1.021 | 0.594 | 133.2 | 0.306 | 0.435 |
| slow | 0 | 23.00/23.59/24.25 | -0.47/-0.54/-0.68 | 0.964 | 0.664 | 116.3 | 0.125 | 0.239 |
| slow | 3 | 26.91/27.48/27.84 | -0.28/-0.40/-0.65 | 0.992 | 0.631 | 123.1 | 0.147 | 0.263 |
| slow | 6 | 31.92/32.78/32.74 | -0.45/-0.63/-1.02 | 0.982 | 0.581 | 127.1 | 0.192 | 0.302 |
| slow | 7 | 34.29/35.05/34.42 | -0.60/-0.83/-1.30 | 0.969 | 0.565 | 130.6 | 0.209 | 0.316 |
| fast | 0 | 18.31/18.31/18.36 | 0.12/0.05/-0.07 | 1.020 | 0.714 | 120.1 | 0.262 | 0.438 |
| fast | 3 | 21.44/21.30/21.13 | 0.33/0.22/0.04 | 1.049 | 0.682 | 127.4 | 0.303 | 0.473 |
| fast | 6 | 25.37/25.15/24.80 | 0.28/0.12/-0.15 | 1.048 | 0.638 | 131.7 | 0.373 | 0.530 |
| fast | 7 | 27.26/26.89/26.28 | 0.19/-0.00/-0.32 | 1.040 | 0.624 | 135.2 | 0.398 | 0.550 |
| slow_hot | 0 | 24.53/25.06/25.52 | -1.53/-1.62/-1.81 | 0.855 | 0.622 | 119.6 | 0.156 | 0.278 |
| slow_hot | 3 | 28.09/28.57/28.66 | -1.29/-1.43/-1.72 | 0.884 | 0.599 | 125.6 | 0.172 | 0.299 |
| slow_hot | 6 | 32.72/33.43/33.05 | -1.24/-1.44/-1.86 | 0.897 | 0.554 | 128.6 | 0.209 | 0.334 |
| slow_hot | 7 | 34.95/35.51/34.50 | -1.29/-1.54/-2.05 | 0.896 | 0.540 | 132.0 | 0.224 | 0.347 |

The cell is flat within 0.6 ps at every tt code. The budgets still
missed are the flatness at slow (up to 1.24 ps) and at fast, code 7
(0.98 ps), gm RL at slow (0.964 to 0.992) and at slow_hot (0.855 to
0.897), gx RL at the highest codes, and the gain flatness at codes 5 to
7. The trim spans 0.844 to 1.245 of 25 ps at tt with steps of 4.3 to
6.8%. The full table, with the input, follower and tap-0 tails, the tap
level and the core current, is printed by `make review`.

## 4 Test mode

With `test` high the limiter takes the shared line, ten source-degenerated
CML stages and a drive stage follow, and an injector of 0.15 mA drives
tap 0 with inverted sign. The ring is counted at the ring buffer that
clocks the divider. Every ring run starts from an operating point with
`test` low and raises `test` through its pin's 1 kohm source. A ring's
frequency is taken from where it keeps its final swing, because a ring
still growing runs nearer its small-signal frequency.

The rings at code 3 and the chosen code, from the `trimmed` runs of the
clean-clone run of commit ad8d608, are given in the following table.
The counter word is the ring frequency over 16 times the 10.24 us gate.

| Corner | Rings at code 3, states 0 to 3 (GHz) | Words at code 3 | Chosen code | Fitted step (ps) | S21 step (ps) | Fastest, code 0, state 0 (GHz) | Slowest, code 7, state 3 (GHz) | Divider misses |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0760, 2.8529, 2.6536, 2.4828 | 1968, 1825, 1698, 1588 | 4 | 25.055 | 24.960 | 3.1030 | 2.3505 | 0 |
| slow | 2.6506, 2.4723, 2.3135, 2.1776 | 1696, 1582, 1480, 1393 | 3 | 25.440 | 27.136 | 2.6552 | 2.0569 | 0 |
| fast | 3.4991, 3.2358, 2.9988, 2.7945 | 2239, 2070, 1919, 1788 | 5 | 24.673 | 23.426 | 3.5474 | 2.6440 | 0 |

The divider divides by 16 at both ring extremes at every corner, and
every ring of the window lies between 2.06 and 3.55 GHz. The test-mode
bias is held across the trim codes by trim-weighted mirror branches, so
the loop and the divider see the same current at code 7 as at code 0,
and every latch of the divider runs free with its clock at balance, so
none can rest there while the ring grows. A ring that never starts
leaves the divider running free at 5.2 to 6.5 GHz in ring terms, above
the window, so a word above 3200 reads as a dead ring. The fit's error
against S21 is 0.10 ps at tt, 1.70 ps at slow and 1.25 ps at fast, and
at slow and fast it moves the chosen code one away from the best
(`signoff/pending`). The common-mode amplifier of the first loop is gone
with the move of the injector to tap 0, whose loads return its 114 uA
of common-mode current, so no feedback amplifier is left to step.

## 5 Model and cosimulation

The Verilog-A model (`model/mestau.va`, compiled with OpenVAF at run
time) holds one module a block: the input stage with tap 0, the cell
with its equaliser, the throw, the line sum, the buffer, a loop stage
and the injector with the ring buffer. Each block is a gain times
second-order factors written as ddt states, because OpenVAF compiles
`laplace_nd` with the wrong phase. Each loop stage is a degenerated
pair with its tanh inside the source feedback, saturating from the
injector back. The `model` bench fits every block at the corner it
runs at, from AC runs of the whole transistor circuit at every code
(each block a ratio of node voltages with its real loads) and one
open-loop run of the test loop, then compiles the model, compares its
group delay with the transistors' and runs the test procedure on the
model's own rings with the committed ring-law tables.

The model's figures from the clean-clone run of commit ad8d608 are
given in the following table.

| Corner | delay_error_ps | Model rings at code 3 (GHz) | Chosen code | Model steps at 2 GHz (ps) | trim_step_error_ps |
|---|---|---|---|---|---|
| tt | 0.167 | 2.9784, 2.7696, 2.5827, 2.4168 | 4 | 23.789, 25.049, 26.304 | 1.304 |
| slow | 0.369 | 2.5942, 2.4230, 2.2705, 2.1362 | 3 | 26.065, 27.431, 28.147 | 3.147 |
| fast | 0.139 | 3.3810, 3.1356, 2.9142, 2.7187 | 5 | 22.221, 23.565, 24.637 | 2.779 |

`make testmode-model` runs the model's ring at every corner, code and
state through the full 1024-cycle gate of the SystemVerilog counter,
behind a SystemVerilog divide-by-16, in one ngspice transient with
d_cosim (Icarus), and runs the procedure on the counter words. Its
results are given below, decoded with the committed tables. The tt
gates ran on commit 385ebe3 and the slow and fast gates on commit
20f985d (the same circuit and model), beside a sign-off run, in 73.1
and 81.0 CPU minutes for slow and fast. At slow, code 6, state 3 the
gate stopped at 10.57 us on a time step too small in the model's throw,
so that word is missing.

| Corner | Code | Words, states 0 to 3 | Fitted step (ps) |
|---|---|---|---|
| tt | 0 | 1927, 1814, 1709, 1616 |  |
| tt | 1 | 1920, 1799, 1689, 1591 |  |
| tt | 2 | 1913, 1787, 1673, 1571 |  |
| tt | 3 | 1906, 1772, 1652, 1546 | 24.158 |
| tt | 4 | 1901, 1762, 1639, 1531 | 25.148 |
| tt | 5 | 1894, 1747, 1620, 1508 | 26.727 |
| tt | 6 | 1888, 1736, 1604, 1490 |  |
| tt | 7 | 1881, 1721, 1585, 1467 |  |
| slow | 0 | 1677, 1584, 1500, 1423 |  |
| slow | 1 | 1671, 1573, 1483, 1404 |  |
| slow | 2 | 1666, 1563, 1469, 1387 | 23.969 |
| slow | 3 | 1660, 1550, 1453, 1367 | 25.607 |
| slow | 4 | 1655, 1541, 1441, 1354 | 26.671 |
| slow | 5 | 1649, 1529, 1425, 1334 |  |
| slow | 6 | 1643, 1519, 1411, no word |  |
| slow | 7 | 1636, 1506, 1395, 1298 |  |
| fast | 0 | 2197, 2065, 1941, 1831 |  |
| fast | 1 | 2185, 2043, 1913, 1797 |  |
| fast | 2 | 2174, 2025, 1891, 1771 |  |
| fast | 3 | 2162, 2006, 1864, 1740 |  |
| fast | 4 | 2158, 1996, 1851, 1723 | 23.051 |
| fast | 5 | 2150, 1978, 1827, 1694 | 24.672 |
| fast | 6 | 2144, 1966, 1810, 1675 | 25.766 |
| fast | 7 | 2138, 1951, 1789, 1650 |  |

The chosen codes and their fitted steps are tt code 4 (25.148 ps), slow code 3 (25.607 ps) and fast code 5 (24.672 ps).

## 6 Use

The work is run through make targets, listed in the following table.
The design runs simulate the extracted core, so they build and extract
the layout first.

| Target | Work |
|---|---|
| `make typ STATE=2` | 2 GHz tone and S21 of one state at tt, absolute delay and gain at 1, 2 and 3 GHz, line pole |
| `make testmode TRIM=3` | ring closure, ring frequency, divided output and expected counter word per state, on transistors |
| `make corners` | tone, compression and trimmed benches at slow, typical and fast |
| `make mc` | the trimmed bench with eight fixed-seed mismatch samples at tt |
| `make review` | per-cell AC, trim sweep and tail headroom at tt, slow, fast and slow-hot |
| `make ring-law` | rewrites `benches/ring_law.toml` from AC runs at tt and ring runs at slow, tt and fast |
| `make crossings` | each block's shortest bench at the range crossings, written to `doc/crossings.rst` |
| `make layout` | draws the core into `build/gds/ttd_core.gds` |
| `make extract` | kit DRC on one thread, then the LVS match and the extracted netlist |
| `make layout-png` | the picture of the drawn core in `doc/ttd_core_layout.png` |
| `make testmode-model` | the model's ring at every corner, code and state, the full counter gate through d_cosim, the fit and the code search |
| `make counter-flow` | the counter through the stock OpenROAD flow, slack at slow and fast with 5% derate, routed violations |
| `make datasheet-plots` | the datasheet's curves from the last whole sign-off run (needs `doc/requirements.txt`) |
| `make check` | the tests, the layout, then `signoff run` on each configuration in `signoff/` |

`make check` is the test command, and `make typ STATE=2` is the run
command. `.ci/run` installs what the checks need and runs `make check`.

## 7 Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the
path (`signoff help` describes it). `signoff run signoff/mestau.toml`
simulates every bench at the slow, typical and fast corners, with eight
fixed-seed mismatch samples where matching matters, holds each figure to
the specification, and plants the faults listed in the configuration.
`signoff run signoff/core.toml` judges the drawn core alone: the kit's
DRC, the LVS match, the extraction and one row, the core's delay at
2 GHz in the chain's load at the trim code nearest 25 ps. The last line
of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with
its reason.

The locked limits are copied unchanged to `signoff/mestau.limits.toml`
and included by `signoff/mestau.toml`, which adds the cells, benches,
the project's own rows, faults and the rebuilt ring-law table. The
`model` bench fits the Verilog-A model at the corner it runs at and
compares it with the transistors, and `counter_flow` takes the counter
through the stock OpenROAD flow. The planted faults are a cell
capacitor tied to its own side (in the schematic and the layout
script), caught by `tone_delay`, a
start-up device with its gate tied off, a counter gate of 1023 cycles,
and a contact left out of the drawn core.

## 8 Drawn core

`layout/ttd_core.py` draws `ttd_core` with the kit's PCells: the pair,
the followers and the equaliser interdigitated with end dummies, the
cell capacitors and Cx as MIM units side by side, the differential nets
as mirror images, a substrate ring and ports labelled on Metal3. The
core measures 41.9 um by 100.1 um (4183 um2). Each tap carries about
20 fF of drawn wiring, for which the cell was re-centred. The picture
below was made by `make layout-png`.

![drawn core](doc/ttd_core_layout.png)

`signoff run signoff/core.toml` in the clean-clone run of commit
ad8d608 found no DRC error in the kit's deck, matched the layout to the
schematic (34 devices, 14 ports), extracted 172 fF of wiring and caught the planted missing
contact. Its row holds the extracted core, loaded as in the chain, to
25 +- 1.5 ps at the trim code nearest 25 ps: 24.54 ps at code 3 (tt),
25.35 ps at code 1 (slow) and 25.67 ps at code 6 (fast).

## 9 Contents

The repository is laid out as in the following table.

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `mestau.sp` |
| `layout/` | the klayout.db script of the drawn core and its picture script |
| `logic/` | the test-mode counter and its Icarus benches |
| `model/` | the Verilog-A model and the SystemVerilog divider and wrapper for d_cosim |
| `flow/` | the counter's OpenROAD flow script, its settings and constraints |
| `benches/` | sign-off decks and command benches, the fixture around the chip |
| `python/mestau/` | measurements: group delay, RMS delay error, gain spread, ring frequency, ring fit and code search, section and block fits, compression, settling and decay, cell fit, counter record decoding, flow reports |
| `tools/` | design-run helpers, the ring-law generator, crossings, the cosimulation runs, results tables, datasheet plots, bench times |
| `tests/` | pytest tests of the measurements and scripts, `cases/` inputs, `faults/` planted bugs |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | datasheet and its curves, design review table, design failures, crossings and the layout picture |

## 10 Tools

ngspice 45 with the kit's OSDI models and its d_cosim shim for Icarus,
OpenVAF, Icarus Verilog, Yosys, OpenROAD and OpenSTA with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`),
KLayout's Python module, Magic and Netgen, Python 3.11 with numpy and
pytest, `signoff`, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
`.ci/run` installs make, patch and rsync from Debian and the Python
packages from `requirements.txt`. The simulators, the flow, the layout
tools, `signoff` and the kit come with the machine image. The datasheet
curves need matplotlib (`doc/requirements.txt`), which CI does not use.

## 11 Crossings

`make crossings` ran each block's shortest bench once, with the
extracted core at trim code 3, at the crossings that the sign-off
corners leave out: ss at 1.08 V and 85 C, ss at 1.32 V and -40 C, ff at
1.08 V and 85 C, ff at 1.08 V and -40 C, ss with rppd and MIM at their
fast corner, and ff with them at their slow corner. The table is in
`doc/crossings.rst`. The tone steps stay within 4.8 ps of 25 ps, the bias
starts within 180 ns and settles after a supply step within 67 ns, every
tap decays within 313 ps, and the cell is flat within 0.6 ps at every
crossing. gm RL falls to 0.88 at ss, 1.08 V, 85 C and rises to 1.17 at
ss, 1.32 V, -40 C, so the cell gain leaves its budget there. In test
mode at code 3 the divider divides by 16 in every state at every
crossing where the ring runs. At ss with fast passives, 1.08 V and
-40 C, the ring in state 3 does not start, where the loop gain is
lowest. That case is listed in `signoff/pending`. The crossings were
run on commit 43f1e4d, with the test-mode bias held across codes and the
free-running divider.

## 12 CPU time

The table below gives the CPU time of each bench in the clean-clone run
of commit ad8d608, one ngspice thread a run, summed over corners and
samples. `make check` took 42 minutes of wall time on 8 cores, with the
model's cosimulation gates running beside it on six processes for its
first 12 minutes. The whole run took 231 CPU minutes, against the 150 of the
plan, because the extracted core makes every ring run about twice as
long (doc/failures.rst, item 28). The cell fault's layout build failed
in that run, so its tone runs are not counted.

```
configuration                    bench             runs  CPU min
core                             core                 3      0.3
mestau                           bias_step            3      3.3
mestau                           counter_bench        2      0.0
mestau                           counter_flow         1      3.0
mestau                           counter_reset        1      0.0
mestau                           midway               1     12.3
mestau                           model                6     23.7
mestau                           p1db                 3     22.8
mestau                           power                1      0.7
mestau                           startup              6     12.0
mestau                           tap_kick             3      7.4
mestau                           tone                 3      7.3
mestau                           trimmed             11    138.6
total                                                      231.4
```

`make testmode-model` is not part of CI. Its slow and fast gates took
73 and 81 CPU minutes on three processes each.

## 13 Fault check after the last run

After the run of ad8d608 each drawing of the core was given its own
temporary folder, and `signoff run signoff/mestau.toml --only faults`
ran on a clean clone of commit e172a70. Both entries of the cell fault
drew the faulty core at once and built. The cell fault failed
`tone_delay`, the start-up fault `bias_startup` and the counter fault
`counter_bench`, so each was caught. With the same cell fault the
model's trim row gave 1.24, 2.68 and 2.50 ps at tt, slow and fast
(1.30, 3.15 and 2.78 ps without it): the slip moves the model's cell
delay at code 3 from 23.76 to 20.91 ps at tt, and the trim search
absorbs it at code 6. That fault entry is therefore a listed miss in
`signoff/pending`. The run then began the clean run of every row that
the fault check compares against, at two jobs, which was stopped for
time, so the run gave no verdict. The whole `.ci/run` was not run
again on the final commit.
