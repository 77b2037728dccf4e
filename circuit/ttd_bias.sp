* ----------------------------------------------------------------------
* ttd_bias.sp  Constant-gm bias with trim, replica and enables
* ----------------------------------------------------------------------
* The gm-setting devices are NMOS at the cell pair's length and current
* density, so gm of every pair tracks 1/Rb with both device types free
* to skew. Rb is built from the load's rppd and switch types, so gm RL
* holds over corners and codes.

.include ttd_load.sp

.subckt ttd_bias trim0 trim1 trim2 test vbn vbt vcm tg0 tg1 tg2 vdd vss

* constant-gm core
XMA  ng  ng  vss vss sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u     $ 0.41 mA at code 3, the pair half's density
XMB  pg  ng  sb  vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.2u pd=40.6u  $ six times XMA, gm RL of the pairs near 1.0
XMC  pg  pg  vdd vdd sg13_lv_pmos w=80u l=0.5u  ng=8 as=18.2p ad=15.2p ps=104u pd=83u        $ wide and long, low Vsg for the 1.08 V stack
XMD  ng  pg  vdd vdd sg13_lv_pmos w=80u l=0.5u  ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* Rb
* The core's gm falls short of 1/Rb as its current rises (short-channel
* devices, mirror output resistance), about as Rb to the power -0.56.
* Rb keeps the core near 0.41 mA at code 3, so the test-mode reference
* is unchanged, and XME is widened to give the cells their current.
* The Rb branches are therefore stronger than the load branches, with
* weights fitted to the simulated gm RL of all eight codes at tt, so that
* Rb follows the load to about the power 1.8. Each NMOS switch sits at
* vss with its gate at the full supply and takes about 0.2 of its branch.
XRM1 sb   rm   vss rppd w=5u l=5.14u  b=0                                                  $ 278 ohm, half of the main Rb
XRM2 rm   vss  vss rppd w=5u l=5.14u  b=0
XR2A sb   r2a  vss rppd w=1u l=1.657u b=0                                                  $ weight 0.449
XR2B r2a  r2b  vss rppd w=1u l=1.657u b=0
XSB2 r2b  tb2  vss vss sg13_lv_nmos w=2.741u l=0.13u ng=1 as=0.932p ad=0.932p ps=6.16u pd=6.16u  $ 248 ohm on
XR1A sb   r1a  vss rppd w=1u l=3.65u  b=0                                                  $ weight 0.221
XR1B r1a  r1b  vss rppd w=1u l=3.65u  b=0
XSB1 r1b  tb1  vss vss sg13_lv_nmos w=1.348u l=0.13u ng=1 as=0.458p ad=0.458p ps=3.38u pd=3.38u  $ 504 ohm on
XR0A sb   r0a  vss rppd w=1u l=7.929u b=0                                                  $ weight 0.106
XR0B r0a  r0b  vss rppd w=1u l=7.929u b=0
XSB0 r0b  tb0  vss vss sg13_lv_nmos w=0.646u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.97u pd=1.97u  $ 1050 ohm on

* start-up
XSU1 su  vss vdd vdd sg13_lv_pmos w=0.3u l=4u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up, a few uA
XSU2 su  ng  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ holds su low once the core runs
XSU3 pg  su  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ pulls pg down while the core is off
XCN  ng  vss cap_cmim w=11.55u l=11.55u                                                   $ 200 fF, dominant pole of the core loop below the mirror poles

* cell bias
XME  vbn pg  vdd vdd sg13_lv_pmos w=11.7u l=0.5u ng=2 as=3.98p ad=2.22p ps=24.8u pd=12.5u     $ 0.15 of the core, 62 uA at code 3
XMR  vbn vbn vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ unit reference, 62 uA at code 3, behind every tail unit
XCB  vbn vss cap_cmim w=20u l=20u                                                         $ 600 fF, holds vbn under tail switching

* test-mode bias
* The core current falls from 1.30 to 0.62 of code 3 across the codes,
* which starved the loop and the divider at code 7. Each trim bit
* therefore adds its own mirror branch, weighted to undo that bit's
* share, and vbt stays within 0.93 to 1.08 of its old code-3 value.
XMF  tf  pg  vdd vdd sg13_lv_pmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u      $ 0.70 of 53 uA
XMF0 tf0 pg  vdd vdd sg13_lv_pmos w=1.15u l=0.5u ng=1 as=0.39p ad=0.39p ps=2.98u pd=2.98u   $ 0.115 with trim0
XMF1 tf1 pg  vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u    $ 0.24 with trim1
XMF2 tf2 pg  vdd vdd sg13_lv_pmos w=4.7u l=0.5u ng=1 as=1.6p ad=1.6p ps=10.1u pd=10.1u      $ 0.47 with trim2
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
XMV  vcm vbn vss vss sg13_lv_nmos w=26u l=0.5u ng=2 as=8.84p ad=4.94p ps=53.4u pd=26.8u   $ 13 units, a pair half at its higher Vds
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
