* Kokarev command bench
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_25/header.spice"
.include "/work/main/build/signoff/kokarev.sim.drift/spec/drift/tt_temp_27_sample_25/cells.spice"
.include "/work/main/cells/kokarev.spice"
.include "/work/main/benches/harness.spice"
.include "/work/main/benches/nodeset.spice"
.param code=0 cload=5p
vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev
.control
op
let tap_0 = v(xdut.xopen.xtrim.tap_00)
let tap_1 = v(xdut.xopen.xtrim.tap_01)
let tap_2 = v(xdut.xopen.xtrim.tap_02)
let tap_3 = v(xdut.xopen.xtrim.tap_03)
let tap_4 = v(xdut.xopen.xtrim.tap_04)
let tap_5 = v(xdut.xopen.xtrim.tap_05)
let tap_6 = v(xdut.xopen.xtrim.tap_06)
let tap_7 = v(xdut.xopen.xtrim.tap_07)
let tap_8 = v(xdut.xopen.xtrim.tap_08)
let tap_9 = v(xdut.xopen.xtrim.tap_09)
let tap_10 = v(xdut.xopen.xtrim.tap_10)
let tap_11 = v(xdut.xopen.xtrim.tap_11)
let tap_12 = v(xdut.xopen.xtrim.tap_12)
let tap_13 = v(xdut.xopen.xtrim.tap_13)
let tap_14 = v(xdut.xopen.xtrim.tap_14)
let tap_15 = v(xdut.xopen.vtop)
let point_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
echo tap_drop $&point_drop
echo tap_point 0 $&tap_0
echo tap_point 1 $&tap_1
echo tap_point 2 $&tap_2
echo tap_point 3 $&tap_3
echo tap_point 4 $&tap_4
echo tap_point 5 $&tap_5
echo tap_point 6 $&tap_6
echo tap_point 7 $&tap_7
echo tap_point 8 $&tap_8
echo tap_point 9 $&tap_9
echo tap_point 10 $&tap_10
echo tap_point 11 $&tap_11
echo tap_point 12 $&tap_12
echo tap_point 13 $&tap_13
echo tap_point 14 $&tap_14
echo tap_point 15 $&tap_15
.endc
.end
