* Kokarev vref under a sampled load
.include cells/kokarev.spice
.include benches/harness.spice
.include benches/pins.spice

vsupply supply 0 dc {vdd}
venable enable_drive 0 dc {vdd}
xdut vdd vss en ien trim3 trim2 trim1 trim0 vref ready isink isource kokarev

* sampling capacitor, a square cap_cmim sized for csample at the typical 1.5 fF/um2 and 40 aF/um
* The side is rounded to 10 nm, and the corner's cap_cmim card then scales the value.
.param csample=100f
.param capacitance={csample}
.param cside={1e-6*floor(100*(sqrt(0.0256 + 6e15*capacitance) - 0.16)/3 + 0.5)/100}
xcapacitor sampled vss cap_cmim w={cside} l={cside}

* transmission gate from vref to the capacitor, NMOS switch from the capacitor to ground
xsample_n vref sample sampled vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_p vref sample_b sampled vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset sampled reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 1 MHz clocks from 20 us with 2 ns edges and 50 ns gaps, reset held on before
* Sample is on for 0.45 us from 50 ns into each period, reset for 0.45 us from 550 ns.
vsample sample_drive 0 pulse(0 {vdd} 20.05u 2n 2n 0.446u 1u)
vsample_b sample_b_drive 0 pulse({vdd} 0 20.05u 2n 2n 0.446u 1u)
vreset reset_drive 0 pulse({vdd} 0 20u 2n 2n 0.546u 1u)
rsample sample_drive sample 1k
rsample_b sample_b_drive sample_b 1k
rreset reset_drive reset 1k

.control
* Hold the operating point for 20 us with the clocks stopped, then clock for 140 periods.
* Steps of up to 0.1 us: every clock edge is a breakpoint, where the steps start small again.
tran 2n 160u 0 0.1u

* Preset each measure, so that a failed one leaves a value that the checks refuse.
let unset = 1e30
let vref_held = unset
let vref_early = unset
let vref_late = unset
let vref_top = unset
let vref_bottom = unset
meas tran vref_held find v(vref) at=20u
meas tran vref_early avg v(vref) from=140u to=150u
meas tran vref_late avg v(vref) from=150u to=160u
meas tran vref_top max v(vref) from=150u to=160u
meas tran vref_bottom min v(vref) from=150u to=160u
let measured = (vref_held lt unset) and (vref_early lt unset) and (vref_late lt unset) and (vref_top lt unset) and (vref_bottom lt unset)

* The held state must be the working one and must not move before the clocks start.
let rb_drop = v(xdut.xopen.vb)[0] - v(xdut.xopen.vq2)[0]
let vref_error = v(vref)[0]/v(expected)[0] - 1
let vref_hold = vref_held/v(vref)[0] - 1
let vref_settle = (vref_late - vref_early)/vref_held
print rb_drop vref_error vref_hold vref_settle
if measured & (rb_drop > 0.05) & (abs(vref_error) < 0.05) & (abs(vref_hold) < 5e-4)
  * The mean of the last ten periods must have stopped moving against the ten before.
  if abs(vref_settle) < 5e-4
    let vref_shift_pct = 100*(vref_late/vref_held - 1)
    let vref_ripple_mv = 1000*(vref_top - vref_bottom)
    print vref_shift_pct vref_ripple_mv
    wrdata sampled_wave.txt v(vref) v(sampled)
  else
    echo vref has not settled under the sampled load, so no shift is printed
  end
else
  echo the core is not in its operating state, so no shift is printed
end
.endc
.end
