wrdata reader samples
* ----------------------------------------------------------------------
* wrdata_sample.sp  generates the wrdata_*.txt reader test samples
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* First-order lag
* ----------------------------------------------------------------------
* The samples only exercise the reader and the measurements, so ideal
* elements are used to give a response the tests can compute exactly.

Vsource in  0    dc 0 ac 1 sin(0 0.3 2g)    $ 0.3 V peak at 2 GHz
Rlag    in  out  1k                         $ RC 50 ps with Clag
Clag    out 0    50f                        $ RC 50 ps with Rlag

.control
set num_threads=1
set wr_vecnames

* ----------------------------------------------------------------------
* Samples the reader accepts
* ----------------------------------------------------------------------
set wr_singlescale
tran 10p 2.5n 0 10p
wrdata wrdata_tran.txt v(in) v(out)
ac lin 21 1g 3g
wrdata wrdata_ac.txt v(in) v(out)

* ----------------------------------------------------------------------
* Samples the reader refuses
* ----------------------------------------------------------------------
dc Vsource 0 0.3 0.1
wrdata wrdata_dc.txt v(out)
unset wr_singlescale
ac lin 5 1g 3g
wrdata wrdata_ac_multiscale.txt v(in) v(out)
.endc

.end
