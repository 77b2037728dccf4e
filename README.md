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
Icarus and routed for the counter's routed layout. The input_p1db row
is taken at trim code 3 in every state, not at the code that the search
keeps. Rows not yet met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | slow | fast | Worst | Where | Source | State |
|---|---|---|---|---|---|---|---|---|
| delay_step | <= 2.5 ps | 0.927 | 0.224 | 0.598 | 0.927 ps | tt | extracted | met |
| rms_delay_error | <= 3 ps | 1.663 | 1.103 | 2.201 | 2.201 ps | fast | extracted | met |
| gain_spread | <= 2 dB | 0.63 | 0.569 | 0.803 | 0.803 dB | fast | extracted | met |
| input_p1db | >= -12 dBm | -2.547 | -4.42 | -0.662 | -4.42 dBm | slow | extracted | met |
| fit_agreement | <= 2 ps | 0.429 | 0.521 | 0.069 | 0.521 ps | slow | extracted | met |
| idle_power | <= 34 mW | 32.57 |  |  | 32.57 mW | tt | extracted | met |
| model_agreement | <= 1 ps | 0.054 |  |  | 0.054 ps | tt | model | met |
| delay_step_mc | <= 2.5 ps |  |  |  | 1.255 ps | tt sample 6 | extracted | met |
| rms_delay_error_mc | <= 3 ps |  |  |  | 2.084 ps | tt sample 4 | extracted | met |
| gain_spread_mc | <= 2 dB |  |  |  | 1.162 dB | tt sample 4 | extracted | met |
| tone_delay | >= 45 and <= 55 ps | 49.22 |  |  | 49.22 ps | tt | extracted | met |
| tone_steps | <= 10 ps | 0.474 | 2.501 | 2.768 | 2.768 ps | fast | extracted | met |
| bias_startup | <= 1000 ns | 121.4 | 154.9 | 103.6 | 154.9 ns | slow | extracted | met |
| bias_stability | <= 200 ns | 5.197 | 34.28 | 3.633 | 34.28 ns | slow | extracted | met |
| counter_bench | <= 0 | 0 |  |  | 0 | tt | RTL | met |
| counter_reset | <= 0 | 0 |  |  | 0 | tt | RTL | met |
| counter_setup_slack | >= 0 ns | 0.1942 |  |  | 0.1942 ns | tt | routed | met |
| counter_hold_slack | >= 0 ns | 0.1252 |  |  | 0.1252 ns | tt | routed | met |
| counter_route | <= 0 | 0 |  |  | 0 | tt | routed | met |
| ring_fastest | <= 5 GHz | 3.202 | 2.764 | 3.676 | 3.676 GHz | fast | extracted | met |
| ring_slowest | >= 2 GHz | 2.335 | 2.068 | 2.587 | 2.068 GHz | slow | extracted | met |
| divider_count | <= 0 | 0 | 0 | 0 | 0 | tt | extracted | met |
| tap_decay | <= 400 ps | 297.5 | 332.5 | 267.5 | 332.5 ps | slow | extracted | met |
| rms_delay_error_tight | <= 1.5 ps | 1.663 | 1.103 | 2.201 | 2.201 ps | fast | extracted | stretch, missed |
| rms_delay_error_4ghz | <= 3 ps | 1.663 | 1.103 | 4.265 | 4.265 ps | fast | extracted | stretch, missed |
| midway_rms_delay_error | <= 3 ps | 0.993 |  |  | 0.993 ps | tt | extracted | met |
| delay_step_hot_low | <= 2.5 ps |  |  |  | 0.129 ps | tt temp=85 vdd=1.08 | extracted | met |
| rms_delay_error_hot_low | <= 3 ps |  |  |  | 1.042 ps | tt temp=85 vdd=1.08 | extracted | met |
| delay_step_cold_high | <= 2.5 ps |  |  |  | 0.699 ps | tt temp=-40 vdd=1.32 | extracted | met |
| rms_delay_error_cold_high | <= 3 ps |  |  |  | 2.136 ps | fast temp=-40 vdd=1.32 | extracted | met |
| fit_agreement_cold_high | <= 2 ps |  |  |  | 0.239 ps | tt temp=-40 vdd=1.32 | extracted | met |
| delay_step_cold_low | <= 2.5 ps |  |  |  | 0.215 ps | fast temp=-40 vdd=1.08 | extracted | met |
| rms_delay_error_cold_low | <= 3 ps |  |  |  | 1.49 ps | fast temp=-40 vdd=1.08 | extracted | met |
| fit_agreement_cold_low | <= 2 ps |  |  |  | 0.167 ps | fast temp=-40 vdd=1.08 | extracted | met |
| ring_crossing_fastest | <= 5 GHz | 3.234 |  |  | 3.234 GHz | tt | extracted | met |
| ring_crossing_slowest | >= 2 GHz | 2.323 |  |  | 2.323 GHz | tt | extracted | met |
| ring_crossing_division | <= 0 | 0 |  |  | 0 | tt | extracted | met |
| model_trim_step | <= 2.5 ps | 0.928 | 1.197 | 1.131 | 1.197 ps | slow | model | met |
| model_untrimmed_delay | >= 45 and <= 55 ps | 49.18 |  |  | 49.18 ps | tt | model | met |

