* ----------------------------------------------------------------------
* ttd_load.sp  Trimmed rppd tap load pair
* ----------------------------------------------------------------------
* A branch is on while its trim bit is low, so the time constant rises
* with the code. Each switch sits at the supply end of its branch with
* its gate swung to vss, so an on branch puts no junction on the tap and
* an off branch hides its junction behind the branch resistor. Branch
* conductances are 0.051, 0.104 and 0.212 of the main one, not the
* 0.062, 0.124 and 0.255 that a delay proportional to RL would take,
* because the simulated delay grows faster than RL and the off branches
* add tap capacitance. The weights were fitted to the simulated delays
* of all eight codes at tt. Each switch takes about 0.2 of its branch.
* Switches take the kit's post-layout setting, as in ttd_equaliser.sp.

.subckt ttd_load outp outn tg0 tg1 tg2 vdd vss

* main loads
XRM1 vdd  outp vss rppd w=5u l=3.52u  b=0                                                  $ code 7 alone, 195 ohm, 2.5% under 200 to centre gm RL at tt
XRM2 vdd  outn vss rppd w=5u l=3.52u  b=0

* branch of weight 0.212
XS2P b2p  tg2  vdd vdd sg13_lv_pmos w=10.62u l=0.13u ng=4 as=2.81p ad=2.02p ps=18u pd=12.1u pre_layout=0 $ 188 ohm on
XS2N b2n  tg2  vdd vdd sg13_lv_pmos w=10.62u l=0.13u ng=4 as=2.81p ad=2.02p ps=18u pd=12.1u pre_layout=0
XB2P b2p  outp vss rppd w=1u l=2.59u  b=0                                                  $ 735 ohm, 923 ohm with the switch
XB2N b2n  outn vss rppd w=1u l=2.59u  b=0

* branch of weight 0.104
XS1P b1p  tg1  vdd vdd sg13_lv_pmos w=5.21u l=0.13u ng=2 as=1.77p ad=0.99p ps=11.8u pd=5.97u pre_layout=0 $ 384 ohm on
XS1N b1n  tg1  vdd vdd sg13_lv_pmos w=5.21u l=0.13u ng=2 as=1.77p ad=0.99p ps=11.8u pd=5.97u pre_layout=0
XB1P b1p  outp vss rppd w=1u l=5.56u   b=0                                                  $ 1498 ohm
XB1N b1n  outn vss rppd w=1u l=5.56u   b=0

* branch of weight 0.051
XS0P b0p  tg0  vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u pre_layout=0 $ 783 ohm on
XS0N b0n  tg0  vdd vdd sg13_lv_pmos w=2.55u l=0.13u ng=1 as=0.867p ad=0.867p ps=5.78u pd=5.78u pre_layout=0
XB0P b0p  outp vss rppd w=1u l=11.61u b=0                                                  $ 3055 ohm
XB0N b0n  outn vss rppd w=1u l=11.61u b=0

.ends ttd_load
