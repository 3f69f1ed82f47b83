karbiquad calibration comparator: current, delay, edges per cycle, hysteresis and off state
.include benches/fixture.spice
.include benches/core.spice

* SUPPLIES
* The comparator has a supply of its own, so that its current is read apart from the bias's.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdrv vdrv 0 {vdd}

* EN AND OSC
* en rises at 1 us and starts the bias; osc rises at 20 us, when vref has settled. osc falls
* at 164 us and en at 174 us, with the input still swinging.
ven enin 0 pwl(0 0 1u 0 1.005u {vdd} 174u {vdd} 174.005u 0)
vosc oscin 0 pwl(0 0 20u 0 20.005u {vdd} 164u {vdd} 164.005u 0)
xen enin en vdrv 0 kbq_pin_driver
xosc oscin osc vdrv 0 kbq_pin_driver
cw_en en 0 5f
cw_osc osc 0 5f

* BIAS
xbias vdd 0 en pbias nbias vref vrz vcas well kbq_bias
cw_pbias pbias 0 5f
cw_vref vref 0 5f

* INPUT
* in = vref + a sine of whole cycles in each segment, then a slow triangle. Each segment
* starts where the last one ends (benches/comp_post.py reads these lines and checks that).
* segment: start, frequency, peak, cycles
.param s1_start=22u s1_freq=1meg s1_amp=20m s1_cycles=8
.param s2_start=30u s2_freq=0.5meg s2_amp=10m s2_cycles=5
.param s3_start=40u s3_freq=0.5meg s3_amp=20m s3_cycles=5
.param s4_start=50u s4_freq=0.5meg s4_amp=40m s4_cycles=5
.param s5_start=60u s5_freq=1meg s5_amp=10m s5_cycles=8
.param s6_start=68u s6_freq=1meg s6_amp=40m s6_cycles=8
.param s7_start=76u s7_freq=2meg s7_amp=10m s7_cycles=10
.param s8_start=81u s8_freq=2meg s8_amp=20m s8_cycles=10
.param s9_start=86u s9_freq=2meg s9_amp=40m s9_cycles=10
* off state: osc low from 164 us, en low from 174 us
.param s10_start=160u s10_freq=1meg s10_amp=40m s10_cycles=24
.func seg(t0, f, a, n) {a*sin(2*pi*f*(time-t0))*(u(time-t0)-u(time-t0-n/f))}
bsine sine 0 v={seg(s1_start, s1_freq, s1_amp, s1_cycles) + seg(s2_start, s2_freq, s2_amp, s2_cycles)
+ + seg(s3_start, s3_freq, s3_amp, s3_cycles) + seg(s4_start, s4_freq, s4_amp, s4_cycles)
+ + seg(s5_start, s5_freq, s5_amp, s5_cycles) + seg(s6_start, s6_freq, s6_amp, s6_cycles)
+ + seg(s7_start, s7_freq, s7_amp, s7_cycles) + seg(s8_start, s8_freq, s8_amp, s8_cycles)
+ + seg(s9_start, s9_freq, s9_amp, s9_cycles) + seg(s10_start, s10_freq, s10_amp, s10_cycles)}
* triangle of 10 mV peak at 1 mV/us: up, down, up, back to zero, from 92 to 152 us
.param tri_start=92u tri_amp=10m tri_slope=1k
vtriangle triangle 0 pwl(0 0 92u 0 102u 10m 122u -10m 142u 10m 152u 0)
bin source 0 v={v(vref) + v(sine) + v(triangle)}
* w1 is the VDBA1 follower's output: 100 kOhm and 30 fF stand for its output resistance
* and the VDBA2 gates and wire on it. The post script reads the comparator's load on in from
* the current in rsource less that of cw_in.
rsource source in 100k
cw_in in 0 30f

* COMPARATOR AND LOAD
xdut vddc 0 in vref pbias en osc out kbq_comp
* the logic's input and its wire
cload out 0 10f

* The bias's boost switches within a few ns; gear avoids the ringing that trapezoidal
* integration leaves on the supply currents.
.option method=gear

.control
set num_threads=1
save v(source) v(in) v(vref) v(out) v(osc) v(en) i(vddc) v(xbias.ncore)
tran 1n 184u 0 2n
write comp.raw
.endc
.end
