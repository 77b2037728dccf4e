ttd_loop block bench
* ----------------------------------------------------------------------
* loop_block.sp  ttd_loop alone, divider as ring load
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Corner
* ----------------------------------------------------------------------
* The deck runs tt as written. The slow corner takes mos_ss, res_wcs and
* cap_wcs with vsup 1.08, unit 33u, vsel 0.98, vtap 0.96 and -40 C, and the
* fast corner mos_ff, res_bcs and cap_bcs with vsup 1.32, unit 72u, vsel
* 1.15, vtap 1.12 and 85 C. The unit current stands in for the constant-gm
* bias at code 3. vsel is the tap-line common mode and vtap the tap-0
* level with test low.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vsup  = 1.2
.param unit  = 50u
.param vsel  = 1.05
.param vtap  = 1.03
.temp 27

.include ../circuit/ttd_loop.sp
.include ../circuit/ttd_divider.sp

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param on    = 1
.param asine = 0
.param fsine = 3e9
.param acsel = 0
.param actap = 0
.option method=gear reltol=1e-4

vloop  vdd_loop    0  {vsup}
vdiv   vdd_div     0  {vsup}
vtest  test_s      0  {on*vsup}
rtest  test_s      test  100

* vbt from a unit reference, at vss while test is low
iref   vdd_loop    vbt   {on*unit}
XMR    vbt         vbt   0  0  sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tap line drive, 50 ohm a side
vcm    sel_cm      0     {vsel}
vsine  sel_d       0     dc 0 ac {acsel} sin(0 {asine} {fsine})
esp    sel_sp      sel_cm  sel_d 0  0.5
esn    sel_sn      sel_cm  sel_d 0  -0.5
rsp    sel_sp      selp  50
rsn    sel_sn      seln  50

* tap 0, its trimmed load at code 3 and its node capacitance
vtpp   tap_sp      0     dc {vtap} ac {actap}
vtpn   tap_sn      0     dc {vtap} ac {actap} 180
rtpp   tap_sp      tapp  190
rtpn   tap_sn      tapn  190
ctpp   tapp        0     85f
ctpn   tapn        0     85f

XDUT   selp seln tapp tapn ringp ringn test vbt mirror vdd_loop 0 ttd_loop
XDIV   ringp ringn test mirror div_out vdd_div 0 ttd_divider
XCL    div_out     0     cparasitic c=50f

* ----------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------
.control
* kit device models
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* test low, currents and tap-0 load
alterparam on = 0
alterparam actap = 1
reset
op
let idle_ua = -i(vloop)*1e6
let inject_off_na = -(i(vtpp) + i(vtpn))*1e9
echo "idle_ua = $&idle_ua"
echo "inject_off_na = $&inject_off_na"
ac lin 1 2e9 2e9
let w = 2*pi*2e9
let cload = imag((v(tap_sp) - v(tapp))/190/v(tapp))/w*1e15 - 85
echo "tap_cap_off_ff = $&cload"

* test high, currents and DC polarity
alterparam on = 1
alterparam actap = 0
alterparam acsel = 1
reset
op
let loop_ma = -i(vloop)*1e3
let divider_ma = -i(vdiv)*1e3
let tap_cm_ua = -(i(vtpp) + i(vtpn))*1e6
echo "loop_ma = $&loop_ma"
echo "divider_ma = $&divider_ma"
echo "tap_cm_ua = $&tap_cm_ua"
dc vsine -0.01 0.01 0.001
let vo = v(tapp) - v(tapn)
let dc_gain = (vo[20] - vo[0])/0.02
echo "dc_gain = $&dc_gain"
dc vsine -0.2 0.2 0.01
let vo = v(tapp) - v(tapn)
let out_high_mv = vo[0]*1e3
let out_low_mv = vo[40]*1e3
echo "out_at_minus200mv_mv = $&out_high_mv"
echo "out_at_plus200mv_mv = $&out_low_mv"

