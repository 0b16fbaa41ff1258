suntrim trim levels at every code, one mismatch sample
vdda vdda 0 {vdd}
ven en 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
xcore vdda 0 en code0 code1 code2 code3 code4 code5 itrim suntrim_core
vmt itrim itrim_load 0
xdist vdda 0 en 0 itrim_load o0 o1 o2 o3 ir suntrim_dist
vo0 o0 0 0.7
vo1 o1 0 0.7
vo2 o2 0 0.7
vo3 o3 0 0.7

.control
op
let vh = v(vdda)
set vhigh = "$&vh"

* the loop vectors must sit in the const plot, which every later op plot can see
setplot const
let levels = vector(64)
echo "code itrim" > itrim.dat

* itrim at every code
let code = 0
while code < 64
  let b0 = $vhigh * (code - 2 * floor(code / 2))
  let b1 = $vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = $vhigh * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = $vhigh * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = $vhigh * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = $vhigh * floor(code / 32)
  alter vc0 dc=$&b0
  alter vc1 dc=$&b1
  alter vc2 dc=$&b2
  alter vc3 dc=$&b3
  alter vc4 dc=$&b4
  alter vc5 dc=$&b5
  op
  let levels[code] = i(vmt)
  let level = i(vmt)
  echo "$&code $&level" >> itrim.dat
  let code = code + 1
end

* steps where a bit group changes
let lsb = (levels[63] - levels[0]) / 63
let major_step_lsb = (levels[32] - levels[31]) / lsb
let min_step_lsb = major_step_lsb
let code = 1
while code < 63
  let step = (levels[code + 1] - levels[code]) / lsb
  if step < min_step_lsb
    let min_step_lsb = step
  end
  let code = code + 2
end

let itrim32_na = levels[32] * 1e9
echo "major_step_lsb = $&major_step_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "itrim32_na = $&itrim32_na"
.endc
.end
