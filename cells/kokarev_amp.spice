* Kokarev error amplifier

.subckt kokarev_amp vdd vss inp inn out vbn vcn vcp vbp en

* tail, two bias units
xmtail1 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u ; copy of the vbn diode, 110 nA
xmtail2 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u ; second copy, 220 nA in all
xmen tailsw en vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a few mV in series with the tail

* input pair in weak inversion
* Drawn ABBA in one diffusion: xminp's drains are the two outer strips and xminn's the
* shared middle one, which sets the unequal drain areas below.
xminp foldl inp tail vss sg13_lv_nmos w=20u l=5u ng=2 as=3.8p ad=6.8p ps=20.76u pd=41.36u ; WL 100 um2 for about 0.4 mV offset sigma
xminn foldr inn tail vss sg13_lv_nmos w=20u l=5u ng=2 as=3.8p ad=3.8p ps=20.76u pd=20.76u ; equal to xminp

* folding current sources
xmsl foldl vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u ; 220 nA, Vov near 0.25 V keeps its gm a third of the pair's; 40 um2, because its mismatch drifts with temperature
xmsr foldr vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.38p ad=0.68p ps=2.38u pd=4.68u ; equal to xmsl

* PMOS cascodes
xmcpl outl vcp foldl vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, 110 nA
xmcpr out vcp foldr vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to xmcpl

* NMOS cascodes
xmcnl outl vcn mirl vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, 110 nA, low Vgs leaves room for the mirror
xmcnr out vcn mirr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal to xmcnl

* NMOS mirror, diode through the left cascode
* The mirror runs in strong inversion, so the diode side (outl) sits near 0.5 V, close to
* the output, and its Vgs barely moves with temperature. The systematic offset, which is the
* gap between out and outl over the gain, then stays under 0.1 mV from -20 to 105 C.
xmml mirl outl vss vss sg13_lv_nmos w=0.7u l=56u ng=1 as=0.133p ad=0.238p ps=1.08u pd=2.08u ; Vov near 0.2 V, also keeps its gm far below the pair's; 39 um2 against the drift of its mismatch, and no longer, because its gate loads the mirror node
xmmr mirr outl vss vss sg13_lv_nmos w=0.7u l=56u ng=1 as=0.133p ad=0.238p ps=1.08u pd=2.08u ; equal to xmml
.ends kokarev_amp
