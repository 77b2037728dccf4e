* ----------------------------------------------------------------------
* ttd_divider.sp  CML divide-by-16 with CMOS output
* ----------------------------------------------------------------------

.subckt ttd_divider inp inn test mirror div_out vdd vss

* ----------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------
* The tails are 2u/0.5u units, as vbt units, on a local diode fed from the
* loop's mirror at eight times the vbt current, so their gates charge
* within 2 ns of test instead of loading vbt.
XM82  div_bias        mirror          vdd             vdd  sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ 0.4 mA from the loop's mirror
XM83  div_bias        div_bias        vss             vss  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ 8 local units of 2u/0.5u, 50 uA each

* ----------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------
* Every tail is held at vdd with test low, so no latch node is left to
* leakage in the operating point.
* Each slave has one load 3% longer than its partner. A symmetric latch
* started from its symmetric operating point stays there in a noiseless
* simulation, so the skew sets a defined initial state.
* Every hold pair is 1.5 times its data pair, so each latch regenerates
* with its clock at balance and the stage runs free there. The ring grows
* only after the divider is biased, and a stage that can rest at its
* balance point stays there once the ring is full.
* master, tracks while inp is high, takes the inverted slave output
XM1   tail_master1    div_bias        vss             vss  sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  $ 16 units, 0.72 mA
XM72  tail_master1    test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM2   track_master1   inp             tail_master1    vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ steers the tail with a 0.5 V ring swing
XM3   hold_master1    inn             tail_master1    vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ steers the tail with a 0.5 V ring swing
XM4   master1n        slave1n         track_master1   vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ data pair, 90 uA/um at full tail
XM5   master1p        slave1p         track_master1   vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ data pair, 90 uA/um at full tail
XM6   master1n        master1p        hold_master1    vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ 1.5 times the data pair, regenerates at half the tail
XM7   master1p        master1n        hold_master1    vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ 1.5 times the data pair, regenerates at half the tail
XR1   vdd             master1p        vss             rppd w=1u l=3.434u b=0                                                      $ 950 ohm, 0.68 V swing, clocks stage 2
XR2   vdd             master1n        vss             rppd w=1u l=3.434u b=0                                                      $ 950 ohm, 0.68 V swing, clocks stage 2

* slave, tracks while inn is high
XM8   tail_slave1     div_bias        vss             vss  sg13_lv_nmos w=32u l=0.5u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  $ 16 units, 0.72 mA
XM73  tail_slave1     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM9   track_slave1    inn             tail_slave1     vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ steers the tail with a 0.5 V ring swing
XM10  hold_slave1     inp             tail_slave1     vss  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   $ steers the tail with a 0.5 V ring swing
XM11  slave1n         master1p        track_slave1    vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ data pair, 90 uA/um at full tail
XM12  slave1p         master1n        track_slave1    vss  sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ data pair, 90 uA/um at full tail
XM13  slave1n         slave1p         hold_slave1     vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ 1.5 times the data pair, regenerates at half the tail
XM14  slave1p         slave1n         hold_slave1     vss  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ 1.5 times the data pair, regenerates at half the tail
XR3   vdd             slave1p         vss             rppd w=1u l=3.545u b=0                                                      $ 978 ohm, 3% long for a defined start
XR4   vdd             slave1n         vss             rppd w=1u l=3.434u b=0                                                      $ 950 ohm, 0.68 V swing, clocks stage 2

* ----------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------
* master, tracks while slave1p is high, takes the inverted slave output
XM15  tail_master2    div_bias        vss             vss  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ 8 units, half of stage 1
XM74  tail_master2    test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM16  track_master2   slave1p         tail_master2    vss  sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u     $ scaled with the tail
XM17  hold_master2    slave1n         tail_master2    vss  sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u     $ scaled with the tail
XM18  master2n        slave2n         track_master2   vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ scaled with the tail
XM19  master2p        slave2p         track_master2   vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ scaled with the tail
XM20  master2n        master2p        hold_master2    vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ scaled with the tail
XM21  master2p        master2n        hold_master2    vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ scaled with the tail
XR5   vdd             master2p        vss             rppd w=1u l=7.116u b=0                                                      $ 1900 ohm, same swing at half the current
XR6   vdd             master2n        vss             rppd w=1u l=7.116u b=0                                                      $ 1900 ohm, same swing at half the current

* slave, tracks while slave1n is high
XM22  tail_slave2     div_bias        vss             vss  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   $ 8 units, half of stage 1
XM75  tail_slave2     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM23  track_slave2    slave1n         tail_slave2     vss  sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u     $ scaled with the tail
XM24  hold_slave2     slave1p         tail_slave2     vss  sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u     $ scaled with the tail
XM25  slave2n         master2p        track_slave2    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ scaled with the tail
XM26  slave2p         master2n        track_slave2    vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ scaled with the tail
XM27  slave2n         slave2p         hold_slave2     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ scaled with the tail
XM28  slave2p         slave2n         hold_slave2     vss  sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u    $ scaled with the tail
XR7   vdd             slave2p         vss             rppd w=1u l=7.337u b=0                                                      $ 1957 ohm, 3% long for a defined start
XR8   vdd             slave2n         vss             rppd w=1u l=7.116u b=0                                                      $ 1900 ohm, same swing at half the current

