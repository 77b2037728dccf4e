* ----------------------------------------------------------------------
* ttd_loop.sp  Test-mode limiter, peaked gain chain and injector
* ----------------------------------------------------------------------

.subckt ttd_loop selp seln tapp tapn ringp ringn test vbt mirror vdd vss

* ----------------------------------------------------------------------
* Test enable
* ----------------------------------------------------------------------
XM1   test_b          test            vss             vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ enable inverter
XM2   test_b          test            vdd             vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ twice the NMOS for a balanced edge

* ----------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------
* The tails hang on a local 1u/0.2u unit instead of vbt, so vbt sees
* eight unit gates and charges within 0.3 ns of test. The mirror runs
* at the vbt current with short devices for the same reason. The
* divider builds its own local bias from the same mirror.
* Every tail is eight times the units of its share of the local current
* (m=8), so that at 1.08 V it stays near saturation on the 0.13 to 0.17 V
* left below its pair and the stage currents follow the bias. The local
* diode carries ten times the mirror current, so that the bias line,
* loaded by the wide tails' gates, is within 2% of its value 2.5 ns after
* test at slow. More loop gain slows the rings at 1.08 V and 85 C with
* slow passives, which sit near 2 GHz.
XM3   mirror          vbt             vss             vss  sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ four vbt units, as XMH, 0.2 mA
XM4   mirror          mirror          vdd             vdd  sg13_lv_pmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ diode, short so the mirror gates charge in 0.3 ns
XM5   bias            mirror          vdd             vdd  sg13_lv_pmos w=20u l=0.2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u m=4 $ ten times the diode, 2 mA at tt
XM6   bias            bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=32 $ 256 local units of 1u/0.2u
XM7   mirror          test            vdd             vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ holds the mirror off with test low
XM8   bias            test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds every tail off with test low

* ----------------------------------------------------------------------
* Limiter
* ----------------------------------------------------------------------
* Gates only on the shared tap line, so the line sees under 10 fF a side.
* This and every gain stage below split the tail and join the sources
* with rppd and MIM in parallel. The zeros near 1 to 1.4 GHz trade
* low-frequency gain for phase lead at the ring frequency, which narrows
* the ring's spread across states and corners.
* With test low each stage's sources are held at vdd, so no node of the
* stage is left to leakage in the operating point.
XM9   limiter_tailp   bias            vss             vss  sg13_lv_nmos w=6u l=0.2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u m=8 $ 6 units a share, half the 0.60 mA tail
XM10  limiter_tailn   bias            vss             vss  sg13_lv_nmos w=6u l=0.2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u m=8 $ 6 units a share, half the 0.60 mA tail
XR1   limiter_tailp   limiter_tailn   vss             rppd w=1u l=4.777u b=0                                                      $ 1300 ohm, gm Rs/2 near 1
XC1   limiter_tailp   limiter_tailn   cap_cmim w=7.75u l=7.75u                                                                    $ 90 fF, zero at 1.4 GHz
XM11  limitern        selp            limiter_tailp   vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ input near 7 fF a side
XM12  limiterp        seln            limiter_tailn   vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ input near 7 fF a side
XM13  limiter_tailp   test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the sources high with test low
XR2   vdd             limiterp        vss             rppd w=1u l=3.623u b=0                                                      $ 1000 ohm, 0.3 V drop at tt
XR3   vdd             limitern        vss             rppd w=1u l=3.623u b=0                                                      $ 1000 ohm, 0.3 V drop at tt

* ----------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------
* Nine equal stages of 0.72 mA at tt, code 3. One load of stage 1 is 3% long, so
* the bias ramp at test rise leaves a differential step that starts the
* ring.
XM14  gain1_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ 8 units a share, half the 0.72 mA tail
XM15  gain1_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ 8 units a share, half the 0.72 mA tail
XR4   gain1_tailp     gain1_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ 800 ohm, gm Rs/2 near 1
XC2   gain1_tailp     gain1_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ 200 fF, zero at 1 GHz
XM16  gain1n          limiterp        gain1_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ 62 uA/um at tt
XM17  gain1p          limitern        gain1_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ 62 uA/um at tt
XM18  gain1_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as the limiter
XR5   vdd             gain1p          vss             rppd w=1u l=4.135u b=0                                                      $ 1133 ohm, 3% long for a defined start
XR6   vdd             gain1n          vss             rppd w=1u l=4.008u b=0                                                      $ 1100 ohm, about 0.3 V drop at tt

