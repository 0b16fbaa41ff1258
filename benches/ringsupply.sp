suntrim ring frequency against the supply, code held at 100000
.include $ROOT/benches/include/dut.inc

.param supply=1.62
vdda vdda 0 {supply}
vdd vdd vdda 0
vload vload vdda 0
ven en_src vdda 0
vre ring_en_src vdda 0
vrr ring_run_src 0 pwl(0 0 10u 0 10.002u {supply})
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src vdda 0

.control
set num_threads=1
save ring_clk
let f_nominal = 0
let f_low = 1e12
let f_high = 0

* twenty periods from 20 us, once the core and the ring have settled
* The options follow the reset, which would bring back the defaults. chgtol comes down from
* 10 fC, about a ring node's whole swing, as in the ring bench.
foreach tag 162 171 180 189 198
  let level = $tag / 100
  alterparam supply = $&level
  reset
  option reltol=1e-4 chgtol=1e-16
  tran 1n 36u 0 1n
  let threshold = level / 2
  meas tran first when v(ring_clk)=$&threshold rise=1 td=20u
  meas tran last when v(ring_clk)=$&threshold rise=21 td=20u
  let f_mhz = 20 / (last - first) / 1e6
  echo "f_mhz_$tag = $&f_mhz"
  if f_mhz < f_low
    let f_low = f_mhz
  end
  if f_mhz > f_high
    let f_high = f_mhz
  end
  if $tag = 180
    let f_nominal = f_mhz
  end
end
let spread_pct = 100 * (f_high - f_low) / f_nominal
print f_nominal spread_pct
.endc
.end
