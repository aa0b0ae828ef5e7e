* Kokarev amplifier bias

.subckt kokarev_bias vdd vss ib3 ib4 en enb vbn vcn vcp vbp

* tail bias, fed by the first core copy
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit for the two tail copies

* NMOS cascode bias, fed by the second core copy
* A weaker replica of the amplifier's mirror device puts vcn one mirror Vdsat plus margin
* above the cascodes' Vgs.
xmcn vcn vcn vss vss sg13_lv_nmos w=0.7u l=84u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 1.5 times the mirror's length

* turn ib3 and ib4 around
xmd3 ib3 ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode, about 126 nA from a core copy
xmk3 vbp ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 copy into the source bias
xmd4 ib4 ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode, about 126 nA from a core copy
xmk4 vcp ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 copy into the cascode bias

* folding source bias, replica of source and cascode
* The replica runs at half the source current through twice the length, so vbp sets
* 220 nA in each folding source with the same drain voltage.
xmrp1 rp1 vbp vdd vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of a source, one of two in series
xmrp2 rp2 vbp rp1 vdd sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two of two
xmrc vbp vcp rp2 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; replica of a cascode, same size and current

* PMOS cascode bias from ib4
* Four units in series make a W/L of 1/40, so vcp leaves 0.24 to 0.32 V across each source
* (replica in the extracted block bench, over the corners).
xmcp1 cp1 vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long diode, one of four
xmcp2 cp2 vcp cp1 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two of four
xmcp3 cp3 vcp cp2 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; three of four
xmcp4 vcp vcp cp3 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four of four

* power-down clamps
xmoffbn vbn enb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L, leaks little onto vbn when hot
xmoffcn vcn enb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
xmoffbp vbp en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
xmoffcp vcp en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same
.ends kokarev_bias
