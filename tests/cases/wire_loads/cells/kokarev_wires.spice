* the estimated load on net a
.subckt kokarev_wires net ground
xwire_net net ground cparasitic c=30f ; estimate
.ends kokarev_wires
