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

The conditions of use are given in the following table. Section 4
gives the figures at the three sign-off corners, tt (1.2 V, 27 C), slow
(ss with rppd, MIM and HBT at their slow corner, 1.08 V, -40 C) and fast
(ff with fast passives, 1.32 V, 85 C). Between and beyond the corners
some rows still fail, as given after the table.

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
   * - trim code
     - searched as in section 7 at the supply and temperature of use,
       and held only there

A code found at 27 C and 1.2 V and held at 85 C and 1.08 V fails the
RMS row on every process (section 7).

With the code searched at the condition of use, the trimmed rows were
run at every end of the supply and temperature ranges on tt, on ss with
slow passives and on ff with fast passives, at 1.2 V and 27 C on each,
and at the crossings of the specification's ranges (trim record and
crossings, `make trim-record` and `tools/crossings.py` on commit
fc658cc).
They fail at one condition. After trim at ff with fast passives,
1.2 V, 27 C the RMS row fails (3.14 ps).

Every other end and point run meets the delay-step, RMS, gain-spread
and fit rows. The trimmed rows were not run at the other six crossings
of passives against transistors, where only the test ring was run. At
all eight the ring starts and divides by 16 at both ends of the window.
At ss with fast passives, 1.08 V, 85 C it reaches full swing later than
at any other point, 5.31 ns after `test` rises at code 3, state 3 and
more than 10 ns at code 0, state 3.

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
samples at tt. The input_p1db row is taken at trim code 3 in every
state, not at the code that the search keeps.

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
     - 0.927
     - 0.224
     - 0.598
     - 0.927 ps
     - tt
     - extracted
     - met
   * - rms_delay_error
     - <= 3 ps
     - 1.663
     - 1.103
     - 2.201
     - 2.201 ps
     - fast
     - extracted
     - met
   * - gain_spread
     - <= 2 dB
     - 0.63
     - 0.569
     - 0.803
     - 0.803 dB
     - fast
     - extracted
     - met
   * - input_p1db
     - >= -12 dBm
     - -2.547
     - -4.42
     - -0.662
     - -4.42 dBm
     - slow
     - extracted
     - met
   * - fit_agreement
     - <= 2 ps
     - 0.429
     - 0.521
     - 0.069
     - 0.521 ps
     - slow
     - extracted
     - met
   * - idle_power
     - <= 34 mW
     - 32.57
     -
     -
     - 32.57 mW
     - tt
     - extracted
     - met
   * - model_agreement
     - <= 1 ps
     - 0.054
     -
     -
     - 0.054 ps
     - tt
     - model
     - met
   * - delay_step_mc
     - <= 2.5 ps
     -
     -
     -
     - 1.255 ps
     - tt sample 6
     - extracted
     - met
   * - rms_delay_error_mc
     - <= 3 ps
     -
     -
     -
     - 2.084 ps
     - tt sample 4
     - extracted
     - met
   * - gain_spread_mc
     - <= 2 dB
     -
     -
     -
     - 1.162 dB
     - tt sample 4
     - extracted
     - met
   * - tone_delay
     - >= 45 and <= 55 ps
     - 49.22
     -
     -
     - 49.22 ps
     - tt
     - extracted
     - met
   * - tone_steps
     - <= 10 ps
     - 0.474
     - 2.501
     - 2.768
     - 2.768 ps
     - fast
     - extracted
     - met
   * - bias_startup
     - <= 1000 ns
     - 121.4
     - 154.9
     - 103.6
     - 154.9 ns
     - slow
     - extracted
     - met
   * - bias_stability
     - <= 200 ns
     - 5.197
     - 34.28
     - 3.633
     - 34.28 ns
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
     - 3.202
     - 2.764
     - 3.676
     - 3.676 GHz
     - fast
     - extracted
     - met
   * - ring_slowest
     - >= 2 GHz
     - 2.335
     - 2.068
     - 2.587
     - 2.068 GHz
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
     - 297.5
     - 332.5
     - 267.5
     - 332.5 ps
     - slow
     - extracted
     - met
   * - rms_delay_error_tight
     - <= 1.5 ps
     - 1.663
     - 1.103
     - 2.201
     - 2.201 ps
     - fast
     - extracted
     - stretch, missed
   * - rms_delay_error_4ghz
     - <= 3 ps
     - 1.663
     - 1.103
     - 4.265
     - 4.265 ps
     - fast
     - extracted
     - stretch, missed
   * - midway_rms_delay_error
     - <= 3 ps
     - 0.993
     -
     -
     - 0.993 ps
     - tt
     - extracted
     - met
   * - delay_step_hot_low
     - <= 2.5 ps
     -
     -
     -
     - 0.129 ps
     - tt temp=85 vdd=1.08
     - extracted
     - met
   * - rms_delay_error_hot_low
     - <= 3 ps
     -
     -
     -
     - 1.042 ps
     - tt temp=85 vdd=1.08
     - extracted
     - met
   * - delay_step_cold_high
     - <= 2.5 ps
     -
     -
     -
     - 0.699 ps
     - tt temp=-40 vdd=1.32
     - extracted
     - met
   * - rms_delay_error_cold_high
     - <= 3 ps
     -
     -
     -
     - 2.136 ps
     - fast temp=-40 vdd=1.32
     - extracted
     - met
   * - fit_agreement_cold_high
     - <= 2 ps
     -
     -
     -
     - 0.239 ps
     - tt temp=-40 vdd=1.32
     - extracted
     - met
   * - delay_step_cold_low
     - <= 2.5 ps
     -
     -
     -
     - 0.215 ps
     - fast temp=-40 vdd=1.08
     - extracted
     - met
   * - rms_delay_error_cold_low
     - <= 3 ps
     -
     -
     -
     - 1.49 ps
     - fast temp=-40 vdd=1.08
     - extracted
     - met
   * - fit_agreement_cold_low
     - <= 2 ps
     -
     -
     -
     - 0.167 ps
     - fast temp=-40 vdd=1.08
     - extracted
     - met
   * - ring_crossing_fastest
     - <= 5 GHz
     - 3.234
     -
     -
     - 3.234 GHz
     - tt
     - extracted
     - met
   * - ring_crossing_slowest
     - >= 2 GHz
     - 2.323
     -
     -
     - 2.323 GHz
     - tt
     - extracted
     - met
   * - ring_crossing_division
     - <= 0
     - 0
     -
     -
     - 0
     - tt
     - extracted
     - met
   * - model_trim_step
     - <= 2.5 ps
     - 0.928
     - 1.197
     - 1.131
     - 1.197 ps
     - slow
     - model
     - met
   * - model_untrimmed_delay
     - >= 45 and <= 55 ps
     - 49.18
     -
     -
     - 49.18 ps
     - tt
     - model
     - met