XM19  gain2_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM20  gain2_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR7   gain2_tailp     gain2_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC3   gain2_tailp     gain2_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM21  gain2n          gain1p          gain2_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM22  gain2p          gain1n          gain2_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM23  gain2_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR8   vdd             gain2p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR9   vdd             gain2n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM24  gain3_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM25  gain3_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR10  gain3_tailp     gain3_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC4   gain3_tailp     gain3_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM26  gain3n          gain2p          gain3_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM27  gain3p          gain2n          gain3_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM28  gain3_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR11  vdd             gain3p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR12  vdd             gain3n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM29  gain4_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM30  gain4_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR13  gain4_tailp     gain4_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC5   gain4_tailp     gain4_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM31  gain4n          gain3p          gain4_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM32  gain4p          gain3n          gain4_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM33  gain4_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR14  vdd             gain4p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR15  vdd             gain4n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM34  gain5_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM35  gain5_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR16  gain5_tailp     gain5_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC6   gain5_tailp     gain5_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM36  gain5n          gain4p          gain5_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM37  gain5p          gain4n          gain5_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM38  gain5_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR17  vdd             gain5p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR18  vdd             gain5n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM39  gain6_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM40  gain6_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR19  gain6_tailp     gain6_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC7   gain6_tailp     gain6_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM41  gain6n          gain5p          gain6_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM42  gain6p          gain5n          gain6_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM43  gain6_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR20  vdd             gain6p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR21  vdd             gain6n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM44  gain7_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM45  gain7_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR22  gain7_tailp     gain7_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC8   gain7_tailp     gain7_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM46  gain7n          gain6p          gain7_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM47  gain7p          gain6n          gain7_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM48  gain7_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR23  vdd             gain7p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR24  vdd             gain7n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM49  gain8_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM50  gain8_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR25  gain8_tailp     gain8_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC9   gain8_tailp     gain8_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM51  gain8n          gain7p          gain8_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM52  gain8p          gain7n          gain8_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM53  gain8_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR26  vdd             gain8p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR27  vdd             gain8n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

XM54  gain9_tailp     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XM55  gain9_tailn     bias            vss             vss  sg13_lv_nmos w=8u l=0.2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u m=8 $ as stage 1
XR28  gain9_tailp     gain9_tailn     vss             rppd w=1u l=2.854u b=0                                                      $ as stage 1
XC10  gain9_tailp     gain9_tailn     cap_cmim w=11.55u l=11.55u                                                                  $ as stage 1
XM56  gain9n          gain8p          gain9_tailp     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM57  gain9p          gain8n          gain9_tailn     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ as stage 1
XM58  gain9_tailp     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as stage 1
XR29  vdd             gain9p          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1
XR30  vdd             gain9n          vss             rppd w=1u l=4.008u b=0                                                      $ as stage 1

* ----------------------------------------------------------------------
* Drive stage
* ----------------------------------------------------------------------
* The drive stage hangs from a header. With test low the header opens and
* the pull-downs hold the injector and ring buffer gates at vss. Its
* pair and the ring buffer's are narrow, because the last stages run
* in large signal and their delay sets the slowest rings.
XM64  drive_top       test_b          vdd             vdd  sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ header, under 70 mV at 1.2 mA
XM65  drive_tailp     bias            vss             vss  sg13_lv_nmos w=16u l=0.2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u m=8 $ 16 units a share, half the 1.2 mA tail
XM66  drive_tailn     bias            vss             vss  sg13_lv_nmos w=16u l=0.2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u m=8 $ 16 units a share, half the 1.2 mA tail
XR34  drive_tailp     drive_tailn     vss             rppd w=1u l=1.315u b=0                                                      $ 400 ohm, gm Rs/2 near 1
XC12  drive_tailp     drive_tailn     cap_cmim w=14.14u l=14.14u                                                                  $ 300 fF, zero at 1.3 GHz
XM67  driven          gain9p          drive_tailp     vss  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u     $ drives the injector and the ring buffer
XM68  drivep          gain9n          drive_tailn     vss  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u     $ drives the injector and the ring buffer
XR35  drive_top       drivep          vss             rppd w=1u l=1.315u b=0                                                      $ 400 ohm, 0.64 V swing switches the injector
XR36  drive_top       driven          vss             rppd w=1u l=1.315u b=0                                                      $ 400 ohm, 0.64 V swing switches the injector
XM69  drivep          test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pull-down, test off
XM70  driven          test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pull-down, test off

