* two blocks joined by net a, with a wire load
.subckt kokarev_open vdd vss a
xone vdd vss a kokarev_one
xtwo a vss kokarev_two
xwires a vss kokarev_wires
.ends kokarev_open
