Tone of 1 MHz with a third harmonic at -40 dBc and a second at -50.46 dBc
* THD over harmonics 2 to 5 is 20 log10(sqrt(0.01^2 + 0.003^2)) = -39.63 dBc
b1 out 0 v = 0.5 + 0.2*sin(6.283185307e6*time) + 0.0006*sin(2*6.283185307e6*time) + 0.002*sin(3*6.283185307e6*time)
r1 out 0 1k
.control
set num_threads=1
tran 2n 20u
write tone_h3.raw v(out)
.endc
.end