Generated by tools/results_table.py from the sign-off run `signoff run signoff/mestau.toml --only spec` on commit fc658cc.

In that run every specification row and every project row passed,
among them the three rows on the test ring at ss with fast passives,
1.08 V, 85 C. The stretch rows rms_delay_error_tight (1.663 ps at tt,
2.201 ps at fast) and rms_delay_error_4ghz (4.265 ps at fast) were
missed, which sign-off notes and does not fail, and the four pending
rows of the cold ends, whose rows passed, were taken out of
`signoff/pending`. In the fault group of the last clean-clone `.ci/run`
(section 13) the planted cell slip was caught by no row (its three
fault entries are listed misses in `signoff/pending`), the start-up and
counter faults were caught, and the core ended SIGNOFF PASS.

The cells hold gm RL, and the constant-gm core and the tail reference
are built as four units in parallel, so the core's own mismatch does
not move every cell together (doc/failures.rst, items 47 to 49 and 54).
Each of the eight judged samples meets the delay step (worst 1.255 ps),
the RMS delay error (worst 2.084 ps) and the gain spread (worst
1.162 dB). The search keeps code 4 at tt, code 1 at slow and code 5 at
fast. At these three sign-off corners the fit agrees with S21 within
0.43 ps at tt, 0.52 ps at slow and 0.07 ps at fast. At the range ends
of the trim record (section 11) it agrees within 0.57 ps, and in its
sixteen extra mismatch samples within 1.68 ps. The model's own
rings trim it within 1.20 ps at every corner. The divider divides by 16
at both ring extremes at every corner, and the ring window holds, the
slowest ring at slow being 2.068 GHz.

With the code searched at the supply and temperature of use, the
trimmed rows are met at every end of the supply and temperature ranges
on tt, on ss with slow passives and on ff with fast passives, and at
the six crossings where the trimmed bench was run (section 11). They
fail at one point run between the corners: after trim at ff with fast
passives, 1.2 V, 27 C the RMS row fails (3.14 ps). The trimmed rows
were not run at six of the eight crossings of passives against
transistors, where the test ring starts and divides by 16 (section 11).
A code searched at 27 C and 1.2 V and held at 85 C and 1.08 V fails the
RMS row on every process (section 4). The sixteen extra mismatch
samples meet every trimmed row.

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

That run came before the steps along the chain were made even
(doc/failures.rst, items 57 and 60). At code 3 the steps at 2 GHz are
now 24.60, 24.59 and 24.56 ps (`trimmed` S21 in the sign-off run of
commit 2cd8409), and the absolute delays at each corner's trimmed code
are in the datasheet. The slope common to every state comes from the input stage, whose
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

