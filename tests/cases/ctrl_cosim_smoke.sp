suntrim control logic in d_cosim, full search against a 2.1 MHz ring clock
.include $ROOT/benches/include/ctrl_cosim.inc

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 3u 0 3.002u {vdd})
ven en 0 {vdd}
vring ring_clk 0 pulse(0 {vdd} 0.1u 2n 2n 236.1n 476.2n)

xctrl clk rst_n en 0 0 0 0 0 0 0 0 ring_clk code0 code1 code2 code3 code4 code5 done ring_en ring_run vdd 0
+ suntrim_ctrl_cosim vdd={vdd}

.control
set num_threads=1
save v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(done)
tran 20n 480u
let half = v(vdd)[0] / 2
meas tran done_at when v(done)=$&half rise=1
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5
  let code = code + weight * (v($bit)[last] gt half)
  let weight = 2 * weight
end
let done_us = (done_at - 3.001u) * 1e6
echo "code = $&code"
echo "done_us = $&done_us"
.endc
.end
