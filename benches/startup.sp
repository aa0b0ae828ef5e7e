* Kokarev start-up after a supply ramp
.include cells/kokarev.spice
.include benches/harness.spice

* npn13G2 stalls the trapezoidal steps at zero current
.option method=gear

vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
venable enable_drive 0 pwl(0 0 20u 0 20.1u {vdd})
xdut vdd vss en trim3 trim2 trim1 trim0 vref kokarev

.control
* Where Newton fails, try gmin and source stepping and then a 300 us transient.
optran 1 1 1 1u 300u 0
set wr_singlescale
tran 0.1u 320u
wrdata startup.txt v(vref) v(xdut.xopen.vb) v(xdut.xopen.vq2)
.endc
.end
