suntrim reference loop return ratio, on the schematic reference included directly, ctat branch closed
.include $ROOT/analog/suntrim_bmref.spice
.include $ROOT/analog/suntrim_trim.spice

* supplies
vsupply vdd 0 {vdd}
vreference vdd vdda 0

* loop under test, broken between the diode node and the ratioed gates
xloop vdda 0 vdd vbp loop_out loop_in ctat ctat suntrim_bmref_loop
lbreak loop_out loop_in 1g
cinject inject loop_in 1
vinject inject 0 dc 0 ac 1

* loop_out drives the gates of a second reference at the same bias, so it sees the
* same load as loop_in does in the closed loop
xreplica vdd 0 vdd vbp_replica loop_replica loop_out ctat_replica ctat_replica suntrim_bmref_loop

* vbp load: the trim array at code 100000 into a diode like the distribution input
xtrim vdd 0 vdd 0 0 0 0 0 vdd vbp itrim suntrim_trim
xload itrim itrim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
cvbp vbp 0 100f $ est. wire

.nodeset v(vbp)={vdd-0.85} v(vbp_replica)={vdd-0.85} v(loop_out)=0.55 v(loop_in)=0.55
+ v(xloop.vbp_loop)={vdd-0.85} v(xreplica.vbp_loop)={vdd-0.85}

.control
op
* the diode is two chains of two units
let iref_na = (@m.xloop.xdiode_a1.msky130_fd_pr__nfet_01v8[id] + @m.xloop.xdiode_b1.msky130_fd_pr__nfet_01v8[id])*1e9
print iref_na
ac dec 20 1 1g
let gain_db = db(v(loop_out)/v(loop_in))
meas ac peak_gain_db max gain_db
.endc

.end
