* tone: 2 GHz tone through the whole circuit in every state
* ----------------------------------------------------------------------
* tone.sp  Delay steps from zero crossings of a 2 GHz tone
* ----------------------------------------------------------------------
.include fixture.sp
.include ../circuit/mestau.sp

.param fin=2g emf=89.4m

* supplies and levels
Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Vsrc emf 0 sin(0 {emf} {fin})

* one circuit a state, trim code 3
X0 emf 0  0  hi hi 0 0 o0p o0n d0 vdd 0 tb_mestau
X1 emf hi 0  hi hi 0 0 o1p o1n d1 vdd 0 tb_mestau
X2 emf 0  hi hi hi 0 0 o2p o2n d2 vdd 0 tb_mestau
X3 emf hi hi hi hi 0 0 o3p o3n d3 vdd 0 tb_mestau

* differential outputs
B0 y0 0 v=v(o0p)-v(o0n)
B1 y1 0 v=v(o1p)-v(o1n)
B2 y2 0 v=v(o2p)-v(o2n)
B3 y3 0 v=v(o3p)-v(o3n)

.option method=gear reltol=1e-4
.control
set num_threads=1
save y0 y1 y2 y3
tran 1p 5.2n 0 2p

* State 0 sets the reference crossings, each later state is taken at
* its next rising crossing, so the delays cannot wrap.
let dsum = vector(4) * 0
foreach k 1 2 3 4
  meas tran tref when y0=0 rise=$k td=3n
  let t0 = tref
  meas tran ta when y1=0 rise=1 td=$&t0
  meas tran tb when y2=0 rise=1 td=$&t0
  meas tran tc when y3=0 rise=1 td=$&t0
  let dsum[1] = dsum[1] + ta - t0
  let dsum[2] = dsum[2] + tb - t0
  let dsum[3] = dsum[3] + tc - t0
end
let d = dsum / 4 * 1e12
let steps = vector(3)
let steps[0] = d[1]
let steps[1] = d[2] - d[1]
let steps[2] = d[3] - d[2]
let step1_ps = steps[0]
let step2_ps = steps[1]
let step3_ps = steps[2]
let delay_ps = d[2]
let step_error_ps = vecmax(abs(steps - 25))
print step1_ps step2_ps step3_ps
print delay_ps step_error_ps

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
