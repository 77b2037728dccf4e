* cell_ac: one all-pass cell inside the whole circuit
* ----------------------------------------------------------------------
* cell_ac.sp  Cell response, tap admittance and tail headroom
* ----------------------------------------------------------------------
.include fixture.sp
.include ../circuit/mestau.sp
.include ../circuit/ttd_cell.sp
.include ../circuit/ttd_equaliser.sp

.param trim0v=1 trim1v=1 trim2v=0

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Vt0  t0  0 {trim0v*vdd}
Vt1  t1  0 {trim1v*vdd}
Vt2  t2  0 {trim2v*vdd}
Vsrc emf 0 dc 0 ac 1

* whole circuit, state 0
* Under gmin stepping the whole circuit's bias can settle on a false
* point with about 7% less current (code 1 at tt, 1.26 V, 55 C), which a
* transient leaves within 300 ns. The node sets start it near its own
* point, which the lone bias below reaches unaided.
X0 emf hi hi t0 t1 t2 0 op on dout vdd 0 tb_mestau
.nodeset v(x0.xdut.xbias.pc)=0.3 v(x0.xdut.xbias.ng)=0.65 v(x0.xdut.xbias.pg)={vdd-0.5}

* lone tap with its own bias
* A core with quiet inputs drives the tap and a second core loads it,
* both throws off. The differential current gives the admittance of
* one side, so the equaliser's negative capacitance shows in its sign.
Xtbias t0 t1 t2 0 tvbn tvbt tvcm tg0 tg1 tg2 vdd 0 ttd_bias
Xtdrv  tvcm tvcm tp tn lp1 ln1 tvbn tg0 tg1 tg2 0 vdd vdd 0 ttd_core
Xtload tp tn tp2 tn2 lp2 ln2 tvbn tg0 tg1 tg2 0 vdd vdd 0 ttd_core
Iinp   0 tp dc 0 ac 1
Iinn   0 tn dc 0 ac 1 180

* operating-point replica
* Headroom and device gm are read from a schematic cell and equaliser at
* the lone tap's bias, because an extracted core has flat, renamed
* devices. The replica is the second of two, so its inputs sit at a
* tap's level as in the chain, not at vcm.
Xrfirst tvcm tvcm rq rm tvbn tg0 tg1 tg2 vdd 0 ttd_cell
Xrfeq   rq rm rqs rms tvbn 0 ttd_equaliser
Xrcell  rq rm rp rn tvbn tg0 tg1 tg2 vdd 0 ttd_cell
Xreq    rp rn rsp rsn tvbn 0 ttd_equaliser

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* headroom
let tail_vds_input = v(x0.xdut.xinput.s1)
let tail_vds_cell  = v(xrcell.cs)
let tail_vds_eq    = v(rsp)
let tail_vds_eq0   = v(x0.xdut.xinput.esp)
let follower_vds   = v(xrcell.fp)
let tap_level      = v(x0.xdut.t2p)
let vcm_level      = v(x0.xdut.vcm)
print tail_vds_input tail_vds_cell tail_vds_eq tail_vds_eq0 follower_vds tap_level vcm_level

* replica devices
let gm_pair_ms = @n.xrcell.xm1.nsg13_lv_nmos[gm] * 1e3
let gx_ms      = @n.xreq.xe1.nsg13_lv_nmos[gm] * 1e3
let core_ma    = (@n.xrcell.xmt.nsg13_lv_nmos[ids] + 2 * @n.xrcell.xms1.nsg13_lv_nmos[ids] + 2 * @n.xreq.xt1.nsg13_lv_nmos[ids]) * 1e3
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

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
