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
                         +------<--- limiter, nine CML stages --> CML /16 ---> div_out ---> counter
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
| delay_step | <= 2.5 ps | 1.179 | 1.555 | 1.35 | 1.555 ps | slow | extracted | met |
| rms_delay_error | <= 3 ps | 1.321 | 2.957 | 1.046 | 2.957 ps | slow | extracted | met |
| gain_spread | <= 2 dB | 0.651 | 2.342 | 0.771 | 2.342 dB | slow | extracted | missed |
| input_p1db | >= -12 dBm | -1.695 | -3.727 | 0.339 | -3.727 dBm | slow | extracted | met |
| fit_agreement | <= 2 ps | 0.095 | 0.05 | 0.077 | 0.095 ps | tt | extracted | met |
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
| rms_delay_error_tight | <= 1.5 ps | 1.321 | 2.957 | 1.046 | 2.957 ps | slow | extracted | stretch, missed |
| rms_delay_error_4ghz | <= 3 ps | 1.321 | 2.957 | 1.734 | 2.957 ps | slow | extracted | stretch, met |
| ring_fastest | <= 5 GHz | 3.103 | 2.655 | 3.547 | 3.547 GHz | fast | extracted | met |
| ring_slowest | >= 2 GHz | 2.35 | 2.057 | 2.644 | 2.057 GHz | slow | extracted | met |
| divider_count | <= 0 | 0 | 0 | 0 | 0 | tt | extracted | met |
| tap_decay | <= 400 ps | 274.5 | 303.5 | 247.5 | 303.5 ps | slow | extracted | met |
| midway_rms_delay_error | <= 3 ps | 1.146 |  |  | 1.146 ps | tt | extracted | met |
| model_trim_step | <= 2.5 ps | 1.304 | 1.593 | 1.383 | 1.593 ps | slow | model | met |
| model_untrimmed_delay | >= 45 and <= 55 ps | 46.29 |  |  | 46.29 ps | tt | model | met |

Generated by tools/results_table.py from the sign-off run of .ci/run on a clean clone of commit 5dce3c8 with an empty HOME.

The circuit of this build is that of commit 5dce3c8. Its clean-clone
`.ci/run` on commit 0b60827, with the search that counts fewer codes,
gave SIGNOFF PASS for the core and, for mestau, 24 of 26 spec items
passed with the two pending rows failing, the same trimmed figures at
tt, slow and fast as the table (step error 1.179, 1.555 and 1.35 ps,
RMS delay error 1.321, 2.957 and 1.046 ps, gain spread 0.651, 2.342
and 0.771 dB, fit error 0.095, 0.05 and 0.077 ps) and the same figures
in mismatch samples 1 to 7. Its faults group failed, because a change
to the start-up figure turned the planted start-up fault into a bench
error (doc/failures.rst, item 50); that change was undone in the next
commit. Its report was cleared by a later faults-only run, so the
table above is still that of commit 5dce3c8.

The run ended SIGNOFF PASS for the core and SIGNOFF OPEN for mestau
(exit 0): every failure stands in `signoff/pending`. Those are the gain
spread at slow, the RMS delay error of two mismatch samples, and the
model fault entry on the model's trim row, whose slip the trim search
trims out; the same slip fails the model's untrimmed delay row and is
caught there (section 13).

The trimmed rows are met at every corner. The fixed path's constant
phase is now tabled at slow, tt and fast against the state-0 ring and
read at each part's own ring, so the fit agrees with S21 within 0.10 ps
at every corner, and the search keeps code 4 at tt, code 1 at slow and
code 6 at fast (doc/failures.rst, item 45). The gain spread at slow
comes from the cells, each losing 0.4 to 0.65 dB where gm RL is 0.96 to
0.99 (items 27 and 45). Under mismatch every sample meets the delay step
and the gain spread, and samples 3 and 6 miss the RMS row because the
fit reads their steps 1.1 to 1.6 ps long and keeps code 3. The model
agrees with the transistors within 0.17 ps at tt, and its own rings,
within 0.6% of the transistors' at tt, trim it within 1.6 ps at every
corner. The divider divides by 16 at both ring extremes at every
corner, and the ring window holds.

