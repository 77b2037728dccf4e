* typ: one state at 2 GHz, group delay and tone delay
* ----------------------------------------------------------------------
* typ.sp  S21 phase and a 2 GHz tone through one state
* ----------------------------------------------------------------------
.include fixture.sp
.include ../circuit/mestau.sp

.param state0v=0 state1v=1 fin=2g emf=89.4m

Vdd  vdd 0 {vdd}
* Pins are held at DC, because the operating point and the AC run take
* a PWL source at its value at time zero.
Vhi  hi  0 {vdd}
Vs0  s0  0 {state0v*vdd}
Vs1  s1  0 {state1v*vdd}
Vsrc emf 0 dc 0 ac 1 sin(0 {emf} {fin})

X0 emf s0 s1 hi hi 0 0 op on dout vdd 0 tb_mestau
By y 0 v=v(op)-v(on)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 141 0.5g 4.5g
let s21 = 2*y
let line = v(x0.xdut.selp) - v(x0.xdut.seln)
let tap0 = v(x0.xdut.t0p) - v(x0.xdut.t0n)
let tap1 = v(x0.xdut.t1p) - v(x0.xdut.t1n)
let tap2 = v(x0.xdut.t2p) - v(x0.xdut.t2n)
let tap3 = v(x0.xdut.t3p) - v(x0.xdut.t3n)
wrdata typ_ac.txt s21 line tap0 tap1 tap2 tap3
save emf y
tran 1p 5n 0 2p
wrdata typ_tran.txt emf y

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
