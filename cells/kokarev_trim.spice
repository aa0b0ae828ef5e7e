* Kokarev trim ladder
* Written by scripts/write_regular_cells.py; edit the script, not this file.
* Rout is one rppd string from vtop to vss, tapped 16 times near its top.
* The base below tap 0 is 25 equal bars in series (w=0.5u l=99.71u b=0 each, 1.269 MOhm in all),
* 0.94 of the nominal Rout.
* Each of the 15 steps above tap 0 is one short bar (w=0.5u l=21.16u b=0, about 10.9 kOhm, 0.8 % of the nominal Rout).
* Tap 15 is vtop, so the output branch sees the whole string whatever the code.
* A binary tree of NMOS switches joins the selected tap to vref. trim0 picks between
* neighbouring taps and trim3 between the halves. No current from the string flows in the
* tree, so its on resistance only adds to the output resistance, and every off switch has its gate
* 0.5 V or more below its source and drain, which keeps its leakage negligible when hot.
.subckt kokarev_trim vdd vss vtop vref trim3 trim2 trim1 trim0

* filter on the top of the string
* Outside the loop, it shunts what reaches MPo's drain from the rail above the loop's
* unity gain, and with Rout it sets a pole near 30 kHz (about 4 pF, 52 x 52 um).
xfilter vtop vss cap_cmim w=52u l=52u

* base of the string
* w=0.5u, the kit's least, takes a quarter of the area of w=1u for the same resistance.
* The bars are nearly as long as the w=0.5u l=100.68u units of Rb and Rs, because the rppd
* heads drift at -950 ppm/K against +170 ppm/K for the body, so Rout/Rs and Rout/Rb hold
* over temperature only when every string has the same head fraction: 0.276 % here
* against 0.274 % in the units (0.53 % with the 48 bars of l=51.8u drawn before).
* 25 bars of l=99.71u give 1.26935 MOhm at tt with their heads, 0.01 % above the
* one w=1u l=4940u bar that set Vref before.
xbase_00 tap_00 base_01 vss rppd w=0.5u l=99.71u b=0
xbase_01 base_01 base_02 vss rppd w=0.5u l=99.71u b=0
xbase_02 base_02 base_03 vss rppd w=0.5u l=99.71u b=0
xbase_03 base_03 base_04 vss rppd w=0.5u l=99.71u b=0
xbase_04 base_04 base_05 vss rppd w=0.5u l=99.71u b=0
xbase_05 base_05 base_06 vss rppd w=0.5u l=99.71u b=0
xbase_06 base_06 base_07 vss rppd w=0.5u l=99.71u b=0
xbase_07 base_07 base_08 vss rppd w=0.5u l=99.71u b=0
xbase_08 base_08 base_09 vss rppd w=0.5u l=99.71u b=0
xbase_09 base_09 base_10 vss rppd w=0.5u l=99.71u b=0
xbase_10 base_10 base_11 vss rppd w=0.5u l=99.71u b=0
xbase_11 base_11 base_12 vss rppd w=0.5u l=99.71u b=0
xbase_12 base_12 base_13 vss rppd w=0.5u l=99.71u b=0
xbase_13 base_13 base_14 vss rppd w=0.5u l=99.71u b=0
xbase_14 base_14 base_15 vss rppd w=0.5u l=99.71u b=0
xbase_15 base_15 base_16 vss rppd w=0.5u l=99.71u b=0
xbase_16 base_16 base_17 vss rppd w=0.5u l=99.71u b=0
xbase_17 base_17 base_18 vss rppd w=0.5u l=99.71u b=0
xbase_18 base_18 base_19 vss rppd w=0.5u l=99.71u b=0
xbase_19 base_19 base_20 vss rppd w=0.5u l=99.71u b=0
xbase_20 base_20 base_21 vss rppd w=0.5u l=99.71u b=0
xbase_21 base_21 base_22 vss rppd w=0.5u l=99.71u b=0
xbase_22 base_22 base_23 vss rppd w=0.5u l=99.71u b=0
xbase_23 base_23 base_24 vss rppd w=0.5u l=99.71u b=0
xbase_24 base_24 vss vss rppd w=0.5u l=99.71u b=0

