* Kokarev core loop stability
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/pins.spice

* Sparse 1.3 in place of the configuration's KLU: with KLU the transient op of the two copies
* stopped at its first point at slow_cold with 0.1 pF and at fast_hot, -20 C, 1.14 V, and one
* copy with two ac analyses stopped on the planted fault cc_on_vb (design notes).
.option sparse

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}

* Tian probe in two equal copies, so that both injections come from one ac analysis.
* The first copy takes the voltage injection, the second the current injection.
xdut vdd vss en ien trim3 trim2 trim1 trim0 vref ready isink isource amp_out gp kokarev_open
vprobe amp_out gp dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

* second copy, on its own package and pin resistors
rsupply_current supply vdd_current 2
rground_current vss_current 0 0.2
rtrim0_current trim0_drive trim0_current 1k
rtrim1_current trim1_drive trim1_current 1k
rtrim2_current trim2_drive trim2_current 1k
rtrim3_current trim3_drive trim3_current 1k
renable_current enable_drive en_current 1k
cload_current vref_current vss_current {cload}
rienable_current ien_drive ien_current 1k
vsinkpin_current isink_current 0 {vdd/2}
vsourcepin_current isource_current 0 {vdd/2}
cready_current ready_current vss_current 10f
xcurrent vdd_current vss_current en_current ien_current
+ trim3_current trim2_current trim1_current trim0_current
+ vref_current ready_current isink_current isource_current amp_out_current gp_current kokarev_open
vprobe_current amp_out_current gp_current dc 0 ac 0
iprobe_current 0 amp_out_current dc 0 ac 1

* Read-back of the operating point that the ac analysis linearises around. Each probe's
* small-signal value is its DC input times the 1 V of vop_probe, which drives nothing else.
vop_probe op_probe 0 dc 0 ac 1
bop_vref op_vref 0 v=v(vref)*v(op_probe)
bop_drop op_drop 0 v=(v(xdut.vb)-v(xdut.vq2))*v(op_probe)
bop_vref_current op_vref_current 0 v=v(vref_current)*v(op_probe)
bop_drop_current op_drop_current 0 v=(v(xcurrent.vb)-v(xcurrent.vq2))*v(op_probe)

.control
* Hold the operating point for 20 us. A true operating point stays put, while a false
* state that Newton accepted moves at once.
tran 0.5u 20u
let last = length(v(vref)) - 1
let rb_drop = v(xdut.vb)[0] - v(xdut.vq2)[0]
let vref_error = v(vref)[0]/v(expected)[0] - 1
let vref_hold = v(vref)[last]/v(vref)[0] - 1
let rb_drop_current = v(xcurrent.vb)[0] - v(xcurrent.vq2)[0]
let vref_error_current = v(vref_current)[0]/v(expected)[0] - 1
let vref_hold_current = v(vref_current)[last]/v(vref_current)[0] - 1
print rb_drop vref_error vref_hold rb_drop_current vref_error_current vref_hold_current
if (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs(vref_hold) < 5e-4) & (rb_drop_current > 0.05) & (abs(vref_error_current) < 0.05) & (abs(vref_hold_current) < 5e-4)
  let vref_held = v(vref)[last]
  let vref_held_current = v(vref_current)[last]
  set vref_held = "$&vref_held"
  set vref_held_current = "$&vref_held_current"
  * Reset, so that the ac analysis finds its operating point by the same transient op.
  * The transient op keeps the matrix of its last 0.5 us step as the operating point, in
  * which each npn13G2 carries its charge as a conductance, so the array's impedance reads
  * low. Longer steps stalled at some points, and a Newton solve from the held state found a
  * false state (design notes).
  reset
  ac dec 20 1 100Meg
  * The ac analysis solved its own operating point: it must be the held one in both copies.
  let rb_drop_ac = real(v(op_drop)[0])
  let vref_move_ac = real(v(op_vref)[0])/$vref_held - 1
  let rb_drop_current_ac = real(v(op_drop_current)[0])
  let vref_move_current_ac = real(v(op_vref_current)[0])/$vref_held_current - 1
  print rb_drop_ac vref_move_ac rb_drop_current_ac vref_move_current_ac
  if (rb_drop_ac > 0.05) & (abs(vref_move_ac) < 5e-4) & (rb_drop_current_ac > 0.05) & (abs(vref_move_current_ac) < 5e-4)
    let mixed = 2*(i(vprobe)*v(amp_out_current) - v(amp_out)*i(vprobe_current)) + v(amp_out) + i(vprobe_current)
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
    echo the ac analysis solved another state than the held one, so the margin is not printed
  end
else
  echo the core is not in its operating state, so the margin is not printed
end
.endc
.end
