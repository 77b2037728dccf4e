* p1db: input compression at 2 GHz in every state
* ----------------------------------------------------------------------
* p1db.sp  Stepped-amplitude 2 GHz tone, one circuit a state
* ----------------------------------------------------------------------
* The available power steps by 2 dB every three periods, from -20 dBm,
* at the source's zero crossings so the steps add no transient.
.include fixture.sp
.include ../circuit/mestau.sp

.param fin=2g dwell=1.5n first=-20 rise=2 count=14

Vdd  vdd 0 {vdd}
Vhi  hi  0 {vdd}
Bsrc emf 0 v = 2*sqrt(0.2*pow(10, (first + rise*min(floor(time/dwell), count-1))/10)) * sin(2*pi*fin*time)

X0 emf 0  0  hi hi 0 0 o0p o0n d0 vdd 0 tb_mestau
X1 emf hi 0  hi hi 0 0 o1p o1n d1 vdd 0 tb_mestau
X2 emf 0  hi hi hi 0 0 o2p o2n d2 vdd 0 tb_mestau
X3 emf hi hi hi hi 0 0 o3p o3n d3 vdd 0 tb_mestau

B0 y0 0 v=v(o0p)-v(o0n)
B1 y1 0 v=v(o1p)-v(o1n)
B2 y2 0 v=v(o2p)-v(o2n)
B3 y3 0 v=v(o3p)-v(o3n)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf y0 y1 y2 y3
tran 4p 21n 0 4p
wrdata p1db.txt emf y0 y1 y2 y3

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
