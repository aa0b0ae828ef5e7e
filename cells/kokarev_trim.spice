* Kokarev trim ladder
* Written by scripts/write_regular_cells.py; edit the script, not this file.
* Rout is one rppd string from vtop to vss, tapped 16 times near its top.
* The base below tap 0 is one rppd device (w=1u l=4940u b=0), 0.94 of the nominal Rout.
* Each of the 15 steps above tap 0 is one short bar (w=1u l=42.1u b=0, about 10.9 kOhm, 0.8 % of the nominal Rout).
* Tap 15 is vtop, so the output branch sees the whole string whatever the code.
* A binary tree of NMOS switches joins the selected tap to vref. trim0 picks between
* neighbouring taps and trim3 between the halves. No DC current flows in the tree, so its
* on resistance only adds to the output resistance, and every off switch has its gate
* 0.5 V or more below its source and drain, which keeps its leakage negligible when hot.
.subckt kokarev_trim vdd vss vtop vref trim3 trim2 trim1 trim0

* filter on the top of the string
* Outside the loop, it shunts what reaches MPo's drain from the rail above the loop's
* unity gain, and with Rout it sets a pole near 30 kHz (about 4 pF, 52 x 52 um).
xfilter vtop vss cap_cmim w=52u l=52u

* base of the string
xbase tap_00 vss vss rppd w=1u l=4940u b=0

* steps, one LSB each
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

* bit inverters, long L to keep their leakage low
xinvp0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn0 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn1 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn2 trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn3 trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tap-select tree, w=1u l=0.5u; no DC current flows, so on resistance only adds to the output resistance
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