Generated by tools/results_table.py from the sign-off run `signoff run signoff/mestau.toml --only spec` on commit fc658cc.

Every row is met but the stretch rows rms_delay_error_tight (1.663 ps
at tt and 2.201 ps at fast, against 1.5 ps) and rms_delay_error_4ghz
(4.265 ps at fast, against 3 ps). The cells hold gm RL, so the gain
spread is 0.80 dB or less at every corner, and the constant-gm core and
the tail reference are four units in parallel, so each of the eight
judged mismatch samples meets the step, RMS and gain-spread rows. At
the three sign-off corners the fit agrees with S21 within 0.43 ps at
tt, 0.52 ps at slow and 0.07 ps at fast, and within 0.24 ps at the
cold ends of the rows fit_agreement_cold_high and fit_agreement_cold_low. At
the range ends of the trim record it agrees within 0.57 ps, and in the
sixteen extra mismatch samples within 1.68 ps (section 3). The
phase law that the fit reads was made at points that sign-off does not
judge (section 7).

5 Chip response
---------------

The chip's absolute delay and gain from the source to the 100 ohm load
at the trimmed code of each corner are given in the following table,
from the sign-off run of commit 2cd8409 (`trimmed`, S21, extracted
core). The table and the curves below are
made by `make datasheet-plots`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - State
     - Delay at 1, 2, 3 GHz (ps)
     - Gain at 1, 2, 3 GHz (dB)
   * - tt
     - 3
     - 0
     - 67.20, 52.20, 40.49
     - -20.21, -21.54, -23.15
   * - tt
     - 3
     - 1
     - 91.89, 76.81, 64.85
     - -20.03, -21.50, -23.35
   * - tt
     - 3
     - 2
     - 116.40, 101.39, 89.20
     - -19.82, -21.41, -23.50
   * - tt
     - 3
     - 3
     - 140.92, 125.96, 113.49
     - -19.60, -21.33, -23.65
   * - slow
     - 2
     - 0
     - 76.02, 56.01, 42.14
     - -21.21, -22.92, -24.84
   * - slow
     - 2
     - 1
     - 101.80, 82.22, 68.63
     - -21.03, -22.85, -25.00
   * - slow
     - 2
     - 2
     - 127.16, 108.23, 94.96
     - -20.82, -22.74, -25.10
   * - slow
     - 2
     - 3
     - 152.52, 134.20, 121.20
     - -20.61, -22.63, -25.20
   * - fast
     - 5
     - 0
     - 61.74, 49.06, 38.69
     - -19.44, -20.57, -22.00
   * - fast
     - 5
     - 1
     - 86.78, 73.46, 62.34
     - -19.19, -20.51, -22.22
   * - fast
     - 5
     - 2
     - 111.90, 98.18, 86.29
     - -18.91, -20.40, -22.40
   * - fast
     - 5
     - 3
     - 137.02, 122.90, 110.20
     - -18.63, -20.29, -22.59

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
     - 20.34
     - 0.850
   * - 1
     - 21.50
     - 0.899
   * - 2
     - 22.59
     - 0.944
   * - 3
     - 23.92
     - 1.000
   * - 4
     - 25.22
     - 1.054
   * - 5
     - 26.79
     - 1.120
   * - 6
     - 28.38
     - 1.186
   * - 7
     - 30.23
     - 1.264

