.subckt kokarev_one vdd vss out
Cw0 out vss 9f
Cw1 out vdd 1f
.ends kokarev_one
