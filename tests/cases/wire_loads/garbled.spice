.subckt kokarev_two in vss
Cw0 vss in five
.ends kokarev_two