* gain and phase delay, tap line to tap 0
* The DC inversion is taken out before the phase becomes a delay. The
* tap-line load is taken differentially, because the long load of gain
* stage 1 returns a small common-mode current to the limiter gates.
ac lin 5 1e9 5e9
let h = -(v(tapp) - v(tapn))/(v(selp) - v(seln))
let gain = mag(h)
let delay_ps = -cph(h)/(2*pi*real(frequency))*1e12
let csel = imag(((v(sel_sp) - v(selp)) - (v(sel_sn) - v(seln)))/50/(v(selp) - v(seln)))/(2*pi*real(frequency))*1e15
set k = 1
foreach tag 2ghz 3ghz 4ghz 5ghz
  let g = gain[$k]
  let d = delay_ps[$k]
  echo "ss_gain_$tag = $&g"
  echo "ss_delay_ps_$tag = $&d"
  let k = $k + 1
  set k = "$&k"
end
let c = csel[2]
echo "sel_cap_ff = $&c"

* injector fundamental at 3 GHz
alterparam acsel = 0
set amps = ( 50m 150m )
set k = 0
foreach tag 50mv 150mv
  let k = $k + 1
  set k = "$&k"
  alterparam asine = $amps[$k]
  reset
  tran 1p 4.5n 0 2p
  let vo = v(tapp) - v(tapn)
  let wt = 2*pi*3e9*time
  let re = vo*cos(wt)
  let im = vo*sin(wt)
  meas tran re_int integ re from=1.5n to=4.5n
  meas tran im_int integ im from=1.5n to=4.5n
  meas tran idd_run avg i(vloop) from=1.5n to=4.5n
  let fund_mv = 2/3n*sqrt(re_int^2 + im_int^2)*1e3
  let run_ma = -idd_run*1e3
  let lag = ph(-im_int + j(re_int))
  let delay_ps = (lag + 2*pi*(lag lt 0))/(2*pi*3e9)*1e12
  echo "inject_fund_mv_$tag = $&fund_mv"
  echo "inject_delay_ps_$tag = $&delay_ps"
  echo "loop_running_ma_$tag = $&run_ma"
end

* tap-line cycles per div_out period
alterparam fsine = 2e9
alterparam asine = 100m
reset
tran 2p 40n 0 4p
meas tran top max v(div_out) from=4n
let half = top/2
meas tran edge1 when v(div_out)=$&half rise=1 td=6n
meas tran edge2 when v(div_out)=$&half rise=2 td=6n
meas tran edge3 when v(div_out)=$&half rise=3 td=6n
meas tran edge4 when v(div_out)=$&half rise=4 td=6n
let n = length(time)
let tap = v(selp) - v(seln)
let before = tap[0,n-2]
let after = tap[1,n-1]
let stamp = time[1,n-1]
let rising = (before lt 0) & (after ge 0)
let cycles_a = mean(rising & (stamp gt edge1) & (stamp le edge2))*(n-1)
let cycles_b = mean(rising & (stamp gt edge2) & (stamp le edge3))*(n-1)
let cycles_c = mean(rising & (stamp gt edge3) & (stamp le edge4))*(n-1)
echo "ring_cycles_1 = $&cycles_a"
echo "ring_cycles_2 = $&cycles_b"
echo "ring_cycles_3 = $&cycles_c"

* stopped ring
alterparam asine = 0
reset
tran 5p 12n 0 20p
meas tran ring_spread pp v(ringp) from=6n to=12n
meas tran div_spread pp v(div_out) from=6n to=12n
echo "dead_ring_spread = $&ring_spread"
echo "dead_div_spread = $&div_spread"

* CPU time of the run
* Run by hand, the deck needs ROOT in the environment, set to the
* project's folder, as it needs PDK_ROOT.
shell python3 $ROOT/tools/spice_cpu.py
.endc

.end
