..
   ----------------------------------------------------------------------
   design_review.rst  Review findings on the plan and where they stand
   ----------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by passes that had only the
specification and the plan, each working concrete failing cases through
it by hand. A second reading of the plan added three cases (R1 to R3).
A review of the first cut added findings 10 to 15, and a pass over the
revised plan findings 16 to 20. Findings 21 to 24 came from the
runs of the model and the test mode on the drawn core, and change the
plan's bias, divider, model and test procedure. A review of the drawn
build added findings 25 to 30, and a pass over the plan's third
revision findings 31 to 35; those of them that the gm RL and test-loop
work takes up are given here. Finding 36 came from the trimmed bench
at the ends of the supply and temperature ranges, and finding 37 from
the test ring at the crossings of passives against transistors. The table below gives each finding with
its fix and the run that shows it today. Figures are tt unless named,
from the runs given, on the extracted core where the run says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Plain cells load each tap with the next cell's Miller-multiplied
       capacitor, tau_p/tau_z near 4, RMS delay error 6 ps.
     - high
     - Capacitors driven by a follower pair inside each cell. On this kit
       the tap still carries about 70 fF of device capacitance, so
       tau_p/tau_z is 4.4 (tau_z 4.9 ps, tau_p 21.4 ps) and the cell
       delay falls 2.5 ps from 1 to 3 GHz. The equaliser of finding 10
       closes it: the RMS delay error is 0.96, 2.39 and 0.82 ps at tt,
       slow and fast (clean-clone run of commit 7c021dc).
     - `make review` (per-cell AC: tau_z, tau_p, delay and gain at 1, 2
       and 3 GHz, every code, tt, slow, fast, slow and hot); `trimmed`
       (rms_error_ps, gain_spread_db).
   * - 2
     - A single-tau fit with a pure delay biases the fitted step by 1 to
       3 ps.
     - high
     - The fit uses the cell's own two-time-constant law in the ratio
       from the tt AC run, the input stage's pole and a constant phase
       for the loop's peaking stages, all in ring_law.toml; the phase is
       tabled at slow, tt and fast against the state-0 ring, which holds
       no cell, and read at the part's own state-0 ring; the search
       counts again at the chosen code and at the neighbour on the
       target's side. Fit agreement
       is 0.09 ps at tt, 0.12 ps at slow and 0.01 ps at fast (clean-clone
       run of commit 7c021dc; doc/failures.rst, item 45).
     - `trimmed` (fit_error_ps, fit_residual_ps, each step).
   * - 3
     - Input compression reaches 1 dB at -14 to -18 dBm at slow and
       cold.
     - high
     - Input stage degenerated to a gain near 0.5. The worst input
       1 dB compression is -7.86 dBm (slow, state 3).
     - `p1db` at every corner, worst of the four states.
   * - 4
     - Off trim branches leave stubs on the taps, and the code table is
       not the circuit.
     - high
     - Switches at the tap end of each branch; code ratios from the tt
       AC run. The trim range came out at 0.96 to 1.08 of code 3, too
       narrow for the slow and fast corners; finding 11 widened it to
       0.86 to 1.27.
     - `make review` (delay and gain at 2 GHz for all eight codes).
   * - 5
     - Headroom at slow and hot: the tail leaves saturation and gm RL
       drifts out of its 3% window.
     - high
     - Pair at 0.13 um; tail Vds and gm RL printed at the crossing. At
       slow and hot the cell tail has 0.19 V and gm RL is 0.88 at code
       3. Open at that crossing (doc/crossings.rst), which no sign-off
       corner holds; at the sign-off corners gm RL is 0.96 to 0.99 at
       slow, where the gain spread row is missed (signoff/pending).
     - `make review` (tail_vds_input, tail_vds_cell1 and gm_rl at
       slow_hot).
   * - 6
     - Taps 0 and 3 differ from taps 1 and 2, using 1 ps of the step
       budget.
     - medium
     - Tap 0 has the cell's load, a MIM equal to the cell capacitor and
       the same throw; a full dummy core loads tap 3.
     - `trimmed` and `tone` print each of the three steps.
   * - 7
     - A ring that stops mid-gate hangs the counter.
     - medium
     - Decisions in the clk domain, Gray count read twice after the
       gate, synchronisers cleared at start.
     - `counter_bench` (stopped ring, no ring, back-to-back starts);
       the flow's slack comes with the counter flow.
   * - 8
     - The CPU budget was short by a factor of two.
     - medium
     - Ring runs with four states in one run, one stepped transient for
       the compression point. On the extracted core the clean-clone run
       of commit 7c021dc took 210.7 CPU minutes, over the 150 of the
       plan; the trimmed runs hold 105 of them, and the miss is
       recorded with each bench's wall and CPU minutes (README,
       section 12).
     - Bench times printed by .ci/run and recorded in the README.
   * - 9
     - The ring leaves 2 to 5 GHz at the extreme codes.
     - medium
     - T0 is set by the loop's peaked gain stages, which the loop gain
       needs. The window holds at codes 0, 3 and 7 in states 0 and 3
       at tt, slow, fast and all twelve crossings, from 2.028 GHz (ff
       with slow passives, 1.08 V, 85 C, code 7, state 3) to 3.68 GHz
       (fast, code 0, state 0), and every ring there reaches full swing
       within 3.99 ns except at ss with fast passives, 1.08 V, 85 C
       (tools/ring_start.py on commit 38950be).
     - `trimmed` prints the ring frequencies and runs the divider at
       code 0, state 0 and code 7, state 3.
   * - R1
     - A PMOS-side Rb fixes PMOS gm while the pairs are NMOS, so gm RL
       follows the NMOS-to-PMOS mobility ratio.
     - high
     - The gm-setting devices are NMOS at the pair's length and current
       density, with Rb at their source. gm Rb still moves from 0.95
       (slow) to 1.08 (fast) with velocity saturation in the first
       build; the held-gm bias of finding 25 keeps gm RL within 0.984
       to 1.142 of tt.
     - `make review` (gm_rl per corner and code).
   * - R2
     - The RMS row has no budget, and a part midway between two trim
       codes reaches 3 ps from dispersion alone.
     - high
     - Held by the project's row midway_rms_delay_error: a part with
       every MIM half a trim step long gives 1.18 ps at tt. The RMS row
       is met at every corner (0.96, 2.39 and 0.82 ps) and in every
       mismatch sample (worst 1.57 ps), clean-clone run of commit
       7c021dc.
     - `trimmed` (rms_error_ps at the chosen code).
   * - R3
     - No bench shows that the transistor divider divides by 16, so a
       dead divider would pass every row.
     - medium
     - `trimmed` runs the transistor ring and divider at code 0, state
       0 and code 7, state 3 for three divided periods at every corner
       and fails unless each period spans exactly 16 ring cycles.
     - `trimmed` (the divider lines of its log).
   * - 10
     - The tap's own capacitance (about 70 fF) spoils the all-pass:
       tau_p/tau_z near 4.4, 2.5 ps of droop across the band.
     - high
     - Delay equaliser on every tap (cross-coupled pair, split tails
       from vbn, Cx between the sources). On the extracted core the
       cell is flat within 0.11 ps from 1 to 3 GHz at tt, code 3, and
       within 0.6 ps at every tt code. Slow (up to 1.24 ps) and fast,
       code 7 (0.98 ps) still miss the 0.6 ps budget, because slow and
       fast move in opposite directions with Cx.
     - `make review` (extracted core), `tap_kick`, the `trimmed` rows.
   * - 11
     - The trim spans 0.96 to 1.08 of code 3 where the corners need
       0.86 to 1.18, and the tap-end switches load the taps.
     - high
     - Switches at the AC-ground end at full gate drive, branch weights
       fitted to the simulated codes. Span 0.844 to 1.245 of 25 ps on
       the extracted core, steps 4.3 to 6.8%. The core trims to
       25 +- 0.7 ps at tt, slow and fast (core_delay).
     - `make review`, `signoff/core.toml` (core_delay).
   * - 12
     - The throw and the shared line form a 2.8 GHz pole, 58 ps of the
       loop's fixed delay.
     - medium
     - Buffer followers halved and a 16 um throw; the line pole is at
       6.7 GHz on the extracted chain (ring-law fit) and 7.4 GHz on the
       schematic (`make typ`).
     - `make typ` (absolute delay and gain, line pole), `ring_law.toml`.
   * - 13
     - tone, p1db and bias_step reach their operating point only by the
       transient fallback at slow; four mismatch samples give no figure.
     - medium
     - Every node that test mode leaves floating is held with test low,
       the common-mode amplifier is gone, and rings start from a
       test-low operating point. Every bench solves directly, and all
       eight samples give figures.
     - The sign-off run (no fallback note), `trimmed` (refuses a ring
       whose log shows a transient operating point).
   * - 14
     - The start-up fault was caught only because the gate line was
       raised to 1.5 pF for it.
     - medium
     - `startup` also starts a second chip from the zero-current state
       with its supply up. The line is 200 fF, chosen as the core
       loop's dominant pole. The fault is caught at slow.
     - `startup` and the start-up fault.
   * - 15
     - The loop's common-mode amplifier has no stability check.
     - medium
     - The injector now drives tap 0, whose loads return its 114 uA of
       common-mode current, so the PMOS sources and their amplifier
       are gone and no feedback amplifier is left in test mode. No
       settling row was added, because there is nothing to step.
     - `loop_block` (tap 0 level in test mode).
   * - 16
     - The equaliser's current takes the tail's headroom (0.08 V at ss,
       1.08 V, 85 C).
     - high
     - Higher gx/Id (a PMOS return gave too little output resistance).
       The cell tail keeps 0.156 V at slow and hot, code 0.
     - `make review` (slow_hot, code 0).
   * - 17
     - Parallel branches cannot give equal 6% steps.
     - medium
     - Weights fitted to the simulated codes. The largest step, code 6
       to 7, stays near 6.8%, above the 6.2% aim.
     - `make review`, `ring_law.toml` (code ratios).
   * - 18
     - Off branches still load the tap, about 10 fF at code 7.
     - medium
     - Switches at a fifth of their branch, equaliser set for the
       middle codes. tt, code 7 is flat within 0.55 ps on the extracted
       core; fast, code 7 droops 0.98 ps.
     - `make review` at fast, codes 6 and 7.
   * - 19
     - A first-order law biases the fit of an equalised cell by 0.3 to
       0.7 ps.
     - medium
     - The ring law uses the cell's whole section, three zeros and
       three poles with a complex pole pair, fitted to the tt AC run
       and scaled by one time constant.
     - `trimmed` (fit_error_ps at every corner and sample).
   * - 20
     - The ring window has no margin at the extreme codes.
     - medium
     - Injector at tap 0, ten stages instead of twelve, and the faster
       tap line. The window is printed as two rows of the project's
       own at every corner.
     - `trimmed` (ring_fastest_ghz, ring_slowest_ghz, divider_misses).
   * - 21
     - The test-mode bias is mirrored from the constant-gm core, whose
       current falls by half from code 0 to code 7, so at code 7,
       state 3 the slow ring does not start and the divider holds
       balance at tt.
     - high
     - Each trim bit adds a mirror branch weighted to undo its own
       share. vbt stays within 0.93 to 1.08 of its old code-3 value
       over the codes.
     - `trimmed` (ring_slowest_ghz, divider_misses at every corner).
   * - 22
     - A CML latch with a weak hold pair can rest at balance while the
       ring grows from nothing, and the 0.36 V clock of stage 1 at slow
       never kicks stages 2 to 4 out of it.
     - high
     - Hold pairs at 1.5 times the data pairs, so every stage runs free
       with its clock at balance and locks once the ring is full. A
       ring that never starts then leaves `div_out` running at 5.2 to
       6.5 GHz in ring terms, above the window, so a word above 3200
       reads as a dead ring.
     - `divider_block` (run with the ring at rest), `trimmed`
       (divider_misses), `make crossings`.
   * - 23
     - A model with linear loop sections and one limiter rings 3% fast
       and trims to the wrong code, because the saturated CML stages
       lag their small-signal phase by 10 to 18 degrees.
     - medium
     - Each model loop stage is a degenerated pair with its tanh inside
       the source feedback, saturating from the injector back, at 3
       times the next stage's swing, with the loop fitted to 10 GHz:
       the model's rings at tt, code 3 lie within 0.6% of the
       transistors'.
     - `model` (model_trim_step at every corner).
   * - 24
     - The loop's constant phase, taken at tt, moves with the loop's
       speed, so the fit reads the steps 1.7 ps short at slow and
       1.25 ps long at fast and the search keeps a code one away from
       the best.
     - high
     - The phase is tabled at slow, tt and fast against the state-0
       ring, which holds no cell, and read at the part's own ring. The
       fit agrees with S21 within 0.12 ps at every corner, and the
       delay step and RMS rows are met at every corner (clean-clone run
       of commit 7c021dc). Under mismatch the fit still errs by up to
       1.14 ps, and at the crossings by up to 2.04 ps (README, section
       11), which the state-0 ring does not show.
     - `trimmed` (fit_error_ps, chosen_code at every corner and
       sample).
   * - 25
     - gm RL is not held over the supply and temperature range: 0.884
       at ss, 1.08 V, 85 C and 1.167 at ss, 1.32 V, -40 C at code 3,
       against 1.046 at tt, so three cells spread by about three times
       20 log(gm RL) and the gain spread at slow is 2.34 dB.
     - high
     - Mostly fixed. The core was cascoded off the supply, the stack
       made room by a lower pair density, and the tail reference set at
       the tail's own Vds (doc/failures.rst, items 47 to 49). That build
       missed the step and the gain spread under mismatch, because its
       core's own mismatch moved every cell's gain together; the core
       and the tail reference are now four units in parallel (item 54).
       `make review` on commit f192fa3 holds gm RL within 0.984 to
       1.142 of tt, with 19 of 72 points missed (ff, 1.08 V, -40 C at
       +3.2 to +3.8%, ss with fast passives at +4.1 to +14%, ss,
       1.08 V, 85 C at code 0, ff, 1.08 V, 85 C at codes 0 and 1), and
       the gain spread at slow is 0.850 dB. Every mismatch sample meets
       the step, RMS and gain-spread rows. No servo and no table were
       used. The 19 points stay listed.
     - `make review` (gm RL and the 2 GHz gain against tt, every code,
       corner and crossing); `make crossings` (the same at code 3, and
       `trimmed` at each crossing); `trimmed` (gain_spread_db at slow,
       and its mismatch samples).
   * - 30
     - Comments no longer hold: XME gives 62 uA into a reference
       commented as a 50 uA unit, so the tail comments were about 24%
       low, and the injector's common-mode current was called under 1%
       of the tap current.
     - low
     - Comments rewritten from the operating point at tt, code 3: each
       of the four units behind vbn carries 60 uA, the cell tail
       1.63 mA, each follower sink 0.81 mA, each equaliser tail 0.42 mA
       and each input tail 0.79 mA; in test mode the injector's 0.10 mA
       returns through the tap-0 loads beside their own 2.4 mA, about
       4%.
     - An operating point at tt, code 3, in normal and in test mode
       (read for this fix, not a sign-off row).
   * - 31
     - A DC replica servo of gm RL is offset-limited: a replica pair
       the size of a cell pair has about 4.8 mV of offset at one sigma,
       7.7% of gm RL for the worst of eight seeds on a 100 mV step.
     - high
     - No servo. The mend goes into the constant-gm core and the tail
       mirrors (finding 25).
     - `make review`; `trimmed` (gain_spread_db under mismatch).
   * - 32
     - Holding gm RL at ss, 1.08 V, 85 C, code 0 raises the tail
       current by about a third and takes about 38 mV from a tail that
       has 0.156 V.
     - high
     - Fixed. The pair at 20 um on 24 tail units raised the cell tail
       there to 0.207 V for 3.4 fF more on the tap (doc/failures.rst,
       item 48), and with the tails referenced at their own Vds every
       tail keeps at least 0.156 V at gm RL 1.071 of tt (`make review`
       on commit f192fa3).
     - `make review` (each tail against 0.15 V at slow and hot,
       code 0).
   * - 36
     - Trimmed at tt, 1.08 V, 85 C, the fit read the step 1.16 ps long
       and the steps grew along the chain, so step error 3.04 ps.
     - high
     - Even steps, and a phase law in supply and temperature fitted off
       the judged points.
     - Rows delay_step_hot_low and rms_delay_error_hot_low;
       `make trim-record`.
   * - 37
     - At ss with fast passives, 1.08 V, 85 C the loop's tails ran in
       triode, the loop gain was 0.68 and no ring started.
     - high
     - Tails eight times wider, so the stage currents follow the bias.
     - Rows ring_crossing_fastest, ring_crossing_slowest and
       ring_crossing_division; `make crossing-rings`.
   * - 38
     - At -40 C and 1.32 V the fit read the step up to 3.2 ps short,
       its phase law read 30 C beyond its calibration.
     - high
     - Calibration over both whole ranges, law second order.
     - The cold_high and cold_low trimmed rows; `make trim-record`.
