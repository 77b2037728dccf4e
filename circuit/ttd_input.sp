* ----------------------------------------------------------------------
* ttd_input.sp  Terminated degenerated input pair, tap 0 and its throw
* ----------------------------------------------------------------------
* Tap 0 must look like every other tap, so it has the cell's trimmed
* load, equaliser and throw, and a MIM equal to the cell capacitor. It
* is not drawn, so its devices take the kit's post-layout setting, as
* the extracted core's do, and estimated loads give it a drawn tap's
* admittance at 2 GHz. A drawn tap also sees its own pair's gate-drain
* capacitance through the tap before it, which the input pair, driven
* from the source, cannot copy, so the ground load is fitted rather than
* copied from the extraction.

.include ttd_load.sp
.include ttd_equaliser.sp
.include ttd_switch.sp

.subckt ttd_input inp inn vcm outp outn selp seln vbn tg0 tg1 tg2 en enb vdd vss

* termination
XRT1 inp vcm vss rppd w=10u l=1.7u b=0                                                    $ 50 ohm, half of the 100 ohm match
XRT2 inn vcm vss rppd w=10u l=1.7u b=0

* degenerated pair
XM1  outn inp s1  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u pre_layout=0 $ wide for the tail's headroom below vcm
XM2  outp inn s2  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u pre_layout=0
XRD  s1   s2  vss rppd w=1u l=1.3u b=0                                                     $ 400 ohm sets the gain near 0.5
XMT1 s1   vbn vss vss sg13_lv_nmos w=23u l=0.5u ng=4 as=6.1p ad=4.37p ps=36.6u pd=24.5u     $ 11.5 units, 0.79 mA at code 3, puts tap 0 at the level of the other taps
XMT2 s2   vbn vss vss sg13_lv_nmos w=23u l=0.5u ng=4 as=6.1p ad=4.37p ps=36.6u pd=24.5u

* tap 0 load
Xload outp outn b0p b0n b1p b1n b2p b2n tg0 tg1 tg2 vdd vss ttd_load_body
XC0P outp vss cap_cmim w=3u l=3u                                                          $ equal to the cell capacitor
XC0N outn vss cap_cmim w=3u l=3u
Xeq  outp outn esp esn vbn vss ttd_equaliser
XRX  outp outn vss rppd w=1u l=33u b=0                                                    $ 8.6 kohm, the conductance that a drawn tap's pair adds

* tap 0 wiring
XWTP outp vss  cparasitic c=40.3f                                                         $ with XRX, a drawn tap's admittance at 2 GHz (tt, 1.2 V, 60 C, code 3), less the 3 fF of branch wiring behind the off branches there
XWTN outn vss  cparasitic c=40.3f
XWLP outp selp cparasitic c=1.95f                                                         $ the throw's stripes, as extracted
XWLN outn seln cparasitic c=1.95f
XWXP outp seln cparasitic c=1.95f                                                         $ the crossed line track that cancels them
XWXN outn selp cparasitic c=1.95f
XWSP esp  vss  cparasitic c=13f                                                           $ extracted core: sp 13.4 fF, sn 12.1 fF
XWSN esn  vss  cparasitic c=12f
XWB2P b2p  vss  cparasitic c=2.8f                                                          $ switch ends of the trim branches, as extracted
XWB2N b2n  vss  cparasitic c=3.05f
XWB1P b1p  vss  cparasitic c=1.8f
XWB1N b1n  vss  cparasitic c=1.9f
XWB0P b0p  vss  cparasitic c=1.2f
XWB0N b0n  vss  cparasitic c=1.22f

* tap 0 throw
Xthrow outp outn selp seln en enb vdd vss ttd_switch

.ends ttd_input
