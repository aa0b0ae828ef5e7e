* Kokarev rail rejection at 100 Hz
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/nodeset.spice

vsupply supply 0 dc {vdd} ac 1
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev

.control
* Where Newton fails, try gmin and source stepping and then a 300 us transient.
optran 1 1 1 1u 300u 0
* Solve twice: when the first solve falls back to a transient, the second ends it exactly.
op
op
let rb_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
let vref_error = v(vref)/v(expected) - 1
let gp_v = v(xdut.gp)
print rb_drop vref_error gp_v
if (rb_drop > 0.05) & (abs(vref_error) < 0.05)
  ac dec 10 1 1e6
  meas ac gain_100hz find vdb(vref) at=100
  let psrr_100hz_db = -gain_100hz
  print psrr_100hz_db
else
  echo the core is not in its operating state, so psrr is not printed
end
.endc
.end