In that run the cell was flat within 0.6 ps at every tt code. With the
wider trim switches of doc/failures.rst, item 60, the `make review`
points at tt, run alone on commit 2cd8409, give 0.17 to 0.49 ps at codes 0 to 4 and 0.68, 0.73 and
1.53 ps at codes 5 to 7, and the gain 0.30 to 0.41 dB off its 2 GHz
value at codes 5 to 7 (extracted core; the other corners were not run
again). The cell budgets missed in the run of commit f192fa3 are the delay flatness at slow (0.78 to 1.20 ps
at codes 0 to 6), at fast, codes 5 to 7 (up to 1.16 ps) and at all six
crossings (up to 1.65 ps), gx RL above 0.75 at ss, 1.08 V, 85 C,
at ff, 1.08 V, 85 C and at ss with fast passives (up to 0.96 there,
code 0), and the gain within 0.25 dB of its 2 GHz value at codes 5 to 7
(0.27 to 0.36 dB at tt). The trim spans 0.838
to 1.234 of 25 ps at tt with steps of 5.0 to 6.2% (the S21 deck of the
trimmed bench at every code on commit 53ef86c, extracted core). The full table,
with the input, follower and tap-0 tails, the tap level and the core
current, is printed by `make review`.

## 4 Test mode

With `test` high the limiter takes the shared line, nine source-degenerated
CML stages and a drive stage follow, and an injector of 0.11 mA drives
tap 0 with inverted sign. The ring is counted at the ring buffer that
clocks the divider. Every ring run starts from an operating point with
`test` low and raises `test` through its pin's 1 kohm source. A ring's
frequency is taken from where it keeps its final swing, because a ring
still growing runs nearer its small-signal frequency.

The rings at code 3 and the chosen code, from the `trimmed` runs of the
sign-off run of commit fc658cc at tt, slow and fast, are given in the
following table. The
counter word is the ring frequency over 16 times the 10.24 us gate.

| Corner | Rings at code 3, states 0 to 3 (GHz) | Words at code 3 | Chosen code | Fitted step (ps) | S21 step (ps) | Fastest, code 0, state 0 (GHz) | Slowest, code 7, state 3 (GHz) | Divider misses |
|---|---|---|---|---|---|---|---|---|
| tt | 3.1689, 2.8945, 2.6695, 2.4830 | 2028, 1852, 1708, 1589 | 4 | 25.461 | 25.890 | 3.2018 | 2.3346 | 0 |
| slow | 2.7473, 2.5293, 2.3466, 2.1957 | 1758, 1618, 1501, 1405 | 1 | 24.347 | 24.867 | 2.7639 | 2.0685 | 0 |
| fast | 3.6099, 3.2661, 2.9837, 2.7489 | 2310, 2090, 1909, 1759 | 5 | 24.546 | 24.614 | 3.6764 | 2.5868 | 0 |

The divider divides by 16 at both ring extremes at every corner, and
every ring of the window lies between 2.06 and 3.68 GHz. The test-mode
bias is held across the trim codes by trim-weighted mirror branches, so
the loop and the divider see the same current at code 7 as at code 0,
and every latch of the divider runs free with its clock at balance, so
none can rest there while the ring grows. A ring that never starts
leaves the divider running free at 5.2 to 6.5 GHz in ring terms, above
the window, so a word above 3200 reads as a dead ring. The fit takes
the fixed path's constant phase from a law in the part's state-0 ring
at code 3, the supply and the temperature, because the loop's peaking
stages lead by different amounts as the loop speeds up and as its bias
moves with supply and temperature. The law is second order in the
ring, the supply and the temperature, and `make ring-law` fits it at 21
calibration points on tt, ss with slow passives and ff with fast
passives, the low and high supply at -10 and 55 C and 1.2 V at -40, -10
and 85 C. The points reach both ends of the supply range and of the
temperature range, and none of them is a point that sign-off judges or
the trim record runs (doc/failures.rst, items 58 and 65). The tester
therefore reads the supply and temperature at which it trims. The fit's
error against S21 is 0.429 ps at tt, 0.521 ps at slow and 0.069 ps at
fast (sign-off run of commit fc658cc, spec group). The trim record of
section 11 gives it at every end of the ranges, within 0.574 ps (ss with
slow passives, 1.32 V, -40 C), and in sixteen mismatch samples, within
1.675 ps, where the loop's limited gain stages move their phase with
their current (doc/failures.rst, item 61).

The code holds only at the supply and temperature at which it was
searched, so the search is run at the condition of use. A code found at
27 C and 1.2 V and held at 85 C and 1.08 V fails the RMS row on every
process, with 4.39 ps on tt (code 4), 5.28 ps on ss with slow passives
(code 2, where the delay-step row fails too, 2.78 ps) and 4.68 ps on ff
with fast passives (code 6), in the held-code table of the trim record.

