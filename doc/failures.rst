..
   ----------------------------------------------------------------------
   failures.rst  Design failures met while building mestau
   ----------------------------------------------------------------------

Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are
schematic runs at tt unless a corner is given.

1. Cell far from an all-pass
----------------------------

The first cell, with a 24 um pair at 0.6 mA, full-size trim switches
and a 60 fF capacitor, gave 39 ps at 1 GHz and 31 ps at 3 GHz, with a
fitted tau_z of 6.6 ps against a tau_p of 34 ps. An AC current driven
into a tap showed 124 fF of tap capacitance besides the capacitor,
against the 35 fF that the plan assumed. The pair (38 fF for 12 um,
its drain and the next gate), the trim switches (33 fF at full size),
the follower gates (13 fF) and the throw (7 fF) make it up. The pair was
halved in width at twice the current density, the trim switches were
cut to an on-resistance share of 0.4 of their branch, the throw to
4 um and the capacitor to 39 fF. The cell now gives 25.9, 24.8 and
23.4 ps at 1, 2 and 3 GHz (`make review`, tt, code 3). That is still
2.5 ps of slope across the band, because tau_p/tau_z is near 4.4 and
not the plan's 1.9. It is the main term of the RMS delay error and is
listed in signoff/pending.

2. Constant-gm core short of current
------------------------------------

With a 1:4 core at 0.13 um and a 40 um PMOS mirror the core ran at
0.29 mA, not 0.4 mA, and gm Rb was 0.85. The mirror's two drains sat at
different voltages and velocity saturation lowers gm at a given Rb.
The mirror was widened to 80 um at 0.5 um length and the ratio raised
to 1:6, which gives 0.41 mA and a pair gm RL of 1.04 at code 3. Across
the corners gm RL still runs from 0.98 (slow) to 1.05 (fast), and 0.88
at slow and hot, which is outside the plan's 3% window and is listed.

3. Bias started without its start-up device
-------------------------------------------

With 150 fF on the NMOS gate line the core started on both supply ramps
even with the start-up device's gate tied off, so the planted start-up
fault was not caught. The PMOS mirror's drain junction lifts the gate
line with the supply and the core leaves its zero state from there.
The first fix raised the line to 1.5 pF, which made the fault
catchable by choosing a capacitor for it, and was undone. The
`startup` bench now also starts a second chip from the zero-current
state with its supply already up, where no supply edge can kick the
core. The line carries 200 fF, chosen as the core loop's dominant pole
(`bias_step` settles in 85 ns at slow and 27 ns at fast). At tt the
core without its start-up device still leaves the zero state by
leakage within about 100 ns, but at the slow corner (-40 C) it stays
off for the whole run (1994 ns and more), so the fault is caught there.
With the start-up device the worst start is 171 ns at tt and 220 ns at
slow (`signoff sim`, schematic, before the equaliser work).

4. Common-mode replica too weak for the board
---------------------------------------------

The first vcm replica, 100 uA through 1.5 kohm, took microseconds to
charge the board's DC blocks, so the input pair's tail reached its
current 390 ns after the supply and more. The replica is now one side
of a trimmed load at a pair half's current, 190 ohm, which tracks the
tap level at every code and settles the tails within 172 ns.

5. Trim range too narrow
------------------------

The trim moves the cell delay by only 0.96 to 1.08 of code 3 at 2 GHz,
where the plan asks for about 15% either way. The switch on-resistance
share weakens each branch, the tap capacitance does not scale with the
load, and gm tracks the code only in part (gm RL runs from 1.01 at code
0 to 1.08 at code 7). At the slow corner the shortest code still gives
27.6 ps, and at the fast corner the longest gives 22.9 ps. Wider branches
cost tap capacitance, which is item 1. It is listed in signoff/pending
and is the first item of the corner work.

6. Test ring would not start
----------------------------

The first loop, a limiter, two CML delay stages and a 0.7 mA injector,
had a loop gain of 0.19 at 2 GHz through the chain at tt: 0.35 from the
input pins to the tap line and 0.54 back through the loop, where the
injector sees only 25 ohm a side. A kick on the input died within 6 ns.
The loop now has twelve source-degenerated gain stages whose zeros near
1 to 1.4 GHz give phase lead at the ring frequency, a 1.7 mA injector
for the level of a -20 dBm input (45 mV at the input pins, where the
first design had taken 22 mV), and test-gated PMOS sources that return
the injector's common-mode current, so vcm carries none of it. The ring
starts within a nanosecond and runs from 2.21 to 2.70 GHz across the
states at tt, code 3.

7. Ring fit biased by the loop's phase lead
-------------------------------------------

With the new loop the plain fit, a pure delay and the input stage's
pole, gave a cell step of 13 ps where S21 gave 25 ps. The peaking stages
add a phase lead across the ring band that a pure delay cannot carry, so
the fit put the missing phase into the cells. The law now holds a
constant phase of the fixed path, solved once with T0 from the four tt
rings at code 3 and the cell law of the tt AC run (`make ring-law`). At
tt this calibration makes the fit agree by construction to within its
residual, so the corners and the mismatch samples are the real test of
the law.

8. Ring lost under mismatch
---------------------------

With the rings counted at the chip output, two of the eight mismatch
samples gave no frequency: the output's DC offset under mismatch was
larger than the ring's few millivolts there, so the output never
crossed zero. The rings are now counted at the ring buffer, the node
that feeds the divider, which swings 1.3 V. Three samples still stop on
a test-mode operating point that does not converge, which a 1 Tohm
shunt on every node and more gmin and source steps did not mend, and in
one sample a ring run stalls on tiny time steps until the bench's time
limit ends it. These four samples give no figure and are listed.

9. Equaliser current took the tail headroom
-------------------------------------------

The first equaliser, 16 um devices at 0.35 mA beside a 12 um pair, left
the cell tail 0.140 V at slow and hot (ss, 1.08 V, 85 C), code 0. A
PMOS return for the equaliser current was tried on paper from a device
run: an sg13_lv_pmos of 10u/0.5u at 0.15 V and 0.55 V Vsg carries 26 uA
with gds/Id of 2 per volt, so returning 0.47 mA needs about 180 um and
leaves 1.1 kohm, against the 20 RL (3.7 kohm) the tap needs. The
equaliser runs at a higher gx/Id instead (20 um at 0.30 mA, about 13
per volt) with a 15 um pair, and the tail keeps 0.155 V there
(`make review`, schematic).

10. Constant-gm core does not hold gm Rb across codes
-----------------------------------------------------

With the load branch weights copied into Rb, gm RL ran from 0.924 to
1.085 across the codes at tt, because the core's gm goes about as
Rb^-0.56 and not as 1/Rb. The Rb branch weights were fitted to all
eight codes (0.449, 0.221 and 0.106 of the main conductance), which
gives 1.026 to 1.056 at tt. Across corners gm RL still runs from 0.97
(slow) to 1.07 (fast) and to 0.86 at slow and hot, where the core's own
gm Rb spreads from 0.92 to 1.03. Wider tails, a 1 um core mirror and
core devices of twice the width each left the slow-to-tt ratio near
0.94.

11. Trim weights by the plan gave a wide span
---------------------------------------------

The minimax weights of the plan gave a span of 0.855 to 1.256 of the tt
target, because the delay grows faster than RL and an off branch adds
about 10 fF at code 7. The weights were fitted to the simulated codes
(0.051, 0.104 and 0.212). The span is 0.849 to 1.230 with steps of 4.3
to 6.7%. The largest step, code 6 to 7, stays above the 6.2% aim after
three fits (7.2%, 6.8%, 6.7%).

12. typ bench never left state 0
--------------------------------

Its state pins were PWL sources at 0 V at time zero, and the operating
point and the AC run take a PWL source at that value, so every `make
typ` ran state 0 at code 0. The 57.2 ps of the first README was state
0. The pins are now DC sources.

13. Tap line pole at 2.3 GHz
----------------------------

With the equalised cell the throw and the shared line formed a pole at
2.30 GHz. The buffer's 40 um followers were the largest load. Halving
them moved the pole to 4.97 GHz, and a 16 um throw then took it to
7.4 GHz (`make typ`, tt, schematic).

14. Tap 0 sat low
-----------------

Tap 0 sat 10 mV below the other taps, which raised its throw's
resistance and made the first step about 0.4 ps short. The input pair's
tails were set to 15 units so that tap 0 sits at the other taps' level.

15. Drawn taps carry 20 fF of wiring
------------------------------------

The first drawing of the core put 27.8 and 30.3 fF of wiring on outp
and outn, where the schematic had assumed 3 fF, because of long Metal4
trunks to a MIM row at the top of the cell, tracks out to far trunks
and side-by-side drops of the tap and its neighbours. Moving the MIM
row between the followers and the equaliser, the throw beside the pair
and the resistors' tap ends into line brought it to 22.8 fF, and drops
leaving opposite to their neighbours to 19.0 fF. About 5.5 fF is
stripe coupling inside the pair, the throw and the equaliser, so the
extracted core stayed 13 to 16% slower than the schematic (core_delay,
tt code 3, 27.80 ps extracted against 24.32 ps schematic) and the slow
corner could not be trimmed to 25 ps (28.09 ps at code 0). The cell was
then re-centred for the drawn wiring (item 17).

16. Cell fault no longer reached the simulated core
---------------------------------------------------

Once ttd_core had its layout key, the planted capacitor fault, which
changed only the schematic, no longer reached the extracted core that
the benches simulate, and tone_delay stayed at 50.67 ps. The fault now
plants the same slip in the layout script as well, and is caught at tt
(42.61 ps).

17. Extracted core too slow for the slow corner
-----------------------------------------------

With 19 to 21 fF of drawn wiring on each tap the extracted core gave
28.11 ps at tt, code 3, and 28.09 ps at slow, code 0, so core_delay
missed at slow. The cell capacitor was cut from two 3.6 um units to two
2.75 um units a side, the load by 2.5% and Cx to a 3.0 um unit. The
extracted core now gives 24.54 and 25.84 ps at tt, codes 3 and 4,
25.35 ps at slow, code 1, and 25.67 ps at fast, code 6
(`signoff run signoff/core.toml`).

