* ----------------------------------------------------------------------
* ttd_loop.sp  test-mode limiter, fixed delay and injector
* ----------------------------------------------------------------------

.subckt ttd_loop selp seln inp inn ringp ringn test vbt vdd vss

* ----------------------------------------------------------------------
* Test enable
* ----------------------------------------------------------------------
XM1   test_b          test            vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ enable inverter, drives three gates
XM2   test_b          test            vdd             vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ twice the NMOS for a balanced edge

* ----------------------------------------------------------------------
* Limiter
* ----------------------------------------------------------------------
* Gates only on the shared tap line, so the line sees under 10 fF a side.
XM3   tail_limiter    vbt             vss             vss  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ 8 units, 0.36 mA
XM4   limitern        selp            tail_limiter    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ input near 9 fF a side
XM5   limiterp        seln            tail_limiter    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ input near 9 fF a side
XR1   vdd             limiterp        vss             rppd w=1u l=4.597u b=0                                                      $ 1250 ohm, 0.45 V swing, gain 1.5
XR2   vdd             limitern        vss             rppd w=1u l=4.597u b=0                                                      $ 1250 ohm, 0.45 V swing, gain 1.5

* ----------------------------------------------------------------------
* Fixed delay
* ----------------------------------------------------------------------
XM6   tail_delay1     vbt             vss             vss  sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  $ 12 units, 0.54 mA
XM7   delay1n         limiterp        tail_delay1     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ same density as the limiter
XM8   delay1p         limitern        tail_delay1     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ same density as the limiter
XR3   vdd             delay1p         vss             rppd w=1u l=2.969u b=0                                                      $ 830 ohm, 0.45 V swing, gain 1.5
XR4   vdd             delay1n         vss             rppd w=1u l=2.969u b=0                                                      $ 830 ohm, 0.45 V swing, gain 1.5

XM9   tail_delay2     vbt             vss             vss  sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  $ 16 units, 0.72 mA
XM10  delay2n         delay1p         tail_delay2     vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ same density as the limiter
XM11  delay2p         delay1n         tail_delay2     vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ same density as the limiter
XR5   vdd             delay2p         vss             rppd w=1u l=2.155u b=0                                                      $ 620 ohm, 0.45 V swing, drives two stages
XR6   vdd             delay2n         vss             rppd w=1u l=2.155u b=0                                                      $ 620 ohm, 0.45 V swing, drives two stages

* The drive stage hangs from a header. With test low the header opens and
* the pull-downs turn the injector off, because an injector gate left at vdd
* would join inp and inn through its channels.
XM12  drive_top       test_b          vdd             vdd  sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u     $ header, 45 mV drop at 0.9 mA
XM13  tail_drive      vbt             vss             vss  sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u      $ 20 units, 0.9 mA
XM14  driven          delay2p         tail_drive      vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ drives the wide injector
XM15  drivep          delay2n         tail_drive      vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ drives the wide injector
XR7   drive_top       drivep          vss             rppd w=1u l=1.69u b=0                                                       $ 500 ohm, 0.45 V swing switches the injector
XR8   drive_top       driven          vss             rppd w=1u l=1.69u b=0                                                       $ 500 ohm, 0.45 V swing switches the injector
XM16  drivep          test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pull-down, test off
XM17  driven          test_b          vss             vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ pull-down, test off

* ----------------------------------------------------------------------
* Injector
* ----------------------------------------------------------------------
* A rise on selp pulls inp down, so the loop inverts at DC.
XM18  tail_injector   vbt             vss             vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u              $ 15 units, 0.7 mA, 22 mV at the input nodes
XM19  inp             drivep          tail_injector   vss  sg13_lv_nmos w=30u l=0.13u ng=10 as=6.6p ad=5.7p ps=40.4u pd=33.8u     $ low density for gm, 18 fF off
XM20  inn             driven          tail_injector   vss  sg13_lv_nmos w=30u l=0.13u ng=10 as=6.6p ad=5.7p ps=40.4u pd=33.8u     $ low density for gm, 18 fF off

* ----------------------------------------------------------------------
* Ring buffer
* ----------------------------------------------------------------------
* The cross pair gives the buffer about 60 mV of hysteresis. A stopped ring
* then leaves ringp and ringn fully apart, so the divider, which runs free
* on a balanced clock, holds still. Only the input pair loads delay2, and
* the hysteresis stays out of the loop.
XM21  tail_ring       vbt             vss             vss  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ 8 units, 0.36 mA
XM22  ringn           delay2p         tail_ring       vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ light load on delay2
XM23  ringp           delay2n         tail_ring       vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ light load on delay2
XM24  tail_hysteresis vbt             vss             vss  sg13_lv_nmos w=28u l=0.5u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u  $ 14 units, sets the hysteresis
XM25  ringn           ringp           tail_hysteresis vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ cross pair, gm R near 1.7
XM26  ringp           ringn           tail_hysteresis vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ cross pair, gm R near 1.7
XR9   vdd             ringp           vss             rppd w=1u l=2.547u b=0                                                      $ 721 ohm, 3% long for a defined start
XR10  vdd             ringn           vss             rppd w=1u l=2.465u b=0                                                      $ 700 ohm, 0.7 V swing clocks the divider

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
XCW1  inp             vss             cparasitic c=2f                                                                             $ route to the input nodes
XCW2  inn             vss             cparasitic c=2f                                                                             $ route to the input nodes
XCW3  ringp           vss             cparasitic c=2f                                                                             $ route to the divider
XCW4  ringn           vss             cparasitic c=2f                                                                             $ route to the divider

.ends ttd_loop