The common-mode amplifier of the first loop is gone with the move of the injector to tap 0, whose loads return its 0.11 mA
of common-mode current, so no feedback amplifier is left to step.

`make ring-start` runs every code and state at tt, slow, fast and the
twelve crossings and prints the ring and the time from `test` rising to
full swing, the first time after which the swing over every 0.5 ns
window keeps 90% of its final swing. The loop has nine gain stages,
every tail is eight units a share of the local current so that it stays
near saturation at 1.08 V, and the injector pair is three times wider
than its tail needs, because its gm at balance sets the loop gain at
tap 0, the lowest at code 0. The latest start and the ring extremes at
each point are given in the following table, from `tools/ring_start.py
--codes 0,3,7 --states 0,3` (extracted core) on commit 38950be. The
other codes and states were not run.

| Point | Latest full swing (ns, code, state) | Slowest ring (GHz, code 7, state 3) | Fastest ring (GHz, code 0, state 0) |
|---|---|---|---|
| tt | 2.26 (0, 3) | 2.3339 | 3.2051 |
| slow | 3.99 (0, 3) | 2.0679 | 2.7654 |
| fast | 1.66 (0, 3) | 2.5834 | 3.6789 |
| slow_hot | 3.76 (0, 3) | 2.0344 | 2.7394 |
| slow_cold_high | 2.67 (0, 3) | 2.1232 | 2.9165 |
| fast_hot_low | 2.34 (0, 3) | 2.3763 | 3.3711 |
| fast_cold | 2.35 (0, 3) | 2.4911 | 3.4519 |
| slow_passive_bcs | 3.88 (0, 3) | 2.5087 | 3.3367 |
| fast_passive_wcs | 1.73 (0, 3) | 2.1501 | 3.0673 |
| slow_passive_bcs_hot | over 10 (0, 3) | 2.3219 | 3.2383 |
| slow_passive_bcs_high | 2.17 (0, 3) | 2.6385 | 3.5966 |
| slow_passive_bcs_hot_high | 2.15 (0, 3) | 2.5982 | 3.5286 |
| fast_passive_wcs_low | 2.26 (0, 3) | 2.0282 | 2.8462 |
| fast_passive_wcs_cold | 1.98 (0, 3) | 2.1460 | 3.0207 |
| fast_passive_wcs_cold_low | 2.61 (0, 3) | 2.0640 | 2.8449 |

The window holds at every point run. Every ring reaches full swing
within 3.99 ns except at ss with fast passives, 1.08 V and 85 C, where
the loop gain is lowest (1.329 at code 0, state 3). There the rings of
code 0, state 0, code 3, state 3 and code 7, state 3 reach full swing
5.31 to 6.04 ns after `test`, and that of code 0, state 3 is still
growing at the end of the 10 ns record, so the four miss the 5 ns aim.
Each ring there starts, and in the 46 ns divider runs both extremes
divide by exactly 16 (section 11). The trimmed bench's ring runs
are 8 ns long, which is too short for the slowest starts at that
crossing, and its divider check 46 ns (doc/failures.rst, item 52).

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

The model's figures from the sign-off run of commit fc658cc are
given in the following table. The untrimmed delay is the model's group
delay of state 2 against state 0 at 2 GHz and code 3, held at tt to the
45 to 55 ps of the specification's tone_delay row (the project's row
model_untrimmed_delay); it is printed at every corner. The model's
rings at code 3 lie within 0.6% of the transistors' at tt and slow and
1.1 to 2.0% below them at fast. Its search keeps the code that the
`trimmed` bench keeps on transistors at tt, and the next longer code
at slow and fast (2 against 1, 6 against 5).

| Corner | delay_error_ps | Model rings at code 3 (GHz) | Chosen code | Model steps at 2 GHz (ps) | trim_step_error_ps | untrimmed_delay_ps |
|---|---|---|---|---|---|---|
| tt | 0.054 | 3.1662, 2.8957, 2.6763, 2.4930 | 4 | 25.832, 25.928, 25.904 | 0.928 | 49.177 |
| slow | 0.076 | 2.7545, 2.5342, 2.3562, 2.2068 | 2 | 26.197, 26.016, 25.979 | 1.197 | 55.042 |
| fast | 0.037 | 3.5390, 3.2113, 2.9428, 2.7181 | 6 | 25.731, 26.131, 26.129 | 1.131 | 44.032 |

