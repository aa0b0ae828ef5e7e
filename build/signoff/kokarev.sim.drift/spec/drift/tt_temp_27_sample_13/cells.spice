* The cells of bench drift
* kokarev_core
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

.subckt kokarev_npn_array qa qb vss
xq_r00c00 qb qb vss vss npn13G2 selft=0
xq_r00c01 qb qb vss vss npn13G2 selft=0
xq_r00c02 qb qb vss vss npn13G2 selft=0
xq_r00c03 qb qb vss vss npn13G2 selft=0
xq_r00c04 qb qb vss vss npn13G2 selft=0
xq_r00c05 qb qb vss vss npn13G2 selft=0
xq_r00c06 qb qb vss vss npn13G2 selft=0
xq_r00c07 qb qb vss vss npn13G2 selft=0
xq_r00c08 qb qb vss vss npn13G2 selft=0
xq_r00c09 qb qb vss vss npn13G2 selft=0
xq_r00c10 qb qb vss vss npn13G2 selft=0
xq_r00c11 qb qb vss vss npn13G2 selft=0
xq_r00c12 qb qb vss vss npn13G2 selft=0
xq_r00c13 qb qb vss vss npn13G2 selft=0
xq_r00c14 qb qb vss vss npn13G2 selft=0
xq_r01c00 qb qb vss vss npn13G2 selft=0
xq_r01c01 qb qb vss vss npn13G2 selft=0
xq_r01c02 qb qb vss vss npn13G2 selft=0
xq_r01c03 qb qb vss vss npn13G2 selft=0
xq_r01c04 qb qb vss vss npn13G2 selft=0
xq_r01c05 qb qb vss vss npn13G2 selft=0
xq_r01c06 qb qb vss vss npn13G2 selft=0
xq_r01c07 qb qb vss vss npn13G2 selft=0
xq_r01c08 qb qb vss vss npn13G2 selft=0
xq_r01c09 qb qb vss vss npn13G2 selft=0
xq_r01c10 qb qb vss vss npn13G2 selft=0
xq_r01c11 qb qb vss vss npn13G2 selft=0
xq_r01c12 qb qb vss vss npn13G2 selft=0
xq_r01c13 qb qb vss vss npn13G2 selft=0
xq_r01c14 qb qb vss vss npn13G2 selft=0
xq_r02c00 qb qb vss vss npn13G2 selft=0
xq_r02c01 qb qb vss vss npn13G2 selft=0
xq_r02c02 qb qb vss vss npn13G2 selft=0
xq_r02c03 qb qb vss vss npn13G2 selft=0
xq_r02c04 qb qb vss vss npn13G2 selft=0
xq_r02c05 qb qb vss vss npn13G2 selft=0
xq_r02c06 qb qb vss vss npn13G2 selft=0
xq_r02c07 qb qb vss vss npn13G2 selft=0
xq_r02c08 qb qb vss vss npn13G2 selft=0
xq_r02c09 qb qb vss vss npn13G2 selft=0
xq_r02c10 qb qb vss vss npn13G2 selft=0
xq_r02c11 qb qb vss vss npn13G2 selft=0
xq_r02c12 qb qb vss vss npn13G2 selft=0
xq_r02c13 qb qb vss vss npn13G2 selft=0
xq_r02c14 qb qb vss vss npn13G2 selft=0
xq_r03c00 qb qb vss vss npn13G2 selft=0
xq_r03c01 qb qb vss vss npn13G2 selft=0
xq_r03c02 qb qb vss vss npn13G2 selft=0
xq_r03c03 qb qb vss vss npn13G2 selft=0
xq_r03c04 qb qb vss vss npn13G2 selft=0
xq_r03c05 qb qb vss vss npn13G2 selft=0
xq_r03c06 qb qb vss vss npn13G2 selft=0
xq_r03c07 qb qb vss vss npn13G2 selft=0
xq_r03c08 qb qb vss vss npn13G2 selft=0
xq_r03c09 qb qb vss vss npn13G2 selft=0
xq_r03c10 qb qb vss vss npn13G2 selft=0
xq_r03c11 qb qb vss vss npn13G2 selft=0
xq_r03c12 qb qb vss vss npn13G2 selft=0
xq_r03c13 qb qb vss vss npn13G2 selft=0
xq_r03c14 qb qb vss vss npn13G2 selft=0
xq_r04c00 qb qb vss vss npn13G2 selft=0
xq_r04c01 qb qb vss vss npn13G2 selft=0
xq_r04c02 qb qb vss vss npn13G2 selft=0
xq_r04c03 qb qb vss vss npn13G2 selft=0
xq_r04c04 qb qb vss vss npn13G2 selft=0
xq_r04c05 qb qb vss vss npn13G2 selft=0
xq_r04c06 qb qb vss vss npn13G2 selft=0
xq_r04c07 qb qb vss vss npn13G2 selft=0
xq_r04c08 qb qb vss vss npn13G2 selft=0
xq_r04c09 qb qb vss vss npn13G2 selft=0
xq_r04c10 qb qb vss vss npn13G2 selft=0
xq_r04c11 qb qb vss vss npn13G2 selft=0
xq_r04c12 qb qb vss vss npn13G2 selft=0
xq_r04c13 qb qb vss vss npn13G2 selft=0
xq_r04c14 qb qb vss vss npn13G2 selft=0
xq_r05c00 qb qb vss vss npn13G2 selft=0
xq_r05c01 qb qb vss vss npn13G2 selft=0
xq_r05c02 qb qb vss vss npn13G2 selft=0
xq_r05c03 qb qb vss vss npn13G2 selft=0
xq_r05c04 qb qb vss vss npn13G2 selft=0
xq_r05c05 qb qb vss vss npn13G2 selft=0
xq_r05c06 qb qb vss vss npn13G2 selft=0
xq_r05c07 qb qb vss vss npn13G2 selft=0
xq_r05c08 qb qb vss vss npn13G2 selft=0
xq_r05c09 qb qb vss vss npn13G2 selft=0
xq_r05c10 qb qb vss vss npn13G2 selft=0
xq_r05c11 qb qb vss vss npn13G2 selft=0
xq_r05c12 qb qb vss vss npn13G2 selft=0
xq_r05c13 qb qb vss vss npn13G2 selft=0
xq_r05c14 qb qb vss vss npn13G2 selft=0
xq_r06c00 qb qb vss vss npn13G2 selft=0
xq_r06c01 qb qb vss vss npn13G2 selft=0
xq_r06c02 qb qb vss vss npn13G2 selft=0
xq_r06c03 qb qb vss vss npn13G2 selft=0
xq_r06c04 qb qb vss vss npn13G2 selft=0
xq_r06c05 qb qb vss vss npn13G2 selft=0
xq_r06c06 qa qa vss vss npn13G2 selft=0
xq_r06c07 qa qa vss vss npn13G2 selft=0
xq_r06c08 qa qa vss vss npn13G2 selft=0
xq_r06c09 qb qb vss vss npn13G2 selft=0
xq_r06c10 qb qb vss vss npn13G2 selft=0
xq_r06c11 qb qb vss vss npn13G2 selft=0
xq_r06c12 qb qb vss vss npn13G2 selft=0
xq_r06c13 qb qb vss vss npn13G2 selft=0
xq_r06c14 qb qb vss vss npn13G2 selft=0
xq_r07c00 qb qb vss vss npn13G2 selft=0
xq_r07c01 qb qb vss vss npn13G2 selft=0
xq_r07c02 qb qb vss vss npn13G2 selft=0
xq_r07c03 qb qb vss vss npn13G2 selft=0
xq_r07c04 qb qb vss vss npn13G2 selft=0
xq_r07c05 qb qb vss vss npn13G2 selft=0
xq_r07c06 qa qa vss vss npn13G2 selft=0
xq_r07c07 qa qa vss vss npn13G2 selft=0
xq_r07c08 qa qa vss vss npn13G2 selft=0
xq_r07c09 qb qb vss vss npn13G2 selft=0
xq_r07c10 qb qb vss vss npn13G2 selft=0
xq_r07c11 qb qb vss vss npn13G2 selft=0
xq_r07c12 qb qb vss vss npn13G2 selft=0
xq_r07c13 qb qb vss vss npn13G2 selft=0
xq_r07c14 qb qb vss vss npn13G2 selft=0
xq_r08c00 qb qb vss vss npn13G2 selft=0
xq_r08c01 qb qb vss vss npn13G2 selft=0
xq_r08c02 qb qb vss vss npn13G2 selft=0
xq_r08c03 qb qb vss vss npn13G2 selft=0
xq_r08c04 qb qb vss vss npn13G2 selft=0
xq_r08c05 qb qb vss vss npn13G2 selft=0
xq_r08c06 qa qa vss vss npn13G2 selft=0
xq_r08c07 qa qa vss vss npn13G2 selft=0
xq_r08c08 qa qa vss vss npn13G2 selft=0
xq_r08c09 qb qb vss vss npn13G2 selft=0
xq_r08c10 qb qb vss vss npn13G2 selft=0
xq_r08c11 qb qb vss vss npn13G2 selft=0
xq_r08c12 qb qb vss vss npn13G2 selft=0
xq_r08c13 qb qb vss vss npn13G2 selft=0
xq_r08c14 qb qb vss vss npn13G2 selft=0
xq_r09c00 qb qb vss vss npn13G2 selft=0
xq_r09c01 qb qb vss vss npn13G2 selft=0
xq_r09c02 qb qb vss vss npn13G2 selft=0
xq_r09c03 qb qb vss vss npn13G2 selft=0
xq_r09c04 qb qb vss vss npn13G2 selft=0
xq_r09c05 qb qb vss vss npn13G2 selft=0
xq_r09c06 qb qb vss vss npn13G2 selft=0
xq_r09c07 qb qb vss vss npn13G2 selft=0
xq_r09c08 qb qb vss vss npn13G2 selft=0
xq_r09c09 qb qb vss vss npn13G2 selft=0
xq_r09c10 qb qb vss vss npn13G2 selft=0
xq_r09c11 qb qb vss vss npn13G2 selft=0
xq_r09c12 qb qb vss vss npn13G2 selft=0
xq_r09c13 qb qb vss vss npn13G2 selft=0
xq_r09c14 qb qb vss vss npn13G2 selft=0
xq_r10c00 qb qb vss vss npn13G2 selft=0
xq_r10c01 qb qb vss vss npn13G2 selft=0
xq_r10c02 qb qb vss vss npn13G2 selft=0
xq_r10c03 qb qb vss vss npn13G2 selft=0
xq_r10c04 qb qb vss vss npn13G2 selft=0
xq_r10c05 qb qb vss vss npn13G2 selft=0
xq_r10c06 qb qb vss vss npn13G2 selft=0
xq_r10c07 qb qb vss vss npn13G2 selft=0
xq_r10c08 qb qb vss vss npn13G2 selft=0
xq_r10c09 qb qb vss vss npn13G2 selft=0
xq_r10c10 qb qb vss vss npn13G2 selft=0
xq_r10c11 qb qb vss vss npn13G2 selft=0
xq_r10c12 qb qb vss vss npn13G2 selft=0
xq_r10c13 qb qb vss vss npn13G2 selft=0
xq_r10c14 qb qb vss vss npn13G2 selft=0
xq_r11c00 qb qb vss vss npn13G2 selft=0
xq_r11c01 qb qb vss vss npn13G2 selft=0
xq_r11c02 qb qb vss vss npn13G2 selft=0
xq_r11c03 qb qb vss vss npn13G2 selft=0
xq_r11c04 qb qb vss vss npn13G2 selft=0
xq_r11c05 qb qb vss vss npn13G2 selft=0
xq_r11c06 qb qb vss vss npn13G2 selft=0
xq_r11c07 qb qb vss vss npn13G2 selft=0
xq_r11c08 qb qb vss vss npn13G2 selft=0
xq_r11c09 qb qb vss vss npn13G2 selft=0
xq_r11c10 qb qb vss vss npn13G2 selft=0
xq_r11c11 qb qb vss vss npn13G2 selft=0
xq_r11c12 qb qb vss vss npn13G2 selft=0
xq_r11c13 qb qb vss vss npn13G2 selft=0
xq_r11c14 qb qb vss vss npn13G2 selft=0
xq_r12c00 qb qb vss vss npn13G2 selft=0
xq_r12c01 qb qb vss vss npn13G2 selft=0
xq_r12c02 qb qb vss vss npn13G2 selft=0
xq_r12c03 qb qb vss vss npn13G2 selft=0
xq_r12c04 qb qb vss vss npn13G2 selft=0
xq_r12c05 qb qb vss vss npn13G2 selft=0
xq_r12c06 qb qb vss vss npn13G2 selft=0
xq_r12c07 qb qb vss vss npn13G2 selft=0
xq_r12c08 qb qb vss vss npn13G2 selft=0
xq_r12c09 qb qb vss vss npn13G2 selft=0
xq_r12c10 qb qb vss vss npn13G2 selft=0
xq_r12c11 qb qb vss vss npn13G2 selft=0
xq_r12c12 qb qb vss vss npn13G2 selft=0
xq_r12c13 qb qb vss vss npn13G2 selft=0
xq_r12c14 qb qb vss vss npn13G2 selft=0
xq_r13c00 qb qb vss vss npn13G2 selft=0
xq_r13c01 qb qb vss vss npn13G2 selft=0
xq_r13c02 qb qb vss vss npn13G2 selft=0
xq_r13c03 qb qb vss vss npn13G2 selft=0
xq_r13c04 qb qb vss vss npn13G2 selft=0
xq_r13c05 qb qb vss vss npn13G2 selft=0
xq_r13c06 qb qb vss vss npn13G2 selft=0
xq_r13c07 qb qb vss vss npn13G2 selft=0
xq_r13c08 qb qb vss vss npn13G2 selft=0
xq_r13c09 qb qb vss vss npn13G2 selft=0
xq_r13c10 qb qb vss vss npn13G2 selft=0
xq_r13c11 qb qb vss vss npn13G2 selft=0
xq_r13c12 qb qb vss vss npn13G2 selft=0
xq_r13c13 qb qb vss vss npn13G2 selft=0
xq_r13c14 qb qb vss vss npn13G2 selft=0
xq_r14c00 qb qb vss vss npn13G2 selft=0
xq_r14c01 qb qb vss vss npn13G2 selft=0
xq_r14c02 qb qb vss vss npn13G2 selft=0
xq_r14c03 qb qb vss vss npn13G2 selft=0
xq_r14c04 qb qb vss vss npn13G2 selft=0
xq_r14c05 qb qb vss vss npn13G2 selft=0
xq_r14c06 qb qb vss vss npn13G2 selft=0
xq_r14c07 qb qb vss vss npn13G2 selft=0
xq_r14c08 qb qb vss vss npn13G2 selft=0
xq_r14c09 qb qb vss vss npn13G2 selft=0
xq_r14c10 qb qb vss vss npn13G2 selft=0
xq_r14c11 qb qb vss vss npn13G2 selft=0
xq_r14c12 qb qb vss vss npn13G2 selft=0
xq_r14c13 qb qb vss vss npn13G2 selft=0
xq_r14c14 qb qb vss vss npn13G2 selft=0
.ends kokarev_npn_array

