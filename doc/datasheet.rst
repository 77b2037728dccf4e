..
   ----------------------------------------------------------------------
   datasheet.rst  Datasheet of the mestau true-time delay
   ----------------------------------------------------------------------

mestau 2-bit true-time delay
============================

1 Description
-------------

mestau delays a differential RF signal by 0, 25, 50 or 75 ps, flat from
1 to 3 GHz, in one element channel of a wideband phased-array receiver
on IHP SG13G2. Three identical Gm-C first-order all-pass cells are
cascaded behind a terminated input stage, and a single-pole four-throw
selector of transmission gates taps the chain after zero to three cells
onto a shared line, which a source follower drives into 100 ohm. Each
tap carries a delay equaliser, a cross-coupled pair with a MIM between
its split sources, which cancels part of the tap's own capacitance and
keeps the cell delay flat across the band. A constant-gm bias holds
gm RL of every cell fixed over process, supply and temperature, and a
3-bit trim scales every load and the bias resistor together, which moves
the cell delay at 2 GHz from 0.86 to 1.27 of its code-3 value at tt.

In test mode the chain is closed into an inverting ring through a
limiter, nine source-degenerated CML stages and an injector into tap 0.
The ring is divided by 16 in CML, and a counter in the 100 MHz clock
domain counts the divided ring over 1024 clock cycles and shifts out a
14-bit word. A tester fits the cell time constant and the loop's fixed
delay to the four ring frequencies, computes the delay step at 2 GHz
and picks the trim code (section 7).

The block diagram below shows the signal path, the test loop and the
bias.

::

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
                           |        | buffer SF |---> outp/outn, 100 ohm
                           |        +-----------+
                           | injector     | (test only)
                           +------<--- limiter, nine CML stages --> CML /16 ---> div_out ---> counter
     state[1:0] --> decoder --> sw0..sw3         trim[2:0] --> bias --> vbn, vbt, vcm, loads

2 Pins
------

The pins of the analog block (`mestau`) are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - RF input, 100 ohm differential termination to an internal common mode
   * - outp, outn
     - output
     - RF output, source followers into 100 ohm differential
   * - state0, state1
     - input
     - delay state, 0 to 3 cells, CMOS levels
   * - trim0, trim1, trim2
     - input
     - trim code, CMOS levels
   * - test
     - input
     - test mode, high closes the ring and powers the loop and divider
   * - div_out
     - output
     - ring divided by 16, CMOS level, low with test low
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

The pins of the counter (`ttd_counter`) are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 100 MHz tester clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - starts a count, sampled in the clk domain
   * - ring
     - input
     - divided ring from div_out
   * - sdo
     - output
     - 14-bit word, MSB first
   * - frame
     - output
     - high for the 14 cycles of the word
   * - busy
     - output
     - high from start to the end of the frame

3 Operating conditions
----------------------

