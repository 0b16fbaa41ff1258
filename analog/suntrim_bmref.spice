.subckt suntrim_bmref_loop vdda vss en vbp loop_out loop_in
* loop_out is the diode node and loop_in the gates of the ratioed nfets. suntrim_bmref ties
* them together; they are separate ports only so that a testbench can break the loop.

* enable complement
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only, l of 0.5 for low leakage
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, l of 0.5 for low leakage

* mirror, diode side
xmirror_diode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=30 m=30 $ 30 fingers at the trim unit width, each about 2.1 trim units, so a trim unit carries 1/64 of the reference at a sixth of the gate area

* mirror, output side
xmirror_out cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=30 m=30 $ same as the diode

* nfet pair
xdiode loop_out loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gm/id near 22 /V at 250 nA, l of 4 against clm
xratio ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=8 m=8 $ k of 8 diode units in parallel, return ratio near -9.2 dB

* cascodes
* hold the drain of the ratioed nfets at the diode voltage. Without them their drain
* followed vdda and the reference moved 4% over the supply range at ss_cold.
xcascode_diode cascode cascode loop_out vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion, about 0.6 V above vbn
xcascode vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=8 m=8 $ 8 units in parallel, same density as xcascode_diode so the ratioed drain sits at vbn

* degeneration resistor
xres1 degen degen1 vss sky130_fd_pr__res_high_po w=0.35 l=35 $ 8 equal segments, 285 kohm in all for 250 nA
xres2 degen1 degen2 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres3 degen2 degen3 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres4 degen3 degen4 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres5 degen4 degen5 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres6 degen5 degen6 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres7 degen6 degen7 vss sky130_fd_pr__res_high_po w=0.35 l=35
xres8 degen7 degen_bottom vss sky130_fd_pr__res_high_po w=0.35 l=35
xres_switch degen_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 1 kohm, 0.3% of the resistor

* sleep clamps
xclamp_p vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ returns 1.2 pF to vdda well within 1 us
xclamp_n loop_out en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, leaks only when open

* start-up sense
* sense is held low through sleep, and by xsense_cap while a fast supply ramp couples it up.
* It rises once the mirror copy beats the diode copy, which needs the mirror current above
* about one twelfth of the current pushed into the diode.
xsense_up sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 mult=3 m=3 $ about 1/11 of the mirror current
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
xarm_inv_p arm_b arm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only
xarm_inv_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only

* start-up injector
xinject1 inject1 arm_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ three in series bound the injection to 0.2 to 0.6 uA
xinject2 inject2 en_b inject1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinject3 loop_out en_b inject2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wake pull-down
xpull1 vbp arm pull1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ four in series bound the pull to 1.0 to 1.8 uA
xpull2 pull1 en pull2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull3 pull2 en pull3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull4 pull3 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends suntrim_bmref_loop

.subckt suntrim_bmref vdda vss en vbp vbn
xloop vdda vss en vbp vbn vbn suntrim_bmref_loop
.ends suntrim_bmref
