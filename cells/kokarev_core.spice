* Kokarev core
.subckt kokarev_core vdd vss en gp amp_out va vb vq2 vtop ib1 ib2 ib3 ib4 vbn vcn vcp vbp

* mirror branches, 447 nA each at tt
xmpa va gp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long L for matching and output resistance; Vsg 0.57 V leaves 0.49 V at 1.14 V and -20 C
xmpb vb gp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal to MPa, so the Q1 to Q2 current ratio stays 1
xmpo vtop gp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal to MPa, the output copy into Rout

* bias copies, a quarter branch each
xmpbias1 ib1 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 126 nA into the bias network at tt, a little over a quarter (narrow width)
xmpbias2 ib2 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
xmpbias3 ib3 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
xmpbias4 ib4 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same

* Miller capacitor across MPa
* It must stay on va. On vb it would close a positive loop around the amplifier's + input.
xcc gp va cap_cmim w=45u l=45u ; about 3 pF, sets the loop unity gain near 110 kHz (loop bench)

* error amplifier, + input on vb
xamp vdd vss vb va amp_out vbn vcn vcp vbp en kokarev_amp

* Q1 on va, Q2 on vq2
xarray va vq2 vss kokarev_npn_array

* wire loads until the core is drawn
xwire_gp gp vss cparasitic c=40f ; mirror gates across the core
xwire_va va vss cparasitic c=20f ; array centre to the amplifier
xwire_vq2 vq2 vss cparasitic c=20f ; Q2 sites around the array
.ends kokarev_core
