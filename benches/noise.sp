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
* Where Newton fails, try gmin and source stepping and then a 300 us transient.
optran 1 1 1 1u 300u 0
* Run the noise analysis first, so that its plots are noise1 and noise2, and keep the spot
* values in variables until the state check below has passed.
noise v(vref) vsupply dec 10 10 100k
setplot noise1
let point_hz = frequency[20]
let vn_100hz = onoise_spectrum[10]*1e6
let vn_1khz = onoise_spectrum[20]*1e6
let vn_10khz = onoise_spectrum[30]*1e6
set point_hz = $&point_hz
set vn_100hz = $&vn_100hz
set vn_1khz = $&vn_1khz
set vn_10khz = $&vn_10khz

* Solve twice: when the first solve falls back to a transient, the second ends it exactly.
op
op
let rb_drop = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
let vref_error = v(vref)/v(expected) - 1
print rb_drop vref_error
if (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs($point_hz/1e3 - 1) < 1e-6)
  echo vn_100hz_uv = $vn_100hz
  echo vn_1khz_uv = $vn_1khz
  echo vn_10khz_uv = $vn_10khz
else
  echo the core is not in its operating state or the sweep missed 1 kHz, so noise is not printed
end
.endc
.end
