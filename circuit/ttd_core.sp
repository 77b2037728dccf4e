* ----------------------------------------------------------------------
* ttd_core.sp  One all-pass cell with its equaliser and tap throw
* ----------------------------------------------------------------------

.include ttd_cell.sp
.include ttd_equaliser.sp
.include ttd_switch.sp

.subckt ttd_core inp inn outp outn selp seln vbn tg0 tg1 tg2 en enb vdd vss
Xcell   inp  inn  outp outn vbn tg0 tg1 tg2 vdd vss ttd_cell
Xeq     outp outn sp sn vbn vss                      ttd_equaliser
Xthrow  outp outn selp seln en  enb vdd vss          ttd_switch
.ends ttd_core
