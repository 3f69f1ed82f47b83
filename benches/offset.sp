karbiquad output offset at code 8
.include cells/karbiquad.spice
.include benches/fixture.spice
.include benches/core.spice
.include benches/code8.spice
.include benches/loop.spice

* QUIET MIXER
vcm cm 0 0.9
xmix cm cm inp inn kbq_mixer

* FILTER AND LOAD
xdut vdd 0 en code0 code1 code2 code3 loop_select loop0 loop1 loop2 loop3 loop4 loop5 loop6 osc cmp inp inn out karbiquad
cload out 0 1p

.control
set num_threads=1
op
let vcore = v(xdut.xbias.ncore)
let offset = v(out) - v(xdut.vref)
if vcore < vcore_design/2
  echo "error: bias did not start"
  quit 1
end
if abs(offset) > 0.1
  echo "error: output outside vref plus or minus 100 mV"
  quit 1
end
let out_mv = 1000 * offset
echo "out_mv = $&out_mv"
* vref no longer divides vdd, so the output level itself is printed for its spread
let out_level_mv = 1000 * v(out)
echo "out_level_mv = $&out_level_mv"
let vref_mv = 1000 * v(xdut.vref)
let idd_ua = -1e6 * i(vdd)
echo "vref_mv = $&vref_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
