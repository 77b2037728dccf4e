* ----------------------------------------------------------------------
* ttd_switch.sp  Differential transmission-gate tap throw
* ----------------------------------------------------------------------
* The taps sit near 1.0 V, where the PMOS carries the signal. The NMOS
* half only helps at the fast corner. The on-resistance and the line form
* a pole that every state shares, so the throw is sized for tap load,
* not for bandwidth.

.subckt ttd_switch inp inn outp outn en enb vdd vss
XP1 inp  enb outp vdd sg13_lv_pmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ small for the tap, whose load sets the cell pole
XP2 inn  enb outn vdd sg13_lv_pmos w=4u  l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN1 inp  en  outp vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ little overdrive at the tap level
XN2 inn  en  outn vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ttd_switch
