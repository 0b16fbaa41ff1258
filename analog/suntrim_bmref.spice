.subckt suntrim_bmref_loop vdda vss en vbp loop_out loop_in ctat_out ctat_in
* loop_out and ctat_out drive loop_in and ctat_in in suntrim_bmref. They are separate ports only
* so that a testbench can break either loop.

* enable complement
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only, l of 0.5 for low leakage
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, l of 0.5 for low leakage

* loop mirror
* The loop has its own pfet diode, so the 5 pF of trim units on vbp stay outside the loop.
xmirror_diode vbp_loop vbp_loop vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=15 m=15 $ 15 fingers at about half the master's current, near its density
xmirror_out cascode vbp_loop vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=15 m=15 $ same as the diode

* nfet pair
* The diode and the ptat copy are each four of the w=4 l=4 unit, two chains of two in series:
* the W/L of one unit at four times the area. The pair was the second share of the untrimmed
* spread (2.3% of 4.9%), and this halves it. The chains conduct a little less than one unit,
* which lowers the ptat current by 2.6% at tt.
xdiode_a1 loop_out loop_out diode_a vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gm/id near 24 /V at 129 nA, l of 4 against clm
xdiode_a2 diode_a loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdiode_b1 loop_out loop_out diode_b vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdiode_b2 diode_b loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=8 m=8 $ k of 8 diode units in parallel, return ratio near -9 dB

* cascodes
* hold the drain of the ratioed nfets at the diode voltage. Without them their drain
* followed vdda and the reference moved 4% over the supply range at ss_cold.
xcascode_diode cascode cascode loop_out vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion, about 0.6 V above vbn
xcascode vbp_loop cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=8 m=8 $ 8 units in parallel, same density as xcascode_diode so the ratioed drain sits at vbn

* degeneration resistor
xres1 degen degen1 vss sky130_fd_pr__res_high_po w=0.35 l=35 $ 15 equal segments, about 530 kohm for 129 nA
xres2 degen1 degen2 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres3 degen2 degen3 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres4 degen3 degen4 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres5 degen4 degen5 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres6 degen5 degen6 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres7 degen6 degen7 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres8 degen7 degen8 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres9 degen8 degen9 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres10 degen9 degen10 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres11 degen10 degen11 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres12 degen11 degen12 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres13 degen12 degen13 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres14 degen13 degen14 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres15 degen14 degen_bottom vss sky130_fd_pr__res_high_po w=0.35 l=35
xres_switch degen_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 1 kohm, 0.2% of the resistor

* master diode
* The trim units mirror this diode. It sums the ptat copy and the ctat current.
xmaster vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=26 m=26 $ 26 fingers, set with the base of 34 from the untrimmed frequency at the corners and crossings with 3 sigma and 5% to spare at both ends

* ptat copy
xcopy_a1 copy_drain loop_out copy_a vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as the diode's chains, a 1:1 copy of the loop current
xcopy_a2 copy_a loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy_b1 copy_drain loop_out copy_b vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy_b2 copy_b loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcopy_cascode vbp cascode copy_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as xcascode_diode, so the copy's drain sits at vbn

