* ----------------------------------------------------------------------
* mestau.sp  Top level of the 2-bit true-time delay
* ----------------------------------------------------------------------
* Wire loads are estimates for the floorplan of one core pitch per tap,
* with the shared tap line and the bias lines running the whole chain.
* Taps 1 to 4 have none, because the drawn core's extraction covers them.

.include ttd_input.sp
.include ttd_core.sp
.include ttd_select.sp
.include ttd_buffer.sp
.include ttd_bias.sp
.include ttd_loop.sp
.include ttd_divider.sp

.subckt mestau inp inn outp outn state0 state1 trim0 trim1 trim2 test div_out vdd vss

* bias and decoder
Xbias   trim0 trim1 trim2 test vbn vbt vcm tg0 tg1 tg2 vdd vss ttd_bias
Xsel    state0 state1 en0 en0b en1 en1b en2 en2b en3 en3b vdd vss ttd_select

* chain
Xinput  inp inn vcm t0p t0n selp seln vbn tg0 tg1 tg2 en0 en0b vdd vss ttd_input
Xcore1  t0p t0n t1p t1n selp seln vbn tg0 tg1 tg2 en1 en1b vdd vss ttd_core
Xcore2  t1p t1n t2p t2n selp seln vbn tg0 tg1 tg2 en2 en2b vdd vss ttd_core
Xcore3  t2p t2n t3p t3n selp seln vbn tg0 tg1 tg2 en3 en3b vdd vss ttd_core
Xdummy  t3p t3n t4p t4n selp seln vbn tg0 tg1 tg2 vss vdd  vdd vss ttd_core
XCDP    t4p vss cap_cmim w=5.83u l=5.83u                        $ 52 fF, a core's input, so the dummy loads tap 3 as a core loads its tap
XCDN    t4n vss cap_cmim w=5.83u l=5.83u
Xbuffer selp seln outp outn vdd vss ttd_buffer

* test loop
Xloop   selp seln t0p t0n ringp ringn test vbt vbl vdd vss ttd_loop
Xdiv    ringp ringn test vbl div_out vdd vss ttd_divider

* wire loads
XWSP selp  vss cparasitic c=25f
XWSN seln  vss cparasitic c=25f
XWIP inp   vss cparasitic c=10f
XWIN inn   vss cparasitic c=10f
XWOP outp  vss cparasitic c=10f
XWON outn  vss cparasitic c=10f
XWRP ringp vss cparasitic c=5f
XWRN ringn vss cparasitic c=5f
XWBN vbn   vss cparasitic c=30f
XWBT vbt   vss cparasitic c=10f
XWBL vbl   vss cparasitic c=15f
XWCM vcm   vss cparasitic c=5f
XWG0 tg0   vss cparasitic c=15f
XWG1 tg1   vss cparasitic c=15f
XWG2 tg2   vss cparasitic c=15f
XWE0 en0   vss cparasitic c=5f
XWE1 en1   vss cparasitic c=5f
XWE2 en2   vss cparasitic c=5f
XWE3 en3   vss cparasitic c=5f
XWF0 en0b  vss cparasitic c=5f
XWF1 en1b  vss cparasitic c=5f
XWF2 en2b  vss cparasitic c=5f
XWF3 en3b  vss cparasitic c=5f
XWDO div_out vss cparasitic c=5f

.ends mestau
