* ----------------------------------------------------------------------
* ttd_equaliser.sp  Cross-coupled delay equaliser on one tap
* ----------------------------------------------------------------------
* Each side sees about -2 Cx below gx/(2 Cx) and tends to -gx above it,
* which cancels part of the tap capacitance and lifts the delay at the
* top of the band. Cx blocks the DC loop, so the pair cannot latch.
* The sources are ports only so that an undrawn tap can load them with
* its estimated wiring. Devices take the kit's post-layout setting
* (pre_layout=0), as in the extracted core, because tap 0 copies them
* and carries the drawn wiring as estimates.

.subckt ttd_equaliser outp outn sp sn vbn vss

* cross-coupled pair
XE1 outp outn sp  vss sg13_lv_nmos w=21u l=0.13u ng=4 as=5.57p ad=3.99p ps=33.6u pd=22.5u pre_layout=0 $ 4.3 mS at 0.42 mA, gx RL 0.68 at code 3, below the pair's density to spare the tail headroom
XE2 outn outp sn  vss sg13_lv_nmos w=21u l=0.13u ng=4 as=5.57p ad=3.99p ps=33.6u pd=22.5u pre_layout=0 $ matched to XE1

* split tails
XT1 sp   vbn  vss vss sg13_lv_nmos w=12u l=0.5u  ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u pre_layout=0 $ 6 units, 0.42 mA at code 3
XT2 sn   vbn  vss vss sg13_lv_nmos w=12u l=0.5u  ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u pre_layout=0

* source capacitor
XCX sp   sn   cap_cmim w=3.35u l=3.35u                                                  $ 17.4 fF, flattens codes 0 and 7 alike at tt on the extracted core

.ends ttd_equaliser