18. Equaliser over-compensated after the capacitor cut
------------------------------------------------------

With C at 2.8 um and Cx still at 3.75 um the cell delay rose with
frequency (22.76, 23.78 and 24.96 ps at 1, 2 and 3 GHz, tt, code 3). A
3.0 um Cx made it flat (24.32, 24.35 and 24.32 ps). Slow and fast move
in opposite directions with Cx (3.3 um gave 2.09 ps of spread at slow,
code 0, and 0.23 ps at fast, code 7; 2.8 um gave 0.75 and 1.45 ps), so
the spread across corners is not a matter of Cx alone.

19. Headroom read from a replica at vcm was optimistic
------------------------------------------------------

The extracted core's devices are flat and renamed, so `cell_ac` reads
gm, gx and the tail voltages from a schematic replica cell. With its
inputs at vcm the replica read the cell tail 44 mV high. It now takes
its inputs from a first replica cell at a tap's level and reads
0.156 V at slow and hot, code 0, against 0.155 V in the chain.

20. Steps grow along the extracted chain
----------------------------------------

Each drawn core couples its tap to the shared line by 1.9 fF, on top of
its off throw, and in state k the line feeds back into every tap
before it. The AC steps at tt, code 3, are 22.23, 23.79 and 24.71 ps on
the extracted chain, against 21.56, 21.13 and 21.25 ps with schematic
cores. Tap 0 was given the drawn tap's wiring (18 fF to ground, 2 fF to
the line, 12 fF on the equaliser sources), which brought the first step
from 21.63 to 22.23 ps. The rest of the skew is open.

21. Operating point lost to floating test-mode nodes
----------------------------------------------------

At slow the four-chip tone deck failed gmin and source stepping and
reached its operating point only by the transient fallback. Solving
with rshunt at 1e9 and 1e13 ohm showed which nodes were held only by
leakage with test low: the common-mode amplifier (its level shift moved
0.50 V), the gain-stage tails (0.17 V) and the divider's mirror and
latch nodes (up to 0.20 V). The amplifier was removed with the move of
the injector to tap 0, every gain-stage and divider tail is held at
vdd by a test-gated PMOS, and the injector and ring-buffer tails are
held at vss. Every bench now solves directly at tt, slow and fast, and
all eight mismatch samples of `trimmed` give figures.

22. Test-mode bias took 20 ns to charge
---------------------------------------

vbt (53 uA) charged the gates of 68 divider tail units. vbt now feeds
only a 4-unit mirror of 0.2 um PMOS, and the divider has its own diode
at 0.4 mA, so vbt settles in about 0.5 ns and the local bias in about
1.5 ns. The rings start from a test-low operating point and close by
raising test through its pin's 1 kohm source.

23. Divider starved by short tails
----------------------------------

With 1u/0.2u tail units the tails sat below the diode's drain voltage
and the currents fell, so stage 2 swung only 0.04 V at slow, code 0,
state 0. The divider went back to 2u/0.5u units on a local diode.

24. Divider holds balance at the slowest ring
---------------------------------------------

At slow, code 7, state 3 the ring grows only after about 9 ns, and the
clocks of stages 2 to 4 swing 0.36 V (0.72 to 1.08 V), which does not
fully switch their clock pairs. A latch can hold a full state there but
does not leave balance in a noiseless run. A hold side 15% wider, a
7 ns RC on the tail gates, a 26 ns delayed enable, a diode and delay
for each stage, and a start pulse on inp with skewed loads each left
stage 2 stuck. The likely fix is a swing-controlled bias for the
divider, because the constant-gm current at slow and -40 C is 0.66 of
tt. On the final chain the divider also holds balance at tt, code 7,
state 3 (401 missed periods), and at code 3 at the crossings of 1.08 V
and 85 C (`make crossings`), while it divides by 16 at every fast case
and at ss with 1.32 V and -40 C.

25. Loop gain at slow limits the stage count
--------------------------------------------

The loop gain from the tap line to tap 0 at 2 GHz falls from 16 at tt
to 4.4 at slow. With nine stages and a 2 um or a 4 um injector, and
with ten stages and 140 fF stage capacitors, the slow ring at code 7,
state 3 did not start within 8 ns. Ten stages start there and ring at
1.98 GHz with the first-cut tap line (schematic cores).

26. Compression read from a settling bias
-----------------------------------------

The `p1db` bench gave -12.45 dBm at slow and -12.57 dBm at fast in state
3, with the gain falling by 0.26 dB a step even at -20 dBm. Its pins
were PWL sources at 0 V at time zero, so the operating point held code
0 and state 0, and the bias and the input common mode were still
settling to code 3 through the run. A larger input degeneration (600
ohm) made it worse (-13.0 dBm), which pointed away from the cells'
swing. With the pins at DC the slow corner gives -3.73 dBm. The tone,
bias_step and power benches had the same pins and were changed alike.

27. Ring fit biased at slow
---------------------------

At slow the test-mode fit reads the steps about 1.6 ps short (25.51 ps
fitted against 27.14 ps from S21 at code 3), so the search keeps code 3
and the chain's steps are 26.1 to 28.2 ps. Three attempts are recorded
at slow:

- The first cut, with the narrow trim: step error 2.93 ps, RMS delay
  error 8.13 ps, gain spread 3.54 dB.
- The equalised cell with the wider trim on the extracted core, rings
  counted from 5 ns: 3.25 ps, 4.80 ps and 2.33 dB, fit error 1.60 ps.
- Rings counted from where each keeps its final swing, in 10 ns runs,
  because at code 4 the slow rings grow until 7 ns: 3.25 ps, 4.80 ps and
  2.33 dB again, fit error 1.63 ps.

The growth was therefore not the cause. The fixed path's phase is
calibrated at tt, and at slow the loop's peaking stages lead by a
different amount. A fit with the constant phase left free was tried on
the slow and tt rings and does not converge (the phase runs to the end
of its range), because T0 and a constant phase are nearly the same term
over 2.2 to 2.7 GHz. The gain spread at slow comes from the cells, each
losing 0.4 to 0.65 dB, where the constant-gm core holds gm RL at 0.96
to 0.99. Under mismatch at tt the same fit picks code 5 over code 4 in
two of the eight samples (3.29 and 2.70 ps of step error).

28. Trimmed bench too slow on the extracted core
------------------------------------------------

The extracted core has 95 devices, one a finger, against 40 in the
schematic, and four such cores in each of four chips make every ring
run about twice as long. The `trimmed` bench stopped at its 15-minute
limit at every corner under a full machine. Its limit was raised to 30
minutes. A corner run takes about 17 CPU minutes and a mismatch sample
about 7.

29. Test-mode bias followed the trim code
-----------------------------------------

vbt was mirrored from the constant-gm core, whose current falls as Rb
grows with the code, so vbt ran from 67 uA at code 0 to 32 uA at code 7
at tt (0.41 to 0.62 of those at slow). At code 7, state 3 the divider
held its balance at tt (401 missed periods) and the slow ring did not
start. Each trim bit now adds a mirror branch weighted to undo its own
share, which holds vbt at 48 to 56 uA over the codes at tt (32 to 37 uA
at slow). The extremes at tt then divide by 16, and at slow the ring at
code 7, state 3 starts and runs at 2.057 GHz and divides by 16, while
code 0, state 0 at slow (now 32 uA instead of 45 uA) leaves stages 2 to
4 at balance (451 missed periods).

30. Route violation at the counter's ring pin
---------------------------------------------

The pin placer put `ring` on Metal3 at the left edge, between the
stacked vias of the Metal1 rails. One spacing violation against VDD
held detailed routing for about 20 passes (4.7 CPU minutes for the
flow). The pins now sit on the bottom (inputs) and top (outputs) edges,
and routing clears in 4 passes (1.7 CPU minutes).

31. Counter clock root over its fanout
--------------------------------------

With clock buffers 100 um apart the clock tree's short segments got no
inner buffers, so the root drove all 16 leaf buffers against the
Liberty limit of 8. Buffers every 20 um gave 31 and 15 buffers in the
`clk` and `ring` trees and no slew, capacitance or fanout violation.

32. laplace_nd compiled wrong by OpenVAF
----------------------------------------

A first-order all-pass of 20 ps written with `laplace_nd` gave 10 ps in
both AC and transient. The same all-pass written as a ddt state gave
19.9 ps, so every section of the model is written as ddt states.

33. Unstable section fits in the model
--------------------------------------

The (3,3) cell fits and the (2,3) throw fits placed a pole in the right
half plane (a lag of -4.6 ps), because the line collects every tap
through the off throws and a throw's ratio is not quite a section of
its own tap. Falling back to (0,1) for throw 3 left state 3 4.4 ps off.
Each block now takes the closest stable fit from a list of orders, and
the throws are fitted below 4.5 GHz. The worst state error at tt fell to
0.20 ps.

34. Model rings too fast, so the model trimmed to the wrong code
----------------------------------------------------------------

The first model put linear loop sections behind one tanh. Its rings at
tt, code 3 were 3.173 to 2.577 GHz, the fit read a 22.82 ps step, the
search chose code 5 and the model's step error was 3.04 ps. Driven
transients of 20 mV on the line showed the transistor loop lagging its
small-signal phase by 17.9 degrees at 2.4 GHz, 14.7 at 2.7 GHz and 9.6
at 3.1 GHz. The loop stages are now degenerated pairs with the tanh
inside the source feedback, saturating from the injector back, and the
chain is fitted to 10 GHz to carry the ring's harmonics. The attempts
at tt, code 3 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop model
     - Rings, states 0 and 3 (GHz)
     - Fitted step (ps)
   * - linear sections and one tanh
     - 3.173, 2.577
     - 22.82
   * - equal overdrive in every stage
     - 2.986, 2.422
     - not computed
   * - each stage at 3 times the next stage's swing, loop fitted to 10 GHz
     - 3.085, 2.502
     - 23.67
   * - the same, loop fitted to 4.5 GHz
     - 3.027, 2.474
     - 23.11
   * - each stage at 1.8 times the next stage's swing (kept)
     - 2.983, 2.427
     - 24.04

