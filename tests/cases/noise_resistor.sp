noise table of a 1 kohm resistor at 27 C, the known answer of tests/test_noise.py
* makes noise_resistor.txt: ngspice -b noise_resistor.sp
.temp 27
r1 sense 0 1k
vsense sense 0 dc 0 ac 1
hmeter meter 0 vsense 1
.control
noise v(meter) vsense dec 10 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_resistor.txt onoise_spectrum
quit
.endc
.end
