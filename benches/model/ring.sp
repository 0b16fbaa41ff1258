* suntrim_ring frequency against the current into the distribution mirror

* ring_run rises through 1 kohm at 1 us, after the preset. The frequency is taken over ten
* periods from the third rising edge.

vdda vdda 0 {vdd}
ven en 0 {vdd}
iin vdda itrim 250n
xdist vdda 0 en en itrim o0 o1 o2 o3 iring suntrim_dist
xring vdda 0 run iring ring_clk suntrim_ring
vrun run_src 0 pwl(0 0 1u 0 1.002u {vdd})
rrun run_src run 1k
cw run 0 5f
cl ring_clk 0 5f
vo o0 0 0.7

.control
set num_threads=1
let point = 0
foreach current {currents}
  alter iin dc = $current
  tran {step} 16u
  meas tran t3 when v(ring_clk)={threshold} rise=3
  meas tran t13 when v(ring_clk)={threshold} rise=13
  let f = 10 / (t13 - t3)
  echo "point $&point $&f"
  let point = point + 1
  reset
end
.endc

.end
