* Kokarev wire loads between blocks

* Loads of the wiring between the blocks, for the benches of the whole reference. Each is at
* least the wiring that the drawn macro's extraction puts on the net beyond the blocks' own
* (make wires; design notes, "Wiring between the blocks"). The drawn macro's configuration
* leaves them out (cells/kokarev_wires_drawn.spice), since its extraction has the real ones.
.subckt kokarev_wires va vb vq2 vtop vref gp vbn vss
xwire_va va vss cparasitic c=30f ; core to Rsa, 8 fF drawn
xwire_vb vb vss cparasitic c=35f ; core to Rb, Rsb and the start-up sense, 31 fF drawn
xwire_vq2 vq2 vss cparasitic c=30f ; Rb to the array and the start-up sense, 22 fF drawn
xwire_vtop vtop vss cparasitic c=40f ; MPo to the trim string, 34 fF drawn
xwire_vref vref vss cparasitic c=20f ; trim tap to the pin, 12 fF drawn
xwire_gp gp vss cparasitic c=60f ; core to the start-up, 51 fF drawn
xwire_bias vbn vss cparasitic c=40f ; bias network to the amplifier tail, 38 fF drawn
.ends kokarev_wires