`make testmode-model` runs the model's ring at every corner, code and
state through the full 1024-cycle gate of the SystemVerilog counter,
behind a SystemVerilog divide-by-16, in one ngspice transient with
d_cosim (Icarus), and runs the procedure on the counter words. Its
results are given below, from one run with the circuit, model and tables
of commit 5dce3c8, which this build no longer has (the run was not made
again on this build), on five processes on a quiet machine: 240.7 CPU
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
| `make ring-law` | rewrites `benches/ring_law.toml` from AC runs at tt, 1.26 V, 55 C and ring and S21 runs at 21 calibration points that sign-off does not judge |
| `make trim-record` | the whole trimmed bench at every end of the supply and temperature ranges, at 1.2 V and 27 C on each process and at sixteen mismatch samples at tt, and the 1.2 V, 27 C code held at each end, written to `doc/trim_record.rst` |
| `make crossings` | each block's shortest bench and the whole trimmed bench at the range crossings, cell gm RL and gain held against tt, written to `doc/crossings.rst` |
| `make crossing-rings` | the test ring's extremes with the divider and the open loop's gain at the eight crossings of passives against transistors, written to `doc/crossing_rings.rst` |
| `make layout` | draws the core into `build/gds/ttd_core.gds` |
| `make extract` | kit DRC on one thread, then the LVS match and the extracted netlist |
| `make layout-png` | the picture of the drawn core in `doc/ttd_core_layout.png` |
| `make ring-start` | ring frequency and time from `test` rising to full swing at every code and state, at tt, slow, fast and the twelve crossings, misses marked |
| `make testmode-model` | the model's ring at every corner, code and state, the full counter gate through d_cosim, the fit and the code search |
| `make counter-flow` | the counter through the stock OpenROAD flow, slack at slow and fast with 5% derate, routed violations |
| `make datasheet-plots` | the datasheet's curves from the last whole sign-off run and the `make review` runs at tt (needs `doc/requirements.txt`) |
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
core measures 41.86 um by 104.53 um (4376 um2). Each tap carried 24.1
and 26.4 fF of drawn wiring on outp and outn in the extraction of
commit 0fd4ad2, for which the cell was re-centred. The picture
below was made by `make layout-png`.

![drawn core](doc/ttd_core_layout.png)

The kit's DRC deck runs on the core without its density rules, and no
antenna rule is run. The density rules hold for a finished die after
fill, which a core of 42 um by 105 um cannot meet on its own, so
sign-off runs them only for a cell that asks for them and the core does
not. Sign-off runs no antenna check on any cell, and none was run on
the core by other means, so the antenna rules must be run on the
assembled chip.

`signoff run signoff/core.toml` on commit 2cd8409 found no DRC error
in the kit's deck, matched the layout to the schematic (32 devices, 14
ports), extracted 184.1 fF of wiring and caught the planted missing
contact. Its row holds the extracted core, loaded as in the chain, to
25 +- 1.5 ps at the trim code nearest 25 ps: 24.49 ps at code 3 (tt),
24.88 ps at code 1 (slow) and 24.57 ps at code 5 (fast).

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

`make crossings` runs each block's shortest bench once, with the
extracted core at trim code 3, and the whole trimmed bench once, at the
crossings that the sign-off corners leave out: ss at 1.08 V and 85 C,
ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ff at 1.08 V and -40 C,
ss with rppd and MIM at their fast corner, and ff with them at their
slow corner. It holds the cell to gm RL within 3% and the gain at
2 GHz within 0.25 dB of its own tt run. The tables are in
`doc/crossings.rst`, from one run on commit fc658cc with five
processes in place of the target's three (45 minutes of wall time,
beside the trim record).

The bias starts within 184 ns and settles after a supply step within
64 ns, every tap decays within 345 ps, and in test mode the divider
divides by 16 at every crossing. The tone steps before trim stay
within 4.2 ps of 25 ps. The cell misses its gm RL and gain budget at ss
with fast passives (+5.3%, +0.44 dB) and its gain budget at ff, 1.08 V,
-40 C (+0.26 dB), and its flatness budget of 0.6 ps at four crossings
(0.77 to 1.45 ps). The trimmed bench gave the figures in the following
table.