The ratio of 1.8 was set once at tt, code 3, where the transistor rings
fit to 24.02 ps. The model's rings lie 1.6 to 3.3% below the
transistors' at the three corners, because with equal stages the
rings' level and their spread across states cannot both be matched.

35. Model ring still growing at 10 ns
-------------------------------------

With the planted cell fault at slow, code 5, the model's state-3 ring
reached its full swing only after about 15 ns. The model's ring runs
last 30 ns.

36. Divider rested at balance while the ring grew
-------------------------------------------------

With the test-mode bias held across codes, slow, code 0, state 0 gave
451 missed periods with `div_out` stuck at vdd. A probe of the chip
showed stage 1 dividing with 0.36 V on its slaves, stage 2 nearly still
(0.04 V) and stages 3 and 4 at their balance point (0.89 V on both
sides). A block bench whose ring grows from balance divided by 16, so
growth alone was not the cause. With the ring held at balance, stages 3
and 4 stayed there and stages 1 and 2 swung only about 0.1 V: the hold
loop gain at half tail was below one, so balance was a stable state
that the ring, once grown, did not leave. Every hold pair is now 1.5
times its data pair, so every latch runs free with its clock at
balance and locks to the clock once the ring is full. The chip divides
by 16 at both ring extremes at tt, slow and fast, and in every state at
code 3 at the crossings ss and ff with 1.08 V and 85 C. A ring that
never starts now leaves the divider running free at 5.2 to 6.5 GHz in
ring terms (block bench), above the ring window, instead of stuck.

37. d_cosim loaded no counter
-----------------------------

The counter's vvp path was relative to the repository, but ngspice runs
in the run folder. Icarus printed "Unable to open input file" and
d_cosim only warned of mismatched input counts (4 against 0), so the run
finished with every output at 0 and the decoder refused the record for
want of a frame. The path is now absolute, and the log is checked for
both messages. The 3.3 GHz stand-in then gave 2112.

38. save none crashed ngspice
-----------------------------

With `save none` ngspice 45 ran no transient and then stopped on a
segmentation fault, leaving a VCD record without its definitions, which
the reader refused. One pin node is saved instead, which keeps the run
at 37 MB against 156 MB with every node saved.

39. Step limit read the model's ring slow
-----------------------------------------

At tt, code 3, state 0 the word converged near 1910 with a 1 ps gear
step. Gear at 5 ps read 1903 and trapezoidal at 5 ps 1908, and an
earlier model read 1.1% low at 10 ps. Gates run trapezoidal at 5 ps,
which reads about 2 counts low at about twice the cost of 10 ps.

40. Shim time reversals failed valid gates
------------------------------------------

The Icarus shim printed a time reversal of about 1 ps at clock edges
where the counter drives an output, near 205 ns and between 10.61 and
10.76 us, never inside the gate. Counted as failures, they failed 24 of
96 gates whose words were valid. A reversal inside the gate (250 ns to
10.59 us) still fails the run, and one outside it is accepted.

41. Model's trim row missed at slow and fast
--------------------------------------------

In the clean-clone run of commit 20f985d the model's own procedure gave
3.15 ps of step error at slow and 2.78 ps at fast, against 1.30 ps at tt.
At slow the model's rings trim it to code 3, as the transistor rings trim
the chip (a fitted step of 25.62 ps against a model S21 step near 27.2
ps), so the model repeats the fit bias of item 27. At fast it keeps code
5, as the transistor rings now do (item 42). Runs made before the test-mode
bias was held across codes and the ring-law tables were rebuilt gave
1.43 ps at slow and 1.38 ps at fast, so the row moves with the tables'
constant phase. The attempts on the loop model that set the
model's rings are those of item 34. The row stays in the pending list.

42. Fit at fast moved by the held test-mode bias
------------------------------------------------

Holding vbt across the codes (item 29) raised the loop current at code
3 by 8% and moved the ring-law tables' constant phase from -2.794 to
-2.710 rad. In the clean-clone run of commit ad8d608 the fit then read
the fast steps 1.25 ps long (24.67 ps fitted against 23.43 ps from S21
at code 5), so the search kept code 5 where code 6 was nearer, and
the fast corner gave 2.75 ps of step error and 3.52 ps of RMS delay
error, which the run before the change met (1.35 and 1.05 ps at code 6).
At tt the same change lowered the fit error from 0.25 to 0.10 ps, and
the divider and the slowest ring now meet their rows at every corner.
This is the fit bias of item 27 at the other corner: the fixed path's
constant phase is taken at tt, and the peaking stages of the loop lead
by a different amount at slow and fast. No further attempt was made
in this build.

43. Two fault builds drew the core at once
------------------------------------------

The cell fault has two entries, one for `tone_delay` and one for the
model's trim row, and sign-off built both at once. The kit's PCell
library writes its preprocessed sources under fixed names in the
temporary folder and removes them, so one drawing stopped on a missing
file and that fault counted as not caught. The drawing script now gives
each run a temporary folder of its own, and two drawings at once both
write the GDS.

44. Model's trim search absorbs the cell fault
----------------------------------------------

With the cross capacitor tied to its own side, the model's cell delay at
code 3 falls from 23.76 to 20.91 ps at tt, but the model's rings read the
shorter cell, the search moves to code 6, and the step error is 1.24 ps
against 1.30 ps for the sound part. The model's trim row therefore does
not catch the slip, which stays caught on transistors by `tone_delay`.
The project's own row `model_untrimmed_delay` now holds the model's
group delay of state 2 against state 0 at 2 GHz and code 3, at tt, to
the 45 to 55 ps that the specification's tone_delay row sets for the
chip. On the model bench at tt it gave 46.29 ps for the sound part and
40.75 ps with the slip, so the slip fails it, and a third fault entry
with the same patch names that row. The entry on the trim row stays as
a listed miss in the pending list, because trimming out a cell slow or
fast by 12% is the trim's job. With the phase table of item 45 and the
model of item 46 the slip gives 1.24, 1.01 and 2.50 ps on the trim row
at tt, slow and fast (codes 6, 4 and 7), against 1.30, 1.59 and 1.38 ps
for the sound part, so it is still not caught there.

45. Fixed phase of the loop taken at tt only
--------------------------------------------

Items 27 and 42 traced the slow and fast trim misses to one term: the
loop's constant phase, solved at tt, while the peaking stages lead by
different amounts at the other corners. Solved the same way from each
corner's own rings and cell AC run at code 3, the phase is -3.174 rad at
slow, -2.710 at tt and -2.476 at fast, and it follows the state-0 ring
(2.651, 3.076 and 3.499 GHz), which holds no cell and so measures the
loop's own speed. The ring-law tables now hold the phase at those
three points, and the search reads it at the part's own state-0 ring at
code 3, linear between the points and held beyond them. With the
signoff sim of the `trimmed` bench on the working tree of this change
(extracted core), slow now keeps code 1 (1.56 ps step error, 2.96 ps
RMS, fit error 0.05 ps) and fast code 6 (1.35 ps, 1.05 ps, fit error
0.08 ps); tt is unchanged, because its state-0 ring is the tt point.
That is attempt 4 at slow (after the three of item 27) and attempt 2
at fast. The slow and fast corners are the tables' own calibration
points, so these runs show the search where its phase is exact; the
same runs' mismatch samples at slow and fast, whose state-0 rings lie
off the points, gave fit errors of 0.01 to 1.45 ps and step errors of
0.81 to 2.68 ps (seven samples at fast and six at slow finished before
the runs were stopped; those samples are not part of sign-off). The
gain spread at slow is unchanged at 2.34 dB, since it comes from the
cells (item 27). The clean-clone run of commit 5dce3c8 gave the same
figures at every corner.

The model's own trim search reads the same table at the model's own
state-0 ring, which item 46 follows.

46. Model's rings read low on the phase table
---------------------------------------------

With the loop stages at 1.8 times the next stage's swing (item 34) the
model's rings at tt, code 3 lay about 3% below the transistors' (2.9784
against 3.0760 GHz in state 0), so the model read its phase at -2.82
rad on the new table (item 45) instead of -2.71, its fitted step at
code 3 read 24.54 ps against 23.76 ps from its S21, and it kept code 3
with 2.49 ps of step error, where code 4 gives 1.30 ps. The ratio of
1.8 had been set to match the fitted step under the single tt phase,
and the table now reads the rings' level too. The attempts at tt,
each a signoff sim of the `model` bench on the working tree of this
change, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop model
     - Rings at code 3, states 0 and 3 (GHz)
     - Fitted step at code 3 (ps)
     - Chosen code, step error (ps)
   * - 1.8 times, loop fitted to 4.5 GHz
     - 2.9784, 2.4168
     - 24.54
     - 3, 2.49
   * - 3 times, loop fitted to 4.5 GHz
     - 3.0258, 2.4673
     - 23.31
     - 4, 1.30
   * - 3 times, loop fitted to 10 GHz (kept)
     - 3.0832, 2.4932
     - 23.67
     - 4, 1.30

The kept model's rings at code 3 lie within 0.6% of the transistors' in
every state at tt (3.0760 to 2.4828 GHz), 0.6 to 1.2% above them at
slow and 0.2 to 0.6% above them at fast, against 1.6 to 3.3% below them
before. At slow it keeps code 1 (1.59 ps) and at fast code 6 (1.38 ps),
as in the clean-clone run of commit 5dce3c8.

47. gm RL followed the supply through the bias core
---------------------------------------------------

`make review` on every code at tt, slow, fast and the six crossings
(commit fee0dbd, extracted core) gave gm RL from 0.836 to 1.139 of its
tt value at the same code, and a cell gain at 2 GHz from -1.65 to
+1.11 dB of tt; 52 of the 72 points missed the budget of plan section
4.1. XMB's drain followed pg, and so the supply (0.33 to 0.52 V of Vds
from 1.08 to 1.32 V). Attempt 1 closed the core through an NMOS
follower into XMC so that XMB could be cascoded; the follower left XMC
in triode and the core current ran from 581 to 953 uA over the supply
range. Attempt 2 cascoded XMB with a device gated from ng (XMK) under
a PMOS diode three times wider (commit 7ca7541). XMB's Vds then moved
by 10 mV over the supply range, but gm RL still ran from 0.853 to
1.127 of tt (48 of 72 points missed), and the cell tail at ss, 1.08 V,
85 C, code 0 fell from 0.156 to 0.148 V. A 1 um mirror cut the core's
own supply term from 6.5% to 5% but raised vbt by 12%, and a
self-cascoded reference raised every tail current, so neither was kept.
Runs with an ideal mirror and XMB's drain held at ng (diagnostics only)
moved the core current by 1.5% over the supply range while gm RL still
moved by -5 and +9%. The cause that remained was the cell tail: XMT
ran in triode (0.13 to 0.30 V of Vds against a saturation voltage of
0.23 to 0.35 V), so its current per unit of reference current ran from
26.3 at slow and hot to 36.3 at ss, 1.32 V, -40 C, against 32 at tt.

