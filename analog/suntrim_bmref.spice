.subckt suntrim_bmref_loop vdda vss en vbp loop_out loop_in
* loop_out is the diode node and loop_in the gates of the ratioed nfets. suntrim_bmref ties
* them together; they are separate ports only so that a testbench can break the loop.

* enable complement
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ logic only, l of 0.5 for low leakage
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ logic only, l of 0.5 for low leakage

* mirror, diode side
xmirror_diode1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ trim unit: 2.6 nA at gm/id near 17 /V, 1 um2 keeps vbp near 1.2 pF
xmirror_diode2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode5 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode6 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode7 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode8 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode9 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode10 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode11 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode12 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode13 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode14 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode15 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode16 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode17 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode18 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode19 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode20 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode21 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode22 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode23 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode24 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode25 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode26 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode27 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode28 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode29 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode30 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode31 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode32 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode33 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode34 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode35 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode36 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode37 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode38 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode39 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode40 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode41 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode42 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode43 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode44 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode45 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode46 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode47 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode48 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode49 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode50 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode51 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode52 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode53 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode54 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode55 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode56 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode57 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode58 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode59 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode60 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode61 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode62 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode63 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode64 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode65 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode66 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode67 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode68 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode69 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode70 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode71 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode72 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode73 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode74 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode75 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode76 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode77 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode78 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode79 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode80 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode81 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode82 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode83 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode84 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode85 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode86 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode87 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode88 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode89 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode90 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode91 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode92 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode93 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode94 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode95 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_diode96 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* mirror, output side
xmirror_out1 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ trim unit, 96 of them carry the 250 nA branch
xmirror_out2 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out3 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out4 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out5 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out6 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out7 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out8 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out9 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out10 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out11 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out12 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out13 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out14 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out15 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out16 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out17 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out18 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out19 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out20 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out21 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out22 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out23 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out24 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out25 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out26 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out27 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out28 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out29 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out30 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out31 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out32 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out33 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out34 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out35 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out36 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out37 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out38 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out39 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out40 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out41 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out42 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out43 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out44 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out45 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out46 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out47 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out48 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out49 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out50 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out51 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out52 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out53 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out54 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out55 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out56 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out57 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out58 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out59 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out60 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out61 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out62 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out63 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out64 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out65 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out66 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out67 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out68 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out69 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out70 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out71 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out72 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out73 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out74 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out75 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out76 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out77 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out78 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out79 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out80 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out81 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out82 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out83 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out84 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out85 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out86 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out87 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out88 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out89 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out90 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out91 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out92 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out93 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out94 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out95 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out96 cascode vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* nfet pair
xdiode loop_out loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gm/id near 22 /V at 250 nA, l of 4 against clm
xratio1 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ k of 8 diode units, return ratio near -9.2 dB
xratio2 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio3 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio4 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio5 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio6 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio7 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio8 ratio_drain loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cascodes
* hold the drain of the ratioed nfets at the diode voltage. Without them their drain
* followed vdda and the reference moved 4% over the supply range at ss_cold.
xcascode_diode cascode cascode loop_out vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion, about 0.6 V above vbn
xcascode1 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same density as xcascode_diode, so the ratioed drain sits at vbn
xcascode2 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode3 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode4 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode5 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode6 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode7 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode8 vbp cascode ratio_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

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
xsense_up1 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ eight trim units, 1/12 of the mirror current
xsense_up2 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_up3 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_up4 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_up5 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_up6 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_up7 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense_up8 sense vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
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
