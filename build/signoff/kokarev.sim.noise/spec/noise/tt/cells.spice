* The cells of bench noise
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
xmcnl outl vcn mirl vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcnr out vcn mirr vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmml mirl outl vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmr mirr outl vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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

* kokarev_resistors
.subckt kokarev_resistors va vb vq2 vss
xrb_000 vb rb_1 vss rppd w=1u l=76u b=0
xrb_001 rb_1 rb_2 vss rppd w=1u l=76u b=0
xrb_002 rb_2 rb_3 vss rppd w=1u l=76u b=0
xrb_003 rb_3 rb_4 vss rppd w=1u l=76u b=0
xrb_004 rb_4 rb_5 vss rppd w=1u l=76u b=0
xrb_005 rb_5 rb_6 vss rppd w=1u l=76u b=0
xrb_006 rb_6 rb_7 vss rppd w=1u l=76u b=0
xrb_007 rb_7 rb_8 vss rppd w=1u l=76u b=0
xrb_008 rb_8 rb_9 vss rppd w=1u l=76u b=0
xrb_009 rb_9 rb_10 vss rppd w=1u l=76u b=0
xrb_010 rb_10 rb_11 vss rppd w=1u l=76u b=0
xrb_011 rb_11 rb_12 vss rppd w=1u l=76u b=0
xrb_012 rb_12 rb_13 vss rppd w=1u l=76u b=0
xrb_013 rb_13 rb_14 vss rppd w=1u l=76u b=0
xrb_014 rb_14 rb_15 vss rppd w=1u l=76u b=0
xrb_015 rb_15 rb_16 vss rppd w=1u l=76u b=0
xrb_016 rb_16 rb_17 vss rppd w=1u l=76u b=0
xrb_017 rb_17 rb_18 vss rppd w=1u l=76u b=0
xrb_018 rb_18 rb_19 vss rppd w=1u l=76u b=0
xrb_019 rb_19 rb_20 vss rppd w=1u l=76u b=0
xrb_020 rb_20 vq2 vss rppd w=1u l=76u b=0
xrsa_000 va rsa_1 vss rppd w=1u l=76u b=0
xrsa_001 rsa_1 rsa_2 vss rppd w=1u l=76u b=0
xrsa_002 rsa_2 rsa_3 vss rppd w=1u l=76u b=0
xrsa_003 rsa_3 rsa_4 vss rppd w=1u l=76u b=0
xrsa_004 rsa_4 rsa_5 vss rppd w=1u l=76u b=0
xrsa_005 rsa_5 rsa_6 vss rppd w=1u l=76u b=0
xrsa_006 rsa_6 rsa_7 vss rppd w=1u l=76u b=0
xrsa_007 rsa_7 rsa_8 vss rppd w=1u l=76u b=0
xrsa_008 rsa_8 rsa_9 vss rppd w=1u l=76u b=0
xrsa_009 rsa_9 rsa_10 vss rppd w=1u l=76u b=0
xrsa_010 rsa_10 rsa_11 vss rppd w=1u l=76u b=0
xrsa_011 rsa_11 rsa_12 vss rppd w=1u l=76u b=0
xrsa_012 rsa_12 rsa_13 vss rppd w=1u l=76u b=0
xrsa_013 rsa_13 rsa_14 vss rppd w=1u l=76u b=0
xrsa_014 rsa_14 rsa_15 vss rppd w=1u l=76u b=0
xrsa_015 rsa_15 rsa_16 vss rppd w=1u l=76u b=0
xrsa_016 rsa_16 rsa_17 vss rppd w=1u l=76u b=0
xrsa_017 rsa_17 rsa_18 vss rppd w=1u l=76u b=0
xrsa_018 rsa_18 rsa_19 vss rppd w=1u l=76u b=0
xrsa_019 rsa_19 rsa_20 vss rppd w=1u l=76u b=0
xrsa_020 rsa_20 rsa_21 vss rppd w=1u l=76u b=0
xrsa_021 rsa_21 rsa_22 vss rppd w=1u l=76u b=0
xrsa_022 rsa_22 rsa_23 vss rppd w=1u l=76u b=0
xrsa_023 rsa_23 rsa_24 vss rppd w=1u l=76u b=0
xrsa_024 rsa_24 rsa_25 vss rppd w=1u l=76u b=0
xrsa_025 rsa_25 rsa_26 vss rppd w=1u l=76u b=0
xrsa_026 rsa_26 rsa_27 vss rppd w=1u l=76u b=0
xrsa_027 rsa_27 rsa_28 vss rppd w=1u l=76u b=0
xrsa_028 rsa_28 rsa_29 vss rppd w=1u l=76u b=0
xrsa_029 rsa_29 rsa_30 vss rppd w=1u l=76u b=0
xrsa_030 rsa_30 rsa_31 vss rppd w=1u l=76u b=0
xrsa_031 rsa_31 rsa_32 vss rppd w=1u l=76u b=0
xrsa_032 rsa_32 rsa_33 vss rppd w=1u l=76u b=0
xrsa_033 rsa_33 rsa_34 vss rppd w=1u l=76u b=0
xrsa_034 rsa_34 rsa_35 vss rppd w=1u l=76u b=0
xrsa_035 rsa_35 rsa_36 vss rppd w=1u l=76u b=0
xrsa_036 rsa_36 rsa_37 vss rppd w=1u l=76u b=0
xrsa_037 rsa_37 rsa_38 vss rppd w=1u l=76u b=0
xrsa_038 rsa_38 rsa_39 vss rppd w=1u l=76u b=0
xrsa_039 rsa_39 rsa_40 vss rppd w=1u l=76u b=0
xrsa_040 rsa_40 rsa_41 vss rppd w=1u l=76u b=0
xrsa_041 rsa_41 rsa_42 vss rppd w=1u l=76u b=0
xrsa_042 rsa_42 rsa_43 vss rppd w=1u l=76u b=0
xrsa_043 rsa_43 rsa_44 vss rppd w=1u l=76u b=0
xrsa_044 rsa_44 rsa_45 vss rppd w=1u l=76u b=0
xrsa_045 rsa_45 rsa_46 vss rppd w=1u l=76u b=0
xrsa_046 rsa_46 rsa_47 vss rppd w=1u l=76u b=0
xrsa_047 rsa_47 rsa_48 vss rppd w=1u l=76u b=0
xrsa_048 rsa_48 rsa_49 vss rppd w=1u l=76u b=0
xrsa_049 rsa_49 rsa_50 vss rppd w=1u l=76u b=0
xrsa_050 rsa_50 rsa_51 vss rppd w=1u l=76u b=0
xrsa_051 rsa_51 rsa_52 vss rppd w=1u l=76u b=0
xrsa_052 rsa_52 rsa_53 vss rppd w=1u l=76u b=0
xrsa_053 rsa_53 rsa_54 vss rppd w=1u l=76u b=0
xrsa_054 rsa_54 rsa_55 vss rppd w=1u l=76u b=0
xrsa_055 rsa_55 rsa_56 vss rppd w=1u l=76u b=0
xrsa_056 rsa_56 rsa_57 vss rppd w=1u l=76u b=0
xrsa_057 rsa_57 rsa_58 vss rppd w=1u l=76u b=0
xrsa_058 rsa_58 rsa_59 vss rppd w=1u l=76u b=0
xrsa_059 rsa_59 rsa_60 vss rppd w=1u l=76u b=0
xrsa_060 rsa_60 rsa_61 vss rppd w=1u l=76u b=0
xrsa_061 rsa_61 rsa_62 vss rppd w=1u l=76u b=0
xrsa_062 rsa_62 rsa_63 vss rppd w=1u l=76u b=0
xrsa_063 rsa_63 rsa_64 vss rppd w=1u l=76u b=0
xrsa_064 rsa_64 rsa_65 vss rppd w=1u l=76u b=0
xrsa_065 rsa_65 rsa_66 vss rppd w=1u l=76u b=0
xrsa_066 rsa_66 rsa_67 vss rppd w=1u l=76u b=0
xrsa_067 rsa_67 rsa_68 vss rppd w=1u l=76u b=0
xrsa_068 rsa_68 rsa_69 vss rppd w=1u l=76u b=0
xrsa_069 rsa_69 rsa_70 vss rppd w=1u l=76u b=0
xrsa_070 rsa_70 rsa_71 vss rppd w=1u l=76u b=0
xrsa_071 rsa_71 rsa_72 vss rppd w=1u l=76u b=0
xrsa_072 rsa_72 rsa_73 vss rppd w=1u l=76u b=0
xrsa_073 rsa_73 rsa_74 vss rppd w=1u l=76u b=0
xrsa_074 rsa_74 rsa_75 vss rppd w=1u l=76u b=0
xrsa_075 rsa_75 rsa_76 vss rppd w=1u l=76u b=0
xrsa_076 rsa_76 rsa_77 vss rppd w=1u l=76u b=0
xrsa_077 rsa_77 rsa_78 vss rppd w=1u l=76u b=0
xrsa_078 rsa_78 rsa_79 vss rppd w=1u l=76u b=0
xrsa_079 rsa_79 rsa_80 vss rppd w=1u l=76u b=0
xrsa_080 rsa_80 rsa_81 vss rppd w=1u l=76u b=0
xrsa_081 rsa_81 rsa_82 vss rppd w=1u l=76u b=0
xrsa_082 rsa_82 rsa_83 vss rppd w=1u l=76u b=0
xrsa_083 rsa_83 rsa_84 vss rppd w=1u l=76u b=0
xrsa_084 rsa_84 rsa_85 vss rppd w=1u l=76u b=0
xrsa_085 rsa_85 rsa_86 vss rppd w=1u l=76u b=0
xrsa_086 rsa_86 rsa_87 vss rppd w=1u l=76u b=0
xrsa_087 rsa_87 rsa_88 vss rppd w=1u l=76u b=0
xrsa_088 rsa_88 rsa_89 vss rppd w=1u l=76u b=0
xrsa_089 rsa_89 rsa_90 vss rppd w=1u l=76u b=0
xrsa_090 rsa_90 rsa_91 vss rppd w=1u l=76u b=0
xrsa_091 rsa_91 rsa_92 vss rppd w=1u l=76u b=0
xrsa_092 rsa_92 rsa_93 vss rppd w=1u l=76u b=0
xrsa_093 rsa_93 rsa_94 vss rppd w=1u l=76u b=0
xrsa_094 rsa_94 rsa_95 vss rppd w=1u l=76u b=0
xrsa_095 rsa_95 rsa_96 vss rppd w=1u l=76u b=0
xrsa_096 rsa_96 rsa_97 vss rppd w=1u l=76u b=0
xrsa_097 rsa_97 rsa_98 vss rppd w=1u l=76u b=0
xrsa_098 rsa_98 rsa_99 vss rppd w=1u l=76u b=0
xrsa_099 rsa_99 rsa_100 vss rppd w=1u l=76u b=0
xrsa_100 rsa_100 rsa_101 vss rppd w=1u l=76u b=0
xrsa_101 rsa_101 rsa_102 vss rppd w=1u l=76u b=0
xrsa_102 rsa_102 rsa_103 vss rppd w=1u l=76u b=0
xrsa_103 rsa_103 rsa_104 vss rppd w=1u l=76u b=0
xrsa_104 rsa_104 rsa_105 vss rppd w=1u l=76u b=0
xrsa_105 rsa_105 rsa_106 vss rppd w=1u l=76u b=0
xrsa_106 rsa_106 rsa_107 vss rppd w=1u l=76u b=0
xrsa_107 rsa_107 rsa_108 vss rppd w=1u l=76u b=0
xrsa_108 rsa_108 rsa_109 vss rppd w=1u l=76u b=0
xrsa_109 rsa_109 rsa_110 vss rppd w=1u l=76u b=0
xrsa_110 rsa_110 rsa_111 vss rppd w=1u l=76u b=0
xrsa_111 rsa_111 rsa_112 vss rppd w=1u l=76u b=0
xrsa_112 rsa_112 rsa_113 vss rppd w=1u l=76u b=0
xrsa_113 rsa_113 rsa_114 vss rppd w=1u l=76u b=0
xrsa_114 rsa_114 rsa_115 vss rppd w=1u l=76u b=0
xrsa_115 rsa_115 rsa_116 vss rppd w=1u l=76u b=0
xrsa_116 rsa_116 rsa_117 vss rppd w=1u l=76u b=0
xrsa_117 rsa_117 rsa_118 vss rppd w=1u l=76u b=0
xrsa_118 rsa_118 vss vss rppd w=1u l=76u b=0
xrsb_000 vb rsb_1 vss rppd w=1u l=76u b=0
xrsb_001 rsb_1 rsb_2 vss rppd w=1u l=76u b=0
xrsb_002 rsb_2 rsb_3 vss rppd w=1u l=76u b=0
xrsb_003 rsb_3 rsb_4 vss rppd w=1u l=76u b=0
xrsb_004 rsb_4 rsb_5 vss rppd w=1u l=76u b=0
xrsb_005 rsb_5 rsb_6 vss rppd w=1u l=76u b=0
xrsb_006 rsb_6 rsb_7 vss rppd w=1u l=76u b=0
xrsb_007 rsb_7 rsb_8 vss rppd w=1u l=76u b=0
xrsb_008 rsb_8 rsb_9 vss rppd w=1u l=76u b=0
xrsb_009 rsb_9 rsb_10 vss rppd w=1u l=76u b=0
xrsb_010 rsb_10 rsb_11 vss rppd w=1u l=76u b=0
xrsb_011 rsb_11 rsb_12 vss rppd w=1u l=76u b=0
xrsb_012 rsb_12 rsb_13 vss rppd w=1u l=76u b=0
xrsb_013 rsb_13 rsb_14 vss rppd w=1u l=76u b=0
xrsb_014 rsb_14 rsb_15 vss rppd w=1u l=76u b=0
xrsb_015 rsb_15 rsb_16 vss rppd w=1u l=76u b=0
xrsb_016 rsb_16 rsb_17 vss rppd w=1u l=76u b=0
xrsb_017 rsb_17 rsb_18 vss rppd w=1u l=76u b=0
xrsb_018 rsb_18 rsb_19 vss rppd w=1u l=76u b=0
xrsb_019 rsb_19 rsb_20 vss rppd w=1u l=76u b=0
xrsb_020 rsb_20 rsb_21 vss rppd w=1u l=76u b=0
xrsb_021 rsb_21 rsb_22 vss rppd w=1u l=76u b=0
xrsb_022 rsb_22 rsb_23 vss rppd w=1u l=76u b=0
xrsb_023 rsb_23 rsb_24 vss rppd w=1u l=76u b=0
xrsb_024 rsb_24 rsb_25 vss rppd w=1u l=76u b=0
xrsb_025 rsb_25 rsb_26 vss rppd w=1u l=76u b=0
xrsb_026 rsb_26 rsb_27 vss rppd w=1u l=76u b=0
xrsb_027 rsb_27 rsb_28 vss rppd w=1u l=76u b=0
xrsb_028 rsb_28 rsb_29 vss rppd w=1u l=76u b=0
xrsb_029 rsb_29 rsb_30 vss rppd w=1u l=76u b=0
xrsb_030 rsb_30 rsb_31 vss rppd w=1u l=76u b=0
xrsb_031 rsb_31 rsb_32 vss rppd w=1u l=76u b=0
xrsb_032 rsb_32 rsb_33 vss rppd w=1u l=76u b=0
xrsb_033 rsb_33 rsb_34 vss rppd w=1u l=76u b=0
xrsb_034 rsb_34 rsb_35 vss rppd w=1u l=76u b=0
xrsb_035 rsb_35 rsb_36 vss rppd w=1u l=76u b=0
xrsb_036 rsb_36 rsb_37 vss rppd w=1u l=76u b=0
xrsb_037 rsb_37 rsb_38 vss rppd w=1u l=76u b=0
xrsb_038 rsb_38 rsb_39 vss rppd w=1u l=76u b=0
xrsb_039 rsb_39 rsb_40 vss rppd w=1u l=76u b=0
xrsb_040 rsb_40 rsb_41 vss rppd w=1u l=76u b=0
xrsb_041 rsb_41 rsb_42 vss rppd w=1u l=76u b=0
xrsb_042 rsb_42 rsb_43 vss rppd w=1u l=76u b=0
xrsb_043 rsb_43 rsb_44 vss rppd w=1u l=76u b=0
xrsb_044 rsb_44 rsb_45 vss rppd w=1u l=76u b=0
xrsb_045 rsb_45 rsb_46 vss rppd w=1u l=76u b=0
xrsb_046 rsb_46 rsb_47 vss rppd w=1u l=76u b=0
xrsb_047 rsb_47 rsb_48 vss rppd w=1u l=76u b=0
xrsb_048 rsb_48 rsb_49 vss rppd w=1u l=76u b=0
xrsb_049 rsb_49 rsb_50 vss rppd w=1u l=76u b=0
xrsb_050 rsb_50 rsb_51 vss rppd w=1u l=76u b=0
xrsb_051 rsb_51 rsb_52 vss rppd w=1u l=76u b=0
xrsb_052 rsb_52 rsb_53 vss rppd w=1u l=76u b=0
xrsb_053 rsb_53 rsb_54 vss rppd w=1u l=76u b=0
xrsb_054 rsb_54 rsb_55 vss rppd w=1u l=76u b=0
xrsb_055 rsb_55 rsb_56 vss rppd w=1u l=76u b=0
xrsb_056 rsb_56 rsb_57 vss rppd w=1u l=76u b=0
xrsb_057 rsb_57 rsb_58 vss rppd w=1u l=76u b=0
xrsb_058 rsb_58 rsb_59 vss rppd w=1u l=76u b=0
xrsb_059 rsb_59 rsb_60 vss rppd w=1u l=76u b=0
xrsb_060 rsb_60 rsb_61 vss rppd w=1u l=76u b=0
xrsb_061 rsb_61 rsb_62 vss rppd w=1u l=76u b=0
xrsb_062 rsb_62 rsb_63 vss rppd w=1u l=76u b=0
xrsb_063 rsb_63 rsb_64 vss rppd w=1u l=76u b=0
xrsb_064 rsb_64 rsb_65 vss rppd w=1u l=76u b=0
xrsb_065 rsb_65 rsb_66 vss rppd w=1u l=76u b=0
xrsb_066 rsb_66 rsb_67 vss rppd w=1u l=76u b=0
xrsb_067 rsb_67 rsb_68 vss rppd w=1u l=76u b=0
xrsb_068 rsb_68 rsb_69 vss rppd w=1u l=76u b=0
xrsb_069 rsb_69 rsb_70 vss rppd w=1u l=76u b=0
xrsb_070 rsb_70 rsb_71 vss rppd w=1u l=76u b=0
xrsb_071 rsb_71 rsb_72 vss rppd w=1u l=76u b=0
xrsb_072 rsb_72 rsb_73 vss rppd w=1u l=76u b=0
xrsb_073 rsb_73 rsb_74 vss rppd w=1u l=76u b=0
xrsb_074 rsb_74 rsb_75 vss rppd w=1u l=76u b=0
xrsb_075 rsb_75 rsb_76 vss rppd w=1u l=76u b=0
xrsb_076 rsb_76 rsb_77 vss rppd w=1u l=76u b=0
xrsb_077 rsb_77 rsb_78 vss rppd w=1u l=76u b=0
xrsb_078 rsb_78 rsb_79 vss rppd w=1u l=76u b=0
xrsb_079 rsb_79 rsb_80 vss rppd w=1u l=76u b=0
xrsb_080 rsb_80 rsb_81 vss rppd w=1u l=76u b=0
xrsb_081 rsb_81 rsb_82 vss rppd w=1u l=76u b=0
xrsb_082 rsb_82 rsb_83 vss rppd w=1u l=76u b=0
xrsb_083 rsb_83 rsb_84 vss rppd w=1u l=76u b=0
xrsb_084 rsb_84 rsb_85 vss rppd w=1u l=76u b=0
xrsb_085 rsb_85 rsb_86 vss rppd w=1u l=76u b=0
xrsb_086 rsb_86 rsb_87 vss rppd w=1u l=76u b=0
xrsb_087 rsb_87 rsb_88 vss rppd w=1u l=76u b=0
xrsb_088 rsb_88 rsb_89 vss rppd w=1u l=76u b=0
xrsb_089 rsb_89 rsb_90 vss rppd w=1u l=76u b=0
xrsb_090 rsb_90 rsb_91 vss rppd w=1u l=76u b=0
xrsb_091 rsb_91 rsb_92 vss rppd w=1u l=76u b=0
xrsb_092 rsb_92 rsb_93 vss rppd w=1u l=76u b=0
xrsb_093 rsb_93 rsb_94 vss rppd w=1u l=76u b=0
xrsb_094 rsb_94 rsb_95 vss rppd w=1u l=76u b=0
xrsb_095 rsb_95 rsb_96 vss rppd w=1u l=76u b=0
xrsb_096 rsb_96 rsb_97 vss rppd w=1u l=76u b=0
xrsb_097 rsb_97 rsb_98 vss rppd w=1u l=76u b=0
xrsb_098 rsb_98 rsb_99 vss rppd w=1u l=76u b=0
xrsb_099 rsb_99 rsb_100 vss rppd w=1u l=76u b=0
xrsb_100 rsb_100 rsb_101 vss rppd w=1u l=76u b=0
xrsb_101 rsb_101 rsb_102 vss rppd w=1u l=76u b=0
xrsb_102 rsb_102 rsb_103 vss rppd w=1u l=76u b=0
xrsb_103 rsb_103 rsb_104 vss rppd w=1u l=76u b=0
xrsb_104 rsb_104 rsb_105 vss rppd w=1u l=76u b=0
xrsb_105 rsb_105 rsb_106 vss rppd w=1u l=76u b=0
xrsb_106 rsb_106 rsb_107 vss rppd w=1u l=76u b=0
xrsb_107 rsb_107 rsb_108 vss rppd w=1u l=76u b=0
xrsb_108 rsb_108 rsb_109 vss rppd w=1u l=76u b=0
xrsb_109 rsb_109 rsb_110 vss rppd w=1u l=76u b=0
xrsb_110 rsb_110 rsb_111 vss rppd w=1u l=76u b=0
xrsb_111 rsb_111 rsb_112 vss rppd w=1u l=76u b=0
xrsb_112 rsb_112 rsb_113 vss rppd w=1u l=76u b=0
xrsb_113 rsb_113 rsb_114 vss rppd w=1u l=76u b=0
xrsb_114 rsb_114 rsb_115 vss rppd w=1u l=76u b=0
xrsb_115 rsb_115 rsb_116 vss rppd w=1u l=76u b=0
xrsb_116 rsb_116 rsb_117 vss rppd w=1u l=76u b=0
xrsb_117 rsb_117 rsb_118 vss rppd w=1u l=76u b=0
xrsb_118 rsb_118 vss vss rppd w=1u l=76u b=0
.ends kokarev_resistors

