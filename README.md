# mestau

mestau is a 2-bit coarse true-time delay for one element channel of a
wideband phased-array receiver on IHP SG13G2. It delays a differential RF
signal by 0, 25, 50 or 75 ps, flat from 1 to 3 GHz. Three identical Gm-C
first-order all-pass cells are cascaded, and a single-pole four-throw
selector of transmission gates taps the chain after zero to three cells,
so the delay is linear in the state code. A constant-gm bias holds gm RL
of every cell pair fixed, and a 3-bit trim scales every load and the bias
resistor together. In test mode the chain is closed into an inverting
ring through a limiter, the ring is divided by 16 in CML, and a
SystemVerilog counter turns the divided ring into a 14-bit word.

The block diagram below shows the signal path, the test loop and the
bias.

```
            +---------+ tap0 +------+ tap1 +------+ tap2 +------+ tap3 +-------+
 inp/inn -->| input   |--+-->| cell |--+-->| cell |--+-->| cell |--+-->| dummy |
 100 ohm    | gain 0.5|  |   |  1   |  |   |  2   |  |   |  3   |  |   | core  |
            +---------+  |   +------+  |   +------+  |   +------+  |   +-------+
                 ^      sw0           sw1           sw2           sw3
                 |       +------------+------+------+-------------+
                 |                           | shared tap line
                 |                           v
                 |                     +-----------+
                 |                     | buffer SF |---> outp/outn, 100 ohm and C_next
                 |                     +-----------+
                 |  injector             | (test only)
                 +------------<------ limiter, CML stages ---> CML /16 ---> div_out ---> counter
   state[1:0] --> decoder --> sw0..sw3         trim[2:0] --> bias --> vbn, vbt, vcm, loads
```

## 1 Results

The table below holds every row of the specification with its latest
figure. Every figure is from the schematic (transistor netlists with
junction areas and estimated wire loads, no layout yet), from the run
named in the last column. Rows not yet met stand in `signoff/pending`.

RESULTS_TABLE

## 2 Use

The work is run through make targets, listed in the following table.

| Target | Work |
|---|---|
| `make typ STATE=2` | 2 GHz tone and S21 of one state at tt, group delay from the S21 phase |
| `make testmode TRIM=3` | ring closure, ring frequency, divided output and expected counter word per state, on transistors |
| `make corners` | tone, compression and trimmed benches at slow, typical and fast |
| `make mc` | the trimmed bench with eight fixed-seed mismatch samples at tt |
| `make review` | per-cell AC, trim sweep and tail headroom at tt, slow, fast and slow-hot |
| `make ring-law` | rewrites `benches/ring_law.toml` from AC runs at tt |
| `make check` | the tests, then `signoff run` on each configuration in `signoff/` |

`make check` is the test command, and `make typ STATE=2` is the run
command. `.ci/run` installs what the checks need and runs `make check`.

## 3 Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the
path (`signoff help` describes it). `signoff run signoff/mestau.toml`
simulates every bench at the slow, typical and fast corners, with eight
fixed-seed mismatch samples where matching matters, holds each figure to
the specification, and plants the faults listed in the configuration.
Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending` with
its reason, which is the state of this first cut.

The locked limits are copied unchanged to `signoff/mestau.limits.toml`
and included by `signoff/mestau.toml`, which adds the cells, benches,
faults and the rebuilt ring-law table.

## 4 Contents

The repository is laid out as in the following table.

| Path | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and the top `mestau.sp` |
| `logic/` | the test-mode counter and its Icarus benches |
| `benches/` | sign-off decks and command benches, the fixture around the chip |
| `python/mestau/` | measurements: group delay, RMS delay error, gain spread, ring frequency, ring fit and code search, compression, settling, cell fit |
| `tools/` | design-run helpers, the ring-law generator, bench times |
| `tests/` | pytest tests of the measurements and scripts, `cases/` inputs, `faults/` planted bugs |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table and design failures |

## 5 Tools

ngspice 45 with the kit's OSDI models, Icarus Verilog, Yosys, Python 3.11
with numpy and pytest, `signoff`, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs make, patch and rsync from
Debian and the Python packages from `requirements.txt`; the simulators,
`signoff` and the kit come with the machine image.

## 6 CPU time

CPU_TABLE
