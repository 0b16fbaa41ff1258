suntrim supply current with the ring off, code 100000
.include $ROOT/benches/include/dut.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.001u {vdd})
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src 0 {vdd}

.control
save i(vdda) i(vm0) i(vm1) i(vm2) i(vm3) @m.xa.xcore.xtrim.xbit0_dump.msky130_fd_pr__pfet_01v8[id]
tran 20n 100u
meas tran idd avg i(vdda) from=80u to=100u
meas tran iout avg i(vm0) from=80u to=100u
let idd_ua = -idd * 1e6
let iout_na = iout * 1e9
echo "idd_ua = $&idd_ua"
echo "iout_na = $&iout_na"
* every dumped unit carries the same current, and code 100000 dumps 31 of them
meas tran unit avg @m.xa.xcore.xtrim.xbit0_dump.msky130_fd_pr__pfet_01v8[id] from=80u to=100u
let dump_na = 31e9 * abs(unit)
echo "dump_na = $&dump_na"
.endc
.end
