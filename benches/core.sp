suntrim_core alone into the distribution mirror's input diode, all 64 codes
.include $ROOT/analog/suntrim_core.spice

vdda vdda 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src 0 0
rc0 code0_src code0 1k
rc1 code1_src code1 1k
rc2 code2_src code2 1k
rc3 code3_src code3 1k
rc4 code4_src code4 1k
rc5 code5_src code5 1k

xcore vdda 0 en code0 code1 code2 code3 code4 code5 itrim suntrim_core

* cascoded diode as at the input of suntrim_dist
vmt itrim itrim_load 0
xcascode itrim_load itrim_load mirror_source 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror mirror_source itrim_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
save i(vmt) v(vdda)
op
let vh = v(vdda)
set vhigh = "$&vh"
let first = i(vmt) * 1e9
set previous = "$&first"
echo "itrim_code0_na = $&first"
set code = 1
set reversals = 0
set smallest = 1e9

* every code from 1 to 63, the step from the code below
repeat 63
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b4 = floor($code / 16) - 2 * floor($code / 32)
  let b5 = floor($code / 32)
  let v0 = b0 * $vhigh
  let v1 = b1 * $vhigh
  let v2 = b2 * $vhigh
  let v3 = b3 * $vhigh
  let v4 = b4 * $vhigh
  let v5 = b5 * $vhigh
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  alter vc4 dc = $&v4
  alter vc5 dc = $&v5
  op
  let now = i(vmt) * 1e9
  let step = now - $previous
  if step < 0
    let count = $reversals + 1
    set reversals = "$&count"
  end
  let low = $smallest
  if step < low
    set smallest = "$&step"
  end
  if $code = 32
    echo "itrim_code32_na = $&now"
  end
  if $code = 63
    echo "itrim_code63_na = $&now"
  end
  set previous = "$&now"
  let next = $code + 1
  set code = "$&next"
end

echo "reversals = $reversals"
echo "min_step_na = $smallest"
.endc
.end
