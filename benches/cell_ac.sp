* cell_ac: one all-pass cell inside the whole circuit
* ----------------------------------------------------------------------
* cell_ac.sp  Cell response from tap 1 to tap 2, and the tail headroom
* ----------------------------------------------------------------------
.include fixture.sp
.include ../circuit/mestau.sp

.param trim0v=1 trim1v=1 trim2v=0

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Vt0  t0  0 {trim0v*vdd}
Vt1  t1  0 {trim1v*vdd}
Vt2  t2  0 {trim2v*vdd}
Vsrc emf 0 dc 0 ac 1

X0 emf hi hi t0 t1 t2 0 op on dout vdd 0 tb_mestau

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tail_vds_input = v(x0.xdut.xinput.s1)
let tail_vds_cell1 = v(x0.xdut.xcore1.xcell.cs)
let tail_vds_cell3 = v(x0.xdut.xcore3.xcell.cs)
let follower_vds   = v(x0.xdut.xcore1.xcell.fp)
let tap_level      = v(x0.xdut.t1p)
let vcm_level      = v(x0.xdut.vcm)
print tail_vds_input tail_vds_cell1 tail_vds_cell3 follower_vds tap_level vcm_level
ac lin 71 0.5g 4g
let h = (v(x0.xdut.t2p) - v(x0.xdut.t2n)) / (v(x0.xdut.t1p) - v(x0.xdut.t1n))
wrdata cell_ac.txt h
.endc
.end