* ctat branch
* The follower holds ctat_out at the sense gate-source voltage, about 0.35 V at -1.2 mV/K in
* deep weak inversion, so its current V_GS / R falls 25% from 0 C to 70 C while the ptat copy
* rises 20%. Over that range the trim units gain about 5% on the master and the ring alone
* loses about 5%, so the outputs are set to rise near 4% and the master to fall about 1.2%:
* (20 - 25 r) / (1 + r) = -1.2 gives r = I_C / I_P = 0.9 at 27 C (129 and 116 nA at tt).
* Each ctat segment moves the outputs about 0.17%, and the master current moves inversely
* with the count, so the loop resistor is shortened with it to hold the master current.
xctat_bias ctat_drive vbp_loop vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ 2/15 of the loop current, about 17 nA
xctat_sense ctat_drive ctat_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=4 m=4 $ deep weak inversion at 17 nA, 0.35 V at 27 C
xctat_follower vbp ctat_drive ctat_out vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ weak inversion at 116 nA, small gate on ctat_drive
xctat_cap vss ctat_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 70 fF, crossover near 0.7 MHz with 77 degrees of phase margin at tt
xctat_clamp ctat_drive en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, turns the follower off in sleep
xctat_res1 ctat_out ctat1 vss sky130_fd_pr__res_high_po w=0.35 l=35 $ 86 segments like the loop's, about 3 Mohm
xctat_res2 ctat1 ctat2 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res3 ctat2 ctat3 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res4 ctat3 ctat4 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res5 ctat4 ctat5 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res6 ctat5 ctat6 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res7 ctat6 ctat7 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res8 ctat7 ctat8 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res9 ctat8 ctat9 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res10 ctat9 ctat10 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res11 ctat10 ctat11 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res12 ctat11 ctat12 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res13 ctat12 ctat13 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res14 ctat13 ctat14 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res15 ctat14 ctat15 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res16 ctat15 ctat16 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res17 ctat16 ctat17 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res18 ctat17 ctat18 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res19 ctat18 ctat19 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res20 ctat19 ctat20 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res21 ctat20 ctat21 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res22 ctat21 ctat22 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res23 ctat22 ctat23 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res24 ctat23 ctat24 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res25 ctat24 ctat25 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res26 ctat25 ctat26 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res27 ctat26 ctat27 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res28 ctat27 ctat28 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res29 ctat28 ctat29 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res30 ctat29 ctat30 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res31 ctat30 ctat31 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res32 ctat31 ctat32 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res33 ctat32 ctat33 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res34 ctat33 ctat34 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res35 ctat34 ctat35 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res36 ctat35 ctat36 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res37 ctat36 ctat37 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res38 ctat37 ctat38 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res39 ctat38 ctat39 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res40 ctat39 ctat40 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res41 ctat40 ctat41 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res42 ctat41 ctat42 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res43 ctat42 ctat43 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res44 ctat43 ctat44 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res45 ctat44 ctat45 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res46 ctat45 ctat46 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res47 ctat46 ctat47 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res48 ctat47 ctat48 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res49 ctat48 ctat49 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res50 ctat49 ctat50 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res51 ctat50 ctat51 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res52 ctat51 ctat52 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res53 ctat52 ctat53 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res54 ctat53 ctat54 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res55 ctat54 ctat55 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res56 ctat55 ctat56 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res57 ctat56 ctat57 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res58 ctat57 ctat58 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res59 ctat58 ctat59 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res60 ctat59 ctat60 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res61 ctat60 ctat61 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res62 ctat61 ctat62 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res63 ctat62 ctat63 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res64 ctat63 ctat64 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res65 ctat64 ctat65 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res66 ctat65 ctat66 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res67 ctat66 ctat67 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res68 ctat67 ctat68 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res69 ctat68 ctat69 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res70 ctat69 ctat70 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res71 ctat70 ctat71 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res72 ctat71 ctat72 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res73 ctat72 ctat73 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res74 ctat73 ctat74 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res75 ctat74 ctat75 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res76 ctat75 ctat76 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res77 ctat76 ctat77 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res78 ctat77 ctat78 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res79 ctat78 ctat79 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res80 ctat79 ctat80 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res81 ctat80 ctat81 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res82 ctat81 ctat82 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res83 ctat82 ctat83 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res84 ctat83 ctat84 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res85 ctat84 ctat85 vss sky130_fd_pr__res_high_po w=0.35 l=35
xctat_res86 ctat85 vss vss sky130_fd_pr__res_high_po w=0.35 l=35

* sleep clamps
xclamp_p vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ returns 5 pF to vdda well within 1 us
xclamp_loop vbp_loop en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the loop diode carries under 1 pF
xclamp_n loop_out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, leaks only when open

* start-up sense
* sense is held low through sleep, and by xsense_cap while a fast supply ramp couples it up.
* It rises once the master copy beats the loop diode copy. The ptat copy carries the injected
* current too, so it pulls vbp down until the master carries 1.3 to 3 times its final current.
* The master diode then returns vbp from below, which is fast because vbp is outside the loop.
xsense_up sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=2 m=2 $ about 1/10 of the master current
xsense_down1 sense loop_out sense_down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ six in series, about 1/160 of the diode current
xsense_down2 sense_down1 loop_out sense_down2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_down3 sense_down2 loop_out sense_down3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_down4 sense_down3 loop_out sense_down4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_down5 sense_down4 loop_out sense_down5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_down6 sense_down5 loop_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_reset sense en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, only discharges the sense node
xsense_cap vss sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 16 fF near 0 V, several times the coupling of sense to vdda
xsense_inv_p arm sense vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, small gate keeps coupling to vdda low
xsense_inv_n arm sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only

* start-up injector
* pulls the loop diode down while EN is high and sense is low
xinject1 vbp_loop arm inject1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ four in series bound the pull to about 0.9 to 1.8 uA once vbp_loop has fallen
xinject2 inject1 en inject2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinject3 inject2 en inject3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinject4 inject3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends suntrim_bmref_loop

.subckt suntrim_bmref vdda vss en vbp vbn
xloop vdda vss en vbp vbn vbn ctat ctat suntrim_bmref_loop
.ends suntrim_bmref
