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
limiter, ten source-degenerated CML stages and an injector into tap 0.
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
                           +------<--- limiter, ten CML stages ---> CML /16 ---> div_out ---> counter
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
     - 3.247
     - 2.745
     - 3.247 ps
     - slow
     - extracted
     - missed
   * - rms_delay_error
     - <= 3 ps
     - 1.321
     - 4.802
     - 3.519
     - 4.802 ps
     - slow
     - extracted
     - missed
   * - gain_spread
     - <= 2 dB
     - 0.651
     - 2.332
     - 0.98
     - 2.332 dB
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
     - 1.696
     - 1.247
     - 1.696 ps
     - slow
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
     - 4.802
     - 3.519
     - 4.802 ps
     - slow
     - extracted
     - stretch, missed
   * - rms_delay_error_4ghz
     - <= 3 ps
     - 1.321
     - 4.965
     - 4.13
     - 4.965 ps
     - slow
     - extracted
     - stretch, missed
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
     - 3.147
     - 2.779
     - 3.147 ps
     - slow
     - model
     - missed

Generated by tools/results_table.py from the sign-off run of .ci/run on a clean clone of commit ad8d608 with an empty HOME.

The rows still missed stand in the project's pending list with their
reasons. At slow the test-mode fit reads the steps 1.7 ps short and at
fast 1.2 ps long, so the search keeps a code one away from the best,
and the delay step and the RMS delay error are missed there. The gain
spread at slow comes from the cells, each losing 0.4 to 0.65 dB where
gm RL is 0.96 to 0.99. Under mismatch two of eight samples miss the
RMS row for the same reason of code choice. The model's own trim search
inherits the fit bias of the transistor rings at slow and fast.

5 Chip response
---------------

The chip's absolute delay and gain from the source to the 100 ohm load
at the trimmed code of each corner are given in the following table,
from the sign-off run of `.ci/run` on a clean clone of commit ad8d608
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
     - 3
     - 0
     - 74.51, 57.92, 44.97
     - -20.01, -21.52, -23.34
   * - slow
     - 3
     - 1
     - 99.54, 84.01, 72.16
     - -20.30, -21.89, -23.93
   * - slow
     - 3
     - 2
     - 126.24, 111.08, 99.40
     - -20.59, -22.39, -24.78
   * - slow
     - 3
     - 3
     - 153.46, 139.33, 128.22
     - -20.89, -22.90, -25.69
   * - fast
     - 5
     - 0
     - 60.41, 50.69, 41.40
     - -18.56, -19.52, -20.85
   * - fast
     - 5
     - 1
     - 82.52, 72.95, 64.13
     - -18.24, -19.30, -20.80
   * - fast
     - 5
     - 2
     - 106.54, 96.55, 87.21
     - -17.91, -19.16, -20.96
   * - fast
     - 5
     - 3
     - 130.89, 120.97, 111.21
     - -17.58, -19.02, -21.14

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
     - 20.63
     - 0.859
   * - 1
     - 21.72
     - 0.904
   * - 2
     - 22.73
     - 0.946
   * - 3
     - 24.03
     - 1.000
   * - 4
     - 25.28
     - 1.052
   * - 5
     - 26.88
     - 1.119
   * - 6
     - 28.50
     - 1.186
   * - 7
     - 30.47
     - 1.268

The delays come from the ring-law runs of the same clean-clone run
(`tools/ring_law.py`, tt, extracted core).

The same delays are shown below.

.. image:: trim.png

7 Test mode
-----------

