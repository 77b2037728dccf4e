* ----------------------------------------------------------------------
* ttd_cell.sp  Gm-C all-pass cell with follower-driven cross capacitors
* ----------------------------------------------------------------------
* The gm path is non-inverting (outp is the drain of the inn device), so
* each capacitor, driven from the follower of its own device's gate,
* opposes it and gives the right-half-plane zero.
* The pair runs near 40 uA per um of width, which lowers its Vgs and
* leaves the tail 0.16 V at ss, 1.08 V, 85 C and code 0 with its current
* held there. Its larger gate capacitance is paid for with smaller cross
* capacitors.

.include ttd_load.sp

.subckt ttd_cell inp inn outp outn vbn tg0 tg1 tg2 vdd vss

* pair and tail
XM1  outn inp cs  vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u     $ 0.82 mA at code 3, 6.6 mS, wide at the core's density for the tail's headroom
XM2  outp inn cs  vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u     $ matched to XM1
XMT  cs   vbn vss vss sg13_lv_nmos w=48u l=0.5u  ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u     $ 24 units, 1.63 mA at code 3

* followers driving the capacitors
XMF1 vdd  inp fp  vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u   $ 6.3 mS at 0.81 mA, widened with the pair to lift its sink
XMF2 vdd  inn fn  vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.1u pd=19.5u   $ matched to XMF1
XMS1 fp   vbn vss vss sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u   $ 12 units, 0.81 mA at code 3
XMS2 fn   vbn vss vss sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* cross capacitors, bottom plate on the follower
XC1  outp fn cap_cmim w=3u l=3u                                                           $ 14.0 fF, 25 ps between codes 3 and 4 at tt with the crossed line tracks
XC2  outn fp cap_cmim w=3u l=3u

* trimmed loads
Xload outp outn tg0 tg1 tg2 vdd vss ttd_load

.ends ttd_cell
