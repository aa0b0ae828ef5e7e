* Kokarev output noise
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/pins.spice

* KLU breaks .noise
.option sparse

vsupply supply 0 dc {vdd} ac 1
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev

.control
* Hold the operating point for 20 us. A true operating point stays put, while a false
* state that Newton accepted moves at once.
tran 0.5u 20u
let last = length(v(vref)) - 1
let rb_drop = v(xdut.xopen.vb)[0] - v(xdut.xopen.vq2)[0]
let vref_error = v(vref)[0]/v(expected)[0] - 1
let vref_hold = v(vref)[last]/v(vref)[0] - 1
print rb_drop vref_error vref_hold
if (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs(vref_hold) < 5e-4)
  let vref_held = v(vref)[last]
  set vref_held = "$&vref_held"
  * Solve the next operating point by Newton from the held state. ngspice's transient op
  * keeps the matrix of its last step, in which each npn13G2 carries its charge over the
  * step as a conductance (design notes). The held deck guesses every node, and the
  * fallback transient op is cut to 2 ns, so a failed Newton solve ends in a state that the
  * probes refuse.
  set filetype=ascii
  write held.raw
  shell PYTHONPATH=$ROOT python3 -m kokarev.held held.raw run.sp held.sp
  optran 1 0 0 1n 2n 0
  source held.sp

  * The noise analysis returns no node values, so check the operating point that the same
  * Newton solve gives here first.
  op
  let rb_drop_op = v(xdut.xopen.vb) - v(xdut.xopen.vq2)
  let vref_move_op = v(vref)/$vref_held - 1
  print rb_drop_op vref_move_op
  if (rb_drop_op > 0.05) & (abs(vref_move_op) < 5e-4)
    noise v(vref) vsupply dec 10 10 100k
    setplot noise1
    let point_hz = frequency[20]
    if abs(point_hz/1e3 - 1) < 1e-6
      let vn_100hz_uv = onoise_spectrum[10]*1e6
      let vn_1khz_uv = onoise_spectrum[20]*1e6
      let vn_10khz_uv = onoise_spectrum[30]*1e6
      print vn_100hz_uv vn_1khz_uv vn_10khz_uv
      wrdata noise_curve.txt onoise_spectrum
    else
      echo the sweep missed 1 kHz, so noise is not printed
    end
  else
    echo the operating point of the noise analysis is not the held one, so noise is not printed
  end
else
  echo the core is not in its operating state, so noise is not printed
end
.endc
.end
