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
* of all eight codes at tt. Switches take the kit's post-layout setting,
* as in ttd_equaliser.sp.
*
* Each switch takes 0.14 of its branch at tt. At 0.2, the switches lost
* enough overdrive at ss, 1.08 V, 85 C to cut the weights by 6%, which
* kept code 0 above 25 ps there. They are not made wider still, because
* an off branch leaves the switch's junction and overlap behind its
* resistor, and the loss of that stub grows with the square of the
* width and tilts the gain at codes 4 to 7.

* The switch ends of the branches are brought out so that tap 0, which
* is not drawn, can carry the wiring that a drawn tap has on them.

.subckt ttd_load outp outn tg0 tg1 tg2 vdd vss
Xbody outp outn b0p b0n b1p b1n b2p b2n tg0 tg1 tg2 vdd vss ttd_load_body
.ends ttd_load

.subckt ttd_load_body outp outn b0p b0n b1p b1n b2p b2n tg0 tg1 tg2 vdd vss

* main loads
XRM1 vdd  outp vss rppd w=5u l=3.52u  b=0                                                  $ code 7 alone, 195 ohm, 2.5% under 200 to centre gm RL at tt
XRM2 vdd  outn vss rppd w=5u l=3.52u  b=0

* branch of weight 0.212
XS2P b2p  tg2  vdd vdd sg13_lv_pmos w=15.92u l=0.13u ng=4 as=4.22p ad=3.02p ps=26u pd=17.4u pre_layout=0 $ 128 ohm on
XS2N b2n  tg2  vdd vdd sg13_lv_pmos w=15.92u l=0.13u ng=4 as=4.22p ad=3.02p ps=26u pd=17.4u pre_layout=0
XB2P b2p  outp vss rppd w=1u l=2.84u  b=0                                                  $ 800 ohm, 928 ohm with the switch
XB2N b2n  outn vss rppd w=1u l=2.84u  b=0

* branch of weight 0.104
XS1P b1p  tg1  vdd vdd sg13_lv_pmos w=7.81u l=0.13u ng=2 as=2.66p ad=1.48p ps=17u pd=8.57u pre_layout=0 $ 261 ohm on
XS1N b1n  tg1  vdd vdd sg13_lv_pmos w=7.81u l=0.13u ng=2 as=2.66p ad=1.48p ps=17u pd=8.57u pre_layout=0
XB1P b1p  outp vss rppd w=1u l=6.06u   b=0                                                  $ 1627 ohm
XB1N b1n  outn vss rppd w=1u l=6.06u   b=0

* branch of weight 0.051
XS0P b0p  tg0  vdd vdd sg13_lv_pmos w=3.825u l=0.13u ng=1 as=1.3p ad=1.3p ps=8.33u pd=8.33u pre_layout=0 $ 533 ohm on
XS0N b0n  tg0  vdd vdd sg13_lv_pmos w=3.825u l=0.13u ng=1 as=1.3p ad=1.3p ps=8.33u pd=8.33u pre_layout=0
XB0P b0p  outp vss rppd w=1u l=12.63u b=0                                                  $ 3315 ohm
XB0N b0n  outn vss rppd w=1u l=12.63u b=0

.ends ttd_load_body
