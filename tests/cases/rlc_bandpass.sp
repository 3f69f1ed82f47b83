RLC bandpass with f0 = 1.03 MHz and Q = 2.1
* Series R into a parallel LC: f0 = 1/(2 pi sqrt(LC)), Q = R sqrt(C/L), gain 1 at f0
vin in 0 dc 0 ac 1
r1 in out 3.2441k
l1 out 0 238.66u
c1 out 0 100p
.control
set num_threads=1
ac dec 100 100k 10meg
write rlc_bandpass.raw v(out)
.endc
.end
