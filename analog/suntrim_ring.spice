* current-controlled ring oscillator with preset and edge squarer

.subckt suntrim_ring vdda vss ring_run iring ring_clk

* bias from iring
* Each bias device is nine of its copies' unit, three chains of three in series: the W/L of
* one unit at nine times the area. Their mismatch moves all seven stages at once and was the
* largest share of the untrimmed spread (3.7% of 4.9%), and nine units take it to a third.
* A chain conducts about 3.6% less than one unit at the same gate voltage, so each copy
* carries that much more than iring and the ring runs about 7.5% faster for a given iring;
* the trim array's base and unit were set with it. The unit is 4 um2 at gm/id 10 (pfet) and 3.4 um2 at
* gm/id 9 (nfet); the pfet diode's vsg of 1.17 V at ss_cold leaves 0.45 V to the sink.
xmpd_a1 pd_a1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pfet diode, iring in
xmpd_a2 pd_a2 iring pd_a1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_a3 iring iring pd_a2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_b1 pd_b1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_b2 pd_b2 iring pd_b1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_b3 iring iring pd_b2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_c1 pd_c1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_c2 pd_c2 iring pd_c1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpd_c3 iring iring pd_c2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_a1 pb_a1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pfet copy into the nfet diode
xmpb_a2 pb_a2 iring pb_a1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_a3 vbn iring pb_a2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_b1 pb_b1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_b2 pb_b2 iring pb_b1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_b3 vbn iring pb_b2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_c1 pb_c1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_c2 pb_c2 iring pb_c1 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpb_c3 vbn iring pb_c2 vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmnd_a1 vbn vbn nd_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ nfet diode, vbn to the pull-down copies
xmnd_a2 nd_a1 vbn nd_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_a3 nd_a2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_b1 vbn vbn nd_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_b2 nd_b1 vbn nd_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_b3 nd_b2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_c1 vbn vbn nd_c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_c2 nd_c1 vbn nd_c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmnd_c3 nd_c2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* the current sources sit at the rails, outside the switches, so that their channel charge
* stays off the ring nodes and they can be sized for matching. Stage 1 is a C-element that
* switches only when n7 and n3 agree, and a second and third edge are blocked there and merge.

* stage 1
xmpc1 up1 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmpo1 hold_up n3 up1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmps1 n1 n7 hold_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns1 n1 n7 hold_down vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmno1 hold_down n3 down1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc1 down1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

* stages 2 to 7
xmpc2 up2 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmps2 n2 n1 up2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns2 n2 n1 down2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc2 down2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

xmpc3 up3 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmps3 n3 n2 up3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns3 n3 n2 down3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc3 down3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

xmpc4 up4 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmps4 n4 n3 up4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns4 n4 n3 down4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc4 down4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

xmpc5 up5 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmps5 n5 n4 up5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns5 n5 n4 down5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc5 down5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

xmpc6 up6 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmps6 n6 n5 up6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns6 n6 n5 down6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc6 down6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

xmpc7 up7 iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up copy of iring
xmps7 n7 n6 up7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.9 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long switch, its gate is the node load
xmns7 n7 n6 down7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low-vt switch
xmnc7 down7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ pull-down copy of iring

* node loads
* The switch gates and the drawn wiring are the load. Long pfet switches and low-vt nfet
* switches, in place of minimum switches with added gate loads, narrow the ring's own change
* over 0 C to 70 C at 250 nA. The pfet switches were 2.5 um long against an estimated 1.5 fF
* of wire a node. The drawn nodes carry 1.9 to 5.4 fF, which slowed the ring by 14% to 16%
* with those switches, and 1.9 um brings its frequency at 250 nA back within 1%.

* preset
* with ring_run low every node is held at 0101010 from n1 up, so stage 1 sees its own
* output level and the single edge leaves from n1 once ring_run rises
xmsp stop ring_run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, low leakage
xmsn stop ring_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xmk1 n1 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, outdrives a 330 nA stage many times over
xmk2 n2 ring_run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, l=0.5 keeps off-state leakage into the node at pA
xmk3 n3 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, outdrives a 330 nA stage many times over
xmk4 n4 ring_run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, l=0.5 keeps off-state leakage into the node at pA
xmk5 n5 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, outdrives a 330 nA stage many times over
xmk6 n6 ring_run vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, l=0.5 keeps off-state leakage into the node at pA
xmk7 n7 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, outdrives a 330 nA stage many times over

* squarer
* n3 moves two stages ahead of n5 in the same direction and opens the stack before n5
* closes it, so the slow edge of n5 never finds both halves on. The keeper below holds clk_n
* between the two edges.
xmqpo square_up n3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum load on the tap
xmqpi clk_n n5 square_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum load on the tap
xmqni clk_n n5 square_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum load on the tap
xmqno square_down n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum load on the tap
xmop ring_clk clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives about 5 fF in under 1 ns at ss_cold
xmon ring_clk clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* keeper
* a feedback inverter from ring_clk whose pull-up and pull-down are copies of iring. A keeper
* ratioed by size alone stuck clk_n at mid-rail against the series pfets, while a copy of the
* stage current is outdriven by the stack well before n5 is through its swing at every corner.
xmkpc keep_up iring vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same unit as the pull-up copies, under 1/20 of the pfet stack at ss_cold and over 1e4 times its leakage at ff_hot
xmkps clk_n ring_clk keep_up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, l=0.5 avoids the leaky l=0.15 pfet
xmkns clk_n ring_clk keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum switch
xmknc keep_down vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ same unit as the pull-down copies, under 1/200 of the nfet stack at ss_cold and over 1e4 times its leakage at ff_hot

.ends suntrim_ring