## 2 Chip response

The chip's absolute delay and gain from the source to the 100 ohm load
at tt, code 3, are given in the following table. They come from
`make typ STATE=0` to `STATE=3` on commit 355d11c (extracted core). The
line pole is that of the selected tap's throw and the shared line.

| State | Delay at 1, 2, 3 GHz (ps) | Gain at 1, 2, 3 GHz (dB) | Line pole (GHz) |
|---|---|---|---|
| 0 | 66.36, 54.69, 44.23 | -19.77, -20.90, -22.39 | 7.28 |
| 1 | 88.72, 77.49, 67.87 | -19.56, -20.77, -22.41 | 7.56 |
| 2 | 113.04, 101.72, 91.91 | -19.36, -20.74, -22.65 | 7.58 |
| 3 | 137.78, 126.96, 117.15 | -19.15, -20.70, -22.93 | 7.45 |

The steps at 2 GHz are 22.80, 24.23 and 25.24 ps at code 3 before
trim. The slope common to every state comes from the input stage, whose
tap is a plain pole node, and from the line. The buffer's gain and the
input stage's gain of 0.5 put the insertion loss near -20 dB.

## 3 Cell review

One cell's response from tap 1 to tap 2 inside the whole chip, with the
extracted core, is given in the following table (`make review` on
commit f192fa3). The delay budget is 0.6 ps of spread from 1 to 3 GHz,
the gain budget 0.25 dB about its 2 GHz value, gm RL 1.03 +- 0.03 and gx
RL 0.6 to 0.75. slow_hot is the crossing ss, 1.08 V, 85 C.

