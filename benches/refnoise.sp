suntrim trim output current noise, an estimate from .noise on the extracted core into the distribution mirror
.include $ROOT/analog/suntrim_core.spice
.include $ROOT/analog/suntrim_dist.spice

* ac 1 only names an input for .noise, whose input-referred figures are not used
.param code=26
vdda vdda 0 {vdd} ac 1
vload vload 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vc0 code0_src 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 code4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc5 code5_src 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rc0 code0_src code0 1k
rc1 code1_src code1 1k
rc2 code2_src code2 1k
rc3 code3_src code3 1k
rc4 code4_src code4 1k
rc5 code5_src code5 1k

xcore vdda 0 en code0 code1 code2 code3 code4 code5 itrim suntrim_core
vsense itrim itrim_load 0
xdist vdda 0 en en itrim_load o0 o1 o2 o3 iring suntrim_dist
cw_itrim itrim 0 30f $ est. wire

* next stages on the outputs, and the ring's input diode on iring
xl0 o0 o0 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1 o1 o1 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 o2 o2 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 o3 o3 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlr iring_load iring_load vload vload sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bench probes, 1 V per A, since .noise takes a voltage output
vring iring_load iring 0
hitrim itrim_noise 0 vsense 1
hiring iring_noise 0 vring 1

.control
* code 100000, where the search starts, then the code found at tt
foreach code 32 26
  alterparam code=$code
  reset
  op
  let dc = i(vsense)
  set itrim_dc = "$&dc"
  let dc = i(vring)
  set iring_dc = "$&dc"
  let itrim_na = 1e9 * $itrim_dc
  let iring_na = 1e9 * $iring_dc
  echo "itrim_na_code$code = $&itrim_na"
  echo "iring_na_code$code = $&iring_na"
  destroy all

  * itrim, with every device's share kept at the code found
  if $code = 26
    noise v(itrim_noise) vdda dec 20 1 100meg 1
  else
    noise v(itrim_noise) vdda dec 20 1 100meg
  end
  setplot noise1
  let dc = 0 * frequency + $itrim_dc
  wrdata refnoise_itrim_code{$code}.dat onoise_spectrum dc
  if $code = 26
    set filetype = ascii
    write refnoise_devices.raw
  end
  destroy all

  noise v(iring_noise) vdda dec 20 1 100meg
  setplot noise1
  let dc = 0 * frequency + $iring_dc
  wrdata refnoise_iring_code{$code}.dat onoise_spectrum dc
  destroy all
end
.endc
.end
