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
     - 1.179
     - 1.555
     - 1.35
     - 1.555 ps
     - slow
     - extracted
     - met
   * - rms_delay_error
     - <= 3 ps
     - 1.321
     - 2.957
     - 1.046
     - 2.957 ps
     - slow
     - extracted
     - met
   * - gain_spread
     - <= 2 dB
     - 0.651
     - 2.342
     - 0.771
     - 2.342 dB
     - slow
     - extracted
     - missed
   * - input_p1db
     - >= -12 dBm
     - -1.695
     - -3.727
     - 0.339
     - -3.727 dBm
     - slow
     - extracted
     - met
   * - fit_agreement
     - <= 2 ps
     - 0.095
     - 0.05
     - 0.077
     - 0.095 ps
     - tt
     - extracted
     - met
   * - idle_power
     - <= 34 mW
     - 29.62
     -
     -
     - 29.62 mW
     - tt
     - extracted
     - met
   * - model_agreement
     - <= 1 ps
     - 0.167
     -
     -
     - 0.167 ps
     - tt
     - model
     - met
   * - delay_step_mc
     - <= 2.5 ps
     -
     -
     -
     - 2.278 ps
     - tt sample 3
     - extracted
     - met
   * - rms_delay_error_mc
     - <= 3 ps
     -
     -
     -
     - 3.232 ps
     - tt sample 6
     - extracted
     - missed
   * - gain_spread_mc
     - <= 2 dB
     -
     -
     -
     - 1.709 dB
     - tt sample 3
     - extracted
     - met
   * - tone_delay
     - >= 45 and <= 55 ps
     - 46.12
     -
     -
     - 46.12 ps
     - tt
     - extracted
     - met
   * - tone_steps
     - <= 10 ps
     - 2.821
     - 2.311
     - 5.303
     - 5.303 ps
     - fast
     - extracted
     - met
   * - bias_startup
     - <= 1000 ns
     - 134.3
     - 169.7
     - 114.2
     - 169.7 ns
     - slow
     - extracted
     - met
   * - bias_stability
     - <= 200 ns
     - 28.26
     - 51.85
     - 18.36
     - 51.85 ns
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
   * - rms_delay_error_tight
     - <= 1.5 ps
     - 1.321
     - 2.957
     - 1.046
     - 2.957 ps
     - slow
     - extracted
     - stretch, missed
   * - rms_delay_error_4ghz
     - <= 3 ps
     - 1.321
     - 2.957
     - 1.734
     - 2.957 ps
     - slow
     - extracted
     - stretch, met
   * - ring_fastest
     - <= 5 GHz
     - 3.103
     - 2.655
     - 3.547
     - 3.547 GHz
     - fast
     - extracted
     - met
   * - ring_slowest
     - >= 2 GHz
     - 2.35
     - 2.057
     - 2.644
     - 2.057 GHz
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
     - 274.5
     - 303.5
     - 247.5
     - 303.5 ps
     - slow
     - extracted
     - met
   * - midway_rms_delay_error
     - <= 3 ps
     - 1.146
     -
     -
     - 1.146 ps
     - tt
     - extracted
     - met
   * - model_trim_step
     - <= 2.5 ps
     - 1.304
     - 1.593
     - 1.383
     - 1.593 ps
     - slow
     - model
     - met
   * - model_untrimmed_delay
     - >= 45 and <= 55 ps
     - 46.29
     -
     -
     - 46.29 ps
     - tt
     - model
     - met

Generated by tools/results_table.py from the sign-off run of .ci/run on a clean clone of commit 5dce3c8 with an empty HOME.

The rows still missed stand in the project's pending list with their
reasons. The gain spread at slow comes from the cells, each losing 0.4
to 0.65 dB where gm RL is 0.96 to 0.99. Under mismatch two of eight
samples miss the RMS row, because the fit reads their steps 1.2 to
1.7 ps long and the search keeps code 3. The trimmed rows are met at
every corner since the fixed path's constant phase is read from a table
at the part's own state-0 ring (section 7); at slow and fast, the
table's own calibration points, the fit agrees with S21 within 0.08 ps.

5 Chip response
---------------

