* ----------------------------------------------------------------------
* ttd_input.sp  Terminated degenerated input pair, tap 0 and its throw
* ----------------------------------------------------------------------
* Tap 0 must look like every other tap, so it has the cell's trimmed
* load, equaliser and throw, and a MIM equal to the cell capacitor. It
* is not drawn, so it carries the wiring of the extracted core's tap and
* equaliser sources as estimated loads.

.include ttd_load.sp
.include ttd_equaliser.sp
.include ttd_switch.sp

.subckt ttd_input inp inn vcm outp outn selp seln vbn tg0 tg1 tg2 en enb vdd vss

* termination
XRT1 inp vcm vss rppd w=10u l=1.7u b=0                                                    $ 50 ohm, half of the 100 ohm match
XRT2 inn vcm vss rppd w=10u l=1.7u b=0

* degenerated pair
XM1  outn inp s1  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ wide for the tail's headroom below vcm
XM2  outp inn s2  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XRD  s1   s2  vss rppd w=1u l=1.3u b=0                                                     $ 400 ohm sets the gain near 0.5
XMT1 s1   vbn vss vss sg13_lv_nmos w=23u l=0.5u ng=4 as=6.1p ad=4.37p ps=36.6u pd=24.5u     $ 11.5 units, 0.79 mA at code 3, puts tap 0 at the level of the other taps
XMT2 s2   vbn vss vss sg13_lv_nmos w=23u l=0.5u ng=4 as=6.1p ad=4.37p ps=36.6u pd=24.5u

* tap 0 load
Xload outp outn tg0 tg1 tg2 vdd vss ttd_load
XC0PA outp vss cap_cmim w=2.4u l=2.4u                                                       $ two units, equal to the cell capacitor
XC0PB outp vss cap_cmim w=2.4u l=2.4u
XC0NA outn vss cap_cmim w=2.4u l=2.4u
XC0NB outn vss cap_cmim w=2.4u l=2.4u
Xeq  outp outn esp esn vbn vss ttd_equaliser

* tap 0 wiring
XWTP outp vss  cparasitic c=19f                                                           $ extracted core: outp 19.9 fF, outn 21.9 fF
XWTN outn vss  cparasitic c=19f
XWLP outp selp cparasitic c=2f                                                            $ 1.9 fF of the drawn tap couples to the line
XWLN outn seln cparasitic c=2f
XWSP esp  vss  cparasitic c=12f                                                           $ extracted core: sp 13.1 fF, sn 11.8 fF
XWSN esn  vss  cparasitic c=12f

* tap 0 throw
Xthrow outp outn selp seln en enb vdd vss ttd_switch

.ends ttd_input
