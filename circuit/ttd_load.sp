* ----------------------------------------------------------------------
* ttd_load.sp  Trimmed rppd tap load pair
* ----------------------------------------------------------------------
* A branch is on while its trim bit is low, so the time constant rises
* with the code. Each switch sits at the tap end of its branch, so an
* off branch leaves only the switch junction on the tap. Every switch is
* sized for the same on-resistance share of its branch, about 0.4,
* because a wider switch adds more tap capacitance than the share costs
* in tracking.

.subckt ttd_load outp outn tg0 tg1 tg2 vdd vss

* main loads
XRM1 vdd outp vss rppd w=5u l=4u b=0                                                      $ code 7 alone, near 215 ohm
XRM2 vdd outn vss rppd w=5u l=4u b=0

* binary branches
XB2P vdd b2p  vss rppd w=1u l=4u  b=0                                                     $ weight 4, one unit
XB2N vdd b2n  vss rppd w=1u l=4u  b=0
XB1P vdd b1p  vss rppd w=1u l=8u  b=0                                                     $ weight 2
XB1N vdd b1n  vss rppd w=1u l=8u  b=0
XB0P vdd b0p  vss rppd w=1u l=16u b=0                                                     $ weight 1
XB0N vdd b0n  vss rppd w=1u l=16u b=0

* switches at the tap end
XS2P outp tg2 b2p vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.63p  ad=0.912p ps=11u   pd=5.56u  $ on share 0.4 of the weight-4 branch
XS2N outn tg2 b2n vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.63p  ad=0.912p ps=11u   pd=5.56u
XS1P outp tg1 b1p vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ half width, half conductance
XS1N outn tg1 b1n vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XS0P outp tg0 b0p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ quarter width
XS0N outn tg0 b0n vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends ttd_load