With `test` high the limiter takes the shared tap line, ten
source-degenerated CML stages and a drive stage follow, and an injector
of 0.15 mA drives tap 0 with inverted sign, so the chain, the selected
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
4. Count again at that code and its two neighbours, fit each, and keep
   the code whose fitted step is nearest 25 ps.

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
     - 1927, 1814, 1709, 1616
     -
   * - tt
     - 1
     - 1920, 1799, 1689, 1591
     -
   * - tt
     - 2
     - 1913, 1787, 1673, 1571
     -
   * - tt
     - 3
     - 1906, 1772, 1652, 1546
     - 24.158
   * - tt
     - 4
     - 1901, 1762, 1639, 1531
     - 25.148
   * - tt
     - 5
     - 1894, 1747, 1620, 1508
     - 26.727
   * - tt
     - 6
     - 1888, 1736, 1604, 1490
     -
   * - tt
     - 7
     - 1881, 1721, 1585, 1467
     -
   * - slow
     - 0
     - 1677, 1584, 1500, 1423
     -
   * - slow
     - 1
     - 1671, 1573, 1483, 1404
     -
   * - slow
     - 2
     - 1666, 1563, 1469, 1387
     - 23.969
   * - slow
     - 3
     - 1660, 1550, 1453, 1367
     - 25.607
   * - slow
     - 4
     - 1655, 1541, 1441, 1354
     - 26.671
   * - slow
     - 5
     - 1649, 1529, 1425, 1334
     -
   * - slow
     - 6
     - 1643, 1519, 1411, no word
     -
   * - slow
     - 7
     - 1636, 1506, 1395, 1298
     -
   * - fast
     - 0
     - 2197, 2065, 1941, 1831
     -
   * - fast
     - 1
     - 2185, 2043, 1913, 1797
     -
   * - fast
     - 2
     - 2174, 2025, 1891, 1771
     -
   * - fast
     - 3
     - 2162, 2006, 1864, 1740
     -
   * - fast
     - 4
     - 2158, 1996, 1851, 1723
     - 23.051
   * - fast
     - 5
     - 2150, 1978, 1827, 1694
     - 24.672
   * - fast
     - 6
     - 2144, 1966, 1810, 1675
     - 25.766
   * - fast
     - 7
     - 2138, 1951, 1789, 1650
     -

The model ran the full gate at every corner, code and state with
`make testmode-model` on commits 385ebe3 (tt) and 20f985d (slow and
fast), whose circuit and model are those of ad8d608, decoded with the committed
tables. The procedure chose code 4 at tt (fitted step 25.148 ps), code 3 at
slow (25.607 ps) and code 5 at fast (24.672 ps). At slow, code 6, state 3 the
gate stopped at 10.57 us on a time step too small in the model's throw,
so that word is missing.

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
     - 3
     - 25.440
     - 27.136
     - 2.6552
     - 2.0569
     - 0
   * - fast
     - 3.4991, 3.2358, 2.9988, 2.7945
     - 2239, 2070, 1919, 1788
     - 5
     - 24.673
     - 23.426
     - 3.5474
     - 2.6440
     - 0

They come from the sign-off run of `.ci/run` on a clean clone of commit ad8d608 with an empty HOME.

8 Power
-------

The supply power with test mode off is 29.62 mW at tt, averaged over a
settled transient (limit 34 mW), from the sign-off run of `.ci/run` on a clean clone of commit ad8d608 with an empty HOME. Test mode adds the
limiter, the ten gain stages, the drive stage, the injector, the ring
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
substrate ring surrounds the core. It measures 41.9 um by 100.1 um
(4183 um2) and is shown below.

.. image:: ttd_core_layout.png

The drawn core passes the kit's DRC with no error and matches its
schematic in LVS (34 devices, 14 ports), and its extraction adds 172 fF
of wiring. Every sign-off bench simulates the extracted core. Loaded as
in the chain, the core's delay at 2 GHz at the trim code nearest 25 ps
is given in the following table, from the sign-off run of `.ci/run` on a clean clone of commit ad8d608 with an empty HOME.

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
is given in the following table for tt, from the sign-off run of `.ci/run` on a clean clone of commit ad8d608 with an empty HOME (`model`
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
     - 2.9784, 2.7696, 2.5827, 2.4168
     - 4
     - 23.789, 25.049, 26.304
     - 1.304
   * - slow
     - 0.369
     - 2.5942, 2.4230, 2.2705, 2.1362
     - 3
     - 26.065, 27.431, 28.147
     - 3.147
   * - fast
     - 0.139
     - 3.3810, 3.1356, 2.9142, 2.7187
     - 5
     - 22.221, 23.565, 24.637
     - 2.779

The planted cell fault (a cross capacitor tied to its own side) moves
the model's cell delay at code 3 from 23.76 to 20.91 ps at tt, but the
model's trim search absorbs it (code 6, 1.24 ps of step error against
1.30 ps for the sound part), so the model's trim row does not catch it.
The slip is caught on transistors by `tone_delay`.
