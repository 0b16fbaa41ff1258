.subckt suntrim_trim_unit vdda vss vbp steer dump itrim
xsource drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2.6 nA at gm/id near 17 /V, area bounded by the vbp load
xsteer itrim steer drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ one per unit, so every unit sees the same drain voltage
xdump vss dump drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same as xsteer, drain barely moves when steered
.ends suntrim_trim_unit

.subckt suntrim_trim vdda vss en code0 code1 code2 code3 code4 code5 vbp itrim

* complements
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only, l of 0.5 for low leakage
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, l of 0.5 for low leakage
xcode0_p code0_b code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only
xcode0_n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only
xcode1_p code1_b code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only
xcode1_n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only
xcode2_p code2_b code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only
xcode2_n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only
xcode3_p code3_b code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only
xcode3_n code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only
xcode4_p code4_b code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only
xcode4_n code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only
xcode5_p code5_b code5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only
xcode5_n code5_b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only

* base, 64 units
xbase1 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase2 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase3 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase4 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase5 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase6 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase7 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase8 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase9 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase10 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase11 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase12 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase13 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase14 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase15 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase16 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase17 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase18 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase19 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase20 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase21 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase22 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase23 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase24 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase25 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase26 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase27 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase28 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase29 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase30 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase31 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase32 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase33 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase34 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase35 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase36 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase37 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase38 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase39 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase40 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase41 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase42 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase43 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase44 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase45 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase46 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase47 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase48 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase49 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase50 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase51 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase52 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase53 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase54 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase55 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase56 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase57 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase58 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase59 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase60 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase61 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase62 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase63 vdda vss vbp en_b vdda itrim suntrim_trim_unit
xbase64 vdda vss vbp en_b vdda itrim suntrim_trim_unit

* bit 0, 1 unit
xbit0_1 vdda vss vbp code0_b code0 itrim suntrim_trim_unit

* bit 1, 2 units
xbit1_1 vdda vss vbp code1_b code1 itrim suntrim_trim_unit
xbit1_2 vdda vss vbp code1_b code1 itrim suntrim_trim_unit

* bit 2, 4 units
xbit2_1 vdda vss vbp code2_b code2 itrim suntrim_trim_unit
xbit2_2 vdda vss vbp code2_b code2 itrim suntrim_trim_unit
xbit2_3 vdda vss vbp code2_b code2 itrim suntrim_trim_unit
xbit2_4 vdda vss vbp code2_b code2 itrim suntrim_trim_unit

* bit 3, 8 units
xbit3_1 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_2 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_3 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_4 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_5 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_6 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_7 vdda vss vbp code3_b code3 itrim suntrim_trim_unit
xbit3_8 vdda vss vbp code3_b code3 itrim suntrim_trim_unit

* bit 4, 16 units
xbit4_1 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_2 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_3 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_4 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_5 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_6 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_7 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_8 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_9 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_10 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_11 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_12 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_13 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_14 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_15 vdda vss vbp code4_b code4 itrim suntrim_trim_unit
xbit4_16 vdda vss vbp code4_b code4 itrim suntrim_trim_unit

* bit 5, 32 units
xbit5_1 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_2 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_3 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_4 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_5 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_6 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_7 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_8 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_9 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_10 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_11 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_12 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_13 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_14 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_15 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_16 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_17 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_18 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_19 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_20 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_21 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_22 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_23 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_24 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_25 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_26 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_27 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_28 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_29 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_30 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_31 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
xbit5_32 vdda vss vbp code5_b code5 itrim suntrim_trim_unit
.ends suntrim_trim