| Corner | Code | Delay 1/2/3 GHz (ps) | Gain 1/2/3 GHz (dB) | gm RL | gx RL | Tap C (fF) | Cell tail (V) | Eq. tail (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 20.68/20.87/21.26 | 0.22/0.15/0.04 | 1.037 | 0.697 | 122.20 | 0.282 | 0.358 |
| tt | 1 | 21.87/21.99/22.26 | 0.23/0.14/-0.00 | 1.039 | 0.692 | 125.46 | 0.291 | 0.367 |
| tt | 2 | 22.86/23.01/23.31 | 0.23/0.14/-0.03 | 1.041 | 0.688 | 126.24 | 0.303 | 0.376 |
| tt | 3 | 24.25/24.31/24.45 | 0.22/0.11/-0.09 | 1.042 | 0.684 | 129.55 | 0.314 | 0.386 |
| tt | 4 | 25.39/25.52/25.73 | 0.21/0.09/-0.13 | 1.043 | 0.681 | 129.43 | 0.326 | 0.397 |
| tt | 5 | 27.07/27.06/27.05 | 0.18/0.03/-0.24 | 1.041 | 0.676 | 132.97 | 0.338 | 0.407 |
| tt | 6 | 28.55/28.57/28.52 | 0.14/-0.03/-0.33 | 1.039 | 0.671 | 133.77 | 0.352 | 0.419 |
| tt | 7 | 30.55/30.41/30.02 | 0.08/-0.13/-0.49 | 1.035 | 0.666 | 137.26 | 0.366 | 0.431 |
| slow | 0 | 23.25/23.75/24.44 | 0.29/0.22/0.08 | 1.053 | 0.734 | 122.17 | 0.166 | 0.231 |
| slow | 3 | 26.84/27.32/27.78 | 0.30/0.18/-0.05 | 1.059 | 0.713 | 127.55 | 0.191 | 0.252 |
| slow | 6 | 31.40/32.02/32.21 | 0.24/0.06/-0.28 | 1.060 | 0.697 | 130.88 | 0.222 | 0.279 |
| slow | 7 | 33.55/34.01/33.73 | 0.19/-0.02/-0.45 | 1.058 | 0.693 | 134.25 | 0.233 | 0.289 |
| fast | 0 | 18.66/18.62/18.69 | 0.26/0.19/0.08 | 1.038 | 0.705 | 125.12 | 0.378 | 0.469 |
| fast | 3 | 21.91/21.69/21.53 | 0.29/0.18/-0.00 | 1.044 | 0.693 | 132.60 | 0.417 | 0.502 |
| fast | 6 | 25.81/25.44/25.09 | 0.27/0.10/-0.16 | 1.046 | 0.682 | 136.91 | 0.464 | 0.542 |
| fast | 7 | 27.64/27.09/26.48 | 0.23/0.03/-0.28 | 1.044 | 0.677 | 140.42 | 0.479 | 0.556 |
| slow_hot | 0 | 26.82/26.45/25.96 | 0.45/0.27/-0.04 | 1.071 | 0.825 | 136.35 | 0.160 | 0.234 |
| slow_hot | 3 | 29.13/28.88/28.37 | 0.28/0.07/-0.28 | 1.055 | 0.767 | 137.05 | 0.184 | 0.257 |
| slow_hot | 6 | 32.27/32.49/32.11 | 0.01/-0.21/-0.62 | 1.032 | 0.702 | 134.91 | 0.222 | 0.291 |
| slow_hot | 7 | 34.12/34.24/33.45 | -0.07/-0.33/-0.80 | 1.026 | 0.687 | 137.25 | 0.236 | 0.302 |

`make review` runs every code at tt, slow, fast and the six crossings
and holds gm RL and the cell gain at 2 GHz to within 3% and 0.25 dB of
their tt values at the same code (plan, section 4.1). The run on
commit f192fa3 is summed up by corner in the following table. At slow
and hot, code 0, the cell tail keeps 0.160 V, the input tail 0.198 V,
the follower sink 0.156 V and the equaliser tails 0.225 V or more.

| Corner | gm RL over tt | 2 GHz gain against tt (dB) | Codes missed |
|---|---|---|---|
| slow | 1.015 to 1.023 | +0.06 to +0.11 | 0 |
| fast | 1.000 to 1.009 | +0.04 to +0.16 | 0 |
| slow_hot | 0.992 to 1.032 | -0.20 to +0.11 | 1 |
| slow_cold_high | 1.003 to 1.021 | +0.01 to +0.11 | 0 |
| fast_hot_low | 1.009 to 1.034 | +0.12 to +0.25 | 2 |
| fast_cold | 1.032 to 1.038 | +0.30 to +0.39 | 8 |
| slow_passive_bcs | 1.041 to 1.142 | +0.42 to +1.06 | 8 |
| fast_passive_wcs | 0.984 to 1.009 | -0.17 to -0.01 | 0 |

The pair runs at 40 uA per um with the constant-gm core at its density,
every tail's unit reference sits at the tail's own Vds below a replica
of the pair, the core's mirrors are cascoded at one Vsd, and a quarter
of Rb is rhigh, whose negative temperature coefficient takes out the
temperature term of the rppd loads. The core and the tail reference
are four equal units in parallel, because the mismatch of a single
unit moved the gain of every cell together by 0.31 dB at one sigma
(doc/failures.rst, items 47 to 49 and 54). The points still missed are
ss with fast passives, where rhigh moves 25% against rppd's 10% and the
equaliser tails near triode add a negative conductance at DC, and
ff at -40 C, 3.2 to 3.8% high; they stay listed in `signoff/pending`.

The cell is flat within 0.6 ps at every tt code. The trim spans 0.835
to 1.216 of 25 ps at tt with steps of 4.6 to 6.4%. The full table,
with the input, follower and tap-0 tails, the tap level and the core
current, is printed by `make review`.

## 4 Test mode

With `test` high the limiter takes the shared line, nine source-degenerated
CML stages and a drive stage follow, and an injector of 0.10 mA drives
tap 0 with inverted sign. The ring is counted at the ring buffer that
clocks the divider. Every ring run starts from an operating point with
`test` low and raises `test` through its pin's 1 kohm source. A ring's
frequency is taken from where it keeps its final swing, because a ring
still growing runs nearer its small-signal frequency.

The rings at code 3 and the chosen code, from the `trimmed` runs of the
clean-clone run of commit 5dce3c8, are given in the following table.
The counter word is the ring frequency over 16 times the 10.24 us gate.

| Corner | Rings at code 3, states 0 to 3 (GHz) | Words at code 3 | Chosen code | Fitted step (ps) | S21 step (ps) | Fastest, code 0, state 0 (GHz) | Slowest, code 7, state 3 (GHz) | Divider misses |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0760, 2.8529, 2.6536, 2.4828 | 1968, 1825, 1698, 1588 | 4 | 25.055 | 24.960 | 3.1030 | 2.3505 | 0 |
| slow | 2.6506, 2.4723, 2.3135, 2.1776 | 1696, 1582, 1480, 1393 | 1 | 24.389 | 24.439 | 2.6552 | 2.0569 | 0 |
| fast | 3.4991, 3.2358, 2.9988, 2.7945 | 2239, 2070, 1919, 1788 | 6 | 24.744 | 24.820 | 3.5474 | 2.6440 | 0 |

The divider divides by 16 at both ring extremes at every corner, and
every ring of the window lies between 2.06 and 3.55 GHz. The test-mode
bias is held across the trim codes by trim-weighted mirror branches, so
the loop and the divider see the same current at code 7 as at code 0,
and every latch of the divider runs free with its clock at balance, so
none can rest there while the ring grows. A ring that never starts
leaves the divider running free at 5.2 to 6.5 GHz in ring terms, above
the window, so a word above 3200 reads as a dead ring. The fit takes
the fixed path's constant phase from the ring-law tables at the part's
state-0 ring at code 3, linear between the slow, tt and fast points
(-3.174, -2.710 and -2.476 rad at 2.651, 3.076 and 3.499 GHz) and held
beyond them, because the loop's peaking stages lead by different
amounts as the loop speeds up. The fit's error against S21 is 0.10 ps
at tt, 0.05 ps at slow and 0.08 ps at fast; with the tt phase alone it
was 1.70 ps at slow and 1.25 ps at fast, and the search kept a code one
away from the best there (doc/failures.rst, items 27, 42 and 45). Slow
and fast are the table's own points, so those figures show the search
where its phase is exact; under mismatch at tt the fit errors are 0.13
to 1.67 ps.

The common-mode amplifier of the first loop is gone with the move of the injector to tap 0, whose loads return its 0.10 mA
of common-mode current, so no feedback amplifier is left to step.

`make ring-start` runs every code and state at tt, slow, fast and the
six crossings and prints the ring and the time from `test` rising to
full swing, the first time after which the swing over every 0.5 ns
window keeps 90% of its final swing. The loop has nine gain stages, its
local diode takes 2.5 times the mirror current, and the injector pair
is three times wider than its 2-unit tail needs, because its gm at
balance sets the loop gain at tap 0, the lowest at code 0. The latest
start and the ring extremes at each point are given in the following
table, from `tools/ring_start.py` on commit f192fa3 with codes 0, 3
and 7 in states 0 and 3 (the other codes and states were not run).

| Point | Latest full swing (ns, code, state) | Slowest ring (GHz, code 7, state 3) | Fastest ring (GHz, code, state) |
|---|---|---|---|
| tt | 1.98 (0, 3) | 2.3609 | 3.1949 (0, 0) |
| slow | 3.19 (0, 3) | 2.0740 | 2.7478 (0, 0) |
| fast | 1.53 (0, 3) | 2.6343 | 3.6434 (0, 0) |
| slow_hot | 3.44 (0, 3) | 2.0368 | 2.6858 (0, 0) |
| slow_cold_high | 2.17 (0, 0) | 2.1790 | 2.9677 (0, 0) |
| fast_hot_low | 2.52 (0, 3) | 2.4577 | 3.3398 (0, 0) |
| fast_cold | 2.05 (0, 3) | 2.5030 | 3.4074 (0, 0) |
| slow_passive_bcs | 3.52 (0, 0) | 2.4616 | 3.2123 (7, 0) |
| fast_passive_wcs | 1.62 (0, 3) | 2.1738 | 3.0227 (0, 0) |

Every ring run reaches full swing within 3.52 ns, and the window holds
at every point run. At ss with fast passives, 1.08 V and -40 C, where
the loop of commit fee0dbd started no ring, the cells' held gain and
the loop's larger local bias start every ring within 3.52 ns. The ring
runs stay 10 ns long.

## 5 Model and cosimulation

The Verilog-A model (`model/mestau.va`, compiled with OpenVAF at run
time) holds one module a block: the input stage with tap 0, the cell
with its equaliser, the throw, the line sum, the buffer, a loop stage
and the injector with the ring buffer. Each block is a gain times
second-order factors written as ddt states, because OpenVAF compiles
`laplace_nd` with the wrong phase. The test loop is held stage by
stage: the limiter, the gain stages and the drive stage are degenerated
pairs with the tanh inside the source feedback, and the injector is a
plain pair. The `model` bench fits every block at the corner it runs
at, from AC runs of the whole transistor circuit at every code (each
block a ratio of node voltages with its real loads) and from an AC and
a DC run of the test loop broken at the limiter's gates, then compiles
the model, compares its group delay with the transistors' and runs the
test procedure on the model's own rings with the committed ring-law
tables. Each loop stage takes its section from its own node ratio and
its swing from its own DC transfer, and every degenerated pair swings
1.6 times its DC fit, a ratio fitted at four crossings of the ranges
(doc/failures.rst, item 55).

The model's figures from the clean-clone run of commit 5dce3c8 are
given in the following table. The untrimmed delay is the model's group
delay of state 2 against state 0 at 2 GHz and code 3, held at tt to the
45 to 55 ps of the specification's tone_delay row (the project's row
model_untrimmed_delay); it is printed at every corner.

