* Kokarev amplifier offset
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/nodeset.spice

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev

.control
* Solve twice: when the first solve falls back to a transient, the second ends it exactly.
op
op
let rb_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
let vref_error = v(vref)/v(expected) - 1
print rb_drop vref_error
if (rb_drop > 0.05) & (abs(vref_error) < 0.05)
  let vos_mv = 1000*(v(xdut.xopen.vb) - v(xdut.xopen.va))
  let vref_mv = 1000*v(vref)
  print vos_mv vref_mv
else
  echo the core is not in its operating state, so vos is not printed
end
.endc
.end
