* startup: bias start-up from supply ramps and from the zero-current state
* ----------------------------------------------------------------------
* startup.sp  Bias currents after supply ramps and from zero current
* ----------------------------------------------------------------------
* Every node starts at zero (uic), because an operating point would
* find the running state and hide a start-up that never happens. The
* second chip has its supply up from the start and its core held in the
* zero-current state, so only the start-up device can turn it on.
.include fixture.sp
.include ../circuit/mestau.sp

* The first runs are longer than the 1000 ns limit, so a core that never
* starts there fails the row rather than giving a lower bound under it.
.param ramp=10n stop=1100n

* ramped supply
Vdd  vdd  0 pwl(0 0 {ramp} {vdd})
Vsrc emf  0 0

* supply already up
Vup  vup  0 {vdd}

* trim code 3, state 0, pins following the supply
X0 emf 0 0 vdd vdd 0 0 op on dout vdd 0 tb_mestau
X1 emf 0 0 vup vup 0 0 zp zn zout vup 0 tb_mestau

* zero-current state of the constant-gm core
.ic v(x1.xdut.xbias.ng)=0 v(x1.xdut.xbias.pg)={vdd}

* core and reference are one of the bias's four parallel units
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vup @n.x0.xdut.xbias.xma1.nsg13_lv_nmos[ids] @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids] @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids] @n.x0.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
+ @n.x1.xdut.xbias.xma1.nsg13_lv_nmos[ids] @n.x1.xdut.xbias.xmv.nsg13_lv_nmos[ids] @n.x1.xdut.xinput.xmt1.nsg13_lv_nmos[ids] @n.x1.xdut.xbias.xmr1.nsg13_lv_nmos[ids]

* 10 ns ramp, and the zero-current state
tran 100p 1100n 0 100p uic
let core = @n.x0.xdut.xbias.xma1.nsg13_lv_nmos[ids]
let replica = @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids]
let tail = @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids]
let reference = @n.x0.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
let supply = v(vdd)
wrdata startup_fast.txt supply core replica tail reference
let core = @n.x1.xdut.xbias.xma1.nsg13_lv_nmos[ids]
let replica = @n.x1.xdut.xbias.xmv.nsg13_lv_nmos[ids]
let tail = @n.x1.xdut.xinput.xmt1.nsg13_lv_nmos[ids]
let reference = @n.x1.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
let supply = v(vup)
wrdata startup_zero.txt supply core replica tail reference

* 10 us ramp
* The print step is 100 ps, as in the first run. The second chip starts
* powered in this run too, and with a 10 ns print step its first time
* point did not converge at fast with the start-up gates tied off.
alterparam ramp=10u
alterparam stop=11u
reset
tran 100p 11u 0 10n uic
let core = @n.x0.xdut.xbias.xma1.nsg13_lv_nmos[ids]
let replica = @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids]
let tail = @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids]
let reference = @n.x0.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
let supply = v(vdd)
wrdata startup_slow.txt supply core replica tail reference

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
