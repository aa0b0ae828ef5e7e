* macro: 10 fF in block one, 5 fF in block two, 12 fF between them, 1 fF coupling to vdd
.subckt kokarev vdd vss
C0 xopen_a vss 27f
C1 xopen_a vdd 1e-15
.ends kokarev
