* ----------------------------------------------------------------------
* ttd_buffer.sp  Source-follower output buffer into 100 ohm
* ----------------------------------------------------------------------
* The pull-downs are rppd rather than mirrors, which keeps the junction
* load off the output. Their current, and so the gain, falls at the slow
* corner, and no row sets absolute gain.

.subckt ttd_buffer inp inn outp outn vdd vss
XM1 vdd inp outp vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u         $ gm near 20 mS at 2.5 mA against 50 ohm a side
XM2 vdd inn outn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XR1 outp vss vss rppd w=5u l=3.2u b=0                                                      $ 180 ohm, 2.5 mA from a 0.45 V output
XR2 outn vss vss rppd w=5u l=3.2u b=0
.ends ttd_buffer
