* Kokarev npn13G2 diode array
* Written by scripts/write_regular_cells.py; edit the script, not this file.
* A 5x5 common-centroid array of sites, each site a 3x3 group of npn13G2, inside a ring
* of dummies 3 devices wide, 21x21 devices in all.
* Q1 is the centre site (9 devices) and Q2 the other 24 sites (216 devices), so N = 24.
* Nine devices a site cut the kit's per-device area mismatch (10 % each) by three
* on the Q1 side, and that mismatch sets the PTAT tilt of Vref after trim.
* Each device is its own instance, because copies made with m share one draw.
* Q1 and Q2 are diode connected: collector and base on the node, emitter on vss.
* 207 ring dummies have collector, base and emitter on qa, so qa carries as many
* collector-substrate junctions as qb and the two leak alike when hot. The other nine
* have every terminal on vss.
* Self-heating is off (selft=0): at 22 nA it is a few microkelvin, and the thermal node
* stalls the operating point at zero current. Extraction of the drawn core drops
* selft=0, so the extracted devices have it on (design notes).
.subckt kokarev_npn_array qa qb vss
xd_r00c00 vss vss vss vss npn13G2 selft=0
xd_r00c01 qa qa qa vss npn13G2 selft=0
xd_r00c02 qa qa qa vss npn13G2 selft=0
xd_r00c03 qa qa qa vss npn13G2 selft=0
xd_r00c04 qa qa qa vss npn13G2 selft=0
xd_r00c05 qa qa qa vss npn13G2 selft=0
xd_r00c06 qa qa qa vss npn13G2 selft=0
xd_r00c07 qa qa qa vss npn13G2 selft=0
xd_r00c08 qa qa qa vss npn13G2 selft=0
xd_r00c09 qa qa qa vss npn13G2 selft=0
xd_r00c10 vss vss vss vss npn13G2 selft=0
xd_r00c11 qa qa qa vss npn13G2 selft=0
xd_r00c12 qa qa qa vss npn13G2 selft=0
xd_r00c13 qa qa qa vss npn13G2 selft=0
xd_r00c14 qa qa qa vss npn13G2 selft=0
xd_r00c15 qa qa qa vss npn13G2 selft=0
xd_r00c16 qa qa qa vss npn13G2 selft=0
xd_r00c17 qa qa qa vss npn13G2 selft=0
xd_r00c18 qa qa qa vss npn13G2 selft=0
xd_r00c19 qa qa qa vss npn13G2 selft=0
xd_r00c20 vss vss vss vss npn13G2 selft=0
xd_r01c00 qa qa qa vss npn13G2 selft=0
xd_r01c01 qa qa qa vss npn13G2 selft=0
xd_r01c02 qa qa qa vss npn13G2 selft=0
xd_r01c03 qa qa qa vss npn13G2 selft=0
xd_r01c04 qa qa qa vss npn13G2 selft=0
xd_r01c05 qa qa qa vss npn13G2 selft=0
xd_r01c06 qa qa qa vss npn13G2 selft=0
xd_r01c07 qa qa qa vss npn13G2 selft=0
xd_r01c08 qa qa qa vss npn13G2 selft=0
xd_r01c09 qa qa qa vss npn13G2 selft=0
xd_r01c10 qa qa qa vss npn13G2 selft=0
xd_r01c11 qa qa qa vss npn13G2 selft=0
xd_r01c12 qa qa qa vss npn13G2 selft=0
xd_r01c13 qa qa qa vss npn13G2 selft=0
xd_r01c14 qa qa qa vss npn13G2 selft=0
xd_r01c15 qa qa qa vss npn13G2 selft=0
xd_r01c16 qa qa qa vss npn13G2 selft=0
xd_r01c17 qa qa qa vss npn13G2 selft=0
xd_r01c18 qa qa qa vss npn13G2 selft=0
xd_r01c19 qa qa qa vss npn13G2 selft=0
xd_r01c20 qa qa qa vss npn13G2 selft=0
xd_r02c00 qa qa qa vss npn13G2 selft=0
xd_r02c01 qa qa qa vss npn13G2 selft=0
xd_r02c02 qa qa qa vss npn13G2 selft=0
xd_r02c03 qa qa qa vss npn13G2 selft=0
xd_r02c04 qa qa qa vss npn13G2 selft=0
xd_r02c05 qa qa qa vss npn13G2 selft=0
xd_r02c06 qa qa qa vss npn13G2 selft=0
xd_r02c07 qa qa qa vss npn13G2 selft=0
xd_r02c08 qa qa qa vss npn13G2 selft=0
xd_r02c09 qa qa qa vss npn13G2 selft=0
xd_r02c10 vss vss vss vss npn13G2 selft=0
xd_r02c11 qa qa qa vss npn13G2 selft=0
xd_r02c12 qa qa qa vss npn13G2 selft=0
xd_r02c13 qa qa qa vss npn13G2 selft=0
xd_r02c14 qa qa qa vss npn13G2 selft=0
xd_r02c15 qa qa qa vss npn13G2 selft=0
xd_r02c16 qa qa qa vss npn13G2 selft=0
xd_r02c17 qa qa qa vss npn13G2 selft=0
xd_r02c18 qa qa qa vss npn13G2 selft=0
xd_r02c19 qa qa qa vss npn13G2 selft=0
xd_r02c20 qa qa qa vss npn13G2 selft=0
xd_r03c00 qa qa qa vss npn13G2 selft=0
xd_r03c01 qa qa qa vss npn13G2 selft=0
xd_r03c02 qa qa qa vss npn13G2 selft=0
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
xq_r03c15 qb qb vss vss npn13G2 selft=0
xq_r03c16 qb qb vss vss npn13G2 selft=0
xq_r03c17 qb qb vss vss npn13G2 selft=0
xd_r03c18 qa qa qa vss npn13G2 selft=0
xd_r03c19 qa qa qa vss npn13G2 selft=0
xd_r03c20 qa qa qa vss npn13G2 selft=0
xd_r04c00 qa qa qa vss npn13G2 selft=0
xd_r04c01 qa qa qa vss npn13G2 selft=0
xd_r04c02 qa qa qa vss npn13G2 selft=0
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
xq_r04c15 qb qb vss vss npn13G2 selft=0
xq_r04c16 qb qb vss vss npn13G2 selft=0
xq_r04c17 qb qb vss vss npn13G2 selft=0
xd_r04c18 qa qa qa vss npn13G2 selft=0
xd_r04c19 qa qa qa vss npn13G2 selft=0
xd_r04c20 qa qa qa vss npn13G2 selft=0
xd_r05c00 qa qa qa vss npn13G2 selft=0
xd_r05c01 qa qa qa vss npn13G2 selft=0
xd_r05c02 qa qa qa vss npn13G2 selft=0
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
xq_r05c15 qb qb vss vss npn13G2 selft=0
xq_r05c16 qb qb vss vss npn13G2 selft=0
xq_r05c17 qb qb vss vss npn13G2 selft=0
xd_r05c18 qa qa qa vss npn13G2 selft=0
xd_r05c19 qa qa qa vss npn13G2 selft=0
xd_r05c20 qa qa qa vss npn13G2 selft=0
xd_r06c00 qa qa qa vss npn13G2 selft=0
xd_r06c01 qa qa qa vss npn13G2 selft=0
xd_r06c02 qa qa qa vss npn13G2 selft=0
xq_r06c03 qb qb vss vss npn13G2 selft=0
xq_r06c04 qb qb vss vss npn13G2 selft=0
xq_r06c05 qb qb vss vss npn13G2 selft=0
xq_r06c06 qb qb vss vss npn13G2 selft=0
xq_r06c07 qb qb vss vss npn13G2 selft=0
xq_r06c08 qb qb vss vss npn13G2 selft=0
xq_r06c09 qb qb vss vss npn13G2 selft=0
xq_r06c10 qb qb vss vss npn13G2 selft=0
xq_r06c11 qb qb vss vss npn13G2 selft=0
xq_r06c12 qb qb vss vss npn13G2 selft=0
xq_r06c13 qb qb vss vss npn13G2 selft=0
xq_r06c14 qb qb vss vss npn13G2 selft=0
xq_r06c15 qb qb vss vss npn13G2 selft=0
xq_r06c16 qb qb vss vss npn13G2 selft=0
xq_r06c17 qb qb vss vss npn13G2 selft=0
xd_r06c18 qa qa qa vss npn13G2 selft=0
xd_r06c19 qa qa qa vss npn13G2 selft=0
xd_r06c20 qa qa qa vss npn13G2 selft=0
xd_r07c00 qa qa qa vss npn13G2 selft=0
xd_r07c01 qa qa qa vss npn13G2 selft=0
xd_r07c02 qa qa qa vss npn13G2 selft=0
xq_r07c03 qb qb vss vss npn13G2 selft=0
xq_r07c04 qb qb vss vss npn13G2 selft=0
xq_r07c05 qb qb vss vss npn13G2 selft=0
xq_r07c06 qb qb vss vss npn13G2 selft=0
xq_r07c07 qb qb vss vss npn13G2 selft=0
xq_r07c08 qb qb vss vss npn13G2 selft=0
xq_r07c09 qb qb vss vss npn13G2 selft=0
xq_r07c10 qb qb vss vss npn13G2 selft=0
xq_r07c11 qb qb vss vss npn13G2 selft=0
xq_r07c12 qb qb vss vss npn13G2 selft=0
xq_r07c13 qb qb vss vss npn13G2 selft=0
xq_r07c14 qb qb vss vss npn13G2 selft=0
xq_r07c15 qb qb vss vss npn13G2 selft=0
xq_r07c16 qb qb vss vss npn13G2 selft=0
xq_r07c17 qb qb vss vss npn13G2 selft=0
xd_r07c18 qa qa qa vss npn13G2 selft=0
xd_r07c19 qa qa qa vss npn13G2 selft=0
xd_r07c20 qa qa qa vss npn13G2 selft=0
xd_r08c00 qa qa qa vss npn13G2 selft=0
xd_r08c01 qa qa qa vss npn13G2 selft=0
xd_r08c02 qa qa qa vss npn13G2 selft=0
xq_r08c03 qb qb vss vss npn13G2 selft=0
xq_r08c04 qb qb vss vss npn13G2 selft=0
xq_r08c05 qb qb vss vss npn13G2 selft=0
xq_r08c06 qb qb vss vss npn13G2 selft=0
xq_r08c07 qb qb vss vss npn13G2 selft=0
xq_r08c08 qb qb vss vss npn13G2 selft=0
xq_r08c09 qb qb vss vss npn13G2 selft=0
xq_r08c10 qb qb vss vss npn13G2 selft=0
xq_r08c11 qb qb vss vss npn13G2 selft=0
xq_r08c12 qb qb vss vss npn13G2 selft=0
xq_r08c13 qb qb vss vss npn13G2 selft=0
xq_r08c14 qb qb vss vss npn13G2 selft=0
xq_r08c15 qb qb vss vss npn13G2 selft=0
xq_r08c16 qb qb vss vss npn13G2 selft=0
xq_r08c17 qb qb vss vss npn13G2 selft=0
xd_r08c18 qa qa qa vss npn13G2 selft=0
xd_r08c19 qa qa qa vss npn13G2 selft=0
xd_r08c20 qa qa qa vss npn13G2 selft=0
xd_r09c00 qa qa qa vss npn13G2 selft=0
xd_r09c01 qa qa qa vss npn13G2 selft=0
xd_r09c02 qa qa qa vss npn13G2 selft=0
xq_r09c03 qb qb vss vss npn13G2 selft=0
xq_r09c04 qb qb vss vss npn13G2 selft=0
xq_r09c05 qb qb vss vss npn13G2 selft=0
xq_r09c06 qb qb vss vss npn13G2 selft=0
xq_r09c07 qb qb vss vss npn13G2 selft=0
xq_r09c08 qb qb vss vss npn13G2 selft=0
xq_r09c09 qa qa vss vss npn13G2 selft=0
xq_r09c10 qa qa vss vss npn13G2 selft=0
xq_r09c11 qa qa vss vss npn13G2 selft=0
xq_r09c12 qb qb vss vss npn13G2 selft=0
xq_r09c13 qb qb vss vss npn13G2 selft=0
xq_r09c14 qb qb vss vss npn13G2 selft=0
xq_r09c15 qb qb vss vss npn13G2 selft=0
xq_r09c16 qb qb vss vss npn13G2 selft=0
xq_r09c17 qb qb vss vss npn13G2 selft=0
xd_r09c18 qa qa qa vss npn13G2 selft=0
xd_r09c19 qa qa qa vss npn13G2 selft=0
xd_r09c20 qa qa qa vss npn13G2 selft=0
xd_r10c00 vss vss vss vss npn13G2 selft=0
xd_r10c01 qa qa qa vss npn13G2 selft=0
xd_r10c02 qa qa qa vss npn13G2 selft=0
xq_r10c03 qb qb vss vss npn13G2 selft=0
xq_r10c04 qb qb vss vss npn13G2 selft=0
xq_r10c05 qb qb vss vss npn13G2 selft=0
xq_r10c06 qb qb vss vss npn13G2 selft=0
xq_r10c07 qb qb vss vss npn13G2 selft=0
xq_r10c08 qb qb vss vss npn13G2 selft=0
xq_r10c09 qa qa vss vss npn13G2 selft=0
xq_r10c10 qa qa vss vss npn13G2 selft=0
xq_r10c11 qa qa vss vss npn13G2 selft=0
xq_r10c12 qb qb vss vss npn13G2 selft=0
xq_r10c13 qb qb vss vss npn13G2 selft=0
xq_r10c14 qb qb vss vss npn13G2 selft=0
xq_r10c15 qb qb vss vss npn13G2 selft=0
xq_r10c16 qb qb vss vss npn13G2 selft=0
xq_r10c17 qb qb vss vss npn13G2 selft=0
xd_r10c18 qa qa qa vss npn13G2 selft=0
xd_r10c19 qa qa qa vss npn13G2 selft=0
xd_r10c20 vss vss vss vss npn13G2 selft=0
xd_r11c00 qa qa qa vss npn13G2 selft=0
xd_r11c01 qa qa qa vss npn13G2 selft=0
xd_r11c02 qa qa qa vss npn13G2 selft=0
xq_r11c03 qb qb vss vss npn13G2 selft=0
xq_r11c04 qb qb vss vss npn13G2 selft=0
xq_r11c05 qb qb vss vss npn13G2 selft=0
xq_r11c06 qb qb vss vss npn13G2 selft=0
xq_r11c07 qb qb vss vss npn13G2 selft=0
xq_r11c08 qb qb vss vss npn13G2 selft=0
xq_r11c09 qa qa vss vss npn13G2 selft=0
xq_r11c10 qa qa vss vss npn13G2 selft=0
xq_r11c11 qa qa vss vss npn13G2 selft=0
xq_r11c12 qb qb vss vss npn13G2 selft=0
xq_r11c13 qb qb vss vss npn13G2 selft=0
xq_r11c14 qb qb vss vss npn13G2 selft=0
xq_r11c15 qb qb vss vss npn13G2 selft=0
xq_r11c16 qb qb vss vss npn13G2 selft=0
xq_r11c17 qb qb vss vss npn13G2 selft=0
xd_r11c18 qa qa qa vss npn13G2 selft=0
xd_r11c19 qa qa qa vss npn13G2 selft=0
xd_r11c20 qa qa qa vss npn13G2 selft=0
xd_r12c00 qa qa qa vss npn13G2 selft=0
xd_r12c01 qa qa qa vss npn13G2 selft=0
xd_r12c02 qa qa qa vss npn13G2 selft=0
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
xq_r12c15 qb qb vss vss npn13G2 selft=0
xq_r12c16 qb qb vss vss npn13G2 selft=0
xq_r12c17 qb qb vss vss npn13G2 selft=0
xd_r12c18 qa qa qa vss npn13G2 selft=0
xd_r12c19 qa qa qa vss npn13G2 selft=0
xd_r12c20 qa qa qa vss npn13G2 selft=0
xd_r13c00 qa qa qa vss npn13G2 selft=0
xd_r13c01 qa qa qa vss npn13G2 selft=0
xd_r13c02 qa qa qa vss npn13G2 selft=0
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
xq_r13c15 qb qb vss vss npn13G2 selft=0
xq_r13c16 qb qb vss vss npn13G2 selft=0
xq_r13c17 qb qb vss vss npn13G2 selft=0
xd_r13c18 qa qa qa vss npn13G2 selft=0
xd_r13c19 qa qa qa vss npn13G2 selft=0
xd_r13c20 qa qa qa vss npn13G2 selft=0
xd_r14c00 qa qa qa vss npn13G2 selft=0
xd_r14c01 qa qa qa vss npn13G2 selft=0
xd_r14c02 qa qa qa vss npn13G2 selft=0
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
xq_r14c15 qb qb vss vss npn13G2 selft=0
xq_r14c16 qb qb vss vss npn13G2 selft=0
xq_r14c17 qb qb vss vss npn13G2 selft=0
xd_r14c18 qa qa qa vss npn13G2 selft=0
xd_r14c19 qa qa qa vss npn13G2 selft=0
xd_r14c20 qa qa qa vss npn13G2 selft=0
xd_r15c00 qa qa qa vss npn13G2 selft=0
xd_r15c01 qa qa qa vss npn13G2 selft=0
xd_r15c02 qa qa qa vss npn13G2 selft=0
xq_r15c03 qb qb vss vss npn13G2 selft=0
xq_r15c04 qb qb vss vss npn13G2 selft=0
xq_r15c05 qb qb vss vss npn13G2 selft=0
xq_r15c06 qb qb vss vss npn13G2 selft=0
xq_r15c07 qb qb vss vss npn13G2 selft=0
xq_r15c08 qb qb vss vss npn13G2 selft=0
xq_r15c09 qb qb vss vss npn13G2 selft=0
xq_r15c10 qb qb vss vss npn13G2 selft=0
xq_r15c11 qb qb vss vss npn13G2 selft=0
xq_r15c12 qb qb vss vss npn13G2 selft=0
xq_r15c13 qb qb vss vss npn13G2 selft=0
xq_r15c14 qb qb vss vss npn13G2 selft=0
xq_r15c15 qb qb vss vss npn13G2 selft=0
xq_r15c16 qb qb vss vss npn13G2 selft=0
xq_r15c17 qb qb vss vss npn13G2 selft=0
xd_r15c18 qa qa qa vss npn13G2 selft=0
xd_r15c19 qa qa qa vss npn13G2 selft=0
xd_r15c20 qa qa qa vss npn13G2 selft=0
xd_r16c00 qa qa qa vss npn13G2 selft=0
xd_r16c01 qa qa qa vss npn13G2 selft=0
xd_r16c02 qa qa qa vss npn13G2 selft=0
xq_r16c03 qb qb vss vss npn13G2 selft=0
xq_r16c04 qb qb vss vss npn13G2 selft=0
xq_r16c05 qb qb vss vss npn13G2 selft=0
xq_r16c06 qb qb vss vss npn13G2 selft=0
xq_r16c07 qb qb vss vss npn13G2 selft=0
xq_r16c08 qb qb vss vss npn13G2 selft=0
xq_r16c09 qb qb vss vss npn13G2 selft=0
xq_r16c10 qb qb vss vss npn13G2 selft=0
xq_r16c11 qb qb vss vss npn13G2 selft=0
xq_r16c12 qb qb vss vss npn13G2 selft=0
xq_r16c13 qb qb vss vss npn13G2 selft=0
xq_r16c14 qb qb vss vss npn13G2 selft=0
xq_r16c15 qb qb vss vss npn13G2 selft=0
xq_r16c16 qb qb vss vss npn13G2 selft=0
xq_r16c17 qb qb vss vss npn13G2 selft=0
xd_r16c18 qa qa qa vss npn13G2 selft=0
xd_r16c19 qa qa qa vss npn13G2 selft=0
xd_r16c20 qa qa qa vss npn13G2 selft=0
xd_r17c00 qa qa qa vss npn13G2 selft=0
xd_r17c01 qa qa qa vss npn13G2 selft=0
xd_r17c02 qa qa qa vss npn13G2 selft=0
xq_r17c03 qb qb vss vss npn13G2 selft=0
xq_r17c04 qb qb vss vss npn13G2 selft=0
xq_r17c05 qb qb vss vss npn13G2 selft=0
xq_r17c06 qb qb vss vss npn13G2 selft=0
xq_r17c07 qb qb vss vss npn13G2 selft=0
xq_r17c08 qb qb vss vss npn13G2 selft=0
xq_r17c09 qb qb vss vss npn13G2 selft=0
xq_r17c10 qb qb vss vss npn13G2 selft=0
xq_r17c11 qb qb vss vss npn13G2 selft=0
xq_r17c12 qb qb vss vss npn13G2 selft=0
xq_r17c13 qb qb vss vss npn13G2 selft=0
xq_r17c14 qb qb vss vss npn13G2 selft=0
xq_r17c15 qb qb vss vss npn13G2 selft=0
xq_r17c16 qb qb vss vss npn13G2 selft=0
xq_r17c17 qb qb vss vss npn13G2 selft=0
xd_r17c18 qa qa qa vss npn13G2 selft=0
xd_r17c19 qa qa qa vss npn13G2 selft=0
xd_r17c20 qa qa qa vss npn13G2 selft=0
xd_r18c00 qa qa qa vss npn13G2 selft=0
xd_r18c01 qa qa qa vss npn13G2 selft=0
xd_r18c02 qa qa qa vss npn13G2 selft=0
xd_r18c03 qa qa qa vss npn13G2 selft=0
xd_r18c04 qa qa qa vss npn13G2 selft=0
xd_r18c05 qa qa qa vss npn13G2 selft=0
xd_r18c06 qa qa qa vss npn13G2 selft=0
xd_r18c07 qa qa qa vss npn13G2 selft=0
xd_r18c08 qa qa qa vss npn13G2 selft=0
xd_r18c09 qa qa qa vss npn13G2 selft=0
xd_r18c10 qa qa qa vss npn13G2 selft=0
xd_r18c11 qa qa qa vss npn13G2 selft=0
xd_r18c12 qa qa qa vss npn13G2 selft=0
xd_r18c13 qa qa qa vss npn13G2 selft=0
xd_r18c14 qa qa qa vss npn13G2 selft=0
xd_r18c15 qa qa qa vss npn13G2 selft=0
xd_r18c16 qa qa qa vss npn13G2 selft=0
xd_r18c17 qa qa qa vss npn13G2 selft=0
xd_r18c18 qa qa qa vss npn13G2 selft=0
xd_r18c19 qa qa qa vss npn13G2 selft=0
xd_r18c20 qa qa qa vss npn13G2 selft=0
xd_r19c00 qa qa qa vss npn13G2 selft=0
xd_r19c01 qa qa qa vss npn13G2 selft=0
xd_r19c02 qa qa qa vss npn13G2 selft=0
xd_r19c03 qa qa qa vss npn13G2 selft=0
xd_r19c04 qa qa qa vss npn13G2 selft=0
xd_r19c05 qa qa qa vss npn13G2 selft=0
xd_r19c06 qa qa qa vss npn13G2 selft=0
xd_r19c07 qa qa qa vss npn13G2 selft=0
xd_r19c08 qa qa qa vss npn13G2 selft=0
xd_r19c09 qa qa qa vss npn13G2 selft=0
xd_r19c10 qa qa qa vss npn13G2 selft=0
xd_r19c11 qa qa qa vss npn13G2 selft=0
xd_r19c12 qa qa qa vss npn13G2 selft=0
xd_r19c13 qa qa qa vss npn13G2 selft=0
xd_r19c14 qa qa qa vss npn13G2 selft=0
xd_r19c15 qa qa qa vss npn13G2 selft=0
xd_r19c16 qa qa qa vss npn13G2 selft=0
xd_r19c17 qa qa qa vss npn13G2 selft=0
xd_r19c18 qa qa qa vss npn13G2 selft=0
xd_r19c19 qa qa qa vss npn13G2 selft=0
xd_r19c20 qa qa qa vss npn13G2 selft=0
xd_r20c00 vss vss vss vss npn13G2 selft=0
xd_r20c01 qa qa qa vss npn13G2 selft=0
xd_r20c02 qa qa qa vss npn13G2 selft=0
xd_r20c03 qa qa qa vss npn13G2 selft=0
xd_r20c04 qa qa qa vss npn13G2 selft=0
xd_r20c05 qa qa qa vss npn13G2 selft=0
xd_r20c06 qa qa qa vss npn13G2 selft=0
xd_r20c07 qa qa qa vss npn13G2 selft=0
xd_r20c08 qa qa qa vss npn13G2 selft=0
xd_r20c09 qa qa qa vss npn13G2 selft=0
xd_r20c10 vss vss vss vss npn13G2 selft=0
xd_r20c11 qa qa qa vss npn13G2 selft=0
xd_r20c12 qa qa qa vss npn13G2 selft=0
xd_r20c13 qa qa qa vss npn13G2 selft=0
xd_r20c14 qa qa qa vss npn13G2 selft=0
xd_r20c15 qa qa qa vss npn13G2 selft=0
xd_r20c16 qa qa qa vss npn13G2 selft=0
xd_r20c17 qa qa qa vss npn13G2 selft=0
xd_r20c18 qa qa qa vss npn13G2 selft=0
xd_r20c19 qa qa qa vss npn13G2 selft=0
xd_r20c20 vss vss vss vss npn13G2 selft=0
.ends kokarev_npn_array
