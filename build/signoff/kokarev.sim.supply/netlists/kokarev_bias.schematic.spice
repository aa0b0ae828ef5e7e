* kokarev_bias
.subckt kokarev_bias vdd vss ib3 ib4 en enb vbn vcn vcp vbp
xmbn vbn vbn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn vcn vcn vss vss sg13_lv_nmos w=0.5u l=60u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd3 ib3 ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk3 vbp ib3 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd4 ib4 ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk4 vcp ib4 vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp1 rp1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrp2 rp2 vbp rp1 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrc vbp vcp rp2 vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp1 cp1 vcp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp2 cp2 vcp cp1 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp3 cp3 vcp cp2 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp4 vcp vcp cp3 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoffbn vbn enb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoffcn vcn enb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoffbp vbp en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoffcp vcp en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kokarev_bias
