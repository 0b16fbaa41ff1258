suntrim reference and trim array states, figures from the schematic reference and trim netlists, injector on the loop diode
.include $ROOT/analog/suntrim_bmref.spice
.include $ROOT/analog/suntrim_trim.spice

.param code=0
vsupply vdda 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.001u {vdd})
vc0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vc1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vc2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vc3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vc4 code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vc5 code5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}

* reference and trim array wired as in suntrim_core, with estimated wiring
xreference vdda 0 en vbp vbn suntrim_bmref
xtrim vdda dump en code0 code1 code2 code3 code4 code5 vbp itrim suntrim_trim
cvbp vbp 0 100f $ est. wire
citrim itrim 0 50f $ est. wire

* the array returns its dumped units through its vss pin, where only the leakage of its
* code inverters joins them
vdump dump 0 0

* load like the distribution input
xload itrim itrim 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
* device probes of the schematic reference, kept here alone
set inject_probe = "@m.xreference.xloop.xinject4.msky130_fd_pr__nfet_01v8[id]"
set ptat_probe = "@m.xreference.xloop.xcopy_a1.msky130_fd_pr__nfet_01v8[id]"
set ptat_probe_b = "@m.xreference.xloop.xcopy_b1.msky130_fd_pr__nfet_01v8[id]"
set ctat_probe = "@m.xreference.xloop.xctat_follower.msky130_fd_pr__nfet_01v8[id]"

* EN low until 20 us. The injector chain sits near 0 V once started, and a step above
* 10 ns leaves tens of uV on it and a false tail of nA through its bottom device.
save i(vdump) $inject_probe $ptat_probe $ptat_probe_b $ctat_probe
tran 10n 200u
let inject = abs($inject_probe)
meas tran sleep_inject avg inject from=10u to=20u
meas tran start_inject avg inject from=150u to=200u
meas tran dump avg i(vdump) from=150u to=200u

* the two parts of the master current, which do not depend on the code
* the copy is two chains of two units
meas tran ptat_a avg $ptat_probe from=150u to=200u
meas tran ptat_b avg $ptat_probe_b from=150u to=200u
let ptat = ptat_a + ptat_b
meas tran ctat avg $ctat_probe from=150u to=200u
let ptat_na = ptat * 1e9
let ctat_na = ctat * 1e9
let ctat_ratio = ctat / ptat
echo "ptat_na = $&ptat_na"
echo "ctat_na = $&ctat_na"
echo "ctat_ratio = $&ctat_ratio"
set sleep_inject_code0 = "$&sleep_inject"
set start_inject_code0 = "$&start_inject"
set dump_code0 = "$&dump"

alterparam code=63
reset
save i(vdump) $inject_probe
tran 10n 200u
let inject = abs($inject_probe)
meas tran sleep_inject avg inject from=10u to=20u
meas tran start_inject avg inject from=150u to=200u
meas tran dump avg i(vdump) from=150u to=200u

* worst of the two codes
let sleep_inject_na = 1e9 * ($sleep_inject_code0 + sleep_inject + abs($sleep_inject_code0 - sleep_inject)) / 2
let start_inject_na = 1e9 * ($start_inject_code0 + start_inject + abs($start_inject_code0 - start_inject)) / 2
let dump_na_code0 = 1e9 * $dump_code0
let dump_na_code63 = 1e9 * dump
let dump_na = (dump_na_code0 + dump_na_code63 + abs(dump_na_code0 - dump_na_code63)) / 2
echo "sleep_inject_na = $&sleep_inject_na"
echo "start_inject_na = $&start_inject_na"
echo "dump_na = $&dump_na"
echo "dump_na_code0 = $&dump_na_code0"
echo "dump_na_code63 = $&dump_na_code63"
.endc
.end
