* analog top at a held code: ring preset, settling, then the counted window

* ring_run rises at {settle_at} s. The script counts the edges of ring_clk in the window
* that opens eight clock cycles later.

vdda vdda 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 {code0}
vc1 code1 0 {code1}
vc2 code2 0 {code2}
vc3 code3 0 {code3}
vc4 code4 0 {code4}
vc5 code5 0 {code5}
vre ring_en 0 {vdd}
vrun run_src 0 pwl(0 0 {settle_at} 0 {run_at} {vdd})
rrun run_src run 1k
xa vdda 0 en ring_en run code0 code1 code2 code3 code4 code5 o0 o1 o2 o3 ring_clk suntrim_analog
cl ring_clk 0 5f

* bench loads of the outputs
xl0 o0 o0 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1 o1 o1 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 o2 o2 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 o3 o3 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
save ring_clk
tran {step} {stop}
wrdata {name}.dat v(ring_clk)
.endc

.end