| Corner | delay_error_ps | Model rings at code 3 (GHz) | Chosen code | Model steps at 2 GHz (ps) | trim_step_error_ps | untrimmed_delay_ps |
|---|---|---|---|---|---|---|
| tt | 0.167 | 3.0832, 2.8636, 2.6672, 2.4932 | 4 | 23.789, 25.049, 26.304 | 1.304 | 46.288 |
| slow | 0.369 | 2.6827, 2.5000, 2.3364, 2.1915 | 1 | 23.407, 24.808, 25.066 | 1.593 | 53.496 |
| fast | 0.139 | 3.5044, 3.2464, 3.0144, 2.8102 | 6 | 23.617, 24.932, 26.024 | 1.383 | 40.916 |

The model of the nine-stage loop gave the figures in the following
table, from one `signoff sim` of the `model` bench at each corner on
commit ebb1ad3 (extracted core). Its rings at code 3 lie
0.3 to 0.7% below the transistors', and its search keeps the codes that
the `trimmed` bench keeps on transistors.

| Corner | delay_error_ps | Model rings at code 3 (GHz) | Chosen code | Model steps at 2 GHz (ps) | trim_step_error_ps | untrimmed_delay_ps |
|---|---|---|---|---|---|---|
| tt | 0.328 | 3.1328, 2.8918, 2.6801, 2.4951 | 4 | 23.976, 25.430, 26.985 | 1.985 | 46.996 |
| slow | 0.476 | 2.7025, 2.5058, 2.3321, 2.1782 | 1 | 23.231, 24.665, 26.207 | 1.769 | 52.711 |
| fast | 0.159 | 3.5629, 3.2711, 3.0144, 2.7914 | 6 | 23.847, 25.371, 26.511 | 1.511 | 41.814 |

