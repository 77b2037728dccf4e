* ----------------------------------------------------------------------
* ttd_bias.sp  Constant-gm bias with trim, replica and enables
* ----------------------------------------------------------------------
* The gm-setting devices are NMOS at the cell pair's length and current
* density, so gm of every pair tracks 1/Rb with both device types free
* to skew. Rb is built from the load's rppd and switch types, so gm RL
* holds over process and codes. The core's mirrors and the cell and
* replica references run at one cascoded Vsd, which keeps the supply out
* of the currents.
*
* The cell tails run near or below their saturation voltage at 1.08 V.
* Their unit reference therefore sits at the tail's own Vds, below a
* replica pair device whose gate is held at a replica of the tap level.
* That replica is biased from a separate diode (vbr), because a replica
* fed from vbn would close a positive loop on vbn.

.include ttd_load.sp

.subckt ttd_bias trim0 trim1 trim2 test vbn vbt vcm tg0 tg1 tg2 vdd vss

* constant-gm core
* Four equal units in parallel (1.6 mA at code 3): a single unit's Vt and
* length mismatch moved the gain of every cell together by 0.31 dB (one
* sigma over twelve samples at tt, code 3), and three cells then spread
* the states' gains by three times that. Four units, with four units of
* the tail reference below, give 0.14 dB.
XMA1 ng  ng  vss vss sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u   $ 0.40 mA at code 3 in each of four units, a pair half's density, drain at its gate as in the pair
XMA2 ng  ng  vss vss sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMA3 ng  ng  vss vss sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMA4 ng  ng  vss vss sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMB1 xb  ng  sh  vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u   $ six times each XMA unit, gm RL of the pairs near 1.0; four instances, for its length mismatch
XMB2 xb  ng  sh  vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XMB3 xb  ng  sh  vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XMB4 xb  ng  sh  vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XMK1 pg  ng  xb  vss sg13_lv_nmos w=96u l=0.5u  ng=16 as=20p ad=18.2p ps=115u pd=102u   $ cascode, holds XMB's drain off the supply
XMK2 pg  ng  xb  vss sg13_lv_nmos w=96u l=0.5u  ng=16 as=20p ad=18.2p ps=115u pd=102u
XMK3 pg  ng  xb  vss sg13_lv_nmos w=96u l=0.5u  ng=16 as=20p ad=18.2p ps=115u pd=102u
XMK4 pg  ng  xb  vss sg13_lv_nmos w=96u l=0.5u  ng=16 as=20p ad=18.2p ps=115u pd=102u
XMC1 mc  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u   $ low Vsg leaves the cascode room at 1.08 V, 0.27 V Vsd at tt
XMC2 mc  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMC3 mc  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMC4 mc  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMCC1 pg  pc  mc  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u   $ cascode at half of XMC, room for 0.23 V at tt
XMCC2 pg  pc  mc  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMCC3 pg  pc  mc  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMCC4 pg  pc  mc  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMD1 md  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMD2 md  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMD3 md  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMD4 md  pg  vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
XMDC1 ng  pc  md  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u   $ holds XMD at XMC's Vsd
XMDC2 ng  pc  md  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMDC3 ng  pc  md  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
XMDC4 ng  pc  md  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145u pd=125u

* cascode bias
XMX  pc  pc  vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ dense, sits a saturation voltage below the cascodes
XNX  pc  ng  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ 24 uA, a small branch beside 0.40 mA a core unit