| Crossing | Chosen code | Step error (ps) | RMS delay error (ps) | Gain spread (dB) | Fit error (ps) |
|---|---|---|---|---|---|
| slow_hot | 0 | 0.988 | 1.848 | 0.772 | 0.514 |
| slow_cold_high | 2 | 0.396 | 1.315 | 1.088 | 0.574 |
| fast_hot_low | 4 | 0.892 | 2.610 | 0.787 | 0.141 |
| fast_cold | 5 | 0.215 | 1.490 | 1.416 | 0.167 |
| slow_passive_bcs | 5 | 0.617 | 1.938 | 1.572 | 1.220 |
| fast_passive_wcs | 1 | 1.051 | 2.438 | 0.537 | 1.247 |

Every crossing meets every trimmed row. At the two crossings of
passives against transistors the fit is off by 1.22 and 1.25 ps,
because the fixed path's phase follows the transistors while the
state-0 ring follows the passives as well (doc/failures.rst, items 58
and 65), but the search still keeps a code that meets.

`make trim-record` runs the whole trimmed bench at every end of the
supply and temperature ranges on tt, ss with slow passives and ff with
fast passives, each searched at its own supply and temperature, at
1.2 V and 27 C on each of the three, and in sixteen mismatch samples at
tt (seeds 20001 to 20016, none of them a seed that sign-off judges),
with the extracted core. It then holds the code of each 1.2 V, 27 C
search at every end of its own process and takes S21 there with no
search. The tables are in `doc/trim_record.rst`, from one run on commit
fc658cc (83 minutes of wall time on three workers, beside the sign-off
and crossings runs).

Every one of the twelve ends meets the delay-step, RMS, gain-spread and
fit rows, with a worst step error of 0.988 ps, RMS delay error of
2.610 ps and fit error of 0.574 ps. At 1.2 V and 27 C the searches on
tt and on ss with slow passives meet every row, and on ff with fast
passives code 6 gives an RMS delay error of 3.143 ps. There code 5
fits 0.72 ps under 25 ps and code 6 0.57 ps over it, while S21 at code 6
gives 26.14 ps, so the fit reads code 6 0.57 ps short and keeps it
(doc/failures.rst, item 65). This miss stands in `signoff/pending`.
Every one of the sixteen samples meets the same rows, with a worst step
error of 1.273 ps, RMS delay error of 2.177 ps and gain spread of
1.561 dB, and fit errors of 0.026 to 1.675 ps.

Held from 1.2 V and 27 C, code 4 on tt, code 2 on ss with slow passives
and code 6 on ff with fast passives miss the RMS row at 85 C and 1.08 V
on every process (section 4), and the delay-step row there on ss with
slow passives (2.782 ps). They also miss the RMS row at ff with fast
passives, 1.08 V, -40 C (3.769 ps), and meet every row at the other
ends.

`make crossing-rings` runs the test ring at the eight crossings of
passives against transistors, ss with fast passives and ff with slow
passives at both ends of the supply and temperature ranges, with the
extracted core. It takes the fastest and slowest rings over 46 ns with
the divider and the open loop's lowest gain at code 0. The table is in
`doc/crossing_rings.rst`, from one run on commit 38950be (19 minutes of
wall time on two processes beside a sign-off run). Every ring starts
and divides by exactly 16, and the window holds. The lowest loop gain
is 1.329, at ss with fast passives, 1.08 V and 85 C, where the rings
run at 3.234 and 2.323 GHz, and the slowest ring is 2.030 GHz, at ff
with slow passives, 1.08 V and 85 C. The rows ring_crossing_fastest,
ring_crossing_slowest and ring_crossing_division hold the first of
these points in every sign-off run.

## 12 CPU time

The clean-clone `.ci/run` of commit 3b07f79, with an empty HOME and
nothing else on the machine, took 53.1 minutes of wall time and 229.5
CPU minutes (228.4 of them user time of its children), with `make
check` at 2782 s, of which the spec group took 1827 s and the faults
group 904 s. It missed the 40 minutes for `make check` by 6.4 minutes
and the 150 CPU minutes by 80. The wall and CPU minutes of each bench's
runs, summed over corners, samples and fault runs, are given below, as
`tools/bench_times.py` printed them in that run.