`make testmode-model` runs the model's ring at every corner, code and
state through the full 1024-cycle gate of the SystemVerilog counter,
behind a SystemVerilog divide-by-16, in one ngspice transient with
d_cosim (Icarus), and runs the procedure on the counter words. Its
results are given below, from one run with the circuit, model and tables
of commit 5dce3c8, on five processes on a quiet machine: 240.7 CPU
minutes (99.4, 79.5 and 52.0 for the gates at tt, slow and fast) and 56
minutes of wall time. Every gate gave its word.

| Corner | Code | Words, states 0 to 3 | Fitted step (ps) |
|---|---|---|---|
| tt | 0 | 1993, 1873, 1763, 1664 |  |
| tt | 1 | 1986, 1859, 1743, 1640 |  |
| tt | 2 | 1980, 1848, 1727, 1621 |  |
| tt | 3 | 1972, 1832, 1706, 1595 | 23.671 |
| tt | 4 | 1966, 1821, 1692, 1578 | 24.695 |
| tt | 5 | 1960, 1805, 1671, 1554 | 26.341 |
| tt | 6 | 1953, 1793, 1654, 1533 |  |
| tt | 7 | 1944, 1775, 1631, 1508 |  |
| slow | 0 | 1738, 1637, 1545, 1463 | 23.010 |
| slow | 1 | 1730, 1624, 1527, 1441 | 24.677 |
| slow | 2 | 1724, 1613, 1513, 1424 | 26.007 |
| slow | 3 | 1717, 1600, 1495, 1403 |  |
| slow | 4 | 1711, 1590, 1482, 1388 |  |
| slow | 5 | 1704, 1577, 1465, 1365 |  |
| slow | 6 | 1698, 1565, 1449, 1348 |  |
| slow | 7 | 1690, 1550, 1429, 1325 |  |
| fast | 0 | 2275, 2134, 2005, 1890 |  |
| fast | 1 | 2263, 2114, 1977, 1856 |  |
| fast | 2 | 2253, 2097, 1956, 1830 |  |
| fast | 3 | 2241, 2076, 1928, 1797 |  |
| fast | 4 | 2237, 2066, 1914, 1781 |  |
| fast | 5 | 2228, 2048, 1889, 1750 | 23.161 |
| fast | 6 | 2223, 2034, 1871, 1730 | 24.238 |
| fast | 7 | 2215, 2017, 1847, 1701 | 25.806 |

