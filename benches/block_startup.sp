* Kokarev start-up block, release threshold and hysteresis of the Rb-drop sense

* supply and enable rise together, as with en tied to the rail
vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 pwl(0 0 10u {vdd})
vground vss 0 0

* vq2 at the diode array's working voltage, 0.48 V at 27 C and -1.98 mV/K
* The slope is Vbe1 - dVbe of the array bench at 200 nA a side (-20 and 105 C, tt).
bq2 vq2 0 v = 0.48 - 1.98e-3*(temper - 27)

* vb - vq2 rises slowly from 0 to 150 mV once gp has settled, and falls back
vdrop drop 0 pwl(0 0 100u 0 400u 0.15 700u 0 750u 0)
bvb vb 0 v = v(vq2) + v(drop)

* gp loaded as in the core: Cc to vdd, and 10 MOhm to vdd in place of the mirrors' gate node
* The pull-up gives 114 to 132 nA at gp = 0, under half the limited pull, so the pull-down
* must win against it as it must against the amplifier.
vmeter gp gp_pin 0
cc gp vdd 8.4p
rpullup gp vdd 10meg
xdut vdd vss en enb vb vq2 gp_pin kokarev_startup

.control
tran 0.1u 750u uic

* check the state: pulling before the ramp, let go at its top, pulling again after it
meas tran ipull_before find i(vmeter) at=95u
meas tran ipull_top find i(vmeter) at=395u
meas tran ipull_after find i(vmeter) at=745u
meas tran enb_low find v(enb) at=95u
if ipull_before lt 80n or ipull_after lt 80n or abs(ipull_top) gt 5n or enb_low gt 0.05
  echo "state check failed: pull before $&ipull_before, at top $&ipull_top, after $&ipull_after, enb $&enb_low"
else
  * read the drop where the pull-down current crosses 50 nA each way
  meas tran t_release when i(vmeter)=50n fall=1 from=100u to=400u
  meas tran t_engage when i(vmeter)=50n rise=1 from=400u to=750u
  meas tran drop_release find v(drop) at=$&t_release
  meas tran drop_engage find v(drop) at=$&t_engage
  let release_mv = drop_release*1000
  let engage_mv = drop_engage*1000
  let hysteresis_mv = release_mv - engage_mv
  let ipull_na = ipull_before*1e9
  print release_mv engage_mv hysteresis_mv ipull_na
end
.endc
.end
