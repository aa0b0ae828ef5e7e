* Kokarev wire loads between blocks

* Estimated loads of the wiring between the blocks, for the benches of the whole reference.
* The drawn macro's own extraction replaces them (cells/kokarev_wires_drawn.spice).
.subckt kokarev_wires va vb vq2 vtop vref gp vbn vss
xwire_va va vss cparasitic c=30f ; core to Rsa
xwire_vb vb vss cparasitic c=30f ; core to Rb, Rsb and the start-up sense
xwire_vq2 vq2 vss cparasitic c=30f ; Rb to the array and the start-up sense
xwire_vtop vtop vss cparasitic c=40f ; MPo to the trim string
xwire_vref vref vss cparasitic c=20f ; trim tap to the pin
xwire_gp gp vss cparasitic c=30f ; core to the start-up
xwire_bias vbn vss cparasitic c=20f ; bias network to the amplifier tail
.ends kokarev_wires
