* Kokarev core resistors

* Rb, Rsa and Rsb are strings of one unit bar, rppd w=0.5u l=100.68u b=0, listed as drawn
* (layout/kokarev_resistors.tcl), so that a schematic run has the heads and the mismatch
* draws of the extraction.
* - Width 0.5u, the kit's least: at a fixed value the bar area goes with w squared, so the
*   strings take 5,000 um2 of poly against 20,000 um2 at w=1u.
* - Matching: the kit's rppd mismatch scales with area, 0.30 % sigma for one unit, and 30
*   seeds of the extracted block give 0.05 % for Rsa/Rsb and 0.12 % for Rs/Rb. The drift of
*   30 mismatch samples at tt spreads as with one w=1u device each (12.4 against 12.1 ppm/C
*   sigma, design notes).
* - Noise: thermal noise is set by the value alone, and the bars' flicker noise at the output
*   is 0.008 uV/rtHz at 1 kHz against 1.35 uV/rtHz in all (design notes).
* - Counts: Rs/Rb = 46/8 = 5.7500 against 5.7511 before (-0.019 %), the closest ratio of
*   small counts; the drift at tt reads 7.20 ppm/C against 8.57 before.
* - Length 100.68u: Rb 410.13 kOhm and Rs 2.3583 MOhm at tt with every head, +0.005 % and
*   -0.013 % from the single w=1u devices before (l=1596u and 9180u).
* The layout adds two dummy bars on vss at each end, which LVS drops as shorted.
.subckt kokarev_resistors va vb vq2 vss
* Rb: 412 kOhm, 200 nA of PTAT current in Q1 and Q2 at 27 C
xrb_01 vb rb_1 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 1 of 8
xrb_02 rb_1 rb_2 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 2 of 8
xrb_03 rb_2 rb_3 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 3 of 8
xrb_04 rb_3 rb_4 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 4 of 8
xrb_05 rb_4 rb_5 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 5 of 8
xrb_06 rb_5 rb_6 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 6 of 8
xrb_07 rb_6 rb_7 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 7 of 8
xrb_08 rb_7 vq2 vss rppd w=0.5u l=100.68u b=0 ; Rb unit 8 of 8
* Rsa: 2.36 MOhm, the CTAT part; its ratio to Rb nulls the Vref slope
xrsa_01 va rsa_1 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 1 of 46
xrsa_02 rsa_1 rsa_2 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 2 of 46
xrsa_03 rsa_2 rsa_3 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 3 of 46
xrsa_04 rsa_3 rsa_4 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 4 of 46
xrsa_05 rsa_4 rsa_5 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 5 of 46
xrsa_06 rsa_5 rsa_6 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 6 of 46
xrsa_07 rsa_6 rsa_7 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 7 of 46
xrsa_08 rsa_7 rsa_8 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 8 of 46
xrsa_09 rsa_8 rsa_9 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 9 of 46
xrsa_10 rsa_9 rsa_10 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 10 of 46
xrsa_11 rsa_10 rsa_11 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 11 of 46
xrsa_12 rsa_11 rsa_12 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 12 of 46
xrsa_13 rsa_12 rsa_13 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 13 of 46
xrsa_14 rsa_13 rsa_14 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 14 of 46
xrsa_15 rsa_14 rsa_15 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 15 of 46
xrsa_16 rsa_15 rsa_16 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 16 of 46
xrsa_17 rsa_16 rsa_17 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 17 of 46
xrsa_18 rsa_17 rsa_18 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 18 of 46
xrsa_19 rsa_18 rsa_19 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 19 of 46
xrsa_20 rsa_19 rsa_20 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 20 of 46
xrsa_21 rsa_20 rsa_21 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 21 of 46
xrsa_22 rsa_21 rsa_22 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 22 of 46
xrsa_23 rsa_22 rsa_23 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 23 of 46
xrsa_24 rsa_23 rsa_24 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 24 of 46
xrsa_25 rsa_24 rsa_25 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 25 of 46
xrsa_26 rsa_25 rsa_26 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 26 of 46
xrsa_27 rsa_26 rsa_27 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 27 of 46
xrsa_28 rsa_27 rsa_28 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 28 of 46
xrsa_29 rsa_28 rsa_29 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 29 of 46
xrsa_30 rsa_29 rsa_30 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 30 of 46
xrsa_31 rsa_30 rsa_31 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 31 of 46
xrsa_32 rsa_31 rsa_32 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 32 of 46
xrsa_33 rsa_32 rsa_33 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 33 of 46
xrsa_34 rsa_33 rsa_34 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 34 of 46
xrsa_35 rsa_34 rsa_35 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 35 of 46
xrsa_36 rsa_35 rsa_36 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 36 of 46
xrsa_37 rsa_36 rsa_37 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 37 of 46
xrsa_38 rsa_37 rsa_38 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 38 of 46
xrsa_39 rsa_38 rsa_39 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 39 of 46
xrsa_40 rsa_39 rsa_40 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 40 of 46
xrsa_41 rsa_40 rsa_41 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 41 of 46
xrsa_42 rsa_41 rsa_42 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 42 of 46
xrsa_43 rsa_42 rsa_43 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 43 of 46
xrsa_44 rsa_43 rsa_44 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 44 of 46
xrsa_45 rsa_44 rsa_45 vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 45 of 46
xrsa_46 rsa_45 vss vss rppd w=0.5u l=100.68u b=0 ; Rsa unit 46 of 46
* Rsb: equal to Rsa
xrsb_01 vb rsb_1 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 1 of 46
xrsb_02 rsb_1 rsb_2 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 2 of 46
xrsb_03 rsb_2 rsb_3 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 3 of 46
xrsb_04 rsb_3 rsb_4 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 4 of 46
xrsb_05 rsb_4 rsb_5 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 5 of 46
xrsb_06 rsb_5 rsb_6 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 6 of 46
xrsb_07 rsb_6 rsb_7 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 7 of 46
xrsb_08 rsb_7 rsb_8 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 8 of 46
xrsb_09 rsb_8 rsb_9 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 9 of 46
xrsb_10 rsb_9 rsb_10 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 10 of 46
xrsb_11 rsb_10 rsb_11 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 11 of 46
xrsb_12 rsb_11 rsb_12 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 12 of 46
xrsb_13 rsb_12 rsb_13 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 13 of 46
xrsb_14 rsb_13 rsb_14 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 14 of 46
xrsb_15 rsb_14 rsb_15 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 15 of 46
xrsb_16 rsb_15 rsb_16 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 16 of 46
xrsb_17 rsb_16 rsb_17 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 17 of 46
xrsb_18 rsb_17 rsb_18 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 18 of 46
xrsb_19 rsb_18 rsb_19 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 19 of 46
xrsb_20 rsb_19 rsb_20 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 20 of 46
xrsb_21 rsb_20 rsb_21 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 21 of 46
xrsb_22 rsb_21 rsb_22 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 22 of 46
xrsb_23 rsb_22 rsb_23 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 23 of 46
xrsb_24 rsb_23 rsb_24 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 24 of 46
xrsb_25 rsb_24 rsb_25 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 25 of 46
xrsb_26 rsb_25 rsb_26 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 26 of 46
xrsb_27 rsb_26 rsb_27 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 27 of 46
xrsb_28 rsb_27 rsb_28 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 28 of 46
xrsb_29 rsb_28 rsb_29 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 29 of 46
xrsb_30 rsb_29 rsb_30 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 30 of 46
xrsb_31 rsb_30 rsb_31 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 31 of 46
xrsb_32 rsb_31 rsb_32 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 32 of 46
xrsb_33 rsb_32 rsb_33 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 33 of 46
xrsb_34 rsb_33 rsb_34 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 34 of 46
xrsb_35 rsb_34 rsb_35 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 35 of 46
xrsb_36 rsb_35 rsb_36 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 36 of 46
xrsb_37 rsb_36 rsb_37 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 37 of 46
xrsb_38 rsb_37 rsb_38 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 38 of 46
xrsb_39 rsb_38 rsb_39 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 39 of 46
xrsb_40 rsb_39 rsb_40 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 40 of 46
xrsb_41 rsb_40 rsb_41 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 41 of 46
xrsb_42 rsb_41 rsb_42 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 42 of 46
xrsb_43 rsb_42 rsb_43 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 43 of 46
xrsb_44 rsb_43 rsb_44 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 44 of 46
xrsb_45 rsb_44 rsb_45 vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 45 of 46
xrsb_46 rsb_45 vss vss rppd w=0.5u l=100.68u b=0 ; Rsb unit 46 of 46
.ends kokarev_resistors
