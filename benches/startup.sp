suntrim start-up from a supply ramp of {tramp}, EN tied to the supply, code 100000
.include $ROOT/benches/include/dut.inc

vdda vdda 0 pwl(0 0 {tramp} {vdd})
vdd vdd vdda 0
vload vload vdda 0
ven en_src vdda 0
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src vdda 0

.param tstep = {min(tramp / 200, 20n)}
.tran {tstep} {tramp + 60u} 0 {max(tramp / 2000, 20n)}
.control
save i(vm0) i(vm1) i(vm2) i(vm3) xa.xcore.vbp vdda
run
wrdata startup.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(vdda)
.endc
.end
