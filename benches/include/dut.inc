* analog top, its input buffers and the next stages on its outputs
.include $ROOT/analog/suntrim_analog.spice

* a deck defines the supplies vdda, vdd (always-on logic) and vload, and the sources en_src,
* ring_en_src, ring_run_src and code0_src to code5_src

xa vdda 0 en ring_en ring_run code0 code1 code2 code3 code4 code5 iout0 iout1 iout2 iout3 ring_clk suntrim_analog

* logic drive through kit buffers with a real source impedance
ren en_src en_in 1k
rre ring_en_src ring_en_in 1k
rrr ring_run_src ring_run_in 1k
rc0 code0_src code0_in 1k
rc1 code1_src code1_in 1k
rc2 code2_src code2_in 1k
rc3 code3_src code3_in 1k
rc4 code4_src code4_in 1k
rc5 code5_src code5_in 1k
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbre ring_en_in 0 0 vdd vdd ring_en sky130_fd_sc_hd__buf_2
xbrr ring_run_in 0 0 vdd vdd ring_run sky130_fd_sc_hd__buf_2
xbc0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbc1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbc2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbc3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbc4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbc5 code5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2

* ring clock into a logic input
xbclk ring_clk 0 0 vdd vdd ring_clk_buf sky130_fd_sc_hd__buf_1
cw_clk ring_clk_buf 0 5f

* next stages: 1 pF and a pfet diode w = 2 um, l = 2 um, whose current the ammeter reads
vm0 load0 iout0 0
vm1 load1 iout1 0
vm2 load2 iout2 0
vm3 load3 iout3 0
xl0 load0 load0 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1 load1 load1 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 load2 load2 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 load3 load3 vload vload sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
cl0 iout0 0 1p
cl1 iout1 0 1p
cl2 iout2 0 1p
cl3 iout3 0 1p
