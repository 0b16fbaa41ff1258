suntrim wake from sleep with the code held at 100000
.include $ROOT/benches/include/dut.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 pwl(0 0 20u 0 20.001u {vdd})
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src 0 {vdd}

.control
save i(vm0) i(vm1) i(vm2) i(vm3) xa.xcore.vbp en
tran 10n 70u
wrdata wake.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(en)
.endc
.end
