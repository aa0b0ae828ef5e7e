* Kokarev wire loads of the drawn macro

* The macro's wiring between the blocks is drawn and extracted, so the schematic that its
* layout is compared with carries no estimated loads.
.subckt kokarev_wires va vb vq2 vtop vref gp vbn vss
.ends kokarev_wires
