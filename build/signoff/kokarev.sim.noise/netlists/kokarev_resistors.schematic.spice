* kokarev_resistors
.subckt kokarev_resistors va vb vq2 vss
xrb_000 vb rb_1 vss rppd w=1u l=76u b=0
xrb_001 rb_1 rb_2 vss rppd w=1u l=76u b=0
xrb_002 rb_2 rb_3 vss rppd w=1u l=76u b=0
xrb_003 rb_3 rb_4 vss rppd w=1u l=76u b=0
xrb_004 rb_4 rb_5 vss rppd w=1u l=76u b=0
xrb_005 rb_5 rb_6 vss rppd w=1u l=76u b=0
xrb_006 rb_6 rb_7 vss rppd w=1u l=76u b=0
xrb_007 rb_7 rb_8 vss rppd w=1u l=76u b=0
xrb_008 rb_8 rb_9 vss rppd w=1u l=76u b=0
xrb_009 rb_9 rb_10 vss rppd w=1u l=76u b=0
xrb_010 rb_10 rb_11 vss rppd w=1u l=76u b=0
xrb_011 rb_11 rb_12 vss rppd w=1u l=76u b=0
xrb_012 rb_12 rb_13 vss rppd w=1u l=76u b=0
xrb_013 rb_13 rb_14 vss rppd w=1u l=76u b=0
xrb_014 rb_14 rb_15 vss rppd w=1u l=76u b=0
xrb_015 rb_15 rb_16 vss rppd w=1u l=76u b=0
xrb_016 rb_16 rb_17 vss rppd w=1u l=76u b=0
xrb_017 rb_17 rb_18 vss rppd w=1u l=76u b=0
xrb_018 rb_18 rb_19 vss rppd w=1u l=76u b=0
xrb_019 rb_19 rb_20 vss rppd w=1u l=76u b=0
xrb_020 rb_20 vq2 vss rppd w=1u l=76u b=0
xrsa_000 va rsa_1 vss rppd w=1u l=76u b=0
xrsa_001 rsa_1 rsa_2 vss rppd w=1u l=76u b=0
xrsa_002 rsa_2 rsa_3 vss rppd w=1u l=76u b=0
xrsa_003 rsa_3 rsa_4 vss rppd w=1u l=76u b=0
xrsa_004 rsa_4 rsa_5 vss rppd w=1u l=76u b=0
xrsa_005 rsa_5 rsa_6 vss rppd w=1u l=76u b=0
xrsa_006 rsa_6 rsa_7 vss rppd w=1u l=76u b=0
xrsa_007 rsa_7 rsa_8 vss rppd w=1u l=76u b=0
xrsa_008 rsa_8 rsa_9 vss rppd w=1u l=76u b=0
xrsa_009 rsa_9 rsa_10 vss rppd w=1u l=76u b=0
xrsa_010 rsa_10 rsa_11 vss rppd w=1u l=76u b=0
xrsa_011 rsa_11 rsa_12 vss rppd w=1u l=76u b=0
xrsa_012 rsa_12 rsa_13 vss rppd w=1u l=76u b=0
xrsa_013 rsa_13 rsa_14 vss rppd w=1u l=76u b=0
xrsa_014 rsa_14 rsa_15 vss rppd w=1u l=76u b=0
xrsa_015 rsa_15 rsa_16 vss rppd w=1u l=76u b=0
xrsa_016 rsa_16 rsa_17 vss rppd w=1u l=76u b=0
xrsa_017 rsa_17 rsa_18 vss rppd w=1u l=76u b=0
xrsa_018 rsa_18 rsa_19 vss rppd w=1u l=76u b=0
xrsa_019 rsa_19 rsa_20 vss rppd w=1u l=76u b=0
xrsa_020 rsa_20 rsa_21 vss rppd w=1u l=76u b=0
xrsa_021 rsa_21 rsa_22 vss rppd w=1u l=76u b=0
xrsa_022 rsa_22 rsa_23 vss rppd w=1u l=76u b=0
xrsa_023 rsa_23 rsa_24 vss rppd w=1u l=76u b=0
xrsa_024 rsa_24 rsa_25 vss rppd w=1u l=76u b=0
xrsa_025 rsa_25 rsa_26 vss rppd w=1u l=76u b=0
xrsa_026 rsa_26 rsa_27 vss rppd w=1u l=76u b=0
xrsa_027 rsa_27 rsa_28 vss rppd w=1u l=76u b=0
xrsa_028 rsa_28 rsa_29 vss rppd w=1u l=76u b=0
xrsa_029 rsa_29 rsa_30 vss rppd w=1u l=76u b=0
xrsa_030 rsa_30 rsa_31 vss rppd w=1u l=76u b=0
xrsa_031 rsa_31 rsa_32 vss rppd w=1u l=76u b=0
xrsa_032 rsa_32 rsa_33 vss rppd w=1u l=76u b=0
xrsa_033 rsa_33 rsa_34 vss rppd w=1u l=76u b=0
xrsa_034 rsa_34 rsa_35 vss rppd w=1u l=76u b=0
xrsa_035 rsa_35 rsa_36 vss rppd w=1u l=76u b=0
xrsa_036 rsa_36 rsa_37 vss rppd w=1u l=76u b=0
xrsa_037 rsa_37 rsa_38 vss rppd w=1u l=76u b=0
xrsa_038 rsa_38 rsa_39 vss rppd w=1u l=76u b=0
xrsa_039 rsa_39 rsa_40 vss rppd w=1u l=76u b=0
xrsa_040 rsa_40 rsa_41 vss rppd w=1u l=76u b=0
xrsa_041 rsa_41 rsa_42 vss rppd w=1u l=76u b=0
xrsa_042 rsa_42 rsa_43 vss rppd w=1u l=76u b=0
xrsa_043 rsa_43 rsa_44 vss rppd w=1u l=76u b=0
xrsa_044 rsa_44 rsa_45 vss rppd w=1u l=76u b=0
xrsa_045 rsa_45 rsa_46 vss rppd w=1u l=76u b=0
xrsa_046 rsa_46 rsa_47 vss rppd w=1u l=76u b=0
xrsa_047 rsa_47 rsa_48 vss rppd w=1u l=76u b=0
xrsa_048 rsa_48 rsa_49 vss rppd w=1u l=76u b=0
xrsa_049 rsa_49 rsa_50 vss rppd w=1u l=76u b=0
xrsa_050 rsa_50 rsa_51 vss rppd w=1u l=76u b=0
xrsa_051 rsa_51 rsa_52 vss rppd w=1u l=76u b=0
xrsa_052 rsa_52 rsa_53 vss rppd w=1u l=76u b=0
xrsa_053 rsa_53 rsa_54 vss rppd w=1u l=76u b=0
xrsa_054 rsa_54 rsa_55 vss rppd w=1u l=76u b=0
xrsa_055 rsa_55 rsa_56 vss rppd w=1u l=76u b=0
xrsa_056 rsa_56 rsa_57 vss rppd w=1u l=76u b=0
xrsa_057 rsa_57 rsa_58 vss rppd w=1u l=76u b=0
xrsa_058 rsa_58 rsa_59 vss rppd w=1u l=76u b=0
xrsa_059 rsa_59 rsa_60 vss rppd w=1u l=76u b=0
xrsa_060 rsa_60 rsa_61 vss rppd w=1u l=76u b=0
xrsa_061 rsa_61 rsa_62 vss rppd w=1u l=76u b=0
xrsa_062 rsa_62 rsa_63 vss rppd w=1u l=76u b=0
xrsa_063 rsa_63 rsa_64 vss rppd w=1u l=76u b=0
xrsa_064 rsa_64 rsa_65 vss rppd w=1u l=76u b=0
xrsa_065 rsa_65 rsa_66 vss rppd w=1u l=76u b=0
xrsa_066 rsa_66 rsa_67 vss rppd w=1u l=76u b=0
xrsa_067 rsa_67 rsa_68 vss rppd w=1u l=76u b=0
xrsa_068 rsa_68 rsa_69 vss rppd w=1u l=76u b=0
xrsa_069 rsa_69 rsa_70 vss rppd w=1u l=76u b=0
xrsa_070 rsa_70 rsa_71 vss rppd w=1u l=76u b=0
xrsa_071 rsa_71 rsa_72 vss rppd w=1u l=76u b=0
xrsa_072 rsa_72 rsa_73 vss rppd w=1u l=76u b=0
xrsa_073 rsa_73 rsa_74 vss rppd w=1u l=76u b=0
xrsa_074 rsa_74 rsa_75 vss rppd w=1u l=76u b=0
xrsa_075 rsa_75 rsa_76 vss rppd w=1u l=76u b=0
xrsa_076 rsa_76 rsa_77 vss rppd w=1u l=76u b=0
xrsa_077 rsa_77 rsa_78 vss rppd w=1u l=76u b=0
xrsa_078 rsa_78 rsa_79 vss rppd w=1u l=76u b=0
xrsa_079 rsa_79 rsa_80 vss rppd w=1u l=76u b=0
xrsa_080 rsa_80 rsa_81 vss rppd w=1u l=76u b=0
xrsa_081 rsa_81 rsa_82 vss rppd w=1u l=76u b=0
xrsa_082 rsa_82 rsa_83 vss rppd w=1u l=76u b=0
xrsa_083 rsa_83 rsa_84 vss rppd w=1u l=76u b=0
xrsa_084 rsa_84 rsa_85 vss rppd w=1u l=76u b=0
xrsa_085 rsa_85 rsa_86 vss rppd w=1u l=76u b=0
xrsa_086 rsa_86 rsa_87 vss rppd w=1u l=76u b=0
xrsa_087 rsa_87 rsa_88 vss rppd w=1u l=76u b=0
xrsa_088 rsa_88 rsa_89 vss rppd w=1u l=76u b=0
xrsa_089 rsa_89 rsa_90 vss rppd w=1u l=76u b=0
xrsa_090 rsa_90 rsa_91 vss rppd w=1u l=76u b=0
xrsa_091 rsa_91 rsa_92 vss rppd w=1u l=76u b=0
xrsa_092 rsa_92 rsa_93 vss rppd w=1u l=76u b=0
xrsa_093 rsa_93 rsa_94 vss rppd w=1u l=76u b=0
xrsa_094 rsa_94 rsa_95 vss rppd w=1u l=76u b=0
xrsa_095 rsa_95 rsa_96 vss rppd w=1u l=76u b=0
xrsa_096 rsa_96 rsa_97 vss rppd w=1u l=76u b=0
xrsa_097 rsa_97 rsa_98 vss rppd w=1u l=76u b=0
xrsa_098 rsa_98 rsa_99 vss rppd w=1u l=76u b=0
xrsa_099 rsa_99 rsa_100 vss rppd w=1u l=76u b=0
xrsa_100 rsa_100 rsa_101 vss rppd w=1u l=76u b=0
xrsa_101 rsa_101 rsa_102 vss rppd w=1u l=76u b=0
xrsa_102 rsa_102 rsa_103 vss rppd w=1u l=76u b=0
xrsa_103 rsa_103 rsa_104 vss rppd w=1u l=76u b=0
xrsa_104 rsa_104 rsa_105 vss rppd w=1u l=76u b=0
xrsa_105 rsa_105 rsa_106 vss rppd w=1u l=76u b=0
xrsa_106 rsa_106 rsa_107 vss rppd w=1u l=76u b=0
xrsa_107 rsa_107 rsa_108 vss rppd w=1u l=76u b=0
xrsa_108 rsa_108 rsa_109 vss rppd w=1u l=76u b=0
xrsa_109 rsa_109 rsa_110 vss rppd w=1u l=76u b=0
xrsa_110 rsa_110 rsa_111 vss rppd w=1u l=76u b=0
xrsa_111 rsa_111 rsa_112 vss rppd w=1u l=76u b=0
xrsa_112 rsa_112 rsa_113 vss rppd w=1u l=76u b=0
xrsa_113 rsa_113 rsa_114 vss rppd w=1u l=76u b=0
xrsa_114 rsa_114 rsa_115 vss rppd w=1u l=76u b=0
xrsa_115 rsa_115 rsa_116 vss rppd w=1u l=76u b=0
xrsa_116 rsa_116 rsa_117 vss rppd w=1u l=76u b=0
xrsa_117 rsa_117 rsa_118 vss rppd w=1u l=76u b=0
xrsa_118 rsa_118 vss vss rppd w=1u l=76u b=0
xrsb_000 vb rsb_1 vss rppd w=1u l=76u b=0
xrsb_001 rsb_1 rsb_2 vss rppd w=1u l=76u b=0
xrsb_002 rsb_2 rsb_3 vss rppd w=1u l=76u b=0
xrsb_003 rsb_3 rsb_4 vss rppd w=1u l=76u b=0
xrsb_004 rsb_4 rsb_5 vss rppd w=1u l=76u b=0
xrsb_005 rsb_5 rsb_6 vss rppd w=1u l=76u b=0
xrsb_006 rsb_6 rsb_7 vss rppd w=1u l=76u b=0
xrsb_007 rsb_7 rsb_8 vss rppd w=1u l=76u b=0
xrsb_008 rsb_8 rsb_9 vss rppd w=1u l=76u b=0
xrsb_009 rsb_9 rsb_10 vss rppd w=1u l=76u b=0
xrsb_010 rsb_10 rsb_11 vss rppd w=1u l=76u b=0
xrsb_011 rsb_11 rsb_12 vss rppd w=1u l=76u b=0
xrsb_012 rsb_12 rsb_13 vss rppd w=1u l=76u b=0
xrsb_013 rsb_13 rsb_14 vss rppd w=1u l=76u b=0
xrsb_014 rsb_14 rsb_15 vss rppd w=1u l=76u b=0
xrsb_015 rsb_15 rsb_16 vss rppd w=1u l=76u b=0
xrsb_016 rsb_16 rsb_17 vss rppd w=1u l=76u b=0
xrsb_017 rsb_17 rsb_18 vss rppd w=1u l=76u b=0
xrsb_018 rsb_18 rsb_19 vss rppd w=1u l=76u b=0
xrsb_019 rsb_19 rsb_20 vss rppd w=1u l=76u b=0
xrsb_020 rsb_20 rsb_21 vss rppd w=1u l=76u b=0
xrsb_021 rsb_21 rsb_22 vss rppd w=1u l=76u b=0
xrsb_022 rsb_22 rsb_23 vss rppd w=1u l=76u b=0
xrsb_023 rsb_23 rsb_24 vss rppd w=1u l=76u b=0
xrsb_024 rsb_24 rsb_25 vss rppd w=1u l=76u b=0
xrsb_025 rsb_25 rsb_26 vss rppd w=1u l=76u b=0
xrsb_026 rsb_26 rsb_27 vss rppd w=1u l=76u b=0
xrsb_027 rsb_27 rsb_28 vss rppd w=1u l=76u b=0
xrsb_028 rsb_28 rsb_29 vss rppd w=1u l=76u b=0
xrsb_029 rsb_29 rsb_30 vss rppd w=1u l=76u b=0
xrsb_030 rsb_30 rsb_31 vss rppd w=1u l=76u b=0
xrsb_031 rsb_31 rsb_32 vss rppd w=1u l=76u b=0
xrsb_032 rsb_32 rsb_33 vss rppd w=1u l=76u b=0
xrsb_033 rsb_33 rsb_34 vss rppd w=1u l=76u b=0
xrsb_034 rsb_34 rsb_35 vss rppd w=1u l=76u b=0
xrsb_035 rsb_35 rsb_36 vss rppd w=1u l=76u b=0
xrsb_036 rsb_36 rsb_37 vss rppd w=1u l=76u b=0
xrsb_037 rsb_37 rsb_38 vss rppd w=1u l=76u b=0
xrsb_038 rsb_38 rsb_39 vss rppd w=1u l=76u b=0
xrsb_039 rsb_39 rsb_40 vss rppd w=1u l=76u b=0
xrsb_040 rsb_40 rsb_41 vss rppd w=1u l=76u b=0
xrsb_041 rsb_41 rsb_42 vss rppd w=1u l=76u b=0
xrsb_042 rsb_42 rsb_43 vss rppd w=1u l=76u b=0
xrsb_043 rsb_43 rsb_44 vss rppd w=1u l=76u b=0
xrsb_044 rsb_44 rsb_45 vss rppd w=1u l=76u b=0
xrsb_045 rsb_45 rsb_46 vss rppd w=1u l=76u b=0
xrsb_046 rsb_46 rsb_47 vss rppd w=1u l=76u b=0
xrsb_047 rsb_47 rsb_48 vss rppd w=1u l=76u b=0
xrsb_048 rsb_48 rsb_49 vss rppd w=1u l=76u b=0
xrsb_049 rsb_49 rsb_50 vss rppd w=1u l=76u b=0
xrsb_050 rsb_50 rsb_51 vss rppd w=1u l=76u b=0
xrsb_051 rsb_51 rsb_52 vss rppd w=1u l=76u b=0
xrsb_052 rsb_52 rsb_53 vss rppd w=1u l=76u b=0
xrsb_053 rsb_53 rsb_54 vss rppd w=1u l=76u b=0
xrsb_054 rsb_54 rsb_55 vss rppd w=1u l=76u b=0
xrsb_055 rsb_55 rsb_56 vss rppd w=1u l=76u b=0
xrsb_056 rsb_56 rsb_57 vss rppd w=1u l=76u b=0
xrsb_057 rsb_57 rsb_58 vss rppd w=1u l=76u b=0
xrsb_058 rsb_58 rsb_59 vss rppd w=1u l=76u b=0
xrsb_059 rsb_59 rsb_60 vss rppd w=1u l=76u b=0
xrsb_060 rsb_60 rsb_61 vss rppd w=1u l=76u b=0
xrsb_061 rsb_61 rsb_62 vss rppd w=1u l=76u b=0
xrsb_062 rsb_62 rsb_63 vss rppd w=1u l=76u b=0
xrsb_063 rsb_63 rsb_64 vss rppd w=1u l=76u b=0
xrsb_064 rsb_64 rsb_65 vss rppd w=1u l=76u b=0
xrsb_065 rsb_65 rsb_66 vss rppd w=1u l=76u b=0
xrsb_066 rsb_66 rsb_67 vss rppd w=1u l=76u b=0
xrsb_067 rsb_67 rsb_68 vss rppd w=1u l=76u b=0
xrsb_068 rsb_68 rsb_69 vss rppd w=1u l=76u b=0
xrsb_069 rsb_69 rsb_70 vss rppd w=1u l=76u b=0
xrsb_070 rsb_70 rsb_71 vss rppd w=1u l=76u b=0
xrsb_071 rsb_71 rsb_72 vss rppd w=1u l=76u b=0
xrsb_072 rsb_72 rsb_73 vss rppd w=1u l=76u b=0
xrsb_073 rsb_73 rsb_74 vss rppd w=1u l=76u b=0
xrsb_074 rsb_74 rsb_75 vss rppd w=1u l=76u b=0
xrsb_075 rsb_75 rsb_76 vss rppd w=1u l=76u b=0
xrsb_076 rsb_76 rsb_77 vss rppd w=1u l=76u b=0
xrsb_077 rsb_77 rsb_78 vss rppd w=1u l=76u b=0
xrsb_078 rsb_78 rsb_79 vss rppd w=1u l=76u b=0
xrsb_079 rsb_79 rsb_80 vss rppd w=1u l=76u b=0
xrsb_080 rsb_80 rsb_81 vss rppd w=1u l=76u b=0
xrsb_081 rsb_81 rsb_82 vss rppd w=1u l=76u b=0
xrsb_082 rsb_82 rsb_83 vss rppd w=1u l=76u b=0
xrsb_083 rsb_83 rsb_84 vss rppd w=1u l=76u b=0
xrsb_084 rsb_84 rsb_85 vss rppd w=1u l=76u b=0
xrsb_085 rsb_85 rsb_86 vss rppd w=1u l=76u b=0
xrsb_086 rsb_86 rsb_87 vss rppd w=1u l=76u b=0
xrsb_087 rsb_87 rsb_88 vss rppd w=1u l=76u b=0
xrsb_088 rsb_88 rsb_89 vss rppd w=1u l=76u b=0
xrsb_089 rsb_89 rsb_90 vss rppd w=1u l=76u b=0
xrsb_090 rsb_90 rsb_91 vss rppd w=1u l=76u b=0
xrsb_091 rsb_91 rsb_92 vss rppd w=1u l=76u b=0
xrsb_092 rsb_92 rsb_93 vss rppd w=1u l=76u b=0
xrsb_093 rsb_93 rsb_94 vss rppd w=1u l=76u b=0
xrsb_094 rsb_94 rsb_95 vss rppd w=1u l=76u b=0
xrsb_095 rsb_95 rsb_96 vss rppd w=1u l=76u b=0
xrsb_096 rsb_96 rsb_97 vss rppd w=1u l=76u b=0
xrsb_097 rsb_97 rsb_98 vss rppd w=1u l=76u b=0
xrsb_098 rsb_98 rsb_99 vss rppd w=1u l=76u b=0
xrsb_099 rsb_99 rsb_100 vss rppd w=1u l=76u b=0
xrsb_100 rsb_100 rsb_101 vss rppd w=1u l=76u b=0
xrsb_101 rsb_101 rsb_102 vss rppd w=1u l=76u b=0
xrsb_102 rsb_102 rsb_103 vss rppd w=1u l=76u b=0
xrsb_103 rsb_103 rsb_104 vss rppd w=1u l=76u b=0
xrsb_104 rsb_104 rsb_105 vss rppd w=1u l=76u b=0
xrsb_105 rsb_105 rsb_106 vss rppd w=1u l=76u b=0
xrsb_106 rsb_106 rsb_107 vss rppd w=1u l=76u b=0
xrsb_107 rsb_107 rsb_108 vss rppd w=1u l=76u b=0
xrsb_108 rsb_108 rsb_109 vss rppd w=1u l=76u b=0
xrsb_109 rsb_109 rsb_110 vss rppd w=1u l=76u b=0
xrsb_110 rsb_110 rsb_111 vss rppd w=1u l=76u b=0
xrsb_111 rsb_111 rsb_112 vss rppd w=1u l=76u b=0
xrsb_112 rsb_112 rsb_113 vss rppd w=1u l=76u b=0
xrsb_113 rsb_113 rsb_114 vss rppd w=1u l=76u b=0
xrsb_114 rsb_114 rsb_115 vss rppd w=1u l=76u b=0
xrsb_115 rsb_115 rsb_116 vss rppd w=1u l=76u b=0
xrsb_116 rsb_116 rsb_117 vss rppd w=1u l=76u b=0
xrsb_117 rsb_117 rsb_118 vss rppd w=1u l=76u b=0
xrsb_118 rsb_118 vss vss rppd w=1u l=76u b=0
.ends kokarev_resistors
