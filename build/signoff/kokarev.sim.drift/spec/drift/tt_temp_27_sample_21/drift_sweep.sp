* Kokarev command bench
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_21/header.spice"
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_21/cells.spice"
.include "/work/main/cells/kokarev.spice"
.include "/work/main/benches/harness.spice"
.include "/work/main/benches/nodeset.spice"
.param code=8 cload=5p
vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev
.control
set wr_singlescale
dc temp 25 105 5
wrdata drift_hot.txt v(vref) v(xdut.xopen.vb) v(xdut.xopen.vq2)
reset
dc temp 25 -20 -5
wrdata drift_cold.txt v(vref) v(xdut.xopen.vb) v(xdut.xopen.vq2)
.endc
.end
