* ----------------------------------------------------------------------
* ttd_cell.sp  Gm-C all-pass cell with follower-driven cross capacitors
* ----------------------------------------------------------------------
* The gm path is non-inverting (outp is the drain of the inn device), so
* each capacitor, driven from the follower of its own device's gate,
* opposes it and gives the right-half-plane zero.

.include ttd_load.sp

.subckt ttd_cell inp inn outp outn vbn tg0 tg1 tg2 vdd vss

* pair and tail
XM1  outn inp cs  vss sg13_lv_nmos w=15u l=0.13u ng=4 as=3.98p ad=2.85p ps=24.6u pd=16.5u   $ 1.0 mA at code 3, the core's density, 6.6 mS
XM2  outp inn cs  vss sg13_lv_nmos w=15u l=0.13u ng=4 as=3.98p ad=2.85p ps=24.6u pd=16.5u   $ matched to XM1
XMT  cs   vbn vss vss sg13_lv_nmos w=64u l=0.5u  ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u     $ 32 units, 2.0 mA at code 3

* followers driving the capacitors
XMF1 vdd  inp fp  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ 5.7 mS at 0.76 mA
XMF2 vdd  inn fn  vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u   $ matched to XMF1
XMS1 fp   vbn vss vss sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u   $ 12 units, 0.76 mA at code 3
XMS2 fn   vbn vss vss sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* cross capacitors, bottom plate on the follower
XC1A outp fn cap_cmim w=2.75u l=2.75u                                                     $ two 11.8 fF units, cut from 40 fF for the drawn tap's wiring
XC1B outp fn cap_cmim w=2.75u l=2.75u
XC2A outn fp cap_cmim w=2.75u l=2.75u
XC2B outn fp cap_cmim w=2.75u l=2.75u

* trimmed loads
Xload outp outn tg0 tg1 tg2 vdd vss ttd_load

.ends ttd_cell