* ----------------------------------------------------------------------
* Stage 3
* ----------------------------------------------------------------------
* master, tracks while slave2p is high, takes the inverted slave output
XM29  tail_master3    div_bias        vss             vss  sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ 4 units, 1.5 GHz at most
XM76  tail_master3    test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM30  track_master3   slave2p         tail_master3    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ scaled with the tail
XM31  hold_master3    slave2n         tail_master3    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ scaled with the tail
XM32  master3n        slave3n         track_master3   vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ scaled with the tail
XM33  master3p        slave3p         track_master3   vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ scaled with the tail
XM34  master3n        master3p        hold_master3    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ scaled with the tail
XM35  master3p        master3n        hold_master3    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ scaled with the tail
XR9   vdd             master3p        vss             rppd w=1u l=14.481u b=0                                                     $ 3800 ohm, same swing at a quarter current
XR10  vdd             master3n        vss             rppd w=1u l=14.481u b=0                                                     $ 3800 ohm, same swing at a quarter current

* slave, tracks while slave2n is high
XM36  tail_slave3     div_bias        vss             vss  sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ 4 units, 1.5 GHz at most
XM77  tail_slave3     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM37  track_slave3    slave2n         tail_slave3     vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ scaled with the tail
XM38  hold_slave3     slave2p         tail_slave3     vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ scaled with the tail
XM39  slave3n         master3p        track_slave3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ scaled with the tail
XM40  slave3p         master3n        track_slave3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ scaled with the tail
XM41  slave3n         slave3p         hold_slave3     vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ scaled with the tail
XM42  slave3p         slave3n         hold_slave3     vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ scaled with the tail
XR11  vdd             slave3p         vss             rppd w=1u l=14.922u b=0                                                     $ 3914 ohm, 3% long for a defined start
XR12  vdd             slave3n         vss             rppd w=1u l=14.481u b=0                                                     $ 3800 ohm, same swing at a quarter current

* ----------------------------------------------------------------------
* Stage 4
* ----------------------------------------------------------------------
* master, tracks while slave3p is high, takes the inverted slave output
XM43  tail_master4    div_bias        vss             vss  sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ 4 units, 750 MHz at most
XM78  tail_master4    test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM44  track_master4   slave3p         tail_master4    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as stage 3
XM45  hold_master4    slave3n         tail_master4    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as stage 3
XM46  master4n        slave4n         track_master4   vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as stage 3
XM47  master4p        slave4p         track_master4   vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as stage 3
XM48  master4n        master4p        hold_master4    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ as stage 3
XM49  master4p        master4n        hold_master4    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ as stage 3
XR13  vdd             master4p        vss             rppd w=1u l=14.481u b=0                                                     $ 3800 ohm, as stage 3
XR14  vdd             master4n        vss             rppd w=1u l=14.481u b=0                                                     $ 3800 ohm, as stage 3

* slave, tracks while slave3n is high
XM50  tail_slave4     div_bias        vss             vss  sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ 4 units, 750 MHz at most
XM79  tail_slave4     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM51  track_slave4    slave3n         tail_slave4     vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as stage 3
XM52  hold_slave4     slave3p         tail_slave4     vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   $ as stage 3
XM53  slave4n         master4p        track_slave4    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as stage 3
XM54  slave4p         master4n        track_slave4    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ as stage 3
XM55  slave4n         slave4p         hold_slave4     vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ as stage 3
XM56  slave4p         slave4n         hold_slave4     vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ as stage 3
XR15  vdd             slave4p         vss             rppd w=1u l=14.922u b=0                                                     $ 3914 ohm, 3% long for a defined start
XR16  vdd             slave4n         vss             rppd w=1u l=14.481u b=0                                                     $ 3800 ohm, as stage 3

* ----------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------
XM57  output_tail     div_bias        vss             vss  sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ 4 units, 0.18 mA, 375 MHz at most
XM80  output_tail     test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the tail high with test low
XM58  output_mirror   slave4p         output_tail     vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ full switch with the 0.68 V latch swing
XM59  output_amp      slave4n         output_tail     vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ matches its partner
XM60  output_mirror   output_mirror   vdd             vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ mirror diode, 0.18 mA
XM61  output_amp      output_mirror   vdd             vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ mirror output, rail to rail
* output_amp is held high with test low, so the gate passes its complement and
* div_out neither sits high nor makes an edge when test rises.
XM70  output_mirror   test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds the mirror diode off with test low
XM71  output_amp      test            vdd             vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds output_amp high with test low
XM62  output_inv      output_amp      vss             vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ inverter, one gate load
XM63  output_inv      output_amp      vdd             vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ balanced edges
XM64  output_nand     output_inv      output_stack    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ series pair, twice the inverter NMOS
XM65  output_stack    test            vss             vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ series pair, twice the inverter NMOS
XM66  output_nand     output_inv      vdd             vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ balanced edges
XM67  output_nand     test            vdd             vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ pulls high with test low
XM68  div_out         output_nand     vss             vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ drives the 50 fF counter load
XM69  div_out         output_nand     vdd             vdd  sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ balanced edges

* ----------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------
XCW1  div_out         vss             cparasitic c=2f                                                                             $ route to the counter

.ends ttd_divider
