* Kokarev amplifier bias

.subckt kokarev_bias vdd vss ib1 ib2 ib3 ib4 en enb vbn vcn vcp vbp

* tail bias
xmpassn ib1 en vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* NMOS cascode bias
xmpassc ib2 en vcn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcn1 vcn vcn cn1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcn2 cn1 vcn cn2 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcn3 cn2 vcn cn3 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcn4 cn3 vcn cn4 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcn5 cn4 vcn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* turn ib3 and ib4 around at half current
xmd3a ib3 ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd3b ib3 ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmk3 vbp ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd4a ib4 ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd4b ib4 ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmk4 vcp ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* PMOS source bias
xmrp1 r1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrp2 r2 vbp r1 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrc vbp vcp r2 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS cascode bias
xmcp1 cp1 vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcp2 cp2 vcp cp1 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcp3 vcp vcp cp2 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* power-down clamps
xmoffbn vbn enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoffcn vcn enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff3 ib3 enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoff4 ib4 enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoffbp vbp en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmoffcp vcp en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends
