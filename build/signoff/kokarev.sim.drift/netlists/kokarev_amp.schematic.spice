* kokarev_amp
.subckt kokarev_amp vdd vss inp inn out vbn vcn vcp vbp en
xmtail1 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtail2 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmen tailsw en vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xminp foldl inp tail vss sg13_lv_nmos w=20u l=5u ng=2 as=3.4p ad=3.4p ps=22.72u pd=22.72u
xminn foldr inn tail vss sg13_lv_nmos w=20u l=5u ng=2 as=3.4p ad=3.4p ps=22.72u pd=22.72u
xmsl foldl vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsr foldr vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcpl outl vcp foldl vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcpr out vcp foldr vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcnl outl vcn mirl vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcnr out vcn mirr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmml mirl outl vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmr mirr outl vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kokarev_amp
