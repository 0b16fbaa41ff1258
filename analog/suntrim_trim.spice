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

* base, 34 units
xbase_1 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88 $ 13.8 um2 at 4.3 nA at tt, a 26-finger master and the base of 34 (T5 rule); a code 31 to 32 step near 0.18 lsb sigma. At w=1 the unit falls in another model bin with a lower threshold and 40% more mismatch in current
xbase_2 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_3 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_4 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_5 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_6 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_7 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_8 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_9 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_10 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_11 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_12 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_13 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_14 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_15 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_16 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_17 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_18 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_19 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_20 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_21 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_22 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_23 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_24 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_25 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_26 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_27 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_28 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_29 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_30 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_31 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_32 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_33 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_34 base_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbase_steer itrim en_b base_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=34 m=34 $ one switch unit per source unit, so every source sees the same drain voltage
xbase_dump vss vdda base_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=34 m=34 $ never on, keeps the base drain loaded like the others

* bit 0, 1 unit
xbit0_1 bit0_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit0_steer itrim code0_b bit0_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=1 m=1
xbit0_dump vss code0 bit0_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=1 m=1

* bit 1, 2 units
xbit1_1 bit1_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit1_2 bit1_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit1_steer itrim code1_b bit1_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=2 m=2
xbit1_dump vss code1 bit1_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=2 m=2

* bit 2, 4 units
xbit2_1 bit2_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit2_2 bit2_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit2_3 bit2_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit2_4 bit2_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit2_steer itrim code2_b bit2_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=4 m=4
xbit2_dump vss code2 bit2_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=4 m=4

* bit 3, 8 units
xbit3_1 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_2 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_3 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_4 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_5 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_6 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_7 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_8 bit3_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit3_steer itrim code3_b bit3_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=8 m=8
xbit3_dump vss code3 bit3_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=8 m=8

* bit 4, 16 units
xbit4_1 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_2 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_3 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_4 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_5 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_6 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_7 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_8 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_9 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_10 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_11 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_12 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_13 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_14 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_15 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_16 bit4_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit4_steer itrim code4_b bit4_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=16 m=16
xbit4_dump vss code4 bit4_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=16 m=16

* bit 5, 32 units
xbit5_1 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_2 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_3 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_4 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_5 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_6 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_7 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_8 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_9 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_10 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_11 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_12 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_13 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_14 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_15 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_16 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_17 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_18 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_19 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_20 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_21 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_22 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_23 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_24 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_25 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_26 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_27 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_28 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_29 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_30 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_31 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_32 bit5_drain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1.15 l=12 as=0.3335 ad=0.3335 ps=2.88 pd=2.88
xbit5_steer itrim code5_b bit5_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=32 m=32
xbit5_dump vss code5 bit5_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=32 m=32

.ends suntrim_trim
