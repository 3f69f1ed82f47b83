karbiquad Q and f0 of one mismatch sample at code 8
.include cells/karbiquad.spice
.include benches/fixture.spice
.include benches/core.spice
.include benches/code8.spice
.include benches/loop.spice

* MIXER
vsp srcp 0 dc {vdd/2} ac 0.5
vsn srcn 0 dc {vdd/2} ac -0.5
xmix srcp srcn inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
op
let vcore = v(xdut.xbias.ncore)
if vcore < vcore_design/2
  echo "error: bias did not start"
  quit 1
end
ac dec 40 100k 10meg
write qspread.raw v(out) v(srcp) v(srcn)
.endc
.end
