* Kokarev command bench
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_20/header.spice"
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_20/cells.spice"
.include "/work/main/cells/kokarev.spice"
.include "/work/main/benches/harness.spice"
.include "/work/main/benches/nodeset.spice"
.param code=0 cload=5p
vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev
.control
set wr_singlescale
let code_index = 0
while code_index < 16
  alterparam code = $&code_index
  reset
  op
  let point = vector(3)
  let point[0] = code_index
  let point[1] = v(vref)
  let point[2] = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
  echo trim_point $&point[0] $&point[1] $&point[2]
  let code_index = code_index + 1
end
.endc
.end
