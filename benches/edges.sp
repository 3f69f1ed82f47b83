karbiquad supply edges: 10 ms supply ramp, then two 200 us dips to 0.4 V, with 1 us and 100 ns edges, en high throughout
.include cells/karbiquad.spice
.include benches/fixture.spice

* RAMP AND DIPS
* The post script reads the edges off v(vdd), so tramp, vdip, tedge and tedge2 may be changed
* with --at. The first dip has 1 us edges, the second 100 ns edges, the fastest that the
* quiet well's check takes; each is followed by 100 us for the core to settle.
.param tramp=10m vdip=0.4 tedge=1u tedge2=100n
.param tdip={tramp+100u} tback={tdip+200u+2*tedge}
.param tdip2={tback+100u} tback2={tdip2+200u+2*tedge2} tstop={tback2+100u}
.csparam tstop={tstop}
vdd vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tback-tedge} {vdip} {tback} {vdd}
+ {tdip2} {vdd} {tdip2+tedge2} {vdip} {tback2-tedge2} {vdip} {tback2} {vdd} {tstop} {vdd})

* EN WITH THE SUPPLY, CODE 8
* The pin drivers run from a copy of vdd, so that i(vdd) is the filter's alone.
edrv vdrv 0 vdd 0 1
vlow low 0 0
xen vdrv en vdrv 0 kbq_pin_driver
xc0 low code0 vdrv 0 kbq_pin_driver
xc1 low code1 vdrv 0 kbq_pin_driver
xc2 low code2 vdrv 0 kbq_pin_driver
xc3 vdrv code3 vdrv 0 kbq_pin_driver

.include benches/loop.spice

* QUIET MIXER
vcm cm 0 0.9
xmix cm cm inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
save v(vdd) v(en) v(xdut.xbias.ncore) v(xdut.xbias.start) v(xdut.well) i(vdd)
+ @m.xdut.xbias.xstart_pull.msky130_fd_pr__nfet_01v8[id]
* every net with p+ diffusion in the quiet well
+ v(xdut.xvdba1.common1) v(xdut.xvdba1.common2) v(xdut.xvdba1.control1) v(xdut.xvdba1.control2)
+ v(xdut.xvdba1.mirror) v(xdut.z1) v(xdut.xvdba2.common1) v(xdut.xvdba2.common2)
+ v(xdut.xvdba2.control1) v(xdut.xvdba2.control2) v(xdut.xvdba2.mirror) v(xdut.z2)
tran 100n $&tstop 0 500n
write edges.raw
.endc
.end