The chosen codes and their fitted steps are tt code 4 (24.695 ps), slow code 1 (24.677 ps) and fast code 6 (24.238 ps).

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
| `make review` | per-cell AC at every trim code at tt, slow, fast and the six crossings, gm RL and the 2 GHz gain against tt at the same code and the tails against their budgets, misses marked |
| `make ring-law` | rewrites `benches/ring_law.toml` from AC runs at tt and ring runs at slow, tt and fast |
| `make crossings` | each block's shortest bench and the whole trimmed bench at the range crossings, cell gm RL and gain held against tt, written to `doc/crossings.rst` |
| `make layout` | draws the core into `build/gds/ttd_core.gds` |
| `make extract` | kit DRC on one thread, then the LVS match and the extracted netlist |
| `make layout-png` | the picture of the drawn core in `doc/ttd_core_layout.png` |
| `make ring-start` | ring frequency and time from `test` rising to full swing at every code and state, at tt, slow, fast and the six crossings, misses marked |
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
and `signoff/core.limits.toml`. The first is included by
`signoff/mestau.toml`, which adds the cells, benches, the project's own
rows, faults and the rebuilt ring-law table; the second, with the
corners and the core's delay row, is included by `signoff/core.toml`,
which adds the drawn cell, its bench and its fault. The
`model` bench fits the Verilog-A model at the corner it runs at and
compares it with the transistors, and `counter_flow` takes the counter
through the stock OpenROAD flow. The planted faults are a cell
capacitor tied to its own side (in the schematic and the layout
script), caught on transistors by `tone_delay` and on the model by
`model_untrimmed_delay`, and entered a third time against the model's
trim row, which it does not fail (a listed miss); a start-up device
with its gate tied off; a counter gate of 1023 cycles; and a contact
left out of the drawn core.

