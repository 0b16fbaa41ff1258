suntrim supply current with the ring off, at codes 0 and 63
.include $ROOT/benches/include/dut.inc

.param code=0
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.001u {vdd})
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

.control
save i(vdda) i(vm0)
tran 20n 100u
meas tran idd avg i(vdda) from=80u to=100u
meas tran iout avg i(vm0) from=80u to=100u
let idd_ua_code0 = -idd * 1e6
let iout_na_code0 = iout * 1e9
echo "idd_ua_code0 = $&idd_ua_code0"
echo "iout_na_code0 = $&iout_na_code0"
set idd_code0 = "$&idd_ua_code0"

alterparam code=63
reset
save i(vdda) i(vm0)
tran 20n 100u
meas tran idd avg i(vdda) from=80u to=100u
meas tran iout avg i(vm0) from=80u to=100u
let idd_ua_code63 = -idd * 1e6
let iout_na_code63 = iout * 1e9
echo "idd_ua_code63 = $&idd_ua_code63"
echo "iout_na_code63 = $&iout_na_code63"

* the larger of the two
let idd_ua = ($idd_code0 + idd_ua_code63 + abs($idd_code0 - idd_ua_code63)) / 2
echo "idd_ua = $&idd_ua"
.endc
.end
