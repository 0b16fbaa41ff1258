suntrim trim steps at the major code transitions, one mismatch sample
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
* code 0
op
let i0 = i(vmt)
set i0 = "$&i0"
let vh = v(vdda)
set vhigh = "$&vh"
* code 15
alter vc0 dc=$vhigh
alter vc1 dc=$vhigh
alter vc2 dc=$vhigh
alter vc3 dc=$vhigh
op
let i15 = i(vmt)
set i15 = "$&i15"
* code 16
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=$vhigh
op
let i16 = i(vmt)
set i16 = "$&i16"
* code 31
alter vc0 dc=$vhigh
alter vc1 dc=$vhigh
alter vc2 dc=$vhigh
alter vc3 dc=$vhigh
op
let i31 = i(vmt)
set i31 = "$&i31"
* code 32
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=0
alter vc5 dc=$vhigh
op
let i32 = i(vmt)
set i32 = "$&i32"
* code 47
alter vc0 dc=$vhigh
alter vc1 dc=$vhigh
alter vc2 dc=$vhigh
alter vc3 dc=$vhigh
op
let i47 = i(vmt)
set i47 = "$&i47"
* code 48
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=$vhigh
op
let i48 = i(vmt)
set i48 = "$&i48"
* code 63
alter vc0 dc=$vhigh
alter vc1 dc=$vhigh
alter vc2 dc=$vhigh
alter vc3 dc=$vhigh
op
let i63 = i(vmt)
set i63 = "$&i63"
let lsb = ($i63 - $i0) / 63
let major_step_lsb = ($i32 - $i31) / lsb
let step_15 = ($i16 - $i15) / lsb
let step_47 = ($i48 - $i47) / lsb
let min_step_lsb = major_step_lsb
if step_15 < min_step_lsb
  let min_step_lsb = step_15
end
if step_47 < min_step_lsb
  let min_step_lsb = step_47
end
let itrim32_na = $i32 * 1e9
echo "major_step_lsb = $&major_step_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "itrim32_na = $&itrim32_na"
.endc
.end
