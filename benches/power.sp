* power: supply power with test mode off
* ----------------------------------------------------------------------
* power.sp  Idle supply power from a settled transient
* ----------------------------------------------------------------------
* The power is taken from a transient because a failed operating point
* would silently start from a transient one.
.include fixture.sp
.include ../circuit/mestau.sp

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Vsrc emf 0 0

X0 emf 0 0 hi hi 0 0 op on dout vdd 0 tb_mestau

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(Vdd) vdd
tran 10p 30n
let psup = -v(vdd) * i(Vdd)
meas tran pavg avg psup from=20n to=30n
let idle_mw = pavg * 1000
print idle_mw

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