* ----------------------------------------------------------------------
* Injector
* ----------------------------------------------------------------------
* The injector drives tap 0, whose load gives about 15 times the voltage
* a current gives at the input pins, so a small tail sets the cells to
* the level of a -20 dBm input. A rise on selp pulls tapp down, so the
* loop inverts at DC. The tail's 0.11 mA returns through the tap-0
* loads beside their own 2.4 mA (tt, code 3), so tap 0 sits about 5%
* lower in test mode. The pair is three times wider than its current needs to
* switch, because its gm at balance sets the loop's small-signal gain
* at tap 0, the lowest at code 0. A wider pair loads tap 0 and slows
* the rings at 1.08 V and 85 C with slow passives.
XM71  tail_injector   bias            vss             vss  sg13_lv_nmos w=2u l=0.2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u m=8 $ 2 units a share, 0.11 mA at tt
XM72  tapp            drivep          tail_injector   vss  sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u     $ three times wider for gm
XM73  tapn            driven          tail_injector   vss  sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u     $ three times wider for gm
XM74  tail_injector   test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail at vss with test low

* ----------------------------------------------------------------------
* Ring buffer
* ----------------------------------------------------------------------
* The cross pair gives the buffer some hysteresis, so that a stopped ring
* leaves ringp and ringn apart and the divider, which runs free on a
* balanced clock, holds still. At ss with fast passives, 1.08 V and -40 C,
* a ring that never started left them only 0.06 V apart, and the divider
* ran free at 5.65 GHz in ring terms, above the ring window. The buffer
* takes the drive stage, whose swing stays full at 5 GHz, and keeps the
* hysteresis out of the loop. Its current comes from an rppd off vdd, not
* from vbt, so that the divider's clock holds its swing with its top at
* vdd across corners.
XM75  ring_top        test_b          vdd             vdd  sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ switch, 50 mV at 0.2 mA
XR37  ring_top        ring_bias       vss             rppd w=1u l=9.008u b=0                                                      $ 2400 ohm, 0.16 mA at tt
XM76  ring_bias       ring_bias       vss             vss  sg13_lv_nmos w=4u l=0.2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u      $ 4 local units
XM77  ring_bias       test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the buffer off with test low
XM78  tail_ring       ring_bias       vss             vss  sg13_lv_nmos w=16u l=0.2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u  $ four times the diode, 0.64 mA at tt
XM79  ringn           drivep          tail_ring       vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ light on the drive, steers from its swing at slow
XM80  ringp           driven          tail_ring       vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ light on the drive, steers from its swing at slow
XM81  tail_hysteresis ring_bias       vss             vss  sg13_lv_nmos w=6u l=0.2u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u     $ 1.5 times the diode, under the input tail
XM82  ringn           ringp           tail_hysteresis vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ cross pair
XM83  ringp           ringn           tail_hysteresis vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ cross pair
XM84  tail_ring       test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the input tail at vss with test low
XM85  tail_hysteresis test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the cross-pair tail high with test low
XR38  vdd             ringp           vss             rppd w=1u l=2.547u b=0                                                      $ 721 ohm, 3% long for a defined start
XR39  vdd             ringn           vss             rppd w=1u l=2.465u b=0                                                      $ 700 ohm, clocks the divider

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
XCW1  tapp            vss             cparasitic c=3f                                                                             $ route to tap 0
XCW2  tapn            vss             cparasitic c=3f                                                                             $ route to tap 0
XCW3  ringp           vss             cparasitic c=2f                                                                             $ route to the divider
XCW4  ringn           vss             cparasitic c=2f                                                                             $ route to the divider

.ends ttd_loop
