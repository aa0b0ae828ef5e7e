* Kokarev top levels

* whole reference with the loop open between amp_out and gp
.subckt kokarev_open vdd vss en trim3 trim2 trim1 trim0 vref amp_out gp
xcore vdd vss en gp amp_out va vb vq2 vtop vbn vcn ib3 ib4 vbn vcn vcp vbp kokarev_core
xresistors va vb vq2 vss kokarev_resistors
xtrim vdd vss vtop vref trim3 trim2 trim1 trim0 kokarev_trim
xbias vdd vss ib3 ib4 en enb vbn vcn vcp vbp kokarev_bias
xstartup vdd vss en enb vb vq2 gp kokarev_startup

* wire loads between blocks
xwire_va va vss cparasitic c=30f ; core to Rsa
xwire_vb vb vss cparasitic c=30f ; core to Rb, Rsb and the start-up sense
xwire_vq2 vq2 vss cparasitic c=30f ; Rb to the array and the start-up sense
xwire_vtop vtop vss cparasitic c=40f ; MPo to the trim string
xwire_vref vref vss cparasitic c=20f ; trim tap to the pin
xwire_gp gp vss cparasitic c=30f ; core to the start-up
xwire_bias vbn vss cparasitic c=20f ; bias network to the amplifier tail
.ends kokarev_open

* integrator's cell, loop closed
.subckt kokarev vdd vss en trim3 trim2 trim1 trim0 vref
xopen vdd vss en trim3 trim2 trim1 trim0 vref gp gp kokarev_open
.ends kokarev
