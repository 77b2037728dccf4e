* ----------------------------------------------------------------------
* ttd_bias.sp  Constant-gm bias with trim, replica and enables
* ----------------------------------------------------------------------
* The gm-setting devices are NMOS at the cell pair's length and current
* density, so gm of every pair tracks 1/Rb with both device types free
* to skew. Rb is built from the load's rppd and switch types, so gm RL
* holds over process and codes. The cell tails sit below their
* saturation voltage at 1.08 V, so their share of the core current still
* rises with the supply and falls with temperature.

.include ttd_load.sp

.subckt ttd_bias trim0 trim1 trim2 test vbn vbt vcm tg0 tg1 tg2 vdd vss

* constant-gm core
XMA  ng  ng  vss vss sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u      $ 0.45 mA at code 3, a pair half's density, drain at its gate as in the pair
XMB  xb  ng  sb  vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u  $ six times XMA, gm RL of the pairs near 1.0
XMK  pg  ng  xb  vss sg13_lv_nmos w=96u l=0.5u  ng=16 as=20p ad=18.2p ps=115u pd=102u      $ cascode, holds XMB's drain off the supply
XMC  pg  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u    $ low Vsg leaves the cascode room at 1.08 V
XMD  ng  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u

* Rb
* The pair's gm falls short of 1/Rb (short-channel devices) and follows
* Rb to the power -0.78 across the codes at tt. Rb sets the core to
* 0.45 mA at code 3. The branch weights are fitted to the simulated gm RL
* of all eight codes at tt.
* Each NMOS switch sits at vss with its gate at the full supply and takes
* about 0.2 of its branch.
XRM1 sb   rm   vss rppd w=5u l=2.97u  b=0                                                   $ 168 ohm, half of the main Rb
XRM2 rm   vss  vss rppd w=5u l=2.97u  b=0
XR2A sb   r2a  vss rppd w=1u l=1.627u  b=0                                                 $ weight 0.278
XR2B r2a  r2b  vss rppd w=1u l=1.627u  b=0
XSB2 r2b  tb2  vss vss sg13_lv_nmos w=2.792u l=0.13u ng=1 as=0.997p ad=0.997p ps=6.52u pd=6.52u $ 235 ohm on
XR1A sb   r1a  vss rppd w=1u l=3.603u b=0                                                  $ weight 0.135
XR1B r1a  r1b  vss rppd w=1u l=3.603u b=0
XSB1 r1b  tb1  vss vss sg13_lv_nmos w=1.366u l=0.13u ng=1 as=0.488p ad=0.488p ps=3.67u pd=3.67u  $ 507 ohm on
XR0A sb   r0a  vss rppd w=1u l=7.662u b=0                                                  $ weight 0.065
XR0B r0a  r0b  vss rppd w=1u l=7.662u b=0
XSB0 r0b  tb0  vss vss sg13_lv_nmos w=0.6684u l=0.13u ng=1 as=0.239p ad=0.239p ps=2.28u pd=2.28u $ 1102 ohm on

* start-up
XSU1 su  vss vdd vdd sg13_lv_pmos w=0.3u l=4u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up, a few uA
XSU2 su  ng  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ holds su low once the core runs
XSU3 pg  su  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ pulls pg down while the core is off
XCN  ng  vss cap_cmim w=11.55u l=11.55u                                                   $ 200 fF, dominant pole of the core loop below the mirror poles

* cell bias
XME  vbn pg  vdd vdd sg13_lv_pmos w=35.1u l=0.5u ng=6 as=8.42p ad=6.67p ps=49.7u pd=37.4u     $ 0.15 of the core, 67 uA at code 3
XMR  vbn vbn vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ unit reference, 67 uA at code 3
XCB  vbn vss cap_cmim w=20u l=20u                                                         $ 600 fF, holds vbn under tail switching

* test-mode bias
* The core current falls from 1.24 to 0.70 of code 3 across the codes,
* which would starve the loop and the divider at code 7. Each trim bit
* therefore adds its own mirror branch, weighted to undo that bit's
* share, and vbt stays within 0.90 to 1.0 of its code-3 value at tt.
XMF  tf  pg  vdd vdd sg13_lv_pmos w=20.58u l=0.5u ng=6 as=4.94p ad=3.91p ps=30.3u pd=22.9u    $ 39 uA of the 54 uA at code 3
XMF0 tf0 pg  vdd vdd sg13_lv_pmos w=2.58u l=0.5u ng=1 as=0.877p ad=0.877p ps=5.84u pd=5.84u   $ 5 uA with trim0
XMF1 tf1 pg  vdd vdd sg13_lv_pmos w=5.24u l=0.5u ng=2 as=1.78p ad=0.996p ps=11.8u pd=6u     $ 10 uA with trim1
XMF2 tf2 pg  vdd vdd sg13_lv_pmos w=9.79u l=0.5u ng=2 as=3.33p ad=1.86p ps=20.9u pd=10.5u    $ 19 uA with trim2
XMS0 tf  tb0 tf0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ on with trim0 high
XMS1 tf  tb1 tf1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ on with trim1 high
XMS2 tf  tb2 tf2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ on with trim2 high
XMG  vbt testb tf vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ passes it in test mode
XMH  vbt vbt vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ unit reference
XMI  vbt testb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds every loop current off

* common-mode replica
* One side of a trimmed load carries a pair half's current, so vcm
* follows the tap level at every code. Its 190 ohm also charges the
* board's DC blocks within the start-up time.
XMV  vcm vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u     $ 10 units wide, 0.89 mA at its higher Vds, a pair half carries 0.83 mA
Xrep vcm vcmx tg0 tg1 tg2 vdd vss ttd_load
XCV  vcm vss cap_cmim w=20u l=20u                                                         $ 600 fF decoupling

* trim and test buffers
XT0P tb0 trim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ 2:1 inverters, light loads
XT0N tb0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1P tb1 trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT1N tb1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2P tb2 trim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT2N tb2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG0P tg0 tb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG0N tg0 tb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG1P tg1 tb1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG1N tg1 tb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2P tg2 tb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2N tg2 tb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTSP testb test vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTSN testb test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ttd_bias
