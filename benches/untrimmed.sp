suntrim untrimmed ring frequency at code 100000, one mismatch sample
.include $ROOT/benches/include/dut.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 {vdd}
vre ring_en_src 0 {vdd}
vrr ring_run_src 0 pwl(0 0 5u 0 5.002u {vdd})
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src 0 {vdd}

.csparam vdd={vdd}

.control
save ring_clk
tran 2n 14u
let threshold = vdd/2
* twelve periods once the ring and its bias have settled
meas tran first when v(ring_clk)=$&threshold rise=4
meas tran last when v(ring_clk)=$&threshold rise=16
let f_mhz = 12/(last - first)/1e6
echo "f_mhz = $&f_mhz"
.endc
.end
