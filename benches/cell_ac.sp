* cell_ac: one all-pass cell inside the whole circuit
* ----------------------------------------------------------------------
* cell_ac.sp  Cell response, tap admittance and tail headroom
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

* whole circuit, state 0
X0 emf hi hi t0 t1 t2 0 op on dout vdd 0 tb_mestau

* lone tap with its own bias
* A core with quiet inputs drives the tap and a second core loads it,
* both throws off. The differential current gives the admittance of
* one side, so the equaliser's negative capacitance shows in its sign.
Xtbias t0 t1 t2 0 tvbn tvbt tvcm tg0 tg1 tg2 vdd 0 ttd_bias
Xtdrv  tvcm tvcm tp tn lp1 ln1 tvbn tg0 tg1 tg2 0 vdd vdd 0 ttd_core
Xtload tp tn tp2 tn2 lp2 ln2 tvbn tg0 tg1 tg2 0 vdd vdd 0 ttd_core
XWTP   tp  0 cparasitic c=3f
XWTN   tn  0 cparasitic c=3f
Iinp   0 tp dc 0 ac 1
Iinn   0 tn dc 0 ac 1 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* headroom
let tail_vds_input = v(x0.xdut.xinput.s1)
let tail_vds_cell  = v(x0.xdut.xcore2.xcell.cs)
let tail_vds_eq    = v(x0.xdut.xcore2.xeq.sp)
let tail_vds_eq0   = v(x0.xdut.xinput.xeq.sp)
let follower_vds   = v(x0.xdut.xcore2.xcell.fp)
let tap_level      = v(x0.xdut.t2p)
let vcm_level      = v(x0.xdut.vcm)
print tail_vds_input tail_vds_cell tail_vds_eq tail_vds_eq0 follower_vds tap_level vcm_level

* devices of the measured cell
let gm_pair_ms = @n.x0.xdut.xcore2.xcell.xm1.nsg13_lv_nmos[gm] * 1e3
let gx_ms      = @n.x0.xdut.xcore2.xeq.xe1.nsg13_lv_nmos[gm] * 1e3
let core_ma    = (@n.x0.xdut.xcore2.xcell.xmt.nsg13_lv_nmos[ids] + 2 * @n.x0.xdut.xcore2.xcell.xms1.nsg13_lv_nmos[ids] + 2 * @n.x0.xdut.xcore2.xeq.xt1.nsg13_lv_nmos[ids]) * 1e3
print gm_pair_ms gx_ms core_ma

ac lin 151 0.5g 8g
let h = (v(x0.xdut.t2p) - v(x0.xdut.t2n)) / (v(x0.xdut.t1p) - v(x0.xdut.t1n))
let ytap = 2 / (v(tp) - v(tn))
let hline = (v(x0.xdut.selp) - v(x0.xdut.seln)) / (v(x0.xdut.t3p) - v(x0.xdut.t3n))

* The operating point's figures ride along as constant columns, so the
* post-processing reads a single file.
let gm_pair = real(h) * 0 + op1.gm_pair_ms * 1e-3
let gx      = real(h) * 0 + op1.gx_ms * 1e-3
wrdata cell_ac.txt h ytap hline gm_pair gx
.endc
.end
