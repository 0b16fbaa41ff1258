* suntrim_core output current into the distribution mirror at every code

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
vo o0 0 0.7

.control
set num_threads=1
let code = 0
while code < 64
  let rest = code
  let level = {vdd} * (rest - 2 * floor(rest / 2))
  alter vc0 dc = $&level
  let rest = floor(rest / 2)
  let level = {vdd} * (rest - 2 * floor(rest / 2))
  alter vc1 dc = $&level
  let rest = floor(rest / 2)
  let level = {vdd} * (rest - 2 * floor(rest / 2))
  alter vc2 dc = $&level
  let rest = floor(rest / 2)
  let level = {vdd} * (rest - 2 * floor(rest / 2))
  alter vc3 dc = $&level
  let rest = floor(rest / 2)
  let level = {vdd} * (rest - 2 * floor(rest / 2))
  alter vc4 dc = $&level
  let rest = floor(rest / 2)
  let level = {vdd} * (rest - 2 * floor(rest / 2))
  alter vc5 dc = $&level
  op
  let itrim = i(vmt)
  echo "point $&code $&itrim"
  let code = code + 1
end
.endc

.end
