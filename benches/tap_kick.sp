* tap_kick: decay of every tap after a current kick, trim codes 0 and 7
* ----------------------------------------------------------------------
* tap_kick.sp  Tap ring-down at the shortest and longest trim codes
* ----------------------------------------------------------------------
.include fixture.sp
.include ../circuit/mestau.sp

.param kick=100u width=20p

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Vsrc emf 0 0

* state 0, trim codes 0 and 7
X0 emf 0 0 0  0  0  0 a0p a0n d0 vdd 0 tb_mestau
X7 emf 0 0 hi hi hi 0 a7p a7n d7 vdd 0 tb_mestau

* one differential kick a tap, 1 ns apart
I00 x0.xdut.t0p x0.xdut.t0n pulse(0 {kick} 1n 5p 5p {width} 100n)
I01 x0.xdut.t1p x0.xdut.t1n pulse(0 {kick} 2n 5p 5p {width} 100n)
I02 x0.xdut.t2p x0.xdut.t2n pulse(0 {kick} 3n 5p 5p {width} 100n)
I03 x0.xdut.t3p x0.xdut.t3n pulse(0 {kick} 4n 5p 5p {width} 100n)
I04 x0.xdut.t4p x0.xdut.t4n pulse(0 {kick} 5n 5p 5p {width} 100n)
I70 x7.xdut.t0p x7.xdut.t0n pulse(0 {kick} 1n 5p 5p {width} 100n)
I71 x7.xdut.t1p x7.xdut.t1n pulse(0 {kick} 2n 5p 5p {width} 100n)
I72 x7.xdut.t2p x7.xdut.t2n pulse(0 {kick} 3n 5p 5p {width} 100n)
I73 x7.xdut.t3p x7.xdut.t3n pulse(0 {kick} 4n 5p 5p {width} 100n)
I74 x7.xdut.t4p x7.xdut.t4n pulse(0 {kick} 5n 5p 5p {width} 100n)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x0.xdut.t0p x0.xdut.t0n x0.xdut.t1p x0.xdut.t1n x0.xdut.t2p x0.xdut.t2n x0.xdut.t3p x0.xdut.t3n x0.xdut.t4p x0.xdut.t4n
+ x7.xdut.t0p x7.xdut.t0n x7.xdut.t1p x7.xdut.t1n x7.xdut.t2p x7.xdut.t2n x7.xdut.t3p x7.xdut.t3n x7.xdut.t4p x7.xdut.t4n
tran 1p 6n 0 1p
let code0_tap0 = v(x0.xdut.t0p) - v(x0.xdut.t0n)
let code0_tap1 = v(x0.xdut.t1p) - v(x0.xdut.t1n)
let code0_tap2 = v(x0.xdut.t2p) - v(x0.xdut.t2n)
let code0_tap3 = v(x0.xdut.t3p) - v(x0.xdut.t3n)
let code0_tap4 = v(x0.xdut.t4p) - v(x0.xdut.t4n)
let code7_tap0 = v(x7.xdut.t0p) - v(x7.xdut.t0n)
let code7_tap1 = v(x7.xdut.t1p) - v(x7.xdut.t1n)
let code7_tap2 = v(x7.xdut.t2p) - v(x7.xdut.t2n)
let code7_tap3 = v(x7.xdut.t3p) - v(x7.xdut.t3n)
let code7_tap4 = v(x7.xdut.t4p) - v(x7.xdut.t4n)
wrdata tap_kick.txt code0_tap0 code0_tap1 code0_tap2 code0_tap3 code0_tap4 code7_tap0 code7_tap1 code7_tap2 code7_tap3 code7_tap4

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
