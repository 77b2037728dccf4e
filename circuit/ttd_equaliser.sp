* ----------------------------------------------------------------------
* ttd_equaliser.sp  Cross-coupled delay equaliser on one tap
* ----------------------------------------------------------------------
* Each side sees about -2 Cx below gx/(2 Cx) and tends to -gx above it,
* which cancels part of the tap capacitance and lifts the delay at the
* top of the band. Cx blocks the DC loop, so the pair cannot latch.

.subckt ttd_equaliser outp outn vbn vss

* cross-coupled pair
XE1 outp outn sp  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ gx near 3.5 mS at 0.35 mA, gx/Id near 10 to spare the tail headroom
XE2 outn outp sn  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ matched to XE1

* split tails
XT1 sp   vbn  vss vss sg13_lv_nmos w=14u l=0.5u  ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u   $ 7 units of 50 uA from vbn
XT2 sn   vbn  vss vss sg13_lv_nmos w=14u l=0.5u  ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u

* source capacitor
XCX sp   sn   cap_cmim w=3.6u l=3.6u                                                      $ one 20 fF unit, the unit of the cell capacitor

.ends ttd_equaliser
