* suntrim_ring frequency and supply current against iring

* The ring is preset until 0.2 us and then runs. The sink is an ideal current under an
* nfet cascode, as the distribution block provides. The last run holds ring_run low with
* iring cut and gives the stopped supply current.

.param iring_na=250 run_level=1

vdda vdda 0 {vdd}
vrun run 0 pwl(0 0 0.2u 0 0.201u {run_level*vdd})
vcas vcas 0 0.8

xcas iring vcas sink 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
isink sink 0 {iring_na*1n}

xring vdda 0 run iring ring_clk suntrim_ring
cclk ring_clk 0 5f

.csparam vdd={vdd}

.control
set num_threads=1
option reltol=1e-4
save v(ring_clk) i(vdda)
let threshold = vdd/2

* frequency and current over four periods, from the third rising edge
foreach value 150 175 200 225 250 275 300 325 350
  alterparam iring_na = $value
  reset
  tran 1n 9u 0 1n
  meas tran first when v(ring_clk)=$&threshold rise=3
  meas tran last when v(ring_clk)=$&threshold rise=7
  meas tran supply avg i(vdda) from=$&first to=$&last
  let f_mhz = 4/(last - first)/1e6
  let idd_ua = -supply*1e6
  echo "f_mhz_$value = $&f_mhz"
  echo "idd_ua_$value = $&idd_ua"
  if $value = 250
    echo "f250_mhz = $&f_mhz"
  end
end

* stopped, with iring cut
alterparam iring_na = 0
alterparam run_level = 0
reset
tran 1n 3u 0 5n
meas tran supply avg i(vdda) from=2u to=3u
let idd_stop_na = -supply*1e9
print idd_stop_na
.endc

.end
