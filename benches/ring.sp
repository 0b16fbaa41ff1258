suntrim_ring alone from an ideal control current, swept up over the trim array's range
.include $ROOT/analog/suntrim_ring.spice

* The drawn core's trim current runs from 128 nA (ss_cold, code 0) to 559 nA (ff_hot, code 63)
* on the extracted core, and from 143 nA to 489 nA at tt. A part 3 sigma off in untrimmed
* frequency (sigma 5.3%) trims about 16% beyond either end, so the sweep covers 100 nA to
* 650 nA.
* The step is 25 nA, about five trim steps. It moves the frequency by 3.5% at the top of the
* range and 26% at the bottom, while four periods timed at reltol 1e-4 agree within 0.01%,
* so numerical noise cannot pass for a reversal. Each run lasts seven periods of
* (200 us nA) / iring, longer than the slowest corner's (ff_hot), so the sixth rising edge
* comes with about two periods to spare.

.param iring_na=100

vdda vdda 0 {vdd}
vrun run 0 pwl(0 0 0.2u 0 0.201u {vdd})
vcas vcas 0 0.8

* ideal sink under an nfet cascode, as the distribution mirror provides
xcas iring vcas sink 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
isink sink 0 {iring_na*1n}

xring vdda 0 run iring ring_clk suntrim_ring
cclk ring_clk 0 5f

.csparam vdd={vdd}

.control
set num_threads=1
save v(ring_clk)
let threshold = vdd/2
set reversals = 0
set previous = 0

* Each option follows its reset, which would bring back the defaults. chgtol comes down
* from 10 fC, near a ring node's whole swing, so that the time step follows the node charge.
* At the default the frequency moved by 0.3% with the step limit.
foreach value 100 125 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500 525 550 575 600 625 650
  alterparam iring_na = $value
  reset
  option reltol=1e-4 chgtol=1e-16
  let period = 200e-6 / $value
  let tstop = 0.2e-6 + 7 * period
  let tmax = period / 50
  tran $&tmax $&tstop 0 $&tmax

  * four periods from the second rising edge, the first one already steady
  meas tran edge2 when v(ring_clk)=$&threshold rise=2
  meas tran edge6 when v(ring_clk)=$&threshold rise=6
  let f_mhz = 4 / (edge6 - edge2) / 1e6
  echo "sweep $value nA: $&f_mhz MHz"
  if $value = 100
    echo "f100_mhz = $&f_mhz"
  end
  if $value = 250
    echo "f250_mhz = $&f_mhz"
  end
  if $value = 650
    echo "f650_mhz = $&f_mhz"
  end
  let step = f_mhz - $previous
  if step < 0
    let count = $reversals + 1
    set reversals = "$&count"
  end
  set previous = "$&f_mhz"
end

echo "reversals = $reversals"
.endc

.end
