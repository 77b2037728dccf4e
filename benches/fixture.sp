* ----------------------------------------------------------------------
* fixture.sp  Source, load and pin drivers around mestau
* ----------------------------------------------------------------------
* The source is a 100 ohm differential generator whose open-circuit
* voltage is v(emf). Its available power is v(emf) peak squared over
* 800 ohm. The coupling capacitors stand for the board's DC blocks.

.subckt tb_mestau emf state0 state1 trim0 trim1 trim2 test outp outn div_out vdd vss

* source
Esp sp vss emf vss 0.5
Esn sn vss emf vss -0.5
Rsp sp a 50
Rsn sn b 50
Ccp a inp 100p
Ccn b inn 100p

* pin drivers
Rs0 state0 s0 1k
Rs1 state1 s1 1k
Rt0 trim0  r0 1k
Rt1 trim1  r1 1k
Rt2 trim2  r2 1k
Rte test   te 1k

* device
Xdut inp inn outp outn s0 s1 r0 r1 r2 te div_out vdd vss mestau

* load: 100 ohm and the next stage
Rl  outp outn 100
Clp outp vss 100f
Cln outn vss 100f
Cdo div_out vss 20f

.ends tb_mestau
