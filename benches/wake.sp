suntrim wake from sleep with the code held, at codes 0 and 63
.include $ROOT/benches/include/dut.inc

.param code=0
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 pwl(0 0 20u 0 20.001u {vdd})
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* Gear integration, because the trapezoidal rule rang from step to step on the extracted
* distribution mirror's outputs, by up to 0.8% of the ammeter currents at code 0.
.option method=gear

.control
save i(vm0) i(vm1) i(vm2) i(vm3) xa.xcore.vbp en
tran 10n 70u
wrdata wake_code0.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(en)

alterparam code=63
reset
save i(vm0) i(vm1) i(vm2) i(vm3) xa.xcore.vbp en
tran 10n 70u
wrdata wake_code63.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(en)
.endc
.end