## 8 Drawn core

`layout/ttd_core.py` draws `ttd_core` with the kit's PCells: the pair,
the followers and the equaliser interdigitated with end dummies, the
cell capacitors and Cx as MIM units side by side, the differential nets
as mirror images, a substrate ring and ports labelled on Metal3. The
core measures 41.86 um by 99.94 um (4183 um2). Each tap carries about
20 fF of drawn wiring, for which the cell was re-centred. The picture
below was made by `make layout-png`.

![drawn core](doc/ttd_core_layout.png)

The kit's DRC deck runs on the core without its density rules, and no
antenna rule is run. The density rules hold for a finished die after
fill, which a core of 42 um by 100 um cannot meet on its own, so
sign-off runs them only for a cell that asks for them and the core does
not. Sign-off runs no antenna check on any cell, and none was run on
the core by other means, so the antenna rules must be run on the
assembled chip.

`signoff run signoff/core.toml` in the clean-clone run of commit
5dce3c8 found no DRC error in the kit's deck, matched the layout to the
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

The tool now also holds the cell to the budgets of plan section 4.1 at
every crossing: gm RL within 3% and the gain at 2 GHz within 0.25 dB of
the tool's own tt run at code 3. A run that cannot give the reference
fails every cell row. It also runs the whole trimmed bench once at each
crossing, with its chosen code, step error, RMS delay error, gain
spread and fit error in a table of their own. The whole set was not run
on this build: a run at the lowest priority beside the clean-clone CI
run was stopped before it finished, so `doc/crossings.rst` is still
the table of commit 43f1e4d, whose circuit is this build's. The cell
figures at code 3 of `make review` (section 3) stand for the cell at
the crossings.

## 12 CPU time

The table below gives the wall minutes of each bench's runs in the
clean-clone run of commit 5dce3c8, summed over corners, samples and
fault runs, as `tools/bench_times.py` prints them. Each run holds one
ngspice thread, so on a quiet machine they stand close to CPU minutes,
but on a busy one they count the waiting too. `make check` took 20.3
minutes of wall time on 8 cores with nothing else running, and its runs
summed to 116 minutes. The run of commit ad8d608 summed to 231 minutes
with the model's cosimulation gates running beside it on six
processes. `.ci/run` ends by printing its own CPU time, user and
system, of itself and of every child it waited for.

```
configuration                    bench             runs  wall min
core                             core                 3      0.1
mestau                           bias_step            3      1.8
mestau                           counter_bench        2      0.0
mestau                           counter_flow         1      1.3
mestau                           counter_reset        1      0.0
mestau                           midway               1      4.8
mestau                           model                7     14.7
mestau                           p1db                 3      8.3
mestau                           power                1      0.2
mestau                           startup              6      8.0
mestau                           tap_kick             3      3.1
mestau                           tone                 4      4.3
mestau                           trimmed             11     69.6
total                                                      116.3
```

Since that run the trim search counts only the neighbour on the
target's side of its pick, and the `model` bench fits only the codes
that its search counts or keeps. Each was measured on one bench at tt,
run alone by `signoff sim` on a machine busy with other work, so the
seconds run long against a quiet machine. The figures of every bench
were unchanged. The times are given in the following table.

