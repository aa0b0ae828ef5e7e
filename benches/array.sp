* Kokarev diode array, Vbe1 and dVbe against temperature
.include cells/kokarev_npn_array.spice

* PTAT current of 200 nA at 27 C into each side, as the core sets it
bq1 0 qa i = 200n*(temper + 273.15)/300.15
bq2 0 qb i = 200n*(temper + 273.15)/300.15
vground vss 0 0
xarray qa qb vss kokarev_npn_array

.control
set wr_singlescale
dc temp -20 105 5
let dvbe = v(qa) - v(qb)
meas dc vbe1_cold find v(qa) at=-20
meas dc vbe1_hot find v(qa) at=105
meas dc dvbe_cold find dvbe at=-20
meas dc dvbe_hot find dvbe at=105
let vbe1_cold_mv = vbe1_cold*1000
let vbe1_hot_mv = vbe1_hot*1000
let dvbe_cold_mv = dvbe_cold*1000
let dvbe_hot_mv = dvbe_hot*1000
let vbe1_slope_mv_per_k = (vbe1_hot - vbe1_cold)/125*1000
let dvbe_slope_uv_per_k = (dvbe_hot - dvbe_cold)/125*1e6
print vbe1_cold_mv vbe1_hot_mv dvbe_cold_mv dvbe_hot_mv vbe1_slope_mv_per_k dvbe_slope_uv_per_k
.endc
.end
