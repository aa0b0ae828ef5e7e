* Kokarev core
.subckt kokarev_core vdd vss en gp amp_out va vb vq2 vtop ib1 ib2 ib3 ib4 vbn vcn vcp vbp

* mirror branches, 447 nA each at tt
* Two fingers each, so that MPa, MPb and MPo interdigitate over two drawn rows with dummies.
xmpa va gp vdd vdd sg13_lv_pmos w=4u l=20u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; long L for matching and output resistance; Vsg 0.57 V leaves 0.49 V at 1.14 V and -20 C
xmpb vb gp vdd vdd sg13_lv_pmos w=4u l=20u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; equal to MPa, so the Q1 to Q2 current ratio stays 1
xmpo vtop gp vdd vdd sg13_lv_pmos w=4u l=20u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; equal to MPa, the output copy into Rout

* bias copies, a quarter branch each
xmpbias1 ib1 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 126 nA into the bias network at tt, a little over a quarter (narrow width)
xmpbias2 ib2 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
xmpbias3 ib3 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
xmpbias4 ib4 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same

* compensation from the mirror gates to the rail
* Cc goes to vdd, not across MPa, so that gp follows a fast supply step and the mirrors keep
* their source-gate voltage. Never to vb, where it would close a positive loop around the
* amplifier's + input.
xcc gp vdd cap_cmim w=75u l=75u ; about 8.4 pF, the largest single cap_cmim (rule MIM.g); dominant pole at the amplifier output, unity gain near 95 kHz cold and fast, where 5.4 pF left 54.5 deg

* error amplifier, + input on vb
xamp vdd vss vb va amp_out vbn vcn vcp vbp en kokarev_amp

* Q1 on va, Q2 on vq2
xarray va vq2 vss kokarev_npn_array
.ends kokarev_core
