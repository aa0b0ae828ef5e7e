* Kokarev operating-point guess, loop open, current-injection copy

* Seed the loop near its working state, because from a cold guess the Newton iterations of
* the many rppd bars can settle on a state that draws current out of the logic pins. Every
* bench still checks the state that it finds before it prints a figure.
.nodeset v(gp_current)=0.63 v(amp_out_current)=0.63 v(xcurrent.va)=0.565 v(xcurrent.vb)=0.565 v(xcurrent.vq2)=0.481
.nodeset v(xcurrent.vtop)=0.64 v(vref_current)=0.6
.nodeset v(xcurrent.vbn)=0.27 v(xcurrent.vcn)=0.55 v(xcurrent.vcp)=0.52 v(xcurrent.vbp)=0.62
.nodeset v(xcurrent.ib3)=0.27 v(xcurrent.ib4)=0.27
.nodeset v(xcurrent.xcore.xamp.tail)=0.42 v(xcurrent.xcore.xamp.foldl)=0.93
.nodeset v(xcurrent.xcore.xamp.foldr)=0.93 v(xcurrent.xcore.xamp.outl)=0.5

* The unselected nodes of the trim tree float between off switches and need a guess too.
.nodeset v(xcurrent.xtrim.sel0_0)=0.6 v(xcurrent.xtrim.sel0_1)=0.6 v(xcurrent.xtrim.sel0_2)=0.6 v(xcurrent.xtrim.sel0_3)=0.6 v(xcurrent.xtrim.sel0_4)=0.6 v(xcurrent.xtrim.sel0_5)=0.6 v(xcurrent.xtrim.sel0_6)=0.6
.nodeset v(xcurrent.xtrim.sel0_7)=0.6 v(xcurrent.xtrim.sel1_0)=0.6 v(xcurrent.xtrim.sel1_1)=0.6 v(xcurrent.xtrim.sel1_2)=0.6 v(xcurrent.xtrim.sel1_3)=0.6 v(xcurrent.xtrim.sel2_0)=0.6 v(xcurrent.xtrim.sel2_1)=0.6