| Bench at tt | Before, commit fee0dbd | After | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| `trimmed` | rings at codes 3, 4 and 5 | rings at codes 3 and 4 (commit 5c653ff) | 1128 | 854 |
| `midway` | rings at codes 3, 4 and 5 | rings at codes 3 and 4 (commit 5c653ff) | 753 | 521 |
| `model` | transistor AC runs at every code | at codes 3, 4 and 5 (commit 1dd4395) | 227 | 85 |

At slow the `model` bench took 107 CPU seconds against 278, with the
same chosen code (1) and figures. In the `trimmed` runs at tt each ring
run took 215 to 244 s of wall time, the run of both ring extremes 390
to 399 s and the AC run 21 s. A ring run at code 3 whose largest time
step is 8 ps in place of 4 ps took 202 CPU seconds against 240 and
moved the fitted step by 0.057 ps, so the step is kept at 4 ps.

The clean-clone `.ci/run` of commit 0b60827 took 47.5 minutes of wall
time and 243.7 CPU minutes (242.8 user), with `make check` at 2512 s,
so it missed both the 40 minutes and the 150 CPU minutes. A `make
review` and a crossings run at the lowest priority shared the machine
with it, and every ring run held four whole circuits on a machine with
more runs than cores. The spec group took 2021 s and the faults group
451 s. The wall minutes of each bench's runs, summed, are given below;
`trimmed` holds 136 of the 240.

```
configuration                    bench             runs wall min
core                             core                 3      0.4
mestau                           bias_step            3      5.9
mestau                           counter_bench        2      0.1
mestau                           counter_flow         1      3.4
mestau                           counter_reset        1      0.0
mestau                           midway               1     11.4
mestau                           model                7     15.5
mestau                           p1db                 3     20.7
mestau                           power                1      0.6
mestau                           startup              6     21.7
mestau                           tap_kick             3     10.0
mestau                           tone                 4     13.9
mestau                           trimmed             11    136.4
total                                                      240.1
```

The 8 ns ring runs that a loop with full swing within 5 ns would allow
are not taken, because that loop was withdrawn (section 4).

`make testmode-model` is not part of CI. Its last run took 240.7 CPU
minutes, 56 minutes of wall time on five processes (section 5).

Every ngspice run of sign-off ends its deck with `tools/spice_cpu.py`,
which prints the CPU time of the run into its log, and
`tools/bench_times.py` sums those lines into a `cpu min` column beside
the wall minutes. The ngspice of the machine image is built with OpenMP,
and there `rusage totalcputime` prints wall time (labelled elapsed), so
the script reads the time of the calling ngspice from `/proc`. A bench
with a run whose CPU line is not read prints "-" in place of a figure
and is listed under the table. The counter benches run no ngspice, so
they are always listed. The tables above were taken before this column
existed. The `core`, `power` and `tap_kick` benches at tt, each run by
`signoff sim` with at most two at a time, gave the table below.

```
configuration                    bench             runs wall min  cpu min
core.sim.core                    core                 1      0.1      0.1
mestau.sim.power                 power                1      0.5      0.5
mestau.sim.tap_kick              tap_kick             1      2.1      2.1
total                                                        2.7      2.7
```

## 13 Faults

In the clean-clone run of commit 5dce3c8 the cell fault failed
`tone_delay` on transistors (40.24 ps, at least 45) and the model's
`model_untrimmed_delay` (40.75 ps, at least 45), the start-up fault
failed `bias_startup` (1996 ns at slow, at most 1000) and the counter
fault failed `counter_bench` (10, at most 0), so each was caught; the core
fault (a contact left out) failed the core's LVS. The cell fault's
entry against the model's trim row is a listed miss: the slip shortens
the model's cell at code 3 by 12%, and the model's trim search trims it
out at codes 6, 4 and 7 (1.24, 1.01 and 2.50 ps at tt, slow and fast,
against 1.30, 1.59 and 1.38 ps without it).

