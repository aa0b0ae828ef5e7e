* held case deck
vsupply vdd 0 dc 1.2
r1 vdd vref 1k
.control
tran 0.5u 20u
.endc
.end
