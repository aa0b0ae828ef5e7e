.subckt kokarev_two in vss
Cw0 vss in 5.0f
.ends kokarev_two