48. A replica reference needs room in the stack
-----------------------------------------------

A vbn reference below a replica pair device gated from vcm latched
vbn to vdd, because the vcm replica is itself biased from vbn. Fed from
a diode of its own, an exact tap-level replica removed the temperature
term (gm RL at slow and slow and hot within 1.06 to 1.065 on a short
schematic bench), but with the right current now forced at 1.08 V the
cell tail fell to 0.06 to 0.12 V (design review, finding 32). The room
had to come first. PMOS sources returning the equaliser's 0.4 mA from
vdd were sized first on paper and in one run: at 0.2 V of Vsd a 20 to
160 um PMOS gave 0.6 to 3.4 kohm of output resistance, against the
4 kohm (20 RL) needed, and 14 to 121 fF of drain on the tap, so they
were dropped. The pair at a lower density (20 um on 24 tail units, the
core's devices at the same density, the cross capacitors and Cx
refitted, the core redrawn) raised the cell tail at slow and hot, code
0 to 0.207 V for 3.4 fF more on the tap (commit c121ab3), with the cell
delay at tt within 0.8% of before and flat within 0.56 ps at every
code.

49. Tails made to follow the core, and lost under mismatch
---------------------------------------------------------

Commit 34d105c put the unit reference XMR at the cell tail's own Vds,
under a replica pair device held by the spare side of the vcm replica
load, ran that replica from a diode of its own (vbr) so it could not
latch, cascoded XMC, XMD and XME at one Vsd with a bias branch of their
own (XMX, XNX), and made about a quarter of Rb a 54 ohm rhigh segment
for the temperature term. A resistor-set cascode bias had left XMC at
0.09 V of Vsd (gm RL at tt fell to 0.83); equaliser and follower at the
pair's density put the equaliser tails in triode at slow, whose low
output resistance gave the equaliser a net negative conductance at DC
(fitted gm RL at slow, code 0, up by 17 to 27%); tail mirrors at
0.25 um did not help; the rhigh segment at 0.3 of Rb overshot at ff,
1.08 V, 85 C. `make review` on 34d105c gave gm RL within 0.984 to 1.142
of tt and a gain within -0.20 to +1.06 dB of tt, with 19 of 72 points
missed (ff, 1.08 V, -40 C at +3.2 to +3.8%; ss with fast passives at
+4.1 to +14%, where the rhigh segment moves 25% against rppd's 10% and
the equaliser's triode tails add a DC negative conductance; ss, 1.08 V,
85 C, code 0; ff, 1.08 V, 85 C, codes 0 and 1), and every tail kept at
least 0.156 V at slow and hot, code 0. Together with the loop of item
51 (cut to nine gain stages at 1.25 times the local bias, because the
cells' held gain at slow had put the slowest ring at 1.9868 GHz), the
`trimmed` bench gave step errors of 1.515, 1.725 and 1.383 ps, RMS
delay errors of 0.958, 2.387 and 0.819 ps and gain spreads of 0.642,
0.850 and 0.761 dB at tt, slow and fast, so the gain spread at slow was
met. Its eight mismatch samples at tt, however, gave step errors of
1.547 to 6.132 ps (five over 2.5 ps), RMS delay errors of 1.175 to
5.284 ps and gain spreads of 0.635 to 3.993 dB (five over 2 dB), where
the build of commit fee0dbd met the step and the gain spread in every
sample. The steps of one sample ran 25.5, 27.0 and 31.1 ps, with a fit
residual of 3.3 ps. Short AC runs of the chain under mismatch with
other seeds moved every cell's gain at 2 GHz together by -0.45 to
+0.40 dB from sample to sample. Scaling the reference branch (XRP, XMR)
and the replica reference (XMQ, XMRQ) by eight, splitting XRP into
eight instances, enlarging XMX and XNX, and splitting XMA and XMB into
single-finger instances each left that spread near 0.7 dB, so none of
those devices carries it; a core at twice the current with Rb halved
was mis-scaled and left gm RL at 0.69, and was not pursued. The cause
was not found in the time, and rows met before may not be given up, so
the bias, cell, equaliser, input stage and drawn core of commit
fee0dbd were restored and the loop of item 51 kept. The work stays on
its own branch for the next attempt, which should start from the
mismatch of the equaliser tails in triode and of the new core's
devices at their lower Rb.

50. Start-up figure of a core that never starts
-----------------------------------------------

The startup bench's runs from a 10 ns ramp and from zero current are
400 ns long, and a core that never starts there is printed as the rest
of the run, a lower bound under the 1000 ns limit. The worst of the
three runs is taken, and a core that never starts on the 10 us ramp
either gives about 10 us and fails, but a core that starts only on the
slow ramp would pass. This was seen with a cascoded core whose cascode
gate floated high while the core was off (1999 ns at slow until a
second start-up device pulled it down). settle_post.py was changed to
fail such a run, and the clean-clone run of commit 0b60827 then
counted the planted start-up fault as not caught, because sign-off
takes a bench that gives no value as an error and not as a failed row.
The change was undone. The runs from the 10 ns ramp and from zero
current are now 1100 ns long, beyond the limit, so a core that never
starts there gives a figure over 1000 ns and fails the row. On commit
f192fa3 with that change, `signoff sim` gave 121.6 ns at tt for the
sound part and 1998.7 and 1996.9 ns at tt and slow with the planted
start-up fault applied to a copy, at about four CPU minutes a corner
in place of about one and a half.

51. Ring slow to start at ss, 1.08 V
------------------------------------

Before the loop was changed, state 3 at slow took 6.12, 4.11 and
5.83 ns to reach full swing at codes 0, 3 and 7; at ss, 1.08 V, 85 C
codes 0 and 7 gave no ring in 10 ns and code 3 was still growing, and
at ss with fast passives no ring started at codes 0, 3 or 7. The
open-loop gain at code 3, state 3 was 4.55 at slow, 1.52 at slow and
hot and 0.93 at ss with fast passives (tools/loop_gain.py). A probe of
a running ring showed 9 to 18 mV on the tap line and 14 to 26 mV after
the limiter, so the limiter does not limit and the level is set by the
last stages and the injector, and the loop's local bias takes 1.8 to
2.1 ns after `test` to reach 90%. The attempts, each at slow, code 7,
state 3 (the window) and at ss with fast passives, code 0, state 3
(the start), are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop change
     - Slowest ring at slow (GHz)
     - Start at ss with fast passives (ns)
   * - Injector 12 um at 450 uA
     - 1.9762
     - 6.90
   * - Injector 16 or 24 um at 150 to 200 uA
     - 2.0021 to 1.9669
     - no ring
   * - Local bias 1.25 times
     - 2.0548
     - no ring
   * - Local bias 1.5 times, injector of 2 units
     - 2.0493
     - still growing at 10 ns
   * - Local bias 1.75 times
     - 2.0134
     - 4.69
   * - Local bias 2 times
     - 1.9702
     - 3.58
   * - Local bias 1.5 times, stage-1 load skew of 10%
     - 2.050
     - not full at 10 ns
   * - Local bias 1.5 times, injector 6 um
     - 2.0265
     - 4.74

More gain starts the ring sooner but drives it further into large
signal, where it runs below its small-signal frequency (2.19 against
2.00 GHz at slow and hot, code 7), so the start and the slow end of the
window trade against each other in this loop. With the last row,
tools/ring_start.py gave every ring at full swing within 4.74 ns of
`test` at every corner and crossing (every state at slow and hot and at
ss with fast passives, states 0 and 3 at the other seven), and the
slowest ring at ss, 1.08 V, 85 C was 1.99999 GHz, 12 kHz under the
window, at that crossing only. That loop was withdrawn (item 53).

52. Shorter ring runs and larger time steps
-------------------------------------------

At tt, code 3, a largest time step of 8 ps in place of 4 ps read the
rings 0.2 to 0.3% slow and moved the fitted step by 0.057 ps, for a
CPU saving of 16% (each accepted point took more Newton iterations),
so the step stays at 4 ps. Ring runs cut from 10 to 7 ns left fewer
than three periods at codes 4 and 5 in state 3 before the rings started
sooner. An 8 ns run moved the fitted steps at tt, codes 3 to 5, by at
most 0.011 ps on the records of commit fee0dbd, but it needs every ring
at full swing within 5 ns of `test`, so the runs stay at 10 ns with the
loop of commit fee0dbd (item 53). With the nine-stage loop of commit
b79ebb1 on the cells of commit f192fa3, every ring run of
`tools/ring_start.py` reached full swing within 3.52 ns at tt, slow,
fast and the six crossings, so from commit c265fc9 the ring runs are
8 ns and the divider check 46 ns long, and the ring-law tables were
rebuilt with them (their rings moved by under 0.01%).

53. Loop with gain to spare misreads parts under mismatch
--------------------------------------------------------

With the circuits of commit fee0dbd and the loop of item 51 (local
bias 1.5 times, injector 6 um on 2 units, 8 ns ring runs), `trimmed`
gave 1.034 ps of step error, 1.268 ps of RMS delay error and 0.653 dB
of gain spread at tt, and 1.708 ps, 2.416 ps and 2.249 dB at slow, but
its eight mismatch samples at tt gave step errors of 0.403 to 3.131 ps
(two over 2.5 ps, a row the loop of commit fee0dbd meets in every
sample) and RMS delay errors of 0.744 to 3.822 ps (four over 3 ps),
with fit residuals of 0.59 to 4.38 ps. The larger loop gain runs the
ring further into large signal, whose phase the ring law, fitted at
the three corners, follows less well once the cells differ. Rows met
before may not be given up, so the loop of commit fee0dbd and its
10 ns ring runs are kept, and the ring's start at the crossings stays
listed. The start and the fit have to be solved together, which is the
work of the fit judged out of sample (plan, section 5.1).

54. The held-gm core's own mismatch moved every cell together
-------------------------------------------------------------

The mismatch of item 49 was traced by switching the kit's per-device
mismatch off (`mm_ok=0`) in every device but one family, on the chain
at tt, code 3, over twelve seeds, and reading each cell's gain and
phase delay at 2 GHz from tap to tap. With the bias alone under
mismatch each cell's gain moved by 0.31 dB (one sigma) and the three
cells moved together, so the sum over the chain spread by 3.3 dB, as
much as with every device under mismatch. The input stage, the
equalisers, the followers, the capacitors and the rest of the chain
each gave 0.03 dB or less. These runs were made with a diagnostic
script that appends mm_ok=0 to the devices of the other families in a
copy of the netlists; it is not part of the project. Within the bias, XMA alone gave 0.24 dB, XMB
0.15 dB and the tail reference XMR 0.09 dB, against 0.09, 0.06 and
0.06 dB in the circuit of commit fee0dbd. The held-gm core runs its
devices at the pair's lower density on a smaller Rb (0.11 V across Rb
at 0.40 mA and code 3, against 0.16 V at 0.41 mA before, from operating
points at tt), so a Vt step between XMA and XMB is a larger share of
the voltage across Rb,
and the core sits nearer weak inversion, where gm follows the current
itself rather than its square root. The kit also draws the length and
width offsets once a device instance, whatever its finger count, so
scaling XMB's fingers had not averaged them (item 49).