```
configuration                    bench             runs wall min  cpu min
core                             core                 3      0.5      0.4
mestau                           bias_step            3      4.5      4.4
mestau                           counter_bench        2      0.0        -
mestau                           counter_flow         1      2.6        -
mestau                           counter_reset        1      0.0        -
mestau                           midway               1      5.2      5.1
mestau                           model                7     19.0     13.1
mestau                           p1db                 3     22.2     22.1
mestau                           power                1      0.5      0.5
mestau                           startup              6     45.7     30.0
mestau                           tap_kick             3      7.9      7.5
mestau                           tone                 4     11.3     11.3
mestau                           trimmed             12     96.7     96.1
total                                                      216.0        -
cpu min of the 10 benches read: 190.5
no CPU time read for 3 benches:
  mestau counter_bench, 2 of 2 runs: tt: no ngspice log
  mestau counter_flow, 1 of 1 runs: tt: no ngspice log
  mestau counter_reset, 1 of 1 runs: tt: no ngspice log
```

Every ngspice run ends its deck with `tools/spice_cpu.py`, which prints
the CPU time of the calling ngspice into the run's log, read from
`/proc` because the machine's ngspice is built with OpenMP and its
`rusage` prints wall time there. The counter benches run no ngspice,
so they have no CPU figure. `.ci/run` ends by printing its own CPU
time, user and system, of itself and of every child it waited for.

The clean-clone `.ci/run` of commit cb45551, the same circuit after
the review's comment and record changes, ran with nothing else on the
machine. It ended green with every figure of the results table
unchanged, and took 50.7 minutes of wall time and 238.1 CPU minutes,
with `make check` at 2721 s (spec group 1782 s, faults group 888 s).
Its benches read 218.1 CPU minutes, of which `trimmed` took 120.4,
`startup` 31.1 and `p1db` 20.7, so the CPU time of a run is not steady
to within about 12% from one run to the next on this machine.

In the run of commit 7c021dc the `trimmed` runs hold 104.9 of the 194.9 CPU minutes read: three
corners and eight samples, each with ring runs at two or three codes of
four whole circuits, the ring-extremes check and an AC run. Their ring
runs are now 8 ns long in place of 10 (section 4). The `startup` runs
grew from about 1.5 to 4 or 5 CPU minutes a run, because the runs
from the fast ramp and from zero current now outlast the 1000 ns limit
(doc/failures.rst, item 50). The remaining 16 minutes go to the tests,
DRC, LVS, extraction, the ring-law rebuild and the counter's flow.
Meeting 150 CPU minutes would need the `trimmed` runs near 45 CPU
minutes, that is fewer circuits a ring run or shorter rings than the
slowest start allows, and no row may be sampled less to get there, so
the miss stays recorded here.

The clean-clone `.ci/run` of commit b1b184e ran with the machine
otherwise idle. It took 49.3 minutes of wall time and 236.7 CPU
minutes, with `make check` at 2534 s (spec group 1689 s, faults group
787 s), so it still misses both aims.

The clean-clone `.ci/run` of commit 9b57ebc, with the ring law at 21
calibration points and the six trimmed rows of the cold ends, ran with
the machine otherwise idle. It took 47.7 minutes of wall time and 239.5
CPU minutes, with `make check` at 2400 s (spec group 1622 s, faults
group 736 s). Its benches read 186.5 CPU minutes, of which `trimmed`
took 107.8 over 15 runs.

`make testmode-model` is not part of CI. Its last run took 240.7 CPU
minutes, 56 minutes of wall time on five processes (section 5).

## 13 Faults

In the clean-clone `.ci/run` of commit 9b57ebc the counter fault failed
`counter_bench` (10, at most 0) and the core fault (a contact left out)
failed the core's LVS, so both were caught. The start-up fault failed
`bias_startup` at tt and slow (1997.9 ns at tt, at most 1000) and gave
841.3 ns at fast. The cell fault is caught by no row. It shortens the
untrimmed tone delay at tt from 49.22 to 45.43 ps and the model's from
49.18 to 45.50 ps, both inside 45 to 55 ps, and the model's trim search
trims it out (model_trim_step 0.479 to 0.952 ps with it, against 0.928
to 1.197 ps without). Its three entries are listed misses in
`signoff/pending`.
