suntrim ring charge per cycle at codes 0 and 63, ring on its own supply

.param code=0
vdda vdda 0 {vdd}
vring vring 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vre ring_en 0 {vdd}
vrun run_src 0 pwl(0 0 5u 0 5.002u {vdd})
rrun run_src run 1k
cw_run run 0 5f
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* the analog top's wiring, with the ring's supply pin taken apart
xcore vdda 0 en code0 code1 code2 code3 code4 code5 itrim suntrim_core
xdist vdda 0 en ring_en itrim iout0 iout1 iout2 iout3 iring suntrim_dist
xring vring 0 run iring ring_clk suntrim_ring
cw_itrim itrim 0 30f
cw_iring iring 0 40f
cclk ring_clk 0 5f

* next stages
xl0 iout0 iout0 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1 iout1 iout1 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 iout2 iout2 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 iout3 iout3 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

.csparam vdd={vdd}

.control
set num_threads=1
let threshold = vdd/2
let cycles = 20

* ring current over 20 whole periods from the fifth rising edge after the preset lifts
* The ring bench's tolerances, set again after the reset, which would bring back the
* defaults. chgtol comes down from 10 fC, about a ring node's whole swing.
option reltol=1e-4 chgtol=1e-16
save v(ring_clk) i(vring)
tran 1n 36u 0 1n
meas tran first when v(ring_clk)=$&threshold rise=5
meas tran last when v(ring_clk)=$&threshold rise=25
meas tran supply avg i(vring) from=$&first to=$&last
let f_code0_mhz = cycles/(last - first)/1e6
let charge_code0_pc = -supply*(last - first)/cycles*1e12
print f_code0_mhz
print charge_code0_pc

* each tran opens a new plot, so the code 0 charge is carried over as a string
set charge_code0 = "$&charge_code0_pc"

alterparam code=63
reset
option reltol=1e-4 chgtol=1e-16
save v(ring_clk) i(vring)
tran 1n 36u 0 1n
meas tran first when v(ring_clk)=$&threshold rise=5
meas tran last when v(ring_clk)=$&threshold rise=25
meas tran supply avg i(vring) from=$&first to=$&last
let f_code63_mhz = cycles/(last - first)/1e6
let charge_code63_pc = -supply*(last - first)/cycles*1e12

let charge_ratio = charge_code63_pc/$charge_code0
print f_code63_mhz
print charge_code63_pc
print charge_ratio
.endc

.end
