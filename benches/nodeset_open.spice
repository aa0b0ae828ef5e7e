* Kokarev operating-point guess, loop open

* Seed the loop near its working state, because from a cold guess the Newton iterations of
* the many rppd bars can settle on a state that draws current out of the logic pins. Every
* bench still checks the state that it finds before it prints a figure.
.nodeset v(gp)=0.63 v(amp_out)=0.63 v(xdut.va)=0.565 v(xdut.vb)=0.565 v(xdut.vq2)=0.481
.nodeset v(xdut.vtop)=0.64 v(vref)=0.6
.nodeset v(xdut.vbn)=0.27 v(xdut.vcn)=0.55 v(xdut.vcp)=0.52 v(xdut.vbp)=0.62
.nodeset v(xdut.ib3)=0.27 v(xdut.ib4)=0.27
.nodeset v(xdut.xcore.xamp.tail)=0.42 v(xdut.xcore.xamp.foldl)=0.93
.nodeset v(xdut.xcore.xamp.foldr)=0.93 v(xdut.xcore.xamp.outl)=0.5

* The unselected nodes of the trim tree float between off switches and need a guess too.
.nodeset v(xdut.xtrim.sel0_0)=0.6 v(xdut.xtrim.sel0_1)=0.6 v(xdut.xtrim.sel0_2)=0.6 v(xdut.xtrim.sel0_3)=0.6 v(xdut.xtrim.sel0_4)=0.6 v(xdut.xtrim.sel0_5)=0.6 v(xdut.xtrim.sel0_6)=0.6
.nodeset v(xdut.xtrim.sel0_7)=0.6 v(xdut.xtrim.sel1_0)=0.6 v(xdut.xtrim.sel1_1)=0.6 v(xdut.xtrim.sel1_2)=0.6 v(xdut.xtrim.sel1_3)=0.6 v(xdut.xtrim.sel2_0)=0.6 v(xdut.xtrim.sel2_1)=0.6
