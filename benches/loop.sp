* Kokarev core loop stability
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/nodeset_open.spice

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en trim3 trim2 trim1 trim0 vref amp_out gp kokarev_open

* Tian probe at the loop break, voltage from amp_out to gp, current into amp_out
vprobe amp_out gp dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

.control
* Solve twice: when the first solve falls back to a transient, the second ends it exactly.
op
op
let rb_drop = v(xdut.vb) - v(xdut.vq2)
let vref_error = v(vref)/v(expected) - 1
print rb_drop vref_error
if (rb_drop > 0.05) & (abs(vref_error) < 0.05)
  ac dec 20 1 100Meg
  let voltage_run = v(amp_out)
  let current_run = i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100Meg
  let mixed = 2*(ac1.current_run*v(amp_out) - ac1.voltage_run*i(vprobe)) + ac1.voltage_run + i(vprobe)
  let loop_gain = -1/(1 - 1/mixed)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  meas ac dc_loop_db find loop_db at=1
  let phase_margin_deg = 180 + phase_at_unity
  let unity_khz = unity_hz/1000
  print dc_loop_db unity_khz phase_margin_deg
else
  echo the core is not in its operating state, so the margin is not printed
end
.endc
.end
