ttd_divider block bench
* ----------------------------------------------------------------------
* divider_block.sp  ttd_divider alone, ring at 2 and 5 GHz and at rest
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
* tools/runspice.py supplies the models and vdd of the corner. The unit
* current stands in for the vbt unit that feeds the mirror of ttd_loop,
* and the swing is that of its ring buffer at the same corner: unit 50u
* and swing 0.7 at tt, 32u and 0.4 at slow, 73u and 0.79 at fast
* (--param unit=32u --param swing=0.4).
.param unit  = 50u
.param swing = 0.7

.include ../circuit/ttd_divider.sp

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param fin   = 2e9
.param ton   = 2n
.param amp   = 1
.option method=gear reltol=1e-4

vdd   vdd     0  {vdd}
vtest test_s  0  pwl(0 0 {ton} 0 {ton+100p} {vdd})
rtest test_s  test  100

* the loop's mirror diode at four units, off while test is low
iref  mirror  0    pwl(0 0 {ton} 0 {ton+100p} {4*unit})
XMR   mirror  mirror vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* ring drive, 50 ohm a side
vrp   ring_sp 0  sin({vdd-swing/2} {amp*swing/2}  {fin})
vrn   ring_sn 0  sin({vdd-swing/2} {-amp*swing/2} {fin})
rrp   ring_sp ringp  50
rrn   ring_sn ringn  50

XDUT  ringp ringn test mirror div_out vdd 0 ttd_divider
XCL   div_out 0  cparasitic c=50f

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
.control
set num_threads=1

* test low, idle current
op
let idle_ua = -i(vdd)*1e6
echo "idle_ua = $&idle_ua"

* ring cycles per div_out period
set freqs = ( 2e9 5e9 )
set stops = ( 46n 26n )
set k = 0
foreach tag 2ghz 5ghz
  let k = $k + 1
  set k = "$&k"
  alterparam fin = $freqs[$k]
  reset
  tran 2p $stops[$k] 0 4p
  meas tran out_off max v(div_out) from=0.5n to=1.9n

  * the first divided period is left out while the later stages start
  meas tran top max v(div_out) from=10n
  let half = top/2
  meas tran edge1 when v(div_out)=$&half rise=1 td=10n
  meas tran edge2 when v(div_out)=$&half rise=2 td=10n
  meas tran edge3 when v(div_out)=$&half rise=3 td=10n
  meas tran edge4 when v(div_out)=$&half rise=4 td=10n
  meas tran idd_on avg i(vdd) from=edge1 to=edge4
  meas tran out_high max v(div_out) from=edge1 to=edge4
  meas tran out_low min v(div_out) from=edge1 to=edge4

  * rising ring crossings between div_out edges
  let n = length(time)
  let ring = v(ringp) - v(ringn)
  let before = ring[0,n-2]
  let after = ring[1,n-1]
  let stamp = time[1,n-1]
  let rising = (before lt 0) & (after ge 0)
  let cycles_a = mean(rising & (stamp gt edge1) & (stamp le edge2))*(n-1)
  let cycles_b = mean(rising & (stamp gt edge2) & (stamp le edge3))*(n-1)
  let cycles_c = mean(rising & (stamp gt edge3) & (stamp le edge4))*(n-1)
  let test_ma = -idd_on*1e3
  echo "cycles_1_$tag = $&cycles_a"
  echo "cycles_2_$tag = $&cycles_b"
  echo "cycles_3_$tag = $&cycles_c"
  echo "div_out_high_$tag = $&out_high"
  echo "div_out_low_$tag = $&out_low"
  echo "div_out_test_low_$tag = $&out_off"
  echo "test_ma_$tag = $&test_ma"
end

* The ring at rest sits at its common mode, as in the chip before the ring
* grows. Every stage must run free there, or a stage can settle at its
* balance point and stay there once the ring has grown.
alterparam amp = 0
reset
tran 2p 26n 0 4p
meas tran rest_high max v(div_out) from=10n
meas tran rest_low min v(div_out) from=10n
meas tran rest_stage4 pp v(xdut.slave4p) from=10n
echo "div_out_rest_high = $&rest_high"
echo "div_out_rest_low = $&rest_low"
echo "stage4_rest_swing = $&rest_stage4"

* A dead ring leaves div_out at this rate, which must read as a ring
* outside 2 to 5 GHz, so that it cannot pass for a count.
let rest_half = rest_high/2
meas tran rest_edge1 when v(div_out)=$&rest_half rise=1 td=10n
meas tran rest_edge3 when v(div_out)=$&rest_half rise=3 td=10n
let rest_ring_ghz = 16*2/(rest_edge3 - rest_edge1)/1e9
echo "rest_ring_equivalent_ghz = $&rest_ring_ghz"

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc

.end
