suntrim output-to-output mismatch, one sample, code 100000
.include $ROOT/benches/include/dut.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.001u {vdd})
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src 0 {vdd}

.control
save i(vm0) i(vm3)
tran 50n 60u
meas tran i0 avg i(vm0) from=50u to=60u
meas tran i3 avg i(vm3) from=50u to=60u
let pair_delta_pct = 200 * (i0 - i3) / (i0 + i3)
let iout0_na = i0 * 1e9
echo "pair_delta_pct = $&pair_delta_pct"
echo "iout0_na = $&iout0_na"
.endc
.end