* Rb
* Every Rb device is written m=4, the four core units' Rb in parallel;
* the values below are those of one unit.
* The pair's gm falls short of 1/Rb (short-channel devices) and follows
* Rb to the power -0.76 across the codes at tt. Rb sets each core unit
* to 0.40 mA at code 3. The branch weights are fitted to the simulated gm RL
* of all eight codes at tt.
* Each NMOS switch sits at vss with its gate at the full supply and takes
* about 0.4 of its branch, near three times the load switches' share,
* so that slow switches raise the core current less at the low codes. At ss, 1.08 V,
* 85 C the cell tails sit near triode, and there switches three times
* wider lengthened code 0 by 3% while tt did not move.
* A quarter of Rb at code 3 is rhigh, whose negative TC lowers gm at
* -40 C and raises it at 85 C against the rppd loads. It removes most of
* the 5% by which cold parts ran high, and costs about 2% of gm RL at the
* resistor corners, where rhigh moves 25% and rppd 10%.
XRH  sh   sb   vss rhigh w=15.5u l=0.5u b=0 m=4 $ 54 ohm of negative TC, 0.24 of Rb at code 3
XRM1 sb   rm   vss rppd w=5u l=2.529u  b=0 m=4 $ 145 ohm, half of the main Rb
XRM2 rm   vss  vss rppd w=5u l=2.529u  b=0 m=4
XR2A sb   r2a  vss rppd w=1u l=0.91u  b=0 m=4 $ weight 0.289
XR2B r2a  r2b  vss rppd w=1u l=0.91u  b=0 m=4
XSB2 r2b  tb2  vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1 as=0.614p ad=0.614p ps=4.38u pd=4.38u m=4 $ 397 ohm on
XR1A sb   r1a  vss rppd w=1u l=2.015u b=0 m=4 $ weight 0.142
XR1B r1a  r1b  vss rppd w=1u l=2.015u b=0 m=4
XSB1 r1b  tb1  vss vss sg13_lv_nmos w=0.845u l=0.13u ng=1 as=0.302p ad=0.302p ps=2.63u pd=2.63u m=4 $ 862 ohm on
XR0A sb   r0a  vss rppd w=1u l=4.325u b=0 m=4 $ weight 0.069
XR0B r0a  r0b  vss rppd w=1u l=4.325u b=0 m=4
XSB0 r0b  tb0  vss vss sg13_lv_nmos w=0.415u l=0.13u ng=1 as=0.148p ad=0.148p ps=1.77u pd=1.77u m=4 $ 1841 ohm on

* start-up
XSU1 su  vss vdd vdd sg13_lv_pmos w=0.3u l=4u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up, a few uA
XSU2 su  ng  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ holds su low once the core runs
XSU3 pg  su  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ pulls pg down while the core is off
XCN  ng  vss cap_cmim w=23.1u l=23.1u                                                     $ 800 fF, dominant pole of the core loop below the mirror poles, scaled with the four units
XSU4 pc  su  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ opens the cascodes while the core is off

* cell bias
XME1 me  pg  vdd vdd sg13_lv_pmos w=35.1u l=0.5u ng=6 as=8.42p ad=6.67p ps=49.7u pd=37.4u   $ 0.15 of one core unit, 60 uA at code 3 in each of four units
XME2 me  pg  vdd vdd sg13_lv_pmos w=35.1u l=0.5u ng=6 as=8.42p ad=6.67p ps=49.7u pd=37.4u
XME3 me  pg  vdd vdd sg13_lv_pmos w=35.1u l=0.5u ng=6 as=8.42p ad=6.67p ps=49.7u pd=37.4u
XME4 me  pg  vdd vdd sg13_lv_pmos w=35.1u l=0.5u ng=6 as=8.42p ad=6.67p ps=49.7u pd=37.4u
XMEC1 vbn pc  me  vdd sg13_lv_pmos w=17.55u l=0.5u ng=3 as=3.98p ad=4.45p ps=24.8u pd=24.9u   $ cascode, as XMCC
XMEC2 vbn pc  me  vdd sg13_lv_pmos w=17.55u l=0.5u ng=3 as=3.98p ad=4.45p ps=24.8u pd=24.9u
XMEC3 vbn pc  me  vdd sg13_lv_pmos w=17.55u l=0.5u ng=3 as=3.98p ad=4.45p ps=24.8u pd=24.9u
XMEC4 vbn pc  me  vdd sg13_lv_pmos w=17.55u l=0.5u ng=3 as=3.98p ad=4.45p ps=24.8u pd=24.9u
XRP1 vbn vcmx rr vss sg13_lv_nmos w=1.67u l=0.13u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u   $ a twelfth of a pair half at its density, in each of four units
XRP2 vbn vcmx rr vss sg13_lv_nmos w=1.67u l=0.13u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XRP3 vbn vcmx rr vss sg13_lv_nmos w=1.67u l=0.13u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XRP4 vbn vcmx rr vss sg13_lv_nmos w=1.67u l=0.13u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XMR1 rr  vbn vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ unit of the cell tail at the tail's Vds, 60 uA at code 3, four instances as the core
XMR2 rr  vbn vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3 rr  vbn vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR4 rr  vbn vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB  vbn vss cap_cmim w=20u l=20u                                                         $ 600 fF, holds vbn under tail switching

