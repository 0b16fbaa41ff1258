suntrim_dist alone, an ideal 250 nA into itrim, each output into its own next-stage load
.include $ROOT/analog/suntrim_dist.spice

vdda vdda 0 {vdd}
ven en 0 {vdd}
vre ring_en 0 {vdd}
iin vdda itrim 250n

xdist vdda 0 en ring_en itrim iout0 iout1 iout2 iout3 iring suntrim_dist

* next stages: 1 pF and a pfet diode w = 2 um, l = 2 um, whose current the ammeter reads
vm0 load0 iout0 0
vm1 load1 iout1 0
vm2 load2 iout2 0
vm3 load3 iout3 0
vmr loadr iring 0
xl0 load0 load0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1 load1 load1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 load2 load2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 load3 load3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlr loadr loadr vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
cl0 iout0 0 1p
cl1 iout1 0 1p
cl2 iout2 0 1p
cl3 iout3 0 1p
clr iring 0 1p

.control
save i(vm0) i(vm1) i(vm2) i(vm3) i(vmr)
tran 20n 20u
meas tran i0 avg i(vm0) from=15u to=20u
meas tran i1 avg i(vm1) from=15u to=20u
meas tran i2 avg i(vm2) from=15u to=20u
meas tran i3 avg i(vm3) from=15u to=20u
meas tran ir avg i(vmr) from=15u to=20u
let pair_delta_pct = 200 * (i0 - i3) / (i0 + i3)
let iout0_na = i0 * 1e9
let iout1_na = i1 * 1e9
let iout2_na = i2 * 1e9
let iout3_na = i3 * 1e9
let iring_na = ir * 1e9
echo "pair_delta_pct = $&pair_delta_pct"
echo "iout0_na = $&iout0_na"
echo "iout1_na = $&iout1_na"
echo "iout2_na = $&iout2_na"
echo "iout3_na = $&iout3_na"
echo "iring_na = $&iring_na"
.endc
.end