* steps, one LSB each
* w=0.5u l=21.16u gives 10.885 kOhm at tt with its heads, 0.01 % below the w=1u l=42.1u
* bar that set the steps before.
xstep_00 tap_01 tap_00 vss rppd w=0.5u l=21.16u b=0
xstep_01 tap_02 tap_01 vss rppd w=0.5u l=21.16u b=0
xstep_02 tap_03 tap_02 vss rppd w=0.5u l=21.16u b=0
xstep_03 tap_04 tap_03 vss rppd w=0.5u l=21.16u b=0
xstep_04 tap_05 tap_04 vss rppd w=0.5u l=21.16u b=0
xstep_05 tap_06 tap_05 vss rppd w=0.5u l=21.16u b=0
xstep_06 tap_07 tap_06 vss rppd w=0.5u l=21.16u b=0
xstep_07 tap_08 tap_07 vss rppd w=0.5u l=21.16u b=0
xstep_08 tap_09 tap_08 vss rppd w=0.5u l=21.16u b=0
xstep_09 tap_10 tap_09 vss rppd w=0.5u l=21.16u b=0
xstep_10 tap_11 tap_10 vss rppd w=0.5u l=21.16u b=0
xstep_11 tap_12 tap_11 vss rppd w=0.5u l=21.16u b=0
xstep_12 tap_13 tap_12 vss rppd w=0.5u l=21.16u b=0
xstep_13 tap_14 tap_13 vss rppd w=0.5u l=21.16u b=0
xstep_14 vtop tap_14 vss rppd w=0.5u l=21.16u b=0

* bit inverters, long L to keep their leakage low
xinvp0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn0 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn1 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn2 trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn3 trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap-select tree, w=0.3u l=0.25u
* The 15 on switches have their gates at the rail, and their gate current flows down the
* string, so their gate area is small: each draws 0.09 nA a volt of rail at ff and 105 C
* (0.72 nA at w=1u l=0.5u). No DC current flows from the string, so their on resistance,
* 156 kOhm each at ss, -20 C and 1.14 V, only adds to the output resistance.
xs0_0l sel0_0 trim0b tap_00 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_0h sel0_0 trim0 tap_01 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_1l sel0_1 trim0b tap_02 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_1h sel0_1 trim0 tap_03 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_2l sel0_2 trim0b tap_04 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_2h sel0_2 trim0 tap_05 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_3l sel0_3 trim0b tap_06 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_3h sel0_3 trim0 tap_07 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_4l sel0_4 trim0b tap_08 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_4h sel0_4 trim0 tap_09 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_5l sel0_5 trim0b tap_10 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_5h sel0_5 trim0 tap_11 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_6l sel0_6 trim0b tap_12 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_6h sel0_6 trim0 tap_13 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_7l sel0_7 trim0b tap_14 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs0_7h sel0_7 trim0 vtop vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_0l sel1_0 trim1b sel0_0 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_0h sel1_0 trim1 sel0_1 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_1l sel1_1 trim1b sel0_2 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_1h sel1_1 trim1 sel0_3 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_2l sel1_2 trim1b sel0_4 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_2h sel1_2 trim1 sel0_5 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_3l sel1_3 trim1b sel0_6 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs1_3h sel1_3 trim1 sel0_7 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2_0l sel2_0 trim2b sel1_0 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2_0h sel2_0 trim2 sel1_1 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2_1l sel2_1 trim2b sel1_2 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs2_1h sel2_1 trim2 sel1_3 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs3_0l vref trim3b sel2_0 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xs3_0h vref trim3 sel2_1 vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends kokarev_trim