The delays come from `make review` runs of `benches/cell_ac.sp` at tt
on commit 2cd8409 (extracted core).

The same delays are shown below.

.. image:: trim.png

7 Test mode
-----------

With `test` high the limiter takes the shared tap line, nine
source-degenerated CML stages and a drive stage follow, and an injector
of 0.11 mA drives tap 0 with inverted sign, so the chain, the selected
throw and the line close into an inverting ring. A ring buffer feeds
the CML divide-by-16, whose CMOS output `div_out` clocks the counter.
With `test` low every loop and divider current is off and `div_out` is
low. The counter word is the number of divided edges in 1024 cycles of
`clk` (10.24 us), 640 counts a GHz of ring.

The test procedure is given below.

1. Set trim code 3 and count the ring in each of the four states.
2. Read the fixed path's constant phase from the ring-law tables at
   the state-0 ring, which holds no cell and so measures the loop's own
   speed, and at the supply and temperature of the test. Fit the cell
   scale tau and the loop's fixed delay T0 to the four ring frequencies
   by least squares, with the cell's section scaled by tau and the fixed
   path's pole and that phase.
3. From tau compute the delay step at 2 GHz, and from the tables'
   per-code scales pick the code whose step is nearest 25 ps.
4. Count again at that code and fit it. If its fitted step is short of
   25 ps, count and fit the neighbour with the longer step, and if it is
   long, the neighbour with the shorter step. Of every code counted,
   keep the one whose fitted step is nearest 25 ps.

