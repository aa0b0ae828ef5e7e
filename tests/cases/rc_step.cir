* RC step with a 10 us time constant for the settle tests
vin in 0 pwl(0 0 10u 0 10.01u 0.6)
r1 in vref 1meg
c1 vref 0 10p
vb vb 0 0.6
vq2 vq2 0 0.5

* Run ngspice -b rc_step.cir here to rewrite both tables.
.control
tran 1u 150u 0 1u
wrdata rc_step_paired.txt v(vref) v(vb) v(vq2)
set wr_singlescale
wrdata rc_step_single.txt v(vref) v(vb) v(vq2)
.endc
.end
