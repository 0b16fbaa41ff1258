suntrim powered down, analog supply and retention register measured apart
.include $ROOT/benches/include/dut.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vreg vreg 0 {vdd}
ven en_src 0 0
vre ring_en_src 0 0
vrr ring_run_src 0 0

* code and done register on its own rail, clock stopped, holding 100000 and done
xr0 0 code0_src vreg 0 0 vreg vreg code0_src sky130_fd_sc_hd__dfrtp_1
xr1 0 code1_src vreg 0 0 vreg vreg code1_src sky130_fd_sc_hd__dfrtp_1
xr2 0 code2_src vreg 0 0 vreg vreg code2_src sky130_fd_sc_hd__dfrtp_1
xr3 0 code3_src vreg 0 0 vreg vreg code3_src sky130_fd_sc_hd__dfrtp_1
xr4 0 code4_src vreg 0 0 vreg vreg code4_src sky130_fd_sc_hd__dfrtp_1
xr5 0 code5_src vreg 0 0 vreg vreg code5_src sky130_fd_sc_hd__dfrtp_1
xrd 0 done vreg 0 0 vreg vreg done sky130_fd_sc_hd__dfrtp_1
.ic v(code5_src)={vdd} v(code0_src)=0 v(code1_src)=0 v(code2_src)=0 v(code3_src)=0 v(code4_src)=0 v(done)={vdd}

.control
save i(vdda) i(vreg)
tran 50n 60u
meas tran idd avg i(vdda) from=40u to=60u
meas tran ireg avg i(vreg) from=40u to=60u
let idd_na = -idd * 1e9
let retention_na = -ireg * 1e9
echo "idd_na = $&idd_na"
echo "retention_na = $&retention_na"
.endc
.end
