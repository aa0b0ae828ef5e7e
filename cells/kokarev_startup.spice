* Kokarev start-up and enable

.subckt kokarev_startup vdd vss en enb vb vq2 gp

* enable inverter
xmenp enb en vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L keeps its leakage low when hot
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same

* hold the mirrors off while disabled
* Two devices in series, because one off lv PMOS leaks several nA onto gp when hot. While
* enabled, the node between them is pulled to vss: a node left to float between two off
* devices lets Newton settle on a false state, and xmhold2 is then off by 0.6 V.
xmhold1 hold en vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only charges gp, speed is no concern
xmhold2 gp en hold vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked with xmhold1
xmholdlow hold en vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; defines the stack node against xmhold1's leakage; narrow and long, because it stands off the whole supply while disabled

* own bias current
* A narrow, long PMOS with its full gate drive sets a few tens of nA without any current
* from the core, so the sense works in every false state, and draws nothing while disabled.
xmref nref enb vdd vdd sg13_lv_pmos w=0.15u l=100u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; about 30 nA at tt
xmnref nref nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode for the tail and the leak

* comparator tail
xmtail tail nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 copy of the bias

* sense pair, Rb drop against a PTAT threshold
* The vq2 side is twice as wide and the leak below takes a quarter of the tail, so in weak
* inversion the output flips when vb - vq2 reaches about n Vt ln 3.3. The extracted block
* bench releases at 41 mV at 27 C and 33 to 37 mV at -20 C, where the Rb drop is 70 mV.
xmsb dsb vb tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion, about 1.4 mV offset sigma
xmsq1 sense vq2 tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one of two units on the vq2 side
xmsq2 sense vq2 tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two of two

* hysteresis, a third unit on the vq2 side while the pull-down is on
xmsq3 hyst vq2 tail vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; raises the threshold to n Vt ln 5 until release
xmhyst sense pull hyst vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch only

* PMOS mirror load, diode on the vb side
xmld dsb dsb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for gain and matching
xmlo sense dsb vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal to xmld

* leak, a quarter of the tail
* It pulls sense low when the core carries no current at all and the pair is off.
xmleak1 sense nref leak1 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four bias units in series
xmleak2 leak1 nref leak2 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two of four
xmleak3 leak2 nref leak3 vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; three of four
xmleak4 leak3 nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four of four

* pull = en and not sense
xmnorp1 norp sense vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, long L for low leakage
xmnorp2 pull enb norp vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xmnorn1 pull sense vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xmnorn2 pull enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic

* limited pull-down of gp
* Two long switches in series keep the leakage onto gp low after release. Below them, four
* copies of the start-up bias limit the pull, so that gp falls slower than the core can
* follow and the amplifier, once the core biases it, outruns the pull.
xmpd1 gp pull pd vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch next to gp, off by 0.6 V after release
xmpd2 pd pull limit vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; stacked with xmpd1
xmlimit1 limit nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one of four units equal to xmnref, 240 to 300 nA in all over the range; eight let the Rb drop overshoot by 36 %
xmlimit2 limit nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two of four
xmlimit3 limit nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; three of four
xmlimit4 limit nref vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; four of four

* stack node of the pull-down held at vdd after release, so that xmpd1 is off by 0.6 V
xmpdhigh pd pull vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; holds the node against xmpd2's leakage, weak so that it barely fights the pull
.ends kokarev_startup
