* ----------------------------------------------------------------------
* ttd_switch.sp  Differential transmission-gate tap throw
* ----------------------------------------------------------------------
* The taps sit near 1.0 V, where the PMOS carries the signal. The NMOS
* half only helps at the fast corner. The on-resistance and the shared
* line form a pole that every state shares, and the PMOS is sized to hold
* it above 6 GHz at tt. The drain, the smaller diffusion, faces the tap.
* Devices take the kit's post-layout setting, as in ttd_equaliser.sp.

.subckt ttd_switch inp inn outp outn en enb vdd vss
XP1 inp  enb outp vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u pre_layout=0 $ near 170 ohm, line pole above 6 GHz
XP2 inn  enb outn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u pre_layout=0
XN1 inp  en  outp vss sg13_lv_nmos w=2u  l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u pre_layout=0  $ little overdrive at the tap level
XN2 inn  en  outn vss sg13_lv_nmos w=2u  l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u pre_layout=0
.ends ttd_switch
