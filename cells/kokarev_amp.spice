* Kokarev error amplifier

.subckt kokarev_amp vdd vss inp inn out vbn vcn vcp vbp en

* tail, five copies of the bias unit
xmtail1 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtail2 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtail3 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtail4 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtail5 tail vbn tailsw vss sg13_lv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* enable switch
xmen tailsw en vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input pair in weak inversion
xminp foldl inp tail vss sg13_lv_nmos w=20u l=5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
xminn foldr inn tail vss sg13_lv_nmos w=20u l=5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

* PMOS current sources, two in series per side
xmsl1 srcl vbp vdd vdd sg13_lv_pmos w=7u l=10u ng=7 as=2.1p ad=2.1p ps=14.6u pd=14.6u
xmsl2 foldl vbp srcl vdd sg13_lv_pmos w=7u l=10u ng=7 as=2.1p ad=2.1p ps=14.6u pd=14.6u
xmsr1 srcr vbp vdd vdd sg13_lv_pmos w=7u l=10u ng=7 as=2.1p ad=2.1p ps=14.6u pd=14.6u
xmsr2 foldr vbp srcr vdd sg13_lv_pmos w=7u l=10u ng=7 as=2.1p ad=2.1p ps=14.6u pd=14.6u

* PMOS cascodes
xmcpl outl vcp foldl vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmcpr out vcp foldr vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* NMOS cascodes
xmcnl outl vcn mirl vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmcnr out vcn mirr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* NMOS mirror, two in series per side
xmml1 mirl outl midl vss sg13_lv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmml2 midl outl vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmr1 mirr outl midr vss sg13_lv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmmr2 midr outl vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends
