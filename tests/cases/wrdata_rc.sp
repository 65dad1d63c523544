RC step response written by wrdata, input for tests/test_dllmeas.py
* run: cd tests/cases && ngspice -b wrdata_rc.sp

* 1 GHz clock, 20 ps rise, 40 ps fall, into 1k and 100 fF (tau 100 ps)
vin in 0 pulse(0 0.7 100p 20p 40p 380p 1n)
r1 in out 1k
c1 out 0 100f

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 5p 1.3n 0 5p
wrdata wrdata_rc.txt v(in) v(out)
.endc
.end
