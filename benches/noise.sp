* Kokarev output noise
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/nodeset.spice

* KLU breaks .noise
.option sparse

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev

.control
op
let rb_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
let vref_error = v(vref)/v(expected) - 1
print rb_drop vref_error
if (rb_drop > 0.05) & (abs(vref_error) < 0.05)
  noise v(vref) vsupply dec 10 10 100k
  setplot noise1
  meas noise density_1khz find onoise_spectrum at=1e3
  let vn_1khz_uv = density_1khz*1e6
  print vn_1khz_uv
else
  echo the core is not in its operating state, so noise is not printed
end
.endc
.end
