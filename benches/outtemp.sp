suntrim output current at code 100000 with EN high and the ring off, from 0 C to 70 C
.include $ROOT/benches/include/dut.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en_src 0 pwl(0 0 5u 0 5.001u {vdd})
vre ring_en_src 0 0
vrr ring_run_src 0 0
vc0 code0_src 0 0
vc1 code1_src 0 0
vc2 code2_src 0 0
vc3 code3_src 0 0
vc4 code4_src 0 0
vc5 code5_src 0 {vdd}

.control
* each option temp follows its reset, which would bring back the corner's .temp line
foreach celsius 0 10 20 30 40 50 60 70
  reset
  option temp=$celsius
  save i(vm0)
  tran 20n 50u
  meas tran iout avg i(vm0) from=40u to=50u
  let current_na = iout * 1e9
  echo "i_t{$celsius}_na = $&current_na"
  set last = "$&current_na"
  if $celsius = 0
    set first = "$&current_na"
  end
end

let i0_na = $first
let i70_na = $last
let drift_pct = 100 * (i70_na / i0_na - 1)
echo "i0_na = $&i0_na"
echo "i70_na = $&i70_na"
echo "drift_pct = $&drift_pct"
.endc
.end