* replica bias
XMQ  mq  pg  vdd vdd sg13_lv_pmos w=35.1u l=0.5u ng=6 as=8.42p ad=6.67p ps=49.7u pd=37.4u     $ as one XME unit, 60 uA
XMQC vbr pc  mq  vdd sg13_lv_pmos w=17.55u l=0.5u ng=3 as=3.98p ad=4.45p ps=24.8u pd=24.9u $ cascode, as XMCC
XMRQ vbr vbr vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ unit reference of the replicas, 60 uA at code 3
XCQ  vbr vss cap_cmim w=11.55u l=11.55u                                                   $ 200 fF, holds vbr

* test-mode bias
* The core current falls from 1.21 to 0.72 of code 3 across the codes,
* which would starve the loop and the divider at code 7. Each trim bit
* therefore adds its own mirror branch, weighted to undo that bit's
* share, and vbt stays within 0.91 to 1.0 of its code-3 value at tt.
* Every mirror and switch device here is four units (m=4), and the
* loop's mirror takes vbt one to one. The loop's phase follows its current by about 0.085
* ps of fitted step for 1%, and a single unit reference moved it by
* 0.45 ps in one die at tt.
XMF  tf  pg  vdd vdd sg13_lv_pmos w=22.6u l=0.5u ng=6 as=5.42p ad=4.29p ps=33u pd=24.9u m=4       $ 0.16 of the 0.21 mA at code 3
XMF0 tf0 pg  vdd vdd sg13_lv_pmos w=2.35u l=0.5u ng=1 as=0.799p ad=0.799p ps=5.38u pd=5.38u m=4   $ 16 uA with trim0
XMF1 tf1 pg  vdd vdd sg13_lv_pmos w=4.69u l=0.5u ng=2 as=1.59p ad=0.891p ps=10.7u pd=5.45u m=4    $ 32 uA with trim1
XMF2 tf2 pg  vdd vdd sg13_lv_pmos w=8.39u l=0.5u ng=2 as=2.85p ad=1.59p ps=18.1u pd=9.15u m=4     $ 60 uA with trim2
XMS0 tf  tb0 tf0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4       $ on with trim0 high
XMS1 tf  tb1 tf1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=4       $ on with trim1 high
XMS2 tf  tb2 tf2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4       $ on with trim2 high
XMG  vbt testb tf vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4      $ passes it in test mode
XMH  vbt vbt vss vss sg13_lv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=4       $ four unit references
XMI  vbt testb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ holds every loop current off

* common-mode replica
* One side of a trimmed load carries a pair half's current, so vcm
* follows the tap level at every code. Its 190 ohm also charges the
* board's DC blocks within the start-up time. The other side (vcmx)
* carries about a tap's current and holds the gate of XRP.
XMV  vcm vbr vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u     $ 10 units wide, 0.81 mA at its higher Vds, a pair half carries 0.82 mA
XMW  vcmx vbr vss vss sg13_lv_nmos w=28u l=0.5u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u  $ 14 units, 1.06 mA, sets vcmx 30 mV above the tap to match XRP's Vds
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