The core and the tail reference were therefore built as four equal
units in parallel, each unit its own instance and Rb four units in
parallel (commit f192fa3). The core takes 1.6 mA at code 3 in place of
0.40 mA and every cell current is unchanged. The bias then gave
0.14 dB a cell (XMA 0.11, XMB 0.06, XMR 0.06 dB), and every device
0.14 to 0.15 dB, against 0.16 to 0.17 dB for the circuit of commit
fee0dbd. The figures at tt, slow and fast were those of commit 34d105c
(step errors 1.515, 1.725 and 1.383 ps, RMS delay errors 0.958, 2.387
and 0.820 ps, gain spreads 0.641, 0.850 and 0.762 dB), and the eight
mismatch samples at tt met every row, with step errors of 1.115 to
2.492 ps, RMS delay errors of 0.901 to 1.572 ps, gain spreads of 0.838
to 1.572 dB and fit errors of 0.14 to 1.14 ps (`signoff run --only
spec` on commit f192fa3), where commit 34d105c had missed the step in
five samples and the gain spread in five. The core's four units draw
1.6 mA, and the idle power is 32.59 mW against the 34 mW limit (29.62 mW
for the circuit of commit fee0dbd).

55. Model's rings spread wider than the nine-stage loop's
---------------------------------------------------------

The model's loop of item 46, eleven equal stages each at 3 times the
next stage's swing, was set for the loop of ten gain stages. On the
nine-stage loop of commit b79ebb1 its rings spread wider across the
states than the transistors' (3.1451 to 2.4792 GHz at tt, code 3,
against 3.1512 to 2.5025 GHz), so the tester's fit read its cell at
code 3 0.9 ps long at tt and 1.8 ps long at slow, and the search kept
code 0 at slow, where the chip keeps code 1 (2.872 ps on
`model_trim_step`). The ratio of 3 had also been set at tt, which the
rows judge.

Every fit below was judged at crossings only, by the cell delay that
the tester's fit reads from the rings at code 3 (offset table read at
the state-0 ring, as in the search), against 30.40 ps from the
transistors' rings at slow_hot and 22.75 ps at fast_cold. The attempts
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Loop model
     - slow_hot (ps)
     - fast_cold (ps)
   * - equal stages, ratio of 1.5 to 10 between stages
     - 33.67 to 34.81
     - 23.50 to 26.19
   * - one stage a node, first-order load fitted to 10 GHz, DC swings
     - 33.02
     - 24.38
   * - the same, fitted to 4.5 GHz
     - 31.56
     - 23.71
   * - one stage a node, two load factors fitted to 10 GHz, DC swings
     - 31.39
     - 23.77
   * - the same, a sharper steering law (exponents 3 to 6)
     - 31.33 to 31.34
     - 23.60 to 23.69
   * - the same, swings 2.4 times the DC fit
     - 30.79
     - 22.57
   * - the same, swings 1.6 times the DC fit (kept)
     - 30.99
     - 23.05

With a first-order load each stage misses its node ratio by 0.2 to 1.0
degrees near 3 GHz, and the twelve stages together put the loop 4 to
7 degrees short of the transistors' lag at 2.5 to 3 GHz at slow_hot,
which spreads the rings. The two load factors bring the loop within 0.7
degrees of the transistors' from 2 to 7 GHz and within 1.3 degrees at
10 GHz. The rest is large signal: driven
open-loop transients at slow_hot and slow_cold_high showed the
transistors' late gain stages lagging less under compression than the
model's with their DC swings, and the steering law's shape did not
change that. The swing ratio of 2.4 was fitted at slow_hot and
fast_cold. Its signoff sim of the `model` bench met the row at every
corner (1.985, 2.428 and 1.511 ps at tt, slow and fast), but kept code 2
at slow, and at slow_cold_high it read the cell 1.70 ps short, so the
ratio was fitted again over four crossings: slow_hot, fast_cold,
slow_cold_high (26.58 ps on transistors) and fast_hot_low (25.10 ps).
The least-squares ratio is 1.6, which reads +0.59, +0.30, -1.01 and
+0.51 ps off there. slow_cold_high, whose gain stages from gain6 on run
saturated, pulls against the other three, so no single ratio holds them
all within 0.5 ps.

With the kept model the signoff sim of the `model` bench read the
cell within 0.23 ps of the transistors' at every code that the search
counted, and kept code 4 at tt, code 1 at slow and code 6 at fast, as
the `trimmed` bench does on transistors (1.985, 1.769 and 1.511 ps on
`model_trim_step`). The agreement and untrimmed delay at tt stay at
0.328 and 46.996 ps, because the chain is unchanged.

56. Trimmed bench off the judged corners
----------------------------------------

`make crossings` on commit 355d11c ran the whole trimmed bench once at
each crossing. Three crossings met every trimmed row. At ff, 1.08 V,
85 C the fit read the step 2.04 ps long and kept code 3, where the
chain's steps are 21.6 to 24.3 ps (step error 3.37 ps, RMS delay error
4.96 ps). At ss with fast passives, 1.08 V, -40 C gm RL runs 8% over
tt, the gain spread is 2.73 dB and the fit again kept code 3 (step
error 3.39 ps, RMS delay error 4.95 ps). At ff with slow passives,
1.32 V, 85 C the RMS delay error is 3.86 ps. The first two are the
fit's error away from the points its phase table was made at, and the
second also the rhigh term of Rb, which moves 25% against rppd's 10% at
the resistor corners (item 49). No change was made in this work; the
misses are listed in the pending list for the fit judged out of sample
(plan, section 5.1).

57. Steps grew along the extracted chain
----------------------------------------

At code 3 the S21 steps at 2 GHz on the extracted chain were 22.80,
24.23 and 25.24 ps at tt, so each cell looked slower than the one
before it. The tap delays in every state and the admittance of every
tap with the source quiet showed three causes.

The throw's own source and drain stripes couple each tap to its own
line wire by 1.94 fF (Metal1 at 0.35 um, about 0.10 fF a um of throw
width), so an off throw fed the line signal into its tap, and in state k
every earlier tap took in the later signal. The stripes cannot be moved
apart, so the coupling is cancelled. In channel 1 of the drawn core each
tap now runs beside the other line wire for the same coupling: outp to
selp 1.944 fF and to seln 1.949 fF, outn to seln 1.946 fF and to selp
1.951 fF. The cancelling track costs line capacitance, so the line pole
in state 1 fell from 7.56 to 6.66 GHz at tt and from 5.29 to 4.65 GHz at
slow, and S21 at 2 GHz from -20.77 to -21.43 dB at tt (`make typ`).

Tap 0 loaded the line unlike a drawn tap. With its wiring copied from
the extraction it was still 22 fF and 233 uS a side short of a drawn
tap's admittance at 2 GHz. About 10 fF of that is the loop through a
drawn tap's own pair, whose gate-drain capacitance reflects the tap
before it, which the input pair, driven from the source, does not have.
Tap 0's devices now take the kit's post-layout setting, as the extracted
core's do, and 43.3 fF and 8.6 kohm across the pair bring its admittance
to a drawn tap's. They were fitted at tt, 1.2 V, 60 C, code 3, which no
sign-off run holds. The dummy core's tap, with no core after it, sat
52 fF a side below a drawn tap, which made the third cell 0.3 ps slower,
so a 52 fF MIM now stands for that core on each side.

The cancelling tracks raised the tap wiring from 19.9 and 21.9 fF to
24.1 and 26.4 fF on outp and outn, so C went from two 2.4 um units to
one 3.0 um unit (14.0 fF), which puts 25 ps between codes 3 and 4 at tt
again, and Cx from 3.28 to 3.35 um, which keeps codes 0 and 7 equally
flat at tt (0.48 and 0.41 ps, `make review` points).