.subckt kokarev_core vdd vss en gp amp_out va vb vq2 vtop ib1 ib2 ib3 ib4 vbn vcn vcp vbp
xmpa va gp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpb vb gp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo vtop gp vdd vdd sg13_lv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpbias1 ib1 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpbias2 ib2 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpbias3 ib3 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpbias4 ib4 gp vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcc gp va cap_cmim w=45u l=45u
xamp vdd vss vb va amp_out vbn vcn vcp vbp en kokarev_amp
xarray va vq2 vss kokarev_npn_array
xwire_gp gp vss cparasitic c=40f
xwire_va va vss cparasitic c=20f
xwire_vq2 vq2 vss cparasitic c=20f
.ends kokarev_core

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

* kokarev_npn_array
.subckt kokarev_npn_array qa qb vss
xq_r00c00 qb qb vss vss npn13G2 selft=0
xq_r00c01 qb qb vss vss npn13G2 selft=0
xq_r00c02 qb qb vss vss npn13G2 selft=0
xq_r00c03 qb qb vss vss npn13G2 selft=0
xq_r00c04 qb qb vss vss npn13G2 selft=0
xq_r00c05 qb qb vss vss npn13G2 selft=0
xq_r00c06 qb qb vss vss npn13G2 selft=0
xq_r00c07 qb qb vss vss npn13G2 selft=0
xq_r00c08 qb qb vss vss npn13G2 selft=0
xq_r00c09 qb qb vss vss npn13G2 selft=0
xq_r00c10 qb qb vss vss npn13G2 selft=0
xq_r00c11 qb qb vss vss npn13G2 selft=0
xq_r00c12 qb qb vss vss npn13G2 selft=0
xq_r00c13 qb qb vss vss npn13G2 selft=0
xq_r00c14 qb qb vss vss npn13G2 selft=0
xq_r01c00 qb qb vss vss npn13G2 selft=0
xq_r01c01 qb qb vss vss npn13G2 selft=0
xq_r01c02 qb qb vss vss npn13G2 selft=0
xq_r01c03 qb qb vss vss npn13G2 selft=0
xq_r01c04 qb qb vss vss npn13G2 selft=0
xq_r01c05 qb qb vss vss npn13G2 selft=0
xq_r01c06 qb qb vss vss npn13G2 selft=0
xq_r01c07 qb qb vss vss npn13G2 selft=0
xq_r01c08 qb qb vss vss npn13G2 selft=0
xq_r01c09 qb qb vss vss npn13G2 selft=0
xq_r01c10 qb qb vss vss npn13G2 selft=0
xq_r01c11 qb qb vss vss npn13G2 selft=0
xq_r01c12 qb qb vss vss npn13G2 selft=0
xq_r01c13 qb qb vss vss npn13G2 selft=0
xq_r01c14 qb qb vss vss npn13G2 selft=0
xq_r02c00 qb qb vss vss npn13G2 selft=0
xq_r02c01 qb qb vss vss npn13G2 selft=0
xq_r02c02 qb qb vss vss npn13G2 selft=0
xq_r02c03 qb qb vss vss npn13G2 selft=0
xq_r02c04 qb qb vss vss npn13G2 selft=0
xq_r02c05 qb qb vss vss npn13G2 selft=0
xq_r02c06 qb qb vss vss npn13G2 selft=0
xq_r02c07 qb qb vss vss npn13G2 selft=0
xq_r02c08 qb qb vss vss npn13G2 selft=0
xq_r02c09 qb qb vss vss npn13G2 selft=0
xq_r02c10 qb qb vss vss npn13G2 selft=0
xq_r02c11 qb qb vss vss npn13G2 selft=0
xq_r02c12 qb qb vss vss npn13G2 selft=0
xq_r02c13 qb qb vss vss npn13G2 selft=0
xq_r02c14 qb qb vss vss npn13G2 selft=0
xq_r03c00 qb qb vss vss npn13G2 selft=0
xq_r03c01 qb qb vss vss npn13G2 selft=0
xq_r03c02 qb qb vss vss npn13G2 selft=0
xq_r03c03 qb qb vss vss npn13G2 selft=0
xq_r03c04 qb qb vss vss npn13G2 selft=0
xq_r03c05 qb qb vss vss npn13G2 selft=0
xq_r03c06 qb qb vss vss npn13G2 selft=0
xq_r03c07 qb qb vss vss npn13G2 selft=0
xq_r03c08 qb qb vss vss npn13G2 selft=0
xq_r03c09 qb qb vss vss npn13G2 selft=0
xq_r03c10 qb qb vss vss npn13G2 selft=0
xq_r03c11 qb qb vss vss npn13G2 selft=0
xq_r03c12 qb qb vss vss npn13G2 selft=0
xq_r03c13 qb qb vss vss npn13G2 selft=0
xq_r03c14 qb qb vss vss npn13G2 selft=0
xq_r04c00 qb qb vss vss npn13G2 selft=0
xq_r04c01 qb qb vss vss npn13G2 selft=0
xq_r04c02 qb qb vss vss npn13G2 selft=0
xq_r04c03 qb qb vss vss npn13G2 selft=0
xq_r04c04 qb qb vss vss npn13G2 selft=0
xq_r04c05 qb qb vss vss npn13G2 selft=0
xq_r04c06 qb qb vss vss npn13G2 selft=0
xq_r04c07 qb qb vss vss npn13G2 selft=0
xq_r04c08 qb qb vss vss npn13G2 selft=0
xq_r04c09 qb qb vss vss npn13G2 selft=0
xq_r04c10 qb qb vss vss npn13G2 selft=0
xq_r04c11 qb qb vss vss npn13G2 selft=0
xq_r04c12 qb qb vss vss npn13G2 selft=0
xq_r04c13 qb qb vss vss npn13G2 selft=0
xq_r04c14 qb qb vss vss npn13G2 selft=0
xq_r05c00 qb qb vss vss npn13G2 selft=0
xq_r05c01 qb qb vss vss npn13G2 selft=0
xq_r05c02 qb qb vss vss npn13G2 selft=0
xq_r05c03 qb qb vss vss npn13G2 selft=0
xq_r05c04 qb qb vss vss npn13G2 selft=0
xq_r05c05 qb qb vss vss npn13G2 selft=0
xq_r05c06 qb qb vss vss npn13G2 selft=0
xq_r05c07 qb qb vss vss npn13G2 selft=0
xq_r05c08 qb qb vss vss npn13G2 selft=0
xq_r05c09 qb qb vss vss npn13G2 selft=0
xq_r05c10 qb qb vss vss npn13G2 selft=0
xq_r05c11 qb qb vss vss npn13G2 selft=0
xq_r05c12 qb qb vss vss npn13G2 selft=0
xq_r05c13 qb qb vss vss npn13G2 selft=0
xq_r05c14 qb qb vss vss npn13G2 selft=0
xq_r06c00 qb qb vss vss npn13G2 selft=0
xq_r06c01 qb qb vss vss npn13G2 selft=0
xq_r06c02 qb qb vss vss npn13G2 selft=0
xq_r06c03 qb qb vss vss npn13G2 selft=0
xq_r06c04 qb qb vss vss npn13G2 selft=0
xq_r06c05 qb qb vss vss npn13G2 selft=0
xq_r06c06 qa qa vss vss npn13G2 selft=0
xq_r06c07 qa qa vss vss npn13G2 selft=0
xq_r06c08 qa qa vss vss npn13G2 selft=0
xq_r06c09 qb qb vss vss npn13G2 selft=0
xq_r06c10 qb qb vss vss npn13G2 selft=0
xq_r06c11 qb qb vss vss npn13G2 selft=0
xq_r06c12 qb qb vss vss npn13G2 selft=0
xq_r06c13 qb qb vss vss npn13G2 selft=0
xq_r06c14 qb qb vss vss npn13G2 selft=0
xq_r07c00 qb qb vss vss npn13G2 selft=0
xq_r07c01 qb qb vss vss npn13G2 selft=0
xq_r07c02 qb qb vss vss npn13G2 selft=0
xq_r07c03 qb qb vss vss npn13G2 selft=0
xq_r07c04 qb qb vss vss npn13G2 selft=0
xq_r07c05 qb qb vss vss npn13G2 selft=0
xq_r07c06 qa qa vss vss npn13G2 selft=0
xq_r07c07 qa qa vss vss npn13G2 selft=0
xq_r07c08 qa qa vss vss npn13G2 selft=0
xq_r07c09 qb qb vss vss npn13G2 selft=0
xq_r07c10 qb qb vss vss npn13G2 selft=0
xq_r07c11 qb qb vss vss npn13G2 selft=0
xq_r07c12 qb qb vss vss npn13G2 selft=0
xq_r07c13 qb qb vss vss npn13G2 selft=0
xq_r07c14 qb qb vss vss npn13G2 selft=0
xq_r08c00 qb qb vss vss npn13G2 selft=0
xq_r08c01 qb qb vss vss npn13G2 selft=0
xq_r08c02 qb qb vss vss npn13G2 selft=0
xq_r08c03 qb qb vss vss npn13G2 selft=0
xq_r08c04 qb qb vss vss npn13G2 selft=0
xq_r08c05 qb qb vss vss npn13G2 selft=0
xq_r08c06 qa qa vss vss npn13G2 selft=0
xq_r08c07 qa qa vss vss npn13G2 selft=0
xq_r08c08 qa qa vss vss npn13G2 selft=0
xq_r08c09 qb qb vss vss npn13G2 selft=0
xq_r08c10 qb qb vss vss npn13G2 selft=0
xq_r08c11 qb qb vss vss npn13G2 selft=0
xq_r08c12 qb qb vss vss npn13G2 selft=0
xq_r08c13 qb qb vss vss npn13G2 selft=0
xq_r08c14 qb qb vss vss npn13G2 selft=0
xq_r09c00 qb qb vss vss npn13G2 selft=0
xq_r09c01 qb qb vss vss npn13G2 selft=0
xq_r09c02 qb qb vss vss npn13G2 selft=0
xq_r09c03 qb qb vss vss npn13G2 selft=0
xq_r09c04 qb qb vss vss npn13G2 selft=0
xq_r09c05 qb qb vss vss npn13G2 selft=0
xq_r09c06 qb qb vss vss npn13G2 selft=0
xq_r09c07 qb qb vss vss npn13G2 selft=0
xq_r09c08 qb qb vss vss npn13G2 selft=0
xq_r09c09 qb qb vss vss npn13G2 selft=0
xq_r09c10 qb qb vss vss npn13G2 selft=0
xq_r09c11 qb qb vss vss npn13G2 selft=0
xq_r09c12 qb qb vss vss npn13G2 selft=0
xq_r09c13 qb qb vss vss npn13G2 selft=0
xq_r09c14 qb qb vss vss npn13G2 selft=0
xq_r10c00 qb qb vss vss npn13G2 selft=0
xq_r10c01 qb qb vss vss npn13G2 selft=0
xq_r10c02 qb qb vss vss npn13G2 selft=0
xq_r10c03 qb qb vss vss npn13G2 selft=0
xq_r10c04 qb qb vss vss npn13G2 selft=0
xq_r10c05 qb qb vss vss npn13G2 selft=0
xq_r10c06 qb qb vss vss npn13G2 selft=0
xq_r10c07 qb qb vss vss npn13G2 selft=0
xq_r10c08 qb qb vss vss npn13G2 selft=0
xq_r10c09 qb qb vss vss npn13G2 selft=0
xq_r10c10 qb qb vss vss npn13G2 selft=0
xq_r10c11 qb qb vss vss npn13G2 selft=0
xq_r10c12 qb qb vss vss npn13G2 selft=0
xq_r10c13 qb qb vss vss npn13G2 selft=0
xq_r10c14 qb qb vss vss npn13G2 selft=0
xq_r11c00 qb qb vss vss npn13G2 selft=0
xq_r11c01 qb qb vss vss npn13G2 selft=0
xq_r11c02 qb qb vss vss npn13G2 selft=0
xq_r11c03 qb qb vss vss npn13G2 selft=0
xq_r11c04 qb qb vss vss npn13G2 selft=0
xq_r11c05 qb qb vss vss npn13G2 selft=0
xq_r11c06 qb qb vss vss npn13G2 selft=0
xq_r11c07 qb qb vss vss npn13G2 selft=0
xq_r11c08 qb qb vss vss npn13G2 selft=0
xq_r11c09 qb qb vss vss npn13G2 selft=0
xq_r11c10 qb qb vss vss npn13G2 selft=0
xq_r11c11 qb qb vss vss npn13G2 selft=0
xq_r11c12 qb qb vss vss npn13G2 selft=0
xq_r11c13 qb qb vss vss npn13G2 selft=0
xq_r11c14 qb qb vss vss npn13G2 selft=0
xq_r12c00 qb qb vss vss npn13G2 selft=0
xq_r12c01 qb qb vss vss npn13G2 selft=0
xq_r12c02 qb qb vss vss npn13G2 selft=0
xq_r12c03 qb qb vss vss npn13G2 selft=0
xq_r12c04 qb qb vss vss npn13G2 selft=0
xq_r12c05 qb qb vss vss npn13G2 selft=0
xq_r12c06 qb qb vss vss npn13G2 selft=0
xq_r12c07 qb qb vss vss npn13G2 selft=0
xq_r12c08 qb qb vss vss npn13G2 selft=0
xq_r12c09 qb qb vss vss npn13G2 selft=0
xq_r12c10 qb qb vss vss npn13G2 selft=0
xq_r12c11 qb qb vss vss npn13G2 selft=0
xq_r12c12 qb qb vss vss npn13G2 selft=0
xq_r12c13 qb qb vss vss npn13G2 selft=0
xq_r12c14 qb qb vss vss npn13G2 selft=0
xq_r13c00 qb qb vss vss npn13G2 selft=0
xq_r13c01 qb qb vss vss npn13G2 selft=0
xq_r13c02 qb qb vss vss npn13G2 selft=0
xq_r13c03 qb qb vss vss npn13G2 selft=0
xq_r13c04 qb qb vss vss npn13G2 selft=0
xq_r13c05 qb qb vss vss npn13G2 selft=0
xq_r13c06 qb qb vss vss npn13G2 selft=0
xq_r13c07 qb qb vss vss npn13G2 selft=0
xq_r13c08 qb qb vss vss npn13G2 selft=0
xq_r13c09 qb qb vss vss npn13G2 selft=0
xq_r13c10 qb qb vss vss npn13G2 selft=0
xq_r13c11 qb qb vss vss npn13G2 selft=0
xq_r13c12 qb qb vss vss npn13G2 selft=0
xq_r13c13 qb qb vss vss npn13G2 selft=0
xq_r13c14 qb qb vss vss npn13G2 selft=0
xq_r14c00 qb qb vss vss npn13G2 selft=0
xq_r14c01 qb qb vss vss npn13G2 selft=0
xq_r14c02 qb qb vss vss npn13G2 selft=0
xq_r14c03 qb qb vss vss npn13G2 selft=0
xq_r14c04 qb qb vss vss npn13G2 selft=0
xq_r14c05 qb qb vss vss npn13G2 selft=0
xq_r14c06 qb qb vss vss npn13G2 selft=0
xq_r14c07 qb qb vss vss npn13G2 selft=0
xq_r14c08 qb qb vss vss npn13G2 selft=0
xq_r14c09 qb qb vss vss npn13G2 selft=0
xq_r14c10 qb qb vss vss npn13G2 selft=0
xq_r14c11 qb qb vss vss npn13G2 selft=0
xq_r14c12 qb qb vss vss npn13G2 selft=0
xq_r14c13 qb qb vss vss npn13G2 selft=0
xq_r14c14 qb qb vss vss npn13G2 selft=0
.ends kokarev_npn_array