The code holds only at the supply and temperature at which it was
searched, so the search is run at the condition of use. A code found
at 27 C and 1.2 V and held at 85 C and 1.08 V fails the RMS row on
every process, with 4.39 ps on tt (code 4), 5.28 ps on ss with slow
passives (code 2, where the delay-step row fails too, 2.78 ps) and
4.68 ps on ff with fast passives (code 6). Held at -40 C it fails the
RMS row on ff with fast passives at 1.08 V (3.77 ps). These figures
come from the held-code table of the trim record (`make trim-record` on
commit fc658cc).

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
     - 3.1689, 2.8945, 2.6695, 2.4830
     - 2028, 1852, 1708, 1589
     - 4
     - 25.461
     - 25.890
     - 3.2018
     - 2.3346
     - 0
   * - slow
     - 2.7473, 2.5293, 2.3466, 2.1957
     - 1758, 1618, 1501, 1405
     - 1
     - 24.347
     - 24.867
     - 2.7639
     - 2.0685
     - 0
   * - fast
     - 3.6099, 3.2661, 2.9837, 2.7489
     - 2310, 2090, 1909, 1759
     - 5
     - 24.546
     - 24.614
     - 3.6764
     - 2.5868
     - 0

They come from the sign-off run of commit fc658cc.

8 Power
-------

The supply power with test mode off is 32.57 mW at tt, averaged over a
settled transient (limit 34 mW), from the sign-off run of commit
2cd8409. The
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
substrate ring surrounds the core. It measures 41.86 um by 104.53 um
(4376 um2) and is shown below.

.. image:: ttd_core_layout.png

The kit's DRC deck runs on the core without its density rules, and no
antenna rule is run. The density rules hold for a finished die after
fill, which a core of 42 um by 105 um cannot meet on its own, so
sign-off runs them only for a cell that asks for them and the core does
not. Sign-off runs no antenna check on any cell, and none was run on
the core by other means, so the antenna rules must be run on the
assembled chip.

The drawn core passes the kit's DRC with no error and matches its
schematic in LVS (32 devices, 14 ports), and its extraction adds
184.1 fF of wiring. Every sign-off bench simulates the extracted core.
Loaded as in the chain, the core's delay at 2 GHz at the trim code
nearest 25 ps is given in the following table, from `signoff run
signoff/core.toml` on commit 2cd8409.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Core delay at 2 GHz (ps)
     - Limit (ps)
   * - tt
     - 3
     - 24.49
     - 23.5 to 26.5
   * - slow
     - 1
     - 24.88
     - 23.5 to 26.5
   * - fast
     - 5
     - 24.57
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
is given in the following table for tt, from the sign-off run of
commit fc658cc (`model` bench). The specification holds the worst difference to 1 ps.

.. list-table::
   :header-rows: 1

   * - State
     - Transistors (ps)
     - Model (ps)
   * - 0
     - 52.205
     - 52.163
   * - 1
     - 76.807
     - 76.753
   * - 2
     - 101.394
     - 101.339
   * - 3
     - 125.958
     - 125.908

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
     - 0.054
     - 3.1662, 2.8957, 2.6763, 2.4930
     - 4
     - 25.832, 25.928, 25.904
     - 0.928
   * - slow
     - 0.076
     - 2.7545, 2.5342, 2.3562, 2.2068
     - 2
     - 26.197, 26.016, 25.979
     - 1.197
   * - fast
     - 0.037
     - 3.5390, 3.2113, 2.9428, 2.7181
     - 6
     - 25.731, 26.131, 26.129
     - 1.131

The model's untrimmed delay, state 2 against state 0 at 2 GHz and
code 3, is 49.18 ps at tt, held to the 45 to 55 ps that the
specification sets for the chip's tone delay. The planted cell fault
(a cross capacitor tied to its own side) shortens it to 45.50 ps,
inside that range, as it shortens `tone_delay` on transistors to
45.43 ps, so neither row catches the slip, and the model's trim search
trims it out (0.479 to 0.952 ps of step error), so the model's trim
row does not catch it either. The three entries stand in the pending
list as listed misses. Each loop stage is
fitted from its own node ratio and DC transfer, and every degenerated
pair swings 1.6 times its DC fit, a ratio fitted at four crossings of
the ranges, which puts the model's rings at code 3 within 0.6% of the
transistors' at tt and slow and within 2.0% at fast.