The steps at 2 GHz before and after are given in the following table.
They come from the AC deck of the trimmed bench alone on the extracted
chain, on commits 7afb34e and 0fd4ad2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Steps before (ps)
     - Steps after (ps)
   * - tt
     - 0
     - 19.50, 20.84, 21.67
     - 21.17, 20.96, 20.95
   * - tt
     - 3
     - 22.80, 24.23, 25.24
     - 24.45, 24.41, 24.39
   * - tt
     - 7
     - 28.93, 30.25, 31.49
     - 30.18, 30.52, 30.46
   * - slow
     - 0
     - 22.19, 23.57, 24.74
     - 24.12, 23.77, 23.74
   * - slow
     - 3
     - 25.67, 27.06, 28.42
     - 27.54, 27.31, 27.26
   * - slow
     - 7
     - 32.50, 33.63, 35.22
     - 33.83, 33.93, 33.83
   * - fast
     - 0
     - 17.26, 18.64, 19.26
     - 18.76, 18.78, 18.78
   * - fast
     - 3
     - 20.19, 21.68, 22.46
     - 21.71, 21.88, 21.88
   * - fast
     - 7
     - 25.52, 27.03, 28.06
     - 26.79, 27.32, 27.31
   * - tt, 1.08 V, 85 C
     - 2
     - 23.35, 24.84, 26.00
     - 25.12, 25.28, 25.23

The widest spread left is 0.54 ps at fast, code 7, where the first step
is short. A drawn tap's capacitance grows with the code and at fast
faster than tap 0's fixed estimate does, by 7.5 fF at fast, code 7.
The cell slip of the planted fault now shortens the tone delay at tt
from 48.55 to 44.76 ps and the model's untrimmed delay from 48.85 to
45.18 ps (signoff sim of the tone and model benches on a patched copy),
so the model's row no longer catches it. The steps no longer start
short, which had kept the untrimmed delay near 47 ps.

58. Ring law built off the judged points
----------------------------------------

The ring-law tables of item 45 held the loop's constant phase at the
state-0 rings of tt, slow and fast, which sign-off judges, so the fit
agreed there by construction (item 56). `make ring-law` now builds
every table at points that sign-off does not judge. The cell section,
the code ratios and the line pole come from AC runs at tt, 1.26 V,
55 C. At eleven calibration points, tt at 1.14 and 1.26 V with -10 and
55 C and at 1.14 V, 85 C, and ss with slow passives and ff with fast
passives at three of those points each, the phase is solved for which
the tester's fit of the four rings at code 3 reads the chain's own S21
step. The law fitted to those phases is linear in the state-0 ring and
second order in the supply and temperature, which a tester sets and so
may read. The trimmed and model benches take both from the model
header. The rebuild took 41 CPU minutes (15.5 minutes on three
workers).

A study outside the project ran the rings, S21 and the cell at code 3
at 67 points and solved the phase at each: the eleven, 33 other points
of the five process and passive pairings, tt, slow and fast, the other
ten range ends, the two passive crossings and mismatch seeds 20001 to
20008 at tt. The worst fit error at code 3 against the S21 step
under each law, every law but the old table calibrated at the same
eleven points, is given in the following table (ps).

