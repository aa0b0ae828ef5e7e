* Kokarev resistors block bench

* drive the ends at their working voltages, scaled from the rail
* The core holds va and vb equal (0.565 V at 1.2 V) and vq2 one Rb drop (84 mV) below them.
vsupply supply 0 dc {vdd}
edrive_a drive_a 0 supply 0 0.471
edrive_b drive_b 0 supply 0 0.471
edrive_q drive_q 0 supply 0 0.401

* sense the current into va and vb and out of vq2
vsense_a drive_a va 0
vsense_b drive_b vb 0
vsense_q vq2 drive_q 0
xdut va vb vq2 0 kokarev_resistors

.control
op
let rsa = v(va)/i(vsense_a)
let rb = (v(vb) - v(vq2))/i(vsense_q)
let rsb = v(vb)/(i(vsense_b) - i(vsense_q))
* Check the block first: each resistor within 25 % of its value (412 kOhm, 2.36 MOhm), which
* every corner's sheet resistance and temperature meets, and an open or short does not.
if (rb > 309e3) & (rb < 515e3) & (rsa > 1.77e6) & (rsa < 2.95e6) & (rsb > 1.77e6) & (rsb < 2.95e6)
  let rb_kohm = rb/1e3
  let rs_mohm = (rsa + rsb)/2e6
  let rs_mismatch_pct = 100*(rsa/rsb - 1)
  let ratio_rs_rb = (rsa + rsb)/(2*rb)
  print rb_kohm rs_mohm rs_mismatch_pct ratio_rs_rb
else
  echo the resistors are open, shorted or off their values, so no figure is printed
  echo rsa $&rsa rsb $&rsb rb $&rb
end
.endc
.end
