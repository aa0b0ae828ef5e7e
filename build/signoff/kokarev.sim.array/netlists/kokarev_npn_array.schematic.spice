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
