suntrim output current against the supply, stepped from 1.62 V to 1.98 V, at codes 0 and 63
.include $ROOT/benches/include/dut.inc

.param code=0
vdda vdda 0 pwl(0 1.62 60u 1.62 60.01u 1.71 100u 1.71 100.01u 1.8 140u 1.8 140.01u 1.89 180u 1.89 180.01u 1.98 220u 1.98)
vdd vdd vdda 0
vload vload vdda 0
ven en_src vdda 0
vre ring_en_src 0 0
vrr ring_run_src 0 0

* code bits follow the supply
ec0 code0_src 0 vdda 0 {code - 2 * floor(code / 2)}
ec1 code1_src 0 vdda 0 {floor(code / 2) - 2 * floor(code / 4)}
ec2 code2_src 0 vdda 0 {floor(code / 4) - 2 * floor(code / 8)}
ec3 code3_src 0 vdda 0 {floor(code / 8) - 2 * floor(code / 16)}
ec4 code4_src 0 vdda 0 {floor(code / 16) - 2 * floor(code / 32)}
ec5 code5_src 0 vdda 0 {floor(code / 32) - 2 * floor(code / 64)}

.control
save i(vm0) i(vm1) i(vm2) i(vm3) vdda iout0 iout1 iout2 iout3 xa.xdist.s0 xa.xdist.s1 xa.xdist.s2 xa.xdist.s3
tran 20n 220u
wrdata supply_code0.dat i(vm0) i(vm1) i(vm2) i(vm3) v(vdda) v(iout0) v(iout1) v(iout2) v(iout3) v(xa.xdist.s0) v(xa.xdist.s1) v(xa.xdist.s2) v(xa.xdist.s3)

alterparam code=63
reset
save i(vm0) i(vm1) i(vm2) i(vm3) vdda iout0 iout1 iout2 iout3 xa.xdist.s0 xa.xdist.s1 xa.xdist.s2 xa.xdist.s3
tran 20n 220u
wrdata supply_code63.dat i(vm0) i(vm1) i(vm2) i(vm3) v(vdda) v(iout0) v(iout1) v(iout2) v(iout3) v(xa.xdist.s0) v(xa.xdist.s1) v(xa.xdist.s2) v(xa.xdist.s3)
.endc
.end
