* Kokarev core loop stability
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/pins.spice

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}

* Tian probe: two ac analyses of one copy about the same operating point, the first with
* the voltage injection and the second with the current injection. Two copies in one
* analysis doubled the matrix, and KLU's transient op of them stopped at some corners
* (design notes).
xdut vdd vss en ien trim3 trim2 trim1 trim0 vref ready isink isource amp_out gp kokarev_open
vprobe amp_out gp dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

* Read-back of the operating point that each ac analysis linearises around. Each probe's
* small-signal value is its DC input times the 1 V of vop_probe, which drives nothing else.
vop_probe op_probe 0 dc 0 ac 1
bop_vref op_vref 0 v=v(vref)*v(op_probe)
bop_drop op_drop 0 v=(v(xdut.vb)-v(xdut.vq2))*v(op_probe)

.control
* Hold the operating point for 20 us. A true operating point stays put, while a false
* state that Newton accepted moves at once.
tran 0.5u 20u
let last = length(v(vref)) - 1
let rb_drop = v(xdut.vb)[0] - v(xdut.vq2)[0]
let vref_error = v(vref)[0]/v(expected)[0] - 1
let vref_hold = v(vref)[last]/v(vref)[0] - 1
print rb_drop vref_error vref_hold
if (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs(vref_hold) < 5e-4)
  let vref_held = v(vref)[last]
  set vref_held = "$&vref_held"
  * Reset, so that each ac analysis finds its operating point by the same transient op.
  * The transient op keeps the matrix of its last 0.5 us step as the operating point, in
  * which each npn13G2 carries its charge as a conductance, so the array's impedance reads
  * low. Longer steps stalled at some points, and a Newton solve from the held state found a
  * false state (design notes).
  reset
  ac dec 20 1 100Meg
  set ac_voltage = "$curplot"
  let rb_drop_ac = real(v(op_drop)[0])
  let vref_move_ac = real(v(op_vref)[0])/$vref_held - 1
  let amp_voltage = v(amp_out)
  let probe_voltage = i(vprobe)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 100Meg
  let rb_drop_current_ac = real(v(op_drop)[0])
  let vref_move_current_ac = real(v(op_vref)[0])/$vref_held - 1
  * Each ac analysis solved its own operating point: both must be the held one.
  * The first analysis's figures stay in its own plot.
  let rb_drop_ac = {$ac_voltage}.rb_drop_ac
  let vref_move_ac = {$ac_voltage}.vref_move_ac
  print rb_drop_ac vref_move_ac rb_drop_current_ac vref_move_current_ac
  if (rb_drop_ac > 0.05) & (abs(vref_move_ac) < 5e-4) & (rb_drop_current_ac > 0.05) & (abs(vref_move_current_ac) < 5e-4)
    let mixed = 2*({$ac_voltage}.probe_voltage*v(amp_out) - {$ac_voltage}.amp_voltage*i(vprobe)) + {$ac_voltage}.amp_voltage + i(vprobe)
    let loop_gain = -1/(1 - 1/mixed)
    let loop_db = db(loop_gain)
    let loop_phase = 180/pi*cph(loop_gain)
    meas ac unity_hz when loop_db=0 fall=1
    meas ac phase_at_unity find loop_phase at=unity_hz
    meas ac dc_loop_db find loop_db at=1
    let phase_margin_deg = 180 + phase_at_unity
    let unity_khz = unity_hz/1000
    print dc_loop_db unity_khz phase_margin_deg
    wrdata loop_curve.txt loop_db loop_phase
  else
    echo an ac analysis solved another state than the held one, so the margin is not printed
  end
else
  echo the core is not in its operating state, so the margin is not printed
end
.endc
.end