The conditions under which every figure of section 4 holds are given in
the following table. The sign-off corners are tt (1.2 V, 27 C), slow
(ss with rppd, MIM and HBT at their slow corner, 1.08 V, -40 C) and fast
(ff with fast passives, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - band
     - 1 to 3 GHz
   * - source
     - 100 ohm differential, AC coupled
   * - load
     - 100 ohm differential and 100 fF a side
   * - trim and state pins
     - static during a measurement, driven through 1 kohm

4 Performance
-------------

Every row of the specification and every row of the project's own is
given in the following table, at the three sign-off corners. The source
column says what was simulated: extracted for the whole transistor
circuit with the drawn core's extracted netlist and every other block
from its schematic with junction areas and estimated wire loads, model
for the Verilog-A model fitted at the same corner, RTL for the counter
in Icarus, and routed for the counter's routed layout with its
extracted wiring. The mismatch rows give the worst of eight fixed-seed
samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Worst
     - Where
     - Source
     - State
   * - delay_step
     - <= 2.5 ps
     - 1.515
     - 1.725
     - 1.383
     - 1.725 ps
     - slow
     - extracted
     - met
   * - rms_delay_error
     - <= 3 ps
     - 0.958
     - 2.387
     - 0.82
     - 2.387 ps
     - slow
     - extracted
     - met
   * - gain_spread
     - <= 2 dB
     - 0.641
     - 0.85
     - 0.762
     - 0.85 dB
     - slow
     - extracted
     - met
   * - input_p1db
     - >= -12 dBm
     - -2.997
     - -4.977
     - -1.049
     - -4.977 dBm
     - slow
     - extracted
     - met
   * - fit_agreement
     - <= 2 ps
     - 0.086
     - 0.119
     - 0.008
     - 0.119 ps
     - slow
     - extracted
     - met
   * - idle_power
     - <= 34 mW
     - 32.59
     -
     -
     - 32.59 mW
     - tt
     - extracted
     - met
   * - model_agreement
     - <= 1 ps
     - 0.328
     -
     -
     - 0.328 ps
     - tt
     - model
     - met
   * - delay_step_mc
     - <= 2.5 ps
     -
     -
     -
     - 2.492 ps
     - tt sample 6
     - extracted
     - met
   * - rms_delay_error_mc
     - <= 3 ps
     -
     -
     -
     - 1.572 ps
     - tt sample 2
     - extracted
     - met
   * - gain_spread_mc
     - <= 2 dB
     -
     -
     -
     - 1.572 dB
     - tt sample 7
     - extracted
     - met
   * - tone_delay
     - >= 45 and <= 55 ps
     - 46.77
     -
     -
     - 46.77 ps
     - tt
     - extracted
     - met
   * - tone_steps
     - <= 10 ps
     - 2.568
     - 2.588
     - 4.881
     - 4.881 ps
     - fast
     - extracted
     - met
   * - bias_startup
     - <= 1000 ns
     - 121.6
     - 156.5
     - 103.8
     - 156.5 ns
     - slow
     - extracted
     - met
   * - bias_stability
     - <= 200 ns
     - 5.732
     - 35.48
     - 4.152
     - 35.48 ns
     - slow
     - extracted
     - met
   * - counter_bench
     - <= 0
     - 0
     -
     -
     - 0
     - tt
     - RTL
     - met
   * - counter_reset
     - <= 0
     - 0
     -
     -
     - 0
     - tt
     - RTL
     - met
   * - counter_setup_slack
     - >= 0 ns
     - 0.1942
     -
     -
     - 0.1942 ns
     - tt
     - routed
     - met
   * - counter_hold_slack
     - >= 0 ns
     - 0.1252
     -
     -
     - 0.1252 ns
     - tt
     - routed
     - met
   * - counter_route
     - <= 0
     - 0
     -
     -
     - 0
     - tt
     - routed
     - met
   * - ring_fastest
     - <= 5 GHz
     - 3.191
     - 2.745
     - 3.638
     - 3.638 GHz
     - fast
     - extracted
     - met
   * - ring_slowest
     - >= 2 GHz
     - 2.36
     - 2.073
     - 2.633
     - 2.073 GHz
     - slow
     - extracted
     - met
   * - divider_count
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - tt
     - extracted
     - met
   * - tap_decay
     - <= 400 ps
     - 277.5
     - 307.5
     - 251.5
     - 307.5 ps
     - slow
     - extracted
     - met
   * - rms_delay_error_tight
     - <= 1.5 ps
     - 0.958
     - 2.387
     - 0.82
     - 2.387 ps
     - slow
     - extracted
     - stretch, missed
   * - rms_delay_error_4ghz
     - <= 3 ps
     - 0.958
     - 2.387
     - 1.148
     - 2.387 ps
     - slow
     - extracted
     - stretch, met
   * - midway_rms_delay_error
     - <= 3 ps
     - 1.181
     -
     -
     - 1.181 ps
     - tt
     - extracted
     - met
   * - model_trim_step
     - <= 2.5 ps
     - 1.985
     - 1.769
     - 1.511
     - 1.985 ps
     - tt
     - model
     - met
   * - model_untrimmed_delay
     - >= 45 and <= 55 ps
     - 47
     -
     -
     - 47 ps
     - tt
     - model
     - met

Generated by tools/results_table.py from the sign-off run of .ci/run on a clean clone of commit 7c021dc with an empty HOME.

Every row is met but the stretch row rms_delay_error_tight, 2.387 ps
at slow against 1.5 ps. The cells hold gm RL across the corners, so the
gain spread at slow is 0.85 dB, and the constant-gm core and the tail
reference are four units in parallel, so every mismatch sample meets
the step, RMS and gain-spread rows. The fit agrees with S21 within
0.12 ps at every corner; slow and fast are the points its phase table
was made at (section 7).

5 Chip response
---------------

The chip's absolute delay and gain from the source to the 100 ohm load
at the trimmed code of each corner are given in the following table,
from the sign-off run of `.ci/run` on a clean clone of commit 7c021dc
with an empty HOME (`trimmed`, S21). The table and the curves below are
made by `make datasheet-plots`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - State
     - Delay at 1, 2, 3 GHz (ps)
     - Gain at 1, 2, 3 GHz (dB)
   * - tt
     - 4
     - 0
     - 67.96, 55.68, 44.66
     - -19.58, -20.76, -22.31
   * - tt
     - 4
     - 1
     - 91.39, 79.68, 69.67
     - -19.38, -20.65, -22.36
   * - tt
     - 4
     - 2
     - 116.87, 105.11, 94.95
     - -19.19, -20.63, -22.64
   * - tt
     - 4
     - 3
     - 142.79, 131.63, 121.46
     - -18.99, -20.62, -22.97
   * - slow
     - 1
     - 0
     - 73.65, 57.97, 45.74
     - -20.70, -22.14, -23.89
   * - slow
     - 1
     - 1
     - 96.21, 81.25, 70.06
     - -20.41, -21.91, -23.81
   * - slow
     - 1
     - 2
     - 120.72, 105.91, 94.80
     - -20.13, -21.80, -23.99
   * - slow
     - 1
     - 3
     - 145.74, 131.81, 121.11
     - -19.85, -21.69, -24.20
   * - fast
     - 6
     - 0
     - 63.50, 52.78, 42.59
     - -18.79, -19.84, -21.25
   * - fast
     - 6
     - 1
     - 87.24, 76.65, 67.05
     - -18.53, -19.69, -21.30
   * - fast
     - 6
     - 2
     - 113.14, 102.06, 91.83
     - -18.28, -19.65, -21.59
   * - fast
     - 6
     - 3
     - 139.46, 128.45, 117.60
     - -18.02, -19.60, -21.92

The group delay of each state against state 0, at the trimmed code of
each corner, is shown below.

.. image:: group_delay.png

The gain of each state at the same codes is shown below. The common
slope of about 4 dB from 1 to 3 GHz comes from the input stage, whose
tap is a plain pole node, and from the tap line. The gain spread
between states, which the specification limits, is set by the cells.

.. image:: gain.png

6 Trim
------

The 3-bit trim switches rppd segments in every cell load and in the
bias resistor together, so gm RL holds while the load's time constant
moves. The cell delay at 2 GHz of each code, from one cell inside the
whole chip with the extracted core, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Code
     - Cell delay at 2 GHz (ps)
     - Against code 3
   * - 0
     - 20.87
     - 0.859
   * - 1
     - 21.99
     - 0.905
   * - 2
     - 23.01
     - 0.947
   * - 3
     - 24.31
     - 1.000
   * - 4
     - 25.52
     - 1.050
   * - 5
     - 27.06
     - 1.113
   * - 6
     - 28.57
     - 1.176
   * - 7
     - 30.41
     - 1.251

The delays come from the ring-law runs of the same clean-clone run
(`tools/ring_law.py`, tt, extracted core).

The same delays are shown below.

.. image:: trim.png

7 Test mode
-----------

With `test` high the limiter takes the shared tap line, nine
source-degenerated CML stages and a drive stage follow, and an injector
of 0.10 mA drives tap 0 with inverted sign, so the chain, the selected
throw and the line close into an inverting ring. A ring buffer feeds
the CML divide-by-16, whose CMOS output `div_out` clocks the counter.
With `test` low every loop and divider current is off and `div_out` is
low. The counter word is the number of divided edges in 1024 cycles of
`clk` (10.24 us), 640 counts a GHz of ring.

The test procedure is given below.

1. Set trim code 3 and count the ring in each of the four states.
2. Read the fixed path's constant phase from the ring-law tables at
   the state-0 ring, which holds no cell and so measures the loop's own
   speed (linear between the slow, tt and fast points, held beyond
   them). Fit the cell scale tau and the loop's fixed delay T0 to the
   four ring frequencies by least squares, with the cell's section
   scaled by tau and the fixed path's pole and that phase.
3. From tau compute the delay step at 2 GHz, and from the tables'
   per-code scales pick the code whose step is nearest 25 ps.
4. Count again at that code and fit it. If its fitted step is short of
   25 ps, count and fit the neighbour with the longer step, and if it is
   long, the neighbour with the shorter step. Of every code counted,
   keep the one whose fitted step is nearest 25 ps.

The counter words of the procedure on the model, with the full gate of
the SystemVerilog counter run through d_cosim, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Words, states 0 to 3
     - Fitted step (ps)
   * - tt
     - 0
     - 1993, 1873, 1763, 1664
     -
   * - tt
     - 1
     - 1986, 1859, 1743, 1640
     -
   * - tt
     - 2
     - 1980, 1848, 1727, 1621
     -
   * - tt
     - 3
     - 1972, 1832, 1706, 1595
     - 23.671
   * - tt
     - 4
     - 1966, 1821, 1692, 1578
     - 24.695
   * - tt
     - 5
     - 1960, 1805, 1671, 1554
     - 26.341
   * - tt
     - 6
     - 1953, 1793, 1654, 1533
     -
   * - tt
     - 7
     - 1944, 1775, 1631, 1508
     -
   * - slow
     - 0
     - 1738, 1637, 1545, 1463
     - 23.010
   * - slow
     - 1
     - 1730, 1624, 1527, 1441
     - 24.677
   * - slow
     - 2
     - 1724, 1613, 1513, 1424
     - 26.007
   * - slow
     - 3
     - 1717, 1600, 1495, 1403
     -
   * - slow
     - 4
     - 1711, 1590, 1482, 1388
     -
   * - slow
     - 5
     - 1704, 1577, 1465, 1365
     -
   * - slow
     - 6
     - 1698, 1565, 1449, 1348
     -
   * - slow
     - 7
     - 1690, 1550, 1429, 1325
     -
   * - fast
     - 0
     - 2275, 2134, 2005, 1890
     -
   * - fast
     - 1
     - 2263, 2114, 1977, 1856
     -
   * - fast
     - 2
     - 2253, 2097, 1956, 1830
     -
   * - fast
     - 3
     - 2241, 2076, 1928, 1797
     -
   * - fast
     - 4
     - 2237, 2066, 1914, 1781
     -
   * - fast
     - 5
     - 2228, 2048, 1889, 1750
     - 23.161
   * - fast
     - 6
     - 2223, 2034, 1871, 1730
     - 24.238
   * - fast
     - 7
     - 2215, 2017, 1847, 1701
     - 25.806

The model ran the full gate at every corner, code and state with
`make testmode-model` with the circuit, model and tables of commit
5dce3c8, and every gate gave its word. That run was not made again on
this build's circuit and model. The procedure chose code 4 at tt
(fitted step 24.695 ps), code 1 at slow (24.677 ps) and code 6 at fast
(24.238 ps), the codes that the `model` bench's own search chose.

The rings on transistors at code 3 and at the chosen code, from short
transients of the `trimmed` bench, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rings at code 3 (GHz)
     - Words at code 3
     - Chosen code
     - Fitted step (ps)
     - S21 step (ps)
     - Fastest ring (GHz)
     - Slowest ring (GHz)
     - Divider misses
   * - tt
     - 3.1511, 2.9040, 2.6873, 2.5024
     - 2016, 1858, 1719, 1601
     - 4
     - 25.231
     - 25.317
     - 3.1906
     - 2.3599
     - 0
   * - slow
     - 2.7213, 2.5217, 2.3434, 2.1902
     - 1741, 1613, 1499, 1401
     - 1
     - 24.730
     - 24.611
     - 2.7454
     - 2.0734
     - 0
   * - fast
     - 3.5849, 3.2873, 3.0252, 2.8007
     - 2294, 2103, 1936, 1792
     - 6
     - 25.215
     - 25.223
     - 3.6381
     - 2.6332
     - 0

They come from the sign-off run of `.ci/run` on a clean clone of commit 7c021dc with an empty HOME.

8 Power
-------

The supply power with test mode off is 32.59 mW at tt, averaged over a
settled transient (limit 34 mW), from the sign-off run of `.ci/run` on a clean clone of commit 7c021dc with an empty HOME. The
constant-gm core takes 1.6 mA of it. Test mode adds the
limiter, the nine gain stages, the drive stage, the injector, the ring
buffer and the divider. The divider alone draws about 3.2 mA at tt
(divider block bench, schematic).
Every loop and divider current is off with `test` low, so the test
circuits draw only leakage in normal use.

9 Drawn core
------------

The drawn core, `ttd_core`, holds one all-pass cell with its equaliser
and its tap throw. The pair, the followers and the equaliser are
interdigitated with end dummies, the cell capacitors and Cx sit as MIM
units side by side, the differential nets run as mirror images, and a
substrate ring surrounds the core. It measures 41.86 um by 99.72 um
(4174 um2) and is shown below.

.. image:: ttd_core_layout.png

The kit's DRC deck runs on the core without its density rules, and no
antenna rule is run. The density rules hold for a finished die after
fill, which a core of 42 um by 100 um cannot meet on its own, so
sign-off runs them only for a cell that asks for them and the core does
not. Sign-off runs no antenna check on any cell, and none was run on
the core by other means, so the antenna rules must be run on the
assembled chip.

The drawn core passes the kit's DRC with no error and matches its
schematic in LVS (34 devices, 14 ports), and its extraction adds 172 fF
of wiring. Every sign-off bench simulates the extracted core. Loaded as
in the chain, the core's delay at 2 GHz at the trim code nearest 25 ps
is given in the following table, from the sign-off run of `.ci/run` on a clean clone of commit 7c021dc with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Core delay at 2 GHz (ps)
     - Limit (ps)
   * - tt
     - 3
     - 24.95
     - 23.5 to 26.5
   * - slow
     - 0
     - 24.60
     - 23.5 to 26.5
   * - fast
     - 5
     - 24.71
     - 23.5 to 26.5

10 Model
--------

The Verilog-A model holds one module a block: the input stage with
tap 0, the cell with its equaliser, the throw, the line sum, the
buffer, a loop stage and the injector with the ring buffer. Each block
is a gain times second-order factors written as ddt state equations,
and the test loop is held stage by stage, the limiter, gain stages and
drive stage as degenerated pairs with a tanh inside their source
feedback and the injector as a plain pair. The model's own command
bench fits every block at the corner it runs at, from AC runs of the
whole transistor circuit in which each block's response is a ratio of
node voltages with its real loads, and the loop from an AC and a DC run
in test mode with the loop broken at the limiter's gates. It then compiles the
model with OpenVAF and compares it with the transistors.

The model's group delay at 2 GHz at code 3 against the transistors'
is given in the following table for tt, from the sign-off run of `.ci/run` on a clean clone of commit 7c021dc with an empty HOME (`model`
bench). The specification holds the worst difference to 1 ps.

.. list-table::
   :header-rows: 1

   * - State
     - Transistors (ps)
     - Model (ps)
   * - 0
     - 54.692
     - 54.649
   * - 1
     - 77.493
     - 77.423
   * - 2
     - 101.719
     - 101.646
   * - 3
     - 126.956
     - 127.284

The model's figures at the three corners are given in the following
table. The trim search on the model uses its own rings and the
committed ring-law tables, as a tester would.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay error (ps)
     - Model rings at code 3 (GHz)
     - Chosen code
     - Model steps at 2 GHz (ps)
     - Step error (ps)
   * - tt
     - 0.328
     - 3.1328, 2.8918, 2.6801, 2.4951
     - 4
     - 23.976, 25.430, 26.985
     - 1.985
   * - slow
     - 0.476
     - 2.7025, 2.5058, 2.3321, 2.1782
     - 1
     - 23.231, 24.665, 26.207
     - 1.769
   * - fast
     - 0.159
     - 3.5629, 3.2711, 3.0144, 2.7914
     - 6
     - 23.847, 25.371, 26.511
     - 1.511

The model's untrimmed delay, state 2 against state 0 at 2 GHz and
code 3, is 47.00 ps at tt, held to the 45 to 55 ps that the
specification sets for the chip's tone delay. The planted cell fault
(a cross capacitor tied to its own side) shortens it to 42.49 ps, so
the model catches the slip there, as `tone_delay` does on transistors
(42.05 ps). The model's trim search trims the slip out (codes 6, 3
and 7 at tt, slow and fast, with 2.19, 1.86 and 1.78 ps of step
error), so the model's trim row does not catch it. Each loop stage is
fitted from its own node ratio and DC transfer, and every degenerated
pair swings 1.6 times its DC fit, a ratio fitted at four crossings of
the ranges, which puts the model's rings at code 3 within 0.3 to 0.7%
below the transistors' at every corner.