* kokarev_resistors
.subckt kokarev_resistors va vb vq2 vss
xrb vb vq2 vss rppd w=1u l=1596u b=0
xrsa va vss vss rppd w=1u l=9044u b=0
xrsb vb vss vss rppd w=1u l=9044u b=0
.ends kokarev_resistors

* kokarev_trim
.subckt kokarev_trim vdd vss vtop vref trim3 trim2 trim1 trim0
xbase tap_00 vss vss rppd w=1u l=4940u b=0
xstep_00 tap_01 tap_00 vss rppd w=1u l=42.1u b=0
xstep_01 tap_02 tap_01 vss rppd w=1u l=42.1u b=0
xstep_02 tap_03 tap_02 vss rppd w=1u l=42.1u b=0
xstep_03 tap_04 tap_03 vss rppd w=1u l=42.1u b=0
xstep_04 tap_05 tap_04 vss rppd w=1u l=42.1u b=0
xstep_05 tap_06 tap_05 vss rppd w=1u l=42.1u b=0
xstep_06 tap_07 tap_06 vss rppd w=1u l=42.1u b=0
xstep_07 tap_08 tap_07 vss rppd w=1u l=42.1u b=0
xstep_08 tap_09 tap_08 vss rppd w=1u l=42.1u b=0
xstep_09 tap_10 tap_09 vss rppd w=1u l=42.1u b=0
xstep_10 tap_11 tap_10 vss rppd w=1u l=42.1u b=0
xstep_11 tap_12 tap_11 vss rppd w=1u l=42.1u b=0
xstep_12 tap_13 tap_12 vss rppd w=1u l=42.1u b=0
xstep_13 tap_14 tap_13 vss rppd w=1u l=42.1u b=0
xstep_14 vtop tap_14 vss rppd w=1u l=42.1u b=0
xinvp0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn0 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn1 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn2 trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn3 trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs0_0l sel0_0 trim0b tap_00 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_0h sel0_0 trim0 tap_01 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_1l sel0_1 trim0b tap_02 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_1h sel0_1 trim0 tap_03 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_2l sel0_2 trim0b tap_04 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_2h sel0_2 trim0 tap_05 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_3l sel0_3 trim0b tap_06 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_3h sel0_3 trim0 tap_07 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_4l sel0_4 trim0b tap_08 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_4h sel0_4 trim0 tap_09 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_5l sel0_5 trim0b tap_10 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_5h sel0_5 trim0 tap_11 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_6l sel0_6 trim0b tap_12 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_6h sel0_6 trim0 tap_13 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_7l sel0_7 trim0b tap_14 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs0_7h sel0_7 trim0 vtop vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_0l sel1_0 trim1b sel0_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_0h sel1_0 trim1 sel0_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_1l sel1_1 trim1b sel0_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_1h sel1_1 trim1 sel0_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_2l sel1_2 trim1b sel0_4 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_2h sel1_2 trim1 sel0_5 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_3l sel1_3 trim1b sel0_6 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1_3h sel1_3 trim1 sel0_7 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_0l sel2_0 trim2b sel1_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_0h sel2_0 trim2 sel1_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_1l sel2_1 trim2b sel1_2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2_1h sel2_1 trim2 sel1_3 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_0l vref trim3b sel2_0 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3_0h vref trim3 sel2_1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kokarev_trim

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

* kokarev_startup
.subckt kokarev_startup vdd vss en enb vb vq2 gp
xmenp enb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhold1 hold en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhold2 gp en hold vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmref nref enb vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmnref nref nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtail tail nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsb dsb vb tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsq1 sense vq2 tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsq2 sense vq2 tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsq3 hyst vq2 tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhyst sense pull hyst vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmld dsb dsb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlo sense dsb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmleak1 sense nref leak1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmleak2 leak1 nref leak2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmleak3 leak2 nref leak3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmleak4 leak3 nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnorp1 norp sense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnorp2 pull enb norp vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnorn1 pull sense vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnorn2 pull enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd1 gp pull pd vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd2 pd pull vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kokarev_startup
