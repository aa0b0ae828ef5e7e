* Kokarev trim ladder alone, every code
.include cells/kokarev_trim.spice
.include benches/pins.spice

* hold vtop at 0.64 V with a plain source
* No DC current leaves the string into the tree, so the taps are fixed fractions of vtop
* whatever feeds it, and a plain source keeps the switches at the core's working voltages at
* every corner. A resistor from vdd would move vtop with vdd and the sheet resistance.
vsupply vdd 0 {vdd}
vground vss 0 0
vstring vtop 0 0.64
cload vref vss 5p

* drive the code on the pins through 1 kOhm
.param code=0
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

xdut vdd vss vtop vref trim3 trim2 trim1 trim0 kokarev_trim

.control
* power up at each code in turn from 0 V and read vref after 400 us
* No operating point is solved across the floating nodes of the tree. A code stepped within
* one transient stalled with "timestep too small" on vref while the tree turned over, at
* some corners and not others. The tree runs near threshold with its sources at 0.6 V, and
* 5 pF on vref settles slowly through it when cold.
let ladder = vector(16)
let faults = 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  tran 1u 400u 0 1u uic
  meas tran vref_late find v(vref) at=399u
  meas tran vref_early find v(vref) at=300u
  meas tran tap_low find v(xdut.tap_00) at=399u
  meas tran tap_high find v(vtop) at=399u
  meas tran supply find v(vdd) at=399u
  meas tran pin0 find v(trim0) at=399u
  meas tran pin3 find v(trim3) at=399u
  meas tran pin3b find v(xdut.trim3b) at=399u
  let ladder[code] = vref_late
  echo code $&code vref $&vref_late

  * check the record: the code on the pins, vref settled and between the ends of the string
  let bit0 = code - 2*floor(code/2)
  let bit3 = floor(code/8)
  if (abs(pin0 - bit0*supply) > 0.1*supply) | (abs(pin3 - bit3*supply) > 0.1*supply) | (abs(pin3b - (1 - bit3)*supply) > 0.1*supply)
    echo code $&code: the pins do not carry the code
    let faults = faults + 1
  end
  if abs(vref_late - vref_early) > 2e-6
    echo code $&code: vref still moves, $&vref_early V then $&vref_late V
    let faults = faults + 1
  end
  if (vref_late < tap_low - 1e-3) | (vref_late > tap_high + 1e-3)
    echo code $&code: vref $&vref_late V is off the string, $&tap_low to $&tap_high V
    let faults = faults + 1
  end
  let code = code + 1
end

* print the ladder in percent of its middle
if faults = 0
  let centre = (ladder[7] + ladder[8])/2
  let steps = ladder[1,15] - ladder[0,14]
  let step_min_pct = vecmin(steps)/centre*100
  let step_max_pct = vecmax(steps)/centre*100
  let code0_pct = (ladder[0] - centre)/centre*100
  let code15_pct = (ladder[15] - centre)/centre*100
  print step_min_pct step_max_pct code0_pct code15_pct
else
  echo the ladder record failed its checks, so no figure is printed
end
.endc
.end