* kokarev_trim
.subckt kokarev_trim vdd vss vtop vref trim3 trim2 trim1 trim0
xbase_000 base_1 vss vss rppd w=1u l=76u b=0
xbase_001 base_2 base_1 vss rppd w=1u l=76u b=0
xbase_002 base_3 base_2 vss rppd w=1u l=76u b=0
xbase_003 base_4 base_3 vss rppd w=1u l=76u b=0
xbase_004 base_5 base_4 vss rppd w=1u l=76u b=0
xbase_005 base_6 base_5 vss rppd w=1u l=76u b=0
xbase_006 base_7 base_6 vss rppd w=1u l=76u b=0
xbase_007 base_8 base_7 vss rppd w=1u l=76u b=0
xbase_008 base_9 base_8 vss rppd w=1u l=76u b=0
xbase_009 base_10 base_9 vss rppd w=1u l=76u b=0
xbase_010 base_11 base_10 vss rppd w=1u l=76u b=0
xbase_011 base_12 base_11 vss rppd w=1u l=76u b=0
xbase_012 base_13 base_12 vss rppd w=1u l=76u b=0
xbase_013 base_14 base_13 vss rppd w=1u l=76u b=0
xbase_014 base_15 base_14 vss rppd w=1u l=76u b=0
xbase_015 base_16 base_15 vss rppd w=1u l=76u b=0
xbase_016 base_17 base_16 vss rppd w=1u l=76u b=0
xbase_017 base_18 base_17 vss rppd w=1u l=76u b=0
xbase_018 base_19 base_18 vss rppd w=1u l=76u b=0
xbase_019 base_20 base_19 vss rppd w=1u l=76u b=0
xbase_020 base_21 base_20 vss rppd w=1u l=76u b=0
xbase_021 base_22 base_21 vss rppd w=1u l=76u b=0
xbase_022 base_23 base_22 vss rppd w=1u l=76u b=0
xbase_023 base_24 base_23 vss rppd w=1u l=76u b=0
xbase_024 base_25 base_24 vss rppd w=1u l=76u b=0
xbase_025 base_26 base_25 vss rppd w=1u l=76u b=0
xbase_026 base_27 base_26 vss rppd w=1u l=76u b=0
xbase_027 base_28 base_27 vss rppd w=1u l=76u b=0
xbase_028 base_29 base_28 vss rppd w=1u l=76u b=0
xbase_029 base_30 base_29 vss rppd w=1u l=76u b=0
xbase_030 base_31 base_30 vss rppd w=1u l=76u b=0
xbase_031 base_32 base_31 vss rppd w=1u l=76u b=0
xbase_032 base_33 base_32 vss rppd w=1u l=76u b=0
xbase_033 base_34 base_33 vss rppd w=1u l=76u b=0
xbase_034 base_35 base_34 vss rppd w=1u l=76u b=0
xbase_035 base_36 base_35 vss rppd w=1u l=76u b=0
xbase_036 base_37 base_36 vss rppd w=1u l=76u b=0
xbase_037 base_38 base_37 vss rppd w=1u l=76u b=0
xbase_038 base_39 base_38 vss rppd w=1u l=76u b=0
xbase_039 base_40 base_39 vss rppd w=1u l=76u b=0
xbase_040 base_41 base_40 vss rppd w=1u l=76u b=0
xbase_041 base_42 base_41 vss rppd w=1u l=76u b=0
xbase_042 base_43 base_42 vss rppd w=1u l=76u b=0
xbase_043 base_44 base_43 vss rppd w=1u l=76u b=0
xbase_044 base_45 base_44 vss rppd w=1u l=76u b=0
xbase_045 base_46 base_45 vss rppd w=1u l=76u b=0
xbase_046 base_47 base_46 vss rppd w=1u l=76u b=0
xbase_047 base_48 base_47 vss rppd w=1u l=76u b=0
xbase_048 base_49 base_48 vss rppd w=1u l=76u b=0
xbase_049 base_50 base_49 vss rppd w=1u l=76u b=0
xbase_050 base_51 base_50 vss rppd w=1u l=76u b=0
xbase_051 base_52 base_51 vss rppd w=1u l=76u b=0
xbase_052 base_53 base_52 vss rppd w=1u l=76u b=0
xbase_053 base_54 base_53 vss rppd w=1u l=76u b=0
xbase_054 base_55 base_54 vss rppd w=1u l=76u b=0
xbase_055 base_56 base_55 vss rppd w=1u l=76u b=0
xbase_056 base_57 base_56 vss rppd w=1u l=76u b=0
xbase_057 base_58 base_57 vss rppd w=1u l=76u b=0
xbase_058 base_59 base_58 vss rppd w=1u l=76u b=0
xbase_059 base_60 base_59 vss rppd w=1u l=76u b=0
xbase_060 base_61 base_60 vss rppd w=1u l=76u b=0
xbase_061 base_62 base_61 vss rppd w=1u l=76u b=0
xbase_062 base_63 base_62 vss rppd w=1u l=76u b=0
xbase_063 base_64 base_63 vss rppd w=1u l=76u b=0
xbase_064 tap_00 base_64 vss rppd w=1u l=76u b=0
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
xmcn1 vcn vcn cn1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn2 cn1 vcn cn2 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn3 cn2 vcn cn3 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn4 cn3 vcn cn4 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcn5 cn4 vcn vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
