Thermal noise of 100 kOhm with 1.59 pF, corner 1.0 MHz
* Output noise power 4kTR fc (atan(f2/fc) - atan(f1/fc)) from f1 to f2
vin in 0 dc 0 ac 1
r1 in out 100k
c1 out 0 1.5915p
.options temp=27 tnom=27
.control
set num_threads=1
noise v(out) vin dec 20 10k 10meg
setplot noise1
write rc_noise.raw onoise_spectrum
.endc
.end
