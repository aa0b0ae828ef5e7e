.subckt kokarev_one vdd vss out
.ends kokarev_one