The chip's absolute delay and gain from the source to the 100 ohm load
at the trimmed code of each corner are given in the following table,
from the sign-off run of `.ci/run` on a clean clone of commit 5dce3c8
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
     - 66.81, 54.55, 43.59
     - -19.11, -20.28, -21.83
   * - tt
     - 4
     - 1
     - 90.06, 78.38, 68.29
     - -18.89, -20.16, -21.88
   * - tt
     - 4
     - 2
     - 115.16, 103.41, 93.17
     - -18.67, -20.12, -22.15
   * - tt
     - 4
     - 3
     - 140.68, 129.43, 119.18
     - -18.45, -20.09, -22.46
   * - slow
     - 1
     - 0
     - 71.76, 56.06, 43.97
     - -19.74, -21.15, -22.87
   * - slow
     - 1
     - 1
     - 94.18, 79.50, 68.43
     - -20.11, -21.60, -23.47
   * - slow
     - 1
     - 2
     - 118.23, 103.93, 93.17
     - -20.52, -22.16, -24.32
   * - slow
     - 1
     - 3
     - 142.71, 129.38, 119.41
     - -20.93, -22.75, -25.23
   * - fast
     - 6
     - 0
     - 62.27, 51.83, 41.85
     - -18.39, -19.42, -20.81
   * - fast
     - 6
     - 1
     - 85.69, 75.48, 66.06
     - -18.14, -19.28, -20.87
   * - fast
     - 6
     - 2
     - 111.07, 100.45, 90.48
     - -17.88, -19.22, -21.14
   * - fast
     - 6
     - 3
     - 136.83, 126.29, 115.82
     - -17.62, -19.16, -21.45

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
     - 1.049
   * - 5
     - 27.06
     - 1.112
   * - 6
     - 28.57
     - 1.173
   * - 7
     - 30.41
     - 1.247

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
5dce3c8, and every gate gave its word. The procedure chose code 4 at tt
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
     - 3.0760, 2.8529, 2.6536, 2.4828
     - 1968, 1825, 1698, 1588
     - 4
     - 25.055
     - 24.960
     - 3.1030
     - 2.3505
     - 0
   * - slow
     - 2.6506, 2.4723, 2.3135, 2.1776
     - 1696, 1582, 1480, 1393
     - 1
     - 24.389
     - 24.439
     - 2.6552
     - 2.0569
     - 0
   * - fast
     - 3.4991, 3.2358, 2.9988, 2.7945
     - 2239, 2070, 1919, 1788
     - 6
     - 24.744
     - 24.820
     - 3.5474
     - 2.6440
     - 0

They come from the sign-off run of `.ci/run` on a clean clone of commit 5dce3c8 with an empty HOME.

8 Power
-------

The supply power with test mode off is 29.62 mW at tt, averaged over a
settled transient (limit 34 mW), from the sign-off run of `.ci/run` on a clean clone of commit 5dce3c8 with an empty HOME. Test mode adds the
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
substrate ring surrounds the core. It measures 41.86 um by 99.94 um
(4183 um2) and is shown below.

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
is given in the following table, from the sign-off run of `.ci/run` on a clean clone of commit 5dce3c8 with an empty HOME.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Core delay at 2 GHz (ps)
     - Limit (ps)
   * - tt
     - 3
     - 24.54
     - 23.5 to 26.5
   * - slow
     - 1
     - 25.35
     - 23.5 to 26.5
   * - fast
     - 6
     - 25.67
     - 23.5 to 26.5

10 Model
--------

The Verilog-A model holds one module a block: the input stage with
tap 0, the cell with its equaliser, the throw, the line sum, the
buffer, a loop stage and the injector with the ring buffer. Each block
is a gain times second-order factors written as ddt state equations,
and each loop stage is a degenerated pair with a tanh inside its source
feedback. The model's own command bench fits every block at the corner
it runs at, from AC runs of the whole transistor circuit in which each
block's response is a ratio of node voltages with its real loads, and
the loop from one open-loop run in test mode. It then compiles the
model with OpenVAF and compares it with the transistors.

The model's group delay at 2 GHz at code 3 against the transistors'
is given in the following table for tt, from the sign-off run of `.ci/run` on a clean clone of commit 5dce3c8 with an empty HOME (`model`
bench). The specification holds the worst difference to 1 ps.

.. list-table::
   :header-rows: 1

   * - State
     - Transistors (ps)
     - Model (ps)
   * - 0
     - 53.431
     - 53.369
   * - 1
     - 75.973
     - 75.876
   * - 2
     - 99.756
     - 99.656
   * - 3
     - 124.472
     - 124.639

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
     - 0.167
     - 3.0832, 2.8636, 2.6672, 2.4932
     - 4
     - 23.789, 25.049, 26.304
     - 1.304
   * - slow
     - 0.369
     - 2.6827, 2.5000, 2.3364, 2.1915
     - 1
     - 23.407, 24.808, 25.066
     - 1.593
   * - fast
     - 0.139
     - 3.5044, 3.2464, 3.0144, 2.8102
     - 6
     - 23.617, 24.932, 26.024
     - 1.383

The model's untrimmed delay, state 2 against state 0 at 2 GHz and
code 3, is 46.29 ps at tt, held to the 45 to 55 ps that the
specification sets for the chip's tone delay. The planted cell fault
(a cross capacitor tied to its own side) shortens it to 40.75 ps, so
the model catches the slip there, as `tone_delay` does on transistors
(40.24 ps). The model's trim search trims the slip out (codes 6, 4
and 7 at tt, slow and fast, with 1.24, 1.01 and 2.50 ps of step
error), so the model's trim row does not catch it. The loop stages
run at 3 times the next stage's swing, which puts the model's rings
at code 3 within 0.6% of the transistors' at tt.
