* Kokarev command bench
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_27/header.spice"
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_27/cells.spice"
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
  let point_vref = v(vref)
  let point_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
  echo trim_point $&code_index $&point_vref $&point_drop
  let code_index = code_index + 1
end
.endc
.end
