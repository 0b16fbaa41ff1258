suntrim whole circuit, the on-chip search from reset to done
.include $ROOT/benches/include/dut.inc
.include $ROOT/benches/include/ctrl_cosim.inc

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* chip inputs with real edges through a source impedance
vclk clk_pin 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_pin 0 pwl(0 0 3.2u 0 3.202u {vdd})
ven en_src 0 {vdd}
rclk clk_pin clk_in 1k
rrst rst_pin rst_in 1k
ren_logic en_src en_logic_in 1k
xbclk_pin clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbrst_pin rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xben_pin en_logic_in 0 0 vdd vdd en_logic sky130_fd_sc_hd__buf_2

* control logic, its outputs into the analog top's input buffers
* TRACK, LOAD and CODE_IN low: a plain search from reset
xctrl clk rst_n en_logic 0 0 0 0 0 0 0 0 ring_clk_buf code0_src code1_src code2_src code3_src code4_src code5_src done ring_en_src ring_run_src vdd 0 suntrim_ctrl_cosim vdd={vdd}

.control
save clk rst_n ring_clk done code0 code1 code2 code3 code4 code5

* The ring bench's chgtol. At the default of 10 fC, about a ring node's whole swing, the time
* step would not follow the ring's node charge. reltol stays at its default: 1e-4 as well
* moved the figure by 0.05% and doubled the run time.
option chgtol=1e-16
tran 2n 480u 0 10n
wrdata system.dat v(clk) v(rst_n) v(ring_clk) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
