suntrim output current at code 100000 with EN high and the ring off, at 0 C and 70 C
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
* each option temp follows its reset, which would bring back the corner's .temp line
option temp=0
save i(vm0)
tran 20n 100u
meas tran iout_cold avg i(vm0) from=80u to=100u
let i0_na = iout_cold * 1e9
echo "i0_na = $&i0_na"
set i0 = "$&i0_na"

reset
option temp=70
save i(vm0)
tran 20n 100u
meas tran iout_hot avg i(vm0) from=80u to=100u
let i70_na = iout_hot * 1e9
echo "i70_na = $&i70_na"

let drift_pct = 100 * (i70_na / $i0 - 1)
echo "drift_pct = $&drift_pct"
.endc
.end
