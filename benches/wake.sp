suntrim wake from sleep with the code held, cold and after sleeps of 20 us, 1 ms and 100 ms, at codes 0 and 63
.include $ROOT/benches/include/dut.inc

.param code=0
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* awake for 50 us from 10 us (cold), 80 us, 1.13 ms and 101.18 ms
ven en_src 0 pwl(0 0 10u 0 10.001u {vdd} 60u {vdd} 60.001u 0
+ 80u 0 80.001u {vdd} 130u {vdd} 130.001u 0
+ 1.13m 0 1.130001m {vdd} 1.18m {vdd} 1.180001m 0
+ 101.18m 0 101.180001m {vdd})

vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* the cold wake starts from a bus at the rail
.ic v(xa.xcore.vbp)={vdd}

* Gear integration, because the trapezoidal rule rang from step to step on the extracted
* distribution mirror's outputs, by up to 0.8% of the ammeter currents at code 0.
.option method=gear

* The default gmin of 1e-12 S across every junction leaks about 1 pA from a held bus at 1 V,
* more than the silicon does at tt and ss_cold, so it is lowered. The operating point and
* the transient converge with it at tt, ss_cold and ff_hot.
.option gmin=1e-15

* Without a maximum step ngspice holds every step to the 10 ns print step, which would take the
* 100 ms sleep ten million steps, so the maximum is 10 us. Truncation error control alone lets the
* steps of a wake grow to 1 us, which moved the settling times by more than 1 us, and in sleep it
* misses the first 10 mV of the output nodes' drift. The corners of these sources, every 200 ns
* from each EN rise until 20 us after the EN fall, hold the step under 100 ns. The cold and 20 us
* held wakes then read within 0.05 us of a run held to 10 ns, and their peaks within 1%.
vpace0 pace0 0 pulse(0 1 10u 200n 200n 200n 800n 88)
vpace1 pace1 0 pulse(0 1 80u 200n 200n 200n 800n 88)
vpace2 pace2 0 pulse(0 1 1.13m 200n 200n 200n 800n 88)
vpace3 pace3 0 pulse(0 1 101.18m 200n 200n 200n 800n 88)

.control
save i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(xa.itrim) v(iout0) v(iout1) v(iout2) v(iout3) v(en)
tran 10n 101.23m 0 10u
wrdata wake_code0.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(xa.itrim) v(iout0) v(iout1) v(iout2) v(iout3) v(en)

alterparam code=63
reset
save i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(xa.itrim) v(iout0) v(iout1) v(iout2) v(iout3) v(en)
tran 10n 101.23m 0 10u
wrdata wake_code63.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xa.xcore.vbp) v(xa.itrim) v(iout0) v(iout1) v(iout2) v(iout3) v(en)
.endc
.end
