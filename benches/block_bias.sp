* Kokarev bias block, bias voltages from the core's tt currents

vsupply vdd 0 {vdd}
vground vss 0 0
venable en 0 {vdd}
venb enb 0 0

* the four core copies as ideal sources from vdd, 126 nA each as at tt
* The copies are l=20u PMOS with gigaohm output resistance, so an ideal source stands in
* for them and keeps the core's own spread over the corners out of this figure.
iib3 vdd ib3 126n
iib4 vdd ib4 126n
ivbn vdd vbn 126n
ivcn vdd vcn 126n
xdut vdd vss ib3 ib4 en enb vbn vcn vcp vbp kokarev_bias

.control
op

* check the state: every input and output between the rails, so the diodes conduct
let low = 0.1
let high = v(vdd) - 0.1
let inside = v(ib3) gt low and v(ib3) lt high and v(ib4) gt low and v(ib4) lt high
let inside = inside and v(vbn) gt low and v(vbn) lt high and v(vcn) gt low and v(vcn) lt high
let inside = inside and v(vbp) gt low and v(vbp) lt high and v(vcp) gt low and v(vcp) lt high
if inside eq 0
  echo "state check failed: ib3 $&v(ib3) ib4 $&v(ib4) vbn $&v(vbn) vcn $&v(vcn) vbp $&v(vbp) vcp $&v(vcp)"
else
  let vbn_mv = v(vbn)*1000
  let vcn_mv = v(vcn)*1000
  let vbp_mv = v(vbp)*1000
  let vcp_mv = v(vcp)*1000
  let headroom_mv = (v(vdd) - v(vcp))*1000
  * read the drain-source voltage that vcp leaves across a folding source on its replica
  let source_vsd_mv = (v(vdd) - v(xdut.rp2))*1000
  let cascode_vsg_mv = (v(xdut.rp2) - v(vcp))*1000
  print vbn_mv vcn_mv vbp_mv vcp_mv headroom_mv source_vsd_mv cascode_vsg_mv
end
.endc
.end
