* ----------------------------------------------------------------------
* ttd_load.sp  Trimmed rppd tap load pair
* ----------------------------------------------------------------------
* A branch is on while its trim bit is low, so the time constant rises
* with the code. Each switch sits at the supply end of its branch with
* its gate swung to vss, so an on branch puts no junction on the tap and
* an off branch hides its junction behind the branch resistor. Branch
* conductances are 0.062, 0.124 and 0.255 of the main one (minimax for
* a span of 0.84 to 1.21 in steps of at most 6.2%), and each switch
* takes about 0.17 of its branch.

.subckt ttd_load outp outn tg0 tg1 tg2 vdd vss

* main loads
XRM1 vdd  outp vss rppd w=5u l=4u     b=0                                                  $ code 7 alone, 221 ohm
XRM2 vdd  outn vss rppd w=5u l=4u     b=0

* branch of weight 0.255
XS2P b2p  tg2  vdd vdd sg13_lv_pmos w=13.6u l=0.13u ng=4 as=3.6p  ad=2.58p ps=22.5u pd=15.1u  $ 147 ohm on
XS2N b2n  tg2  vdd vdd sg13_lv_pmos w=13.6u l=0.13u ng=4 as=3.6p  ad=2.58p ps=22.5u pd=15.1u
XB2P b2p  outp vss rppd w=1u l=2.53u  b=0                                                  $ 720 ohm, 867 ohm with the switch
XB2N b2n  outn vss rppd w=1u l=2.53u  b=0

* branch of weight 0.124
XS1P b1p  tg1  vdd vdd sg13_lv_pmos w=6.6u  l=0.13u ng=2 as=2.24p ad=1.25p ps=14.6u pd=7.36u  $ 303 ohm on
XS1N b1n  tg1  vdd vdd sg13_lv_pmos w=6.6u  l=0.13u ng=2 as=2.24p ad=1.25p ps=14.6u pd=7.36u
XB1P b1p  outp vss rppd w=1u l=5.48u  b=0                                                  $ 1479 ohm
XB1N b1n  outn vss rppd w=1u l=5.48u  b=0

* branch of weight 0.062
XS0P b0p  tg0  vdd vdd sg13_lv_pmos w=3.3u  l=0.13u ng=1 as=1.12p ad=1.12p ps=7.28u pd=7.28u  $ 606 ohm on
XS0N b0n  tg0  vdd vdd sg13_lv_pmos w=3.3u  l=0.13u ng=1 as=1.12p ad=1.12p ps=7.28u pd=7.28u
XB0P b0p  outp vss rppd w=1u l=11.24u b=0                                                  $ 2959 ohm
XB0N b0n  outn vss rppd w=1u l=11.24u b=0

.ends ttd_load
