* kokarev_trim
.subckt kokarev_trim vdd vss vtop vref trim3 trim2 trim1 trim0
xbase_000 base_1 vss vss rppd w=1u l=76u b=0
xbase_001 base_2 base_1 vss rppd w=1u l=76u b=0
xbase_002 base_3 base_2 vss rppd w=1u l=76u b=0
xbase_003 base_4 base_3 vss rppd w=1u l=76u b=0
xbase_004 base_5 base_4 vss rppd w=1u l=76u b=0
xbase_005 base_6 base_5 vss rppd w=1u l=76u b=0
xbase_006 base_7 base_6 vss rppd w=1u l=76u b=0
xbase_007 base_8 base_7 vss rppd w=1u l=76u b=0
xbase_008 base_9 base_8 vss rppd w=1u l=76u b=0
xbase_009 base_10 base_9 vss rppd w=1u l=76u b=0
xbase_010 base_11 base_10 vss rppd w=1u l=76u b=0
xbase_011 base_12 base_11 vss rppd w=1u l=76u b=0
xbase_012 base_13 base_12 vss rppd w=1u l=76u b=0
xbase_013 base_14 base_13 vss rppd w=1u l=76u b=0
xbase_014 base_15 base_14 vss rppd w=1u l=76u b=0
xbase_015 base_16 base_15 vss rppd w=1u l=76u b=0
xbase_016 base_17 base_16 vss rppd w=1u l=76u b=0
xbase_017 base_18 base_17 vss rppd w=1u l=76u b=0
xbase_018 base_19 base_18 vss rppd w=1u l=76u b=0
xbase_019 base_20 base_19 vss rppd w=1u l=76u b=0
xbase_020 base_21 base_20 vss rppd w=1u l=76u b=0
xbase_021 base_22 base_21 vss rppd w=1u l=76u b=0
xbase_022 base_23 base_22 vss rppd w=1u l=76u b=0
xbase_023 base_24 base_23 vss rppd w=1u l=76u b=0
xbase_024 base_25 base_24 vss rppd w=1u l=76u b=0
xbase_025 base_26 base_25 vss rppd w=1u l=76u b=0
xbase_026 base_27 base_26 vss rppd w=1u l=76u b=0
xbase_027 base_28 base_27 vss rppd w=1u l=76u b=0
xbase_028 base_29 base_28 vss rppd w=1u l=76u b=0
xbase_029 base_30 base_29 vss rppd w=1u l=76u b=0
xbase_030 base_31 base_30 vss rppd w=1u l=76u b=0
xbase_031 base_32 base_31 vss rppd w=1u l=76u b=0
xbase_032 base_33 base_32 vss rppd w=1u l=76u b=0
xbase_033 base_34 base_33 vss rppd w=1u l=76u b=0
xbase_034 base_35 base_34 vss rppd w=1u l=76u b=0
xbase_035 base_36 base_35 vss rppd w=1u l=76u b=0
xbase_036 base_37 base_36 vss rppd w=1u l=76u b=0
xbase_037 base_38 base_37 vss rppd w=1u l=76u b=0
xbase_038 base_39 base_38 vss rppd w=1u l=76u b=0
xbase_039 base_40 base_39 vss rppd w=1u l=76u b=0
xbase_040 base_41 base_40 vss rppd w=1u l=76u b=0
xbase_041 base_42 base_41 vss rppd w=1u l=76u b=0
xbase_042 base_43 base_42 vss rppd w=1u l=76u b=0
xbase_043 base_44 base_43 vss rppd w=1u l=76u b=0
xbase_044 base_45 base_44 vss rppd w=1u l=76u b=0
xbase_045 base_46 base_45 vss rppd w=1u l=76u b=0
xbase_046 base_47 base_46 vss rppd w=1u l=76u b=0
xbase_047 base_48 base_47 vss rppd w=1u l=76u b=0
xbase_048 base_49 base_48 vss rppd w=1u l=76u b=0
xbase_049 base_50 base_49 vss rppd w=1u l=76u b=0
xbase_050 base_51 base_50 vss rppd w=1u l=76u b=0
xbase_051 base_52 base_51 vss rppd w=1u l=76u b=0
xbase_052 base_53 base_52 vss rppd w=1u l=76u b=0
xbase_053 base_54 base_53 vss rppd w=1u l=76u b=0
xbase_054 base_55 base_54 vss rppd w=1u l=76u b=0
xbase_055 base_56 base_55 vss rppd w=1u l=76u b=0
xbase_056 base_57 base_56 vss rppd w=1u l=76u b=0
xbase_057 base_58 base_57 vss rppd w=1u l=76u b=0
xbase_058 base_59 base_58 vss rppd w=1u l=76u b=0
xbase_059 base_60 base_59 vss rppd w=1u l=76u b=0
xbase_060 base_61 base_60 vss rppd w=1u l=76u b=0
xbase_061 base_62 base_61 vss rppd w=1u l=76u b=0
xbase_062 base_63 base_62 vss rppd w=1u l=76u b=0
xbase_063 base_64 base_63 vss rppd w=1u l=76u b=0
xbase_064 tap_00 base_64 vss rppd w=1u l=76u b=0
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
xinvp0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn0 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn1 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn2 trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvn3 trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
