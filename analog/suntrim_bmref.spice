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
xmirror_out1 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ trim unit, 96 of them carry the 250 nA branch
xmirror_out2 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out3 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out4 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out5 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out6 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out7 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out8 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out9 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out10 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out11 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out12 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out13 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out14 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out15 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out16 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out17 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out18 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out19 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out20 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out21 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out22 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out23 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out24 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out25 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out26 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out27 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out28 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out29 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out30 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out31 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out32 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out33 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out34 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out35 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out36 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out37 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out38 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out39 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out40 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out41 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out42 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out43 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out44 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out45 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out46 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out47 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out48 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out49 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out50 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out51 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out52 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out53 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out54 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out55 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out56 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out57 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out58 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out59 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out60 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out61 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out62 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out63 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out64 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out65 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out66 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out67 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out68 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out69 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out70 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out71 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out72 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out73 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out74 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out75 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out76 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out77 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out78 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out79 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out80 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out81 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out82 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out83 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out84 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out85 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out86 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out87 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out88 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out89 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out90 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out91 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out92 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out93 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out94 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out95 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmirror_out96 loop_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* nfet pair
xdiode loop_out loop_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ gm/id near 22 /V at 250 nA, l of 4 against clm
xratio1 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ k of 8 diode units, return ratio near -9.4 dB
xratio2 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio3 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio4 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio5 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio6 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio7 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xratio8 vbp loop_in degen vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* degeneration resistor
xres1 degen degen1 vss sky130_fd_pr__res_high_po w=0.35 l=37 $ 8 equal segments, 297 kohm in all for 250 nA
xres2 degen1 degen2 vss sky130_fd_pr__res_high_po w=0.35 l=37
xres3 degen2 degen3 vss sky130_fd_pr__res_high_po w=0.35 l=37
xres4 degen3 degen4 vss sky130_fd_pr__res_high_po w=0.35 l=37
xres5 degen4 degen5 vss sky130_fd_pr__res_high_po w=0.35 l=37
xres6 degen5 degen6 vss sky130_fd_pr__res_high_po w=0.35 l=37
xres7 degen6 degen7 vss sky130_fd_pr__res_high_po w=0.35 l=37
xres8 degen7 degen_bottom vss sky130_fd_pr__res_high_po w=0.35 l=37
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
xinject1 inject1 arm_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ three in series give about 0.4 uA at full drive
xinject2 inject2 en_b inject1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinject3 loop_out en_b inject2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wake pull-down
* returns into the diode node rather than vss, so the same current charges vbn.
xpull1 vbp arm pull1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ four in series bound the pull to 0.6 to 1.2 uA
xpull2 pull1 en pull2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull3 pull2 en pull3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull4 pull3 en loop_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends suntrim_bmref_loop

.subckt suntrim_bmref vdda vss en vbp vbn
xloop vdda vss en vbp vbn vbn suntrim_bmref_loop
.ends suntrim_bmref
