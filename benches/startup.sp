* startup: bias start-up from a fast and a slow supply ramp
* ----------------------------------------------------------------------
* startup.sp  Bias currents after 10 ns and 10 us supply ramps
* ----------------------------------------------------------------------
* Every node starts at zero (uic), because an operating point would
* find the running state and hide a start-up that never happens.
.include fixture.sp
.include ../circuit/mestau.sp

.param ramp=10n stop=400n

Vdd  vdd 0 pwl(0 0 {ramp} {vdd})
Vsrc emf 0 0

* trim code 3, state 0, pins following the supply
X0 emf 0 0 vdd vdd 0 0 op on dout vdd 0 tb_mestau

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd @n.x0.xdut.xbias.xma.nsg13_lv_nmos[ids] @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids] @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids] @n.x0.xdut.xbias.xmr.nsg13_lv_nmos[ids]

tran 100p 400n 0 100p uic
let core = @n.x0.xdut.xbias.xma.nsg13_lv_nmos[ids]
let replica = @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids]
let tail = @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids]
let reference = @n.x0.xdut.xbias.xmr.nsg13_lv_nmos[ids]
let supply = v(vdd)
wrdata startup_fast.txt supply core replica tail reference

alterparam ramp=10u
alterparam stop=11u
reset
tran 10n 11u 0 10n uic
let core = @n.x0.xdut.xbias.xma.nsg13_lv_nmos[ids]
let replica = @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids]
let tail = @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids]
let reference = @n.x0.xdut.xbias.xmr.nsg13_lv_nmos[ids]
let supply = v(vdd)
wrdata startup_slow.txt supply core replica tail reference
.endc
.end
