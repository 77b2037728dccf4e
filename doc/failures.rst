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
The line now carries 1.5 pF, which also holds it through supply steps.
The core then stays off without the start-up device (1994 ns and more
in `startup`) and starts within 13 ns with it.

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
