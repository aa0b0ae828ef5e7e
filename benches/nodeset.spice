* Kokarev operating-point guess

* Seed the loop near its working state, because from a cold guess the Newton iterations of
* the many rppd bars can settle on a state that draws current out of the logic pins. Every
* bench still checks the state that it finds before it prints a figure.
.nodeset v(xdut.gp)=0.63 v(xdut.xopen.va)=0.565 v(xdut.xopen.vb)=0.565 v(xdut.xopen.vq2)=0.481
.nodeset v(xdut.xopen.vtop)=0.64 v(vref)=0.6
.nodeset v(xdut.xopen.vbn)=0.27 v(xdut.xopen.vcn)=0.55 v(xdut.xopen.vcp)=0.52 v(xdut.xopen.vbp)=0.62
.nodeset v(xdut.xopen.ib3)=0.27 v(xdut.xopen.ib4)=0.27
.nodeset v(xdut.xopen.xcore.xamp.tail)=0.42 v(xdut.xopen.xcore.xamp.foldl)=0.93
.nodeset v(xdut.xopen.xcore.xamp.foldr)=0.93 v(xdut.xopen.xcore.xamp.outl)=0.5

* The unselected nodes of the trim tree float between off switches and need a guess too.
.nodeset v(xdut.xopen.xtrim.sel0_0)=0.6 v(xdut.xopen.xtrim.sel0_1)=0.6 v(xdut.xopen.xtrim.sel0_2)=0.6 v(xdut.xopen.xtrim.sel0_3)=0.6 v(xdut.xopen.xtrim.sel0_4)=0.6 v(xdut.xopen.xtrim.sel0_5)=0.6 v(xdut.xopen.xtrim.sel0_6)=0.6
.nodeset v(xdut.xopen.xtrim.sel0_7)=0.6 v(xdut.xopen.xtrim.sel1_0)=0.6 v(xdut.xopen.xtrim.sel1_1)=0.6 v(xdut.xopen.xtrim.sel1_2)=0.6 v(xdut.xopen.xtrim.sel1_3)=0.6 v(xdut.xopen.xtrim.sel2_0)=0.6 v(xdut.xopen.xtrim.sel2_1)=0.6
