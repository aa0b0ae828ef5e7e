.subckt kokarev_two in vss
.ends kokarev_two
