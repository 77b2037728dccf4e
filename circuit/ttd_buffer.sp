* ----------------------------------------------------------------------
* ttd_buffer.sp  Source-follower output buffer into 100 ohm
* ----------------------------------------------------------------------
* The pull-downs are rppd rather than mirrors, which keeps the junction
* load off the output. Their current, and so the gain, falls at the slow
* corner, and no row sets absolute gain.

.subckt ttd_buffer inp inn outp outn vdd vss
XM1 vdd inp outp vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u         $ half the first cut, its input capacitance set the line pole
XM2 vdd inn outn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XR1 outp vss vss rppd w=5u l=3.2u b=0                                                      $ 180 ohm, 2.5 mA from a 0.45 V output
XR2 outn vss vss rppd w=5u l=3.2u b=0
.ends ttd_buffer
