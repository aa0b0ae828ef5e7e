* Kokarev vref drive, DC load and kickback
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/pins.spice

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en ien trim3 trim2 trim1 trim0 vref ready isink isource kokarev

* DC load, 1 nA from 20 us and 5 nA from 120 us, released at 220 us
* Each load holds for 100 us, because Rout and the filter on vtop settle in about 12 us.
iload vref vss pwl(0 0 20u 0 20.01u 1n 120u 1n 120.01u 5n 220u 5n 220.01u 0)

* kickback, 10 fC at 300 us and 60 fC at 360 us, each in 1 ns
ikick10 vref vss pulse(0 10u 300u 0.1n 0.1n 0.9n 1)
ikick60 vref vss pulse(0 60u 360u 0.1n 0.1n 0.9n 1)

* lv inverter input at 0.6 V for the gate leakage
* It has its own supply, so its crossover current stays off the reference's rail, and each
* gate has its own source, so the NMOS and PMOS leakage are read apart.
vprobe_supply probe_supply 0 dc {vdd}
vgate_n gate_n 0 dc 0.6
vgate_p gate_p 0 dc 0.6
xgate_n gate_out gate_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_p gate_out gate_p probe_supply probe_supply sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* Steps of up to 0.2 us: each load step and kick edge is a breakpoint, where the steps
* start small again (steps of up to 50 ns took four times as long; design notes).
tran 1n 420u 0 0.2u

* Preset each measure, so that a failed one leaves a value that the checks refuse.
let unset = 1e30
let vref_held = unset
let vref_1na = unset
let vref_5na = unset
let vref_before10 = unset
let vref_before60 = unset
let vref_low10 = unset
let vref_low60 = unset
let gate_n_current = unset
let gate_p_current = unset
meas tran vref_held find v(vref) at=20u
meas tran vref_1na avg v(vref) from=110u to=120u
meas tran vref_5na avg v(vref) from=210u to=220u
meas tran vref_before10 avg v(vref) from=290u to=300u
meas tran vref_before60 avg v(vref) from=350u to=360u
meas tran vref_low10 min v(vref) from=300u to=301u
meas tran vref_low60 min v(vref) from=360u to=361u
meas tran gate_n_current avg i(vgate_n) from=10u to=20u
meas tran gate_p_current avg i(vgate_p) from=10u to=20u

* Find the last time each kick is outside 0.1 % of the value before it.
let miss10 = abs(v(vref)/vref_before10 - 1)
let miss60 = abs(v(vref)/vref_before60 - 1)
let back10 = unset
let back60 = unset
let miss10_end = unset
let miss60_end = unset
meas tran back10 when miss10=1e-3 cross=last from=300u to=360u
meas tran back60 when miss60=1e-3 cross=last from=360u to=420u
meas tran miss10_end find miss10 at=359u
meas tran miss60_end find miss60 at=419u
let measured = (vref_held lt unset) and (vref_1na lt unset) and (vref_5na lt unset) and (vref_before10 lt unset) and (vref_before60 lt unset) and (vref_low10 lt unset) and (vref_low60 lt unset) and (gate_n_current lt unset) and (gate_p_current lt unset) and (back10 lt unset) and (back60 lt unset) and (miss10_end lt unset) and (miss60_end lt unset)

* The held state must be the working one, must not move before the load and must return after it.
let rb_drop = v(xdut.xopen.vb)[0] - v(xdut.xopen.vq2)[0]
let vref_error = v(vref)[0]/v(expected)[0] - 1
let vref_hold = vref_held/v(vref)[0] - 1
let vref_return = vref_before10/vref_held - 1
print rb_drop vref_error vref_hold vref_return miss10_end miss60_end
if measured & (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs(vref_hold) < 5e-4) & (abs(vref_return) < 5e-4) & (miss10_end < 1e-3) & (miss60_end < 1e-3)
  let rout_1na_mohm = (vref_held - vref_1na)/1n/1e6
  let rout_5na_mohm = (vref_held - vref_5na)/5n/1e6
  let load_1pct_na = 0.01*vref_held/(rout_5na_mohm*1e6)/1n
  let kick10_step_mv = 1000*(vref_before10 - vref_low10)
  let kick60_step_mv = 1000*(vref_before60 - vref_low60)
  let kick10_recovery_us = (back10 - 300u)/1u
  let kick60_recovery_us = (back60 - 360u)/1u
  * A positive leakage is drawn from the node that drives the gate.
  let gate_n_leakage_pa = -gate_n_current/1p
  let gate_p_leakage_pa = -gate_p_current/1p
  print rout_1na_mohm rout_5na_mohm load_1pct_na
  print kick10_step_mv kick10_recovery_us kick60_step_mv kick60_recovery_us
  print gate_n_leakage_pa gate_p_leakage_pa
  wrdata drive_wave.txt v(vref)
else
  echo the core is not in its operating state or vref did not recover, so no drive figure is printed
end
.endc
.end
