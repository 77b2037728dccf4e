* core_delay: one core in the chain's load, delay at 2 GHz
* ----------------------------------------------------------------------
* core_delay.sp  Delay of one core at the trim code nearest 25 ps
* ----------------------------------------------------------------------
* The core under test is driven from a 100 ohm source centred on the
* bias block's tap replica. Its tap drives the next core, which drives a
* last one. Its throw is off, as for every cell inside a selected path,
* and joins the shared line with the other throws, the line load and
* the output buffer into 100 ohm and the next stage. The last core's
* throw is on. The delay is the group delay from the core's input to
* its tap.

.include ../circuit/ttd_core.sp
.include ../circuit/ttd_switch.sp
.include ../circuit/ttd_bias.sp
.include ../circuit/ttd_buffer.sp

.param code=3
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

* supplies and pins
Vdd  vdd 0 {vdd}
Vt0  pt0 0 {bit0*vdd}
Vt1  pt1 0 {bit1*vdd}
Vt2  pt2 0 {bit2*vdd}
Rt0  pt0 trim0 1k
Rt1  pt1 trim1 1k
Rt2  pt2 trim2 1k
Von  on  0 {vdd}

* bias
Xbias trim0 trim1 trim2 0 vbn vbt vcm tg0 tg1 tg2 vdd 0 ttd_bias

* source, 50 ohm a side around the tap replica
Esp sp vcm emf 0 0.5
Esn sn vcm emf 0 -0.5
Vsrc emf 0 dc 0 ac 1
Rsp sp ip 50
Rsn sn in 50

* core under test and the chain after it, the last tap selected
Xdut  ip in tp tn selp seln vbn tg0 tg1 tg2 0  on vdd 0 ttd_core
Xnext tp tn np nn selp seln vbn tg0 tg1 tg2 0  on vdd 0 ttd_core
Xlast np nn lp ln selp seln vbn tg0 tg1 tg2 on 0  vdd 0 ttd_core
Xtap0 ap an selp seln 0 on vdd 0 ttd_switch
Rap   ap vcm 200
Ran   an vcm 200

* shared line, buffer and the next stage
Xbuf selp seln outp outn vdd 0 ttd_buffer
Rl   outp outn 100
Clp  outp 0 100f
Cln  outn 0 100f

* wire loads outside the drawn core
XWSP selp 0 cparasitic c=25f
XWSN seln 0 cparasitic c=25f
XWBN vbn  0 cparasitic c=30f
XWG0 tg0  0 cparasitic c=15f
XWG1 tg1  0 cparasitic c=15f
XWG2 tg2  0 cparasitic c=15f

.option method=gear reltol=1e-4
.control
set num_threads=1
set bestcode = -1
set bestdistance = 1e9
set bestdelay = 0

* one AC run a code, group delay from the phase across 1.99 to 2.01 GHz
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac lin 3 1.99g 2.01g
  let h = (v(tp) - v(tn)) / (v(ip) - v(in))
  let phase = cph(h)
  let delay = -(phase[2] - phase[0]) / (2 * pi * real(frequency[2] - frequency[0])) * 1e12
  let distance = abs(delay - 25)
  echo "delay_ps_code$k = $&delay"
  if distance < $bestdistance
    set bestdistance = "$&distance"
    set bestcode = $k
    set bestdelay = "$&delay"
  end
end

echo "code = $bestcode"
echo "delay_ps = $bestdelay"

* CPU time of the run
shell python3 $ROOT/tools/spice_cpu.py
.endc
.end
