* Kokarev output noise
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/nodeset.spice

* KLU breaks .noise
.option sparse

vsupply supply 0 dc {vdd} ac 1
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
  noise v(vref) vsupply dec 10 10 100k
  setplot noise1
  * take the point at exactly 1 kHz, twenty points up from 10 Hz
  let point_hz = frequency[20]
  if abs(point_hz/1e3 - 1) < 1e-6
    let vn_1khz_uv = onoise_spectrum[20]*1e6
    let vn_10khz_uv = onoise_spectrum[30]*1e6
    let vn_100hz_uv = onoise_spectrum[10]*1e6
    print vn_100hz_uv vn_1khz_uv vn_10khz_uv
  else
    echo the noise sweep has no point at 1 kHz, so noise is not printed
  end
else
  echo the core is not in its operating state, so noise is not printed
end
.endc
.end
