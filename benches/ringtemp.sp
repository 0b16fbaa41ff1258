suntrim ring frequency at 0 C and 70 C from an ideal 250 nA into the distribution mirror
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
vo0 o0 0 0.7
vo1 o1 0 0.7
vo2 o2 0 0.7
vo3 o3 0 0.7

.control
set num_threads=1
option reltol=1e-4

* each option temp follows its reset, which would bring back the corner's .temp line
foreach celsius 0 70
  reset
  option temp=$celsius
  save ring_clk vdda
  tran 1n 16u
  let threshold = v(vdda)[0] / 2
  meas tran t3 when v(ring_clk)=$&threshold rise=3
  meas tran t13 when v(ring_clk)=$&threshold rise=13
  let f_mhz = 10 / (t13 - t3) / 1e6
  echo "f{$celsius}_mhz = $&f_mhz"
  set last = "$&f_mhz"
  if $celsius = 0
    set first = "$&f_mhz"
  end
end

let f0_mhz = $first
let f70_mhz = $last
let drift_pct = 100 * (f70_mhz / f0_mhz - 1)
echo "drift_pct = $&drift_pct"
.endc
.end
