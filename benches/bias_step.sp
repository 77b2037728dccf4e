* bias_step: bias settling after a 50 mV supply step
* ----------------------------------------------------------------------
* bias_step.sp  Bias currents after a fast supply step
* ----------------------------------------------------------------------
.include fixture.sp
.include ../circuit/mestau.sp

Vdd  vdd 0 pwl(0 {vdd} 20n {vdd} 20.1n {vdd+0.05})
Vhi  hi  0 {vdd}
Vsrc emf 0 0

X0 emf 0 0 hi hi 0 0 op on dout vdd 0 tb_mestau

* core and reference are one of the bias's four parallel units
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd @n.x0.xdut.xbias.xma1.nsg13_lv_nmos[ids] @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids] @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids] @n.x0.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
tran 20p 400n 0 50p
let core = @n.x0.xdut.xbias.xma1.nsg13_lv_nmos[ids]
let replica = @n.x0.xdut.xbias.xmv.nsg13_lv_nmos[ids]
let tail = @n.x0.xdut.xinput.xmt1.nsg13_lv_nmos[ids]
let reference = @n.x0.xdut.xbias.xmr1.nsg13_lv_nmos[ids]
let supply = v(vdd)
wrdata bias_step.txt supply core replica tail reference

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