.. list-table::
   :header-rows: 1

   * - Law of the constant phase
     - tt, slow, fast
     - Range ends
     - Passive crossings
     - Seeds
   * - old table at tt, slow and fast
     - 0.26
     - 2.04
     - 1.68
     - 0.99
   * - one number (the loop's shape scaled in frequency)
     - 1.25
     - 1.93
     - 1.13
     - 1.56
   * - linear in the state-0 ring
     - 0.40
     - 1.54
     - 1.03
     - 1.58
   * - linear in the ring, supply and temperature
     - 0.26
     - 0.83
     - 1.38
     - 1.44
   * - the same, second order in supply and temperature (kept)
     - 0.16
     - 0.71
     - 1.51
     - 1.27
   * - linear in the ring spread, state 0 over state 3
     - 0.50
     - 0.66
     - 0.92
     - 0.67

A loop whose phase is one shape scaled in frequency and pinned by the
state-0 ring has the same ratio of group to phase delay at that ring in
every part, so its constant phase is one number. The solved phase runs
from -2.59 rad at slow to -1.91 rad at ff, 1.08 V, 85 C, so the loop is
not one shape scaled. The phase follows the transistors and the
passives alike, while the state-0 ring follows mostly the passives: ss
and ff with slow passives ring within 0.1 GHz of each other at the same
supply and temperature and differ by 0.24 rad. The law is therefore
fitted on the pairings that the corners use, and the passive crossings
keep their error (1.51 ps at ff with slow passives, 1.32 V, 85 C). Under
mismatch the phase runs from -2.32 to -2.69 rad while the state-0 ring
stays within 0.6% of tt, which no law in that ring can follow (seed
20008 reads 1.27 ps short, seed 20004 0.60 ps). The ring spread meets
the seeds better, because it follows the loop's group delay when the
cell is as expected, but it reads a cell 5% slower in a part with the
same loop as 0.11 ps slower in place of 1.22 ps, so a fit with it
measures the loop and not the cell, and it is not used. The range ends
missed by more than 0.5 ps are ff with fast passives at 1.32 V, -40 C
(0.71 ps short) and ss with slow passives at 1.08 V, 85 C (0.65 ps
long).

The signoff sim of the `trimmed` bench on commit 1a35a47 (extracted
core) gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Fitted step (ps)
     - S21 step (ps)
     - Step error (ps)
     - RMS delay error (ps)
   * - tt
     - 4
     - 24.914
     - 25.317
     - 1.515
     - 0.958
   * - slow
     - 2
     - 25.477
     - 25.692
     - 2.023
     - 2.062
   * - fast
     - 6
     - 25.120
     - 25.223
     - 1.383
     - 0.820
   * - tt, 1.08 V, 85 C
     - 2
     - 24.860
     - 24.730
     - 1.649
     - 1.668

At tt, 1.08 V, 85 C the search kept code 0 with the old table, where
the fit read 1.16 ps long. At slow the fit reads codes 1 and 2 0.17 and
0.22 ps short, so the search keeps code 2 where code 1 was nearer
(step error 1.725 ps with code 1). At tt the fit reads code 3 within
0.09 ps and code 4 0.40 ps short, because the trim changes the cell's
shape, which one section scaled by the code ratio does not follow. The
model bench on the same commit kept codes 4, 2 and 6 at tt, slow and
fast (1.985, 2.428 and 1.511 ps on `model_trim_step`). The mismatch
samples of `trimmed` were not run in that change. The tables were then
rebuilt on the chain of item 57 (commit c0afada), and
`tools/testmode_model.py` now passes each corner's supply and
temperature to the search.

59. Mismatch samples mixed four dice
------------------------------------

The `trimmed` bench held four copies of the chip in each ring run and
each S21 run, one copy a state. The kit's mismatch models draw every
device instance anew, in the order of the instances, so each copy was
another die, and a sample's four rings and four S21 states came from
four parts. The fit and the S21 step of a sample then mixed them. On
seed 20009 at tt (the chain and tables of commit 7afb34e) the four dice
read alone gave fit errors of +1.34, +0.11, -0.35 and -0.93 ps at code
5, and the mixture -1.90 ps, and their own gain spreads 1.06, 0.94,
1.06 and 1.82 dB against 2.03 dB for the mixture. A one-copy deck gives
the same die as the first copy of a four-copy deck (S21 within 1e-9,
the ring within 1 kHz), so every ring and S21 run now holds one copy,
and a sample is one die in every run. The nominal corners are
unchanged by this.

Read die by die, the fit error under mismatch comes from the loop's
own current chain, the single test-mode unit reference XMH and the
local mirror XM3 to XM6, which move every loop stage's current
together. That tilts the loop's phase line (constant phase up, T0
down), about 0.08 ps of fit error for 1% of loop current, while the
state-0 ring moves by 0.04%, so no law in that ring can follow it. The
cells, equalisers, throws, loads and capacitors moved the fit by
0.04 ps or less. The bias core and the tail reference move every cell's
gm together, up to 0.25 dB a cell in one die, which gives that die
1.7 dB of gain spread and about 0.3 ps of fit error through the cell's
shape. These were found with the kit's mismatch switched on one device
family at a time in a copy of the kit's models in which every device
still draws its value, so the other devices keep their draws (switching
mm_ok off skips a draw and shifts every later device's value), on
seeds 20009 and 20008. The copy and its scripts are not part of the
project.

60. Trim range short at ss, 1.08 V, 85 C
----------------------------------------

At ss with slow passives, 1.08 V, 85 C the trimmed bench chose code 0
and still read steps of 26.66, 26.47 and 26.39 ps (RMS delay error
3.234 ps), because code 0 was 0.918 of code 3 there against 0.858 at
tt. Two causes were found, each by a run of the S21 deck of the
trimmed bench alone at that point, on the extracted core of commit
1bb1b77 with one change at a time.

The load switches took 0.21 of their branch at tt and 0.25 at that
point, so every branch weight fell by 6% and code 0 kept a higher RL.
The switch share was read from the operating point of the chain at
code 0. The bias switches lost their overdrive too, but that lowered
the core current at code 0 and helped. With the bias switches three
times wider, code 0 went from 26.51 to 27.31 ps at that point and
from 21.03 to 20.99 ps at tt. At that point the extra current
of code 0 lengthens it, because the cell tails run near triode (0.160 V
at code 0) and gm RL and gx RL of the cell rose to 1.069 and 0.824
against 1.036 and 0.696 at tt (`benches/cell_ac.sp`, tap 1 to tap 2).

Load switches three times wider, with the branch resistors lengthened
to keep the weights at tt, brought code 0 to 26.05 ps at that point.
They were drawn and then given up, because an off branch leaves the
switch's junction and overlap behind its resistor, and the loss of that
stub grows with the square of the switch width. The gain spread at tt
rose from 0.62 to 1.18 dB at code 4 and from 1.57 to 3.14 dB at code 7,
and code 7 grew 1.7% at tt.

The load switches are now 1.5 times wider (0.14 of the branch at tt)
and the bias switches half as wide (about 0.4 of the branch), each
branch resistor refitted so that every weight at tt is unchanged. A
drawn tap's branch ends carry 1.2 to 3.05 fF of wiring, which tap 0
did not have, so the first step at fast, code 7, ran 0.63 ps short of
the others. Tap 0's load now carries that wiring, and its ground load
fell from 43.3 to 40.3 fF by the wiring behind the two off branches at
code 3. The drawn core grew from 99.72 to 104.53 um in height.

The steps at 2 GHz, RMS delay error and gain spread before and after
are given in the following table. They come from the S21 deck of the
trimmed bench alone on the extracted core, on commit 1bb1b77 and on
this change.

.. list-table::
   :header-rows: 1

   * - Point
     - Code
     - Steps before (ps)
     - RMS, gain spread before
     - Steps after (ps)
     - RMS, gain spread after
   * - ss, 1.08 V, 85 C
     - 0
     - 26.66, 26.47, 26.39
     - 3.23 ps, 1.33 dB
     - 25.99, 25.94, 25.87
     - 1.85 ps, 0.77 dB
   * - ss, 1.08 V, 85 C
     - 1
     - 27.42, 27.25, 27.17
     - 4.82 ps, 1.23 dB
     - 26.91, 26.84, 26.77
     - 3.88 ps, 1.00 dB
   * - tt
     - 0
     - 21.17, 20.96, 20.95
     - 8.11 ps, 0.66 dB
     - 20.98, 20.92, 20.91
     - 8.25 ps, 0.60 dB
   * - tt
     - 3
     - 24.45, 24.41, 24.39
     - 1.43 ps, 0.65 dB
     - 24.60, 24.59, 24.56
     - 1.22 ps, 0.60 dB
   * - tt
     - 7
     - 30.18, 30.52, 30.46
     - 10.34 ps, 1.57 dB
     - 30.74, 30.95, 30.90
     - 12.22 ps, 1.97 dB
   * - fast
     - 7
     - 26.79, 27.32, 27.31
     - 4.92 ps, 0.93 dB
     - 27.37, 27.81, 27.79
     - 6.63 ps, 1.27 dB
   * - ff, 1.32 V, -40 C
     - 7
     - 26.86, 27.49, 27.49
     - 5.14 ps, 1.43 dB
     - 27.44, 27.98, 27.98
     - 6.86 ps, 1.38 dB

At tt the steps between codes now run from 5.0 to 6.2% and the trim
spans 0.838 to 1.234 of 25 ps. The cell's gm RL at tt stays at 1.034,
1.038 and 1.030 at codes 0, 3 and 7 (1.036, 1.040 and 1.033 before),
and at ss, 1.08 V, 85 C, code 0 it fell to 1.037. The gain spread grew
by 0.4 dB at code 7 at tt, where the larger switches leave more stub.
`signoff run signoff/core.toml` passed with the core at 24.49 ps at
code 3 (tt), 24.88 ps at code 1 (slow) and 24.57 ps at code 5 (fast).
The search, the ring-law tables and the mismatch samples were not run
in this change. The cell's own flatness was not run either, and a later
run of the `make review` points at tt on commit 2cd8409 shows what the
stubs cost there: the delay from 1 to 3 GHz spreads by 0.68, 0.73 and
1.53 ps at codes 5 to 7 against the 0.6 ps budget (0.41 ps at code 7
after item 57), and the gain falls 0.30 to 0.41 dB below its 2 GHz
value at those codes. The trimmed rows, judged at the kept codes, still
meet at every corner and range end, and the budget miss stands in
`signoff/pending`.

61. Fit under mismatch read the loop's current
----------------------------------------------

The `trimmed` bench on commit 3e64329 with the kit's mismatch models at
tt, seed 20002, kept code 5 and read its step as 25.657 ps where S21
gives 27.324 ps (fit error 1.667 ps, residual 0.647 ps, step error
2.567 ps, RMS delay error 4.295 ps). The constant phase that makes the
fit read the S21 step in that die is -2.694 rad, and the law gives
-2.346 rad at its state-0 ring of 3.150 GHz.

The die was taken apart with the kit's mismatch switched on one block
or device group at a time, by the method of item 59. Every device of a
copy of the kit's models still draws its value, and the draw is scaled
by a factor of the instance, so the other devices keep their draws.
The copy with every factor at one gives the sample's rings and S21 step
exactly. The shifts of the fitted and S21 steps at code 5 against the
die with every factor at zero (fitted 26.875 ps, S21 27.173 ps) are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Mismatch switched on
     - Fitted step (ps)
     - S21 step (ps)
   * - every device
     - -1.218
     - +0.151
   * - the loop
     - -0.878
     - 0
   * - loop, gain-stage loads (stage 1 alone)
     - -0.394 (-0.193)
     - 0
   * - loop, injector
     - -0.190
     - 0
   * - loop, gain-stage pairs, tails and degeneration
     - -0.060, -0.028, +0.028
     - 0
   * - loop, limiter, local mirror, drive and ring buffer
     - +0.043, -0.022, -0.012, -0.001
     - 0
   * - test-mode bias (XMH alone)
     - -0.456 (-0.452)
     - 0
   * - constant-gm core
     - -0.212
     - +0.063
   * - cell bias and replica
     - -0.053, -0.016
     - +0.049, +0.010
   * - cores (cells, equalisers, throws), input stage
     - +0.021, +0.018
     - +0.025, +0.002
   * - selector and buffer, divider
     - 0.000, 0.000
     - 0.000, 0

The gain stages run limited, and their phase across the ring band
follows their current. On the nominal die at tt, code 5, 5% more vbt
current lengthens the fitted step by 0.44 ps and 5% less shortens it by
0.42 ps, while the state-0 ring moves by 0.2% and S21 not at all. The
nine gain-stage tails alone give 0.42 ps for 5%, the injector tail
0.13 ps and the limiter and drive tails 0.07 ps. The law in the
state-0 ring follows 0.004 rad of the 0.09 rad that 5% of current
moves, which is item 59's finding in another form. In seed 20002 the
single 2u/0.5u unit reference XMH is worth 0.45 ps, about 5% of loop
current by that slope. The 3% long load of stage 1, which starts the ring, is a
standing offset, so the loop's phase follows the stage-1 load mismatch
to first order. With equal loads that group gives -0.078 ps in place of
-0.193 ps. The core moves vbt through XMF and the cells' gm together,
so the two steps part by 0.28 ps. The cells, equalisers, throws and the
rest of the chain move the fit by 0.02 ps or less.

Two mends were tried in the loop and the test-mode bias, with the
ring-law tables of commit c0afada left as they were. Attempt 1 built
XMH and every device of the test-mode bias from four units (m=4), so
vbt carries 0.21 mA and the loop's XM3 takes it one to one, with the
loop's currents unchanged. Attempt 2 added to it equal loads in stage 1
and a 13 fF MIM on gain1p for the start. Their figures are given in
the following table, from the `trimmed` bench at tt (tools/crossings.py
trimmed_bench) on the working tree of commit 1bb1b77 with each change,
and the slowest ring from one ring run at slow, code 7, state 3.

.. list-table::
   :header-rows: 1

   * - Die
     - Before: code, fit error, residual (ps)
     - Attempt 1
     - Attempt 2
   * - seed 20002
     - 5, 1.667, 0.647
     - 4, 1.392, 0.621
     - 4, 0.880, 0.593
   * - seed 20001
     - 4, 0.53, 0.49
     - 3, 0.023, 0.396
     - 3, 0.620, 0.385
   * - seed 20006
     - 4, 0.614, 0.666
     - 4, 0.646, 0.666
     - 4, 0.782, 0.660
   * - nominal
     - 4, 0.397, 0.454
     - 4, 0.337, 0.442
     - 3, 0.219, 0.391
   * - slowest ring at slow (GHz)
     - 2.0668
     - 2.0650
     - 2.0389

The figures before are those of commit 3e64329 for seeds 20001 and
20002 and of commit 1bb1b77 for the others, on the same circuit.
Attempt 1 cuts the XMH term to -0.175 ps and brings seed 20002 to code
4, with a step error of 1.003 ps and an RMS delay error of 1.630 ps,
but its fit error stays above 1 ps, seed 20006 reads 0.03 ps worse and
the slowest ring falls by 1.8 MHz. Attempt 2's MIM slows every ring by
about 1.6%, so the slowest ring at slow falls to 2.039 GHz. With the
tables unchanged the fit then reads every die about 0.5 ps longer (the
nominal die reads 0.22 ps long at code 3 where it read 0.40 ps short
at code 4), so its lower error in seed 20002 is that shift and not a
cure, and seeds 20001 and 20006 read 0.62 and 0.78 ps. Attempt 1 is
kept, because it removes the largest single term without moving the
loop's currents, and attempt 2 is not. The ring-law tables were then
rebuilt on it and the sixteen samples run again (the trim record,
README section 11). The loop's phase still
moves about 0.085 ps of fitted step for 1% of gain-stage current, and
that current is set by the core, XMF, XMH, the local mirror and every
tail, so a cure must make the gain stages' phase insensitive to their
current or give the tester a reading of it. The copy of the models
and the scripts are not part of the project.

62. Start-up fault's run stopped at fast
----------------------------------------

The sign-off run of commit 2cd8409 (`signoff run signoff/mestau.toml`)
did not count the planted start-up fault as caught. With the start-up
gates tied off, the second transient of the `startup` bench, the 10 us
ramp, stopped at fast with "Timestep too small" at its first time
point, so the row gave no value there, and a row without a value is an
error and not a failure. The second chip of the bench has its supply up
from time zero in that run too, and its first step, set by the 10 ns
print step, was too long for that jump. The print step of the second
run is now 100 ps, as in the first. The patched copy then gave 1990.5,
1997.4 and 841.2 ns at tt, slow and fast, and the sound part 121, 154.9
and 103.6 ns (signoff sim of `startup` on a patched copy and on the
tree).

The same sign-off run also showed that the planted cell slip is caught
by no row any more. The even steps of items 57 and 60 raised the
untrimmed tone delay at tt to 49.22 ps and the model's to 49.18 ps, and
with the slip they are 45.43 and 45.50 ps, inside 45 to 55 ps. The
three fault entries of the slip stand in `signoff/pending` as listed
misses.


63. Test ring did not start at ss with fast passives, 1.08 V, 85 C
------------------------------------------------------------------

The crossing runs took passives against transistors at ss with fast
passives, 1.08 V, -40 C and at ff with slow passives, 1.32 V, 85 C
only. At ss with fast passives, 1.08 V and 85 C the open loop's gain at
its ring frequency was 0.678 to 0.763 at code 0 (`tools/loop_gain.py`
on commit 9d78c16's circuit), no ring started in 46 ns and the divider
ran free, so the part could not be trimmed there (`make crossing-rings`
and the ring_crossing bench on that circuit, doc/crossing_rings.rst of
commit 2064184).

Every tail of the loop was one 1u/0.2u unit for each share of the
local diode's current, and the diode's Vdsat was 0.28 V at that point.
The pairs left 0.13 to 0.17 V below them, so the tails ran in triode
and the stage currents were set by the headroom and not by the bias:
0.26 mA a side where the bias asked 0.43 mA. A gain stage gave 1.30 at
3 GHz there against 1.72 at tt. With rppd at its fast corner the loads
fall 10% while the currents hardly rise, and the loop gain fell by 2.5
times against slow passives at the same point, and by 2.6 times against
-40 C.

The ring frequency falls as the loop gain rises, because the stages
that run in large signal lose the phase lead of their degeneration. A
mend must therefore raise the gain at this point and not at ss or ff
with slow passives at 1.08 V, where the slowest rings sit near 2 GHz
(2.047 GHz at ff with slow passives, 1.08 V, 85 C, code 7, state 3, on
commit 9d78c16). The trials below ran `tools/loop_gain.py --loop` on
copies of ttd_loop.sp and the trimmed bench's ring deck, 10 ns, on the
same copies (the scripts are not part of the project). Each row gives
the lowest loop gain at ss with fast passives, 1.08 V, 85 C, code 0,
and the ring at code 7, state 3 at the three slowest points.

.. list-table::
   :header-rows: 1

   * - Trial
     - Loop gain
     - ss, typical passives, 1.08 V, 85 C (GHz)
     - ff, slow passives, 1.08 V, 85 C (GHz)
     - slow (GHz)
   * - commit 9d78c16
     - 0.678
     - 2.149
     - 2.046
     - 2.051
   * - 1: tails four times wider, rsil for 40% of each gain-stage load
     - 1.379
     - 1.991
     - not run
     - 2.087
   * - 2: tails eight times wider, diode ten times the mirror, drive
       pair 12 um, ring buffer 8 um, rsil for 20% of each load
     - 1.615
     - 2.138
     - 1.963
     - 2.106
   * - 3: as trial 2 with no rsil and a 10 um drive pair
     - 1.330
     - 2.199
     - 2.029
     - 2.068

The rsil's positive TC raised the gain at 85 C and lowered it at
-40 C, which sped up the cold ring at slow, but it slowed the hot rings,
and trial 2 put the one with slow passives on ff below 2 GHz. The
trials ran ss at 1.08 V and 85 C with typical passives; with slow
passives (slow_hot) the kept loop rings at 2.034 GHz at code 7, state 3
(tools/ring_start.py on commit 38950be). More local current
(three times the mirror), a wider injector pair, a larger limiter MIM
or a wider limiter pair each raised the gain at the cost of 20 to 40
MHz at slow. Degeneration in rhigh lowered the gain at this point, and
a load 10% long in stage 1 for a larger start step cost gain at
balance. Eight gain stages in place of nine gained 50 MHz and lost 30%
of the gain.

Trial 3 is kept. Its tails stay near saturation, so the stage currents
follow the bias, and the diode's larger current settles the bias line,
with its eight times wider tail gates, within 2.5 ns of test at slow.
The narrower drive and ring-buffer pairs take load off the last stages,
which run in large signal. The ring-law tables were rebuilt on it.

The first ring-law rebuild on trial 3 gave code 1 a scale of 0.922
against 0.897 on commit 9d78c16, with its cell 0.6 ps slower. In the
cell bench at tt, 1.26 V, 55 C and code 1 the whole circuit's bias had
settled under gmin stepping on a false point with about 7% less
current (its cascode bias at 0.347 V where the lone bias of the same
bench sits at 0.296 V). A transient from that point returns to 0.296 V
within 300 ns, so it is no state of the chip, and only the larger
matrix of the new loop led the solver there. The bench now gives the
bias node sets near its own point, and the tables were built again.

64. Trim missed at -40 C on the loop with wider tails
-----------------------------------------------------

The trim record was run again on the circuit of commit cbac417, the loop of item 63
with every tail eight units a share. Three range ends that met every
trimmed row on the loop of commit 2cd8409 now miss, and so does the
search at 1.2 V and 27 C on ff with fast passives, which the record
runs for its held-code table. At each of the three ends the search
keeps a code one step from the one kept on the old loop, because the fit
reads the step short or long there. The figures are given in the
following table (`make trim-record`).

.. list-table::
   :header-rows: 1

   * - Point
     - Code, commit 2cd8409
     - Fit error, commit 2cd8409 (ps)
     - Code, commit cbac417
     - Fit error, commit cbac417 (ps)
     - Missed, commit cbac417
   * - tt, 1.32 V, -40 C
     - 4
     - 0.809
     - 5
     - 1.743
     - RMS 4.666 ps
   * - ff, fast passives, 1.08 V, -40 C
     - 5
     - 0.287
     - 4
     - 0.536
     - RMS 3.512 ps
   * - ff, fast passives, 1.32 V, -40 C
     - 6
     - 1.174
     - 7
     - 3.245
     - step 2.979 ps, RMS 6.856 ps, fit 3.245 ps
   * - ff, fast passives, 1.2 V, 27 C
     - not run
     - not run
     - 6
     - 0.548
     - RMS 3.143 ps

The three ends are at -40 C, 30 C below the coldest of the ring law's
calibration points, so the law's temperature terms are read there by
extrapolation, and on the new loop that read is further off. At ff
with fast passives, 1.32 V, -40 C the fit read code 3 at 19.70 ps, so
the search went straight to code 7, whose fitted 24.56 ps left no longer
neighbour to try. At tt, 1.32 V, -40 C codes 4 and 5 were fitted at
23.93 and 25.54 ps, and at ff with fast passives, 1.08 V, -40 C codes 4
and 5 at 24.14 and 25.86 ps, 0.857 and 0.863 ps either side of 25 ps.
At ff with fast passives, 1.2 V, 27 C, inside the calibration span,
codes 5 and 6 were fitted at 24.30 and 25.59 ps, so a fit error of
0.55 ps was enough to keep code 6. Held at code 6, the end at 1.32 V,
-40 C meets every row (RMS 2.972 ps), so the chain can be trimmed there
and the miss is the search's.

No mend was made in this work, which changed only the documents. The
misses stand in `signoff/pending` as trim_record_misses, and the
datasheet names each condition in its operating conditions.

65. Fit read the step short at the cold ends, off its calibration span
----------------------------------------------------------------------

After trim at tt, 1.32 V, -40 C and at ff with fast passives, 1.32 V and
1.08 V, -40 C the search kept a code whose S21 steps missed (item 64).
The law of the fixed path's constant phase was fitted at eleven points
between 1.14 and 1.26 V and -10 and 85 C, so every range end was read
outside the points in supply, and every -40 C end 30 C beyond them in
temperature, where the law's supply-by-temperature term is its largest.
At code 3 that read put the fitted step 1.46 ps short at tt, 1.32 V, -40
C and 2.28 ps short at ff with fast passives, 1.32 V, -40 C. The phase's
slope in supply also differs by process. From 1.08 to 1.32 V at -10 C it
rises by 0.27 rad on ss with slow passives, by 0.13 rad on tt and falls
by 0.06 rad on ff with fast passives, which a law linear in the ring
cannot follow.

A study outside the project ran the rings and S21 at code 3 at the 75
points of the grid of tt, ss with slow passives and ff with fast
passives (1.08 to 1.32 V in 0.06 V steps, -40, -10, 27, 55 and 85 C) and
at ten crossings of passives against transistors, and solved the phase
at each with the calibration step of `tools/ring_law.py`. Laws were
fitted to sets of points that sign-off does not judge and judged by how
well they read the other such points. The kept law is second order in
the state-0 ring, the supply and the temperature, fitted at 21 points:
on each of the three pairings the low and high supply at -10 and 55 C
and 1.2 V at -40, -10 and 85 C. It was the smallest set tried that read
every other non-judged grid point within 0.3 ps. Sets of four points a
pairing left the law's terms nearly dependent and read some other points
up to 17 ps off. The worst fit error at code 3 against the S21 step
under the old and the new law is given in the following table (ps).

.. list-table::
   :header-rows: 1

   * - Points
     - Old law
     - New law
   * - tt, slow and fast
     - 1.16
     - 0.19
   * - the other ten range ends
     - 2.28
     - 0.48
   * - the 41 other grid points, none a calibration point
     - 1.58
     - 0.28
   * - ten crossings of passives against transistors
     - 2.93
     - 2.29

The crossings of passives keep most of their error, because the phase
follows the transistors while the state-0 ring follows the passives as
well (item 58). The calibration points and their residuals are listed in
the ring-law tables.

The trimmed rows after the mend are given in the following table (`make
trim-record` and the crossings run on commit fc658cc, the rows
delay_step_cold_high to fit_agreement_cold_low in the sign-off run of
the same commit).

.. list-table::
   :header-rows: 1

   * - Point
     - Code before
     - Code now
     - Step error (ps)
     - RMS delay error (ps)
     - Fit error (ps)
   * - tt, 1.32 V, -40 C
     - 5
     - 4
     - 0.699
     - 1.189
     - 0.239
   * - ff, fast passives, 1.32 V, -40 C
     - 7
     - 5
     - 0.641
     - 2.136
     - 0.153
   * - ff, fast passives, 1.08 V, -40 C
     - 4
     - 5
     - 0.215
     - 1.490
     - 0.167
   * - ff, slow passives, 1.32 V, 85 C
     - 0
     - 1
     - 1.051
     - 2.438
     - 1.247
   * - ff, fast passives, 1.2 V, 27 C
     - 6
     - 6
     - 1.276
     - 3.143
     - 0.570

Every range end, every crossing run and every sample meets every trimmed
row. At ff with fast passives, 1.2 V, 27 C the miss remains. The law
reads the step there 0.21 ps short at code 3, while the fit at code 6
reads it 0.57 ps short, and code 5 fitted 0.72 ps under 25 ps, so code 6
is kept. The law is taken at code 3 and held for every code, so an error
that grows with the code is not followed. S21 was not run at code 5
there, so whether that code meets is not known. The miss stands in
`signoff/pending` as trim_record_misses.