* suntrim_ctrl in d_cosim (Verilator), compiled by make rtl
.subckt suntrim_ctrl_cosim clk rst_n en track load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ ring_clk code0 code1 code2 code3 code4 code5 done ring_en ring_run vdd vss vdd=1.8

* input comparators at half supply
* in_low equal to in_high keeps unknown states out of the RTL, where a 0-x-1
* input edge would count as two rising edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(track vss) %vd(load vss)
+ %vd(code_in5 vss) %vd(code_in4 vss) %vd(code_in3 vss) %vd(code_in2 vss) %vd(code_in1 vss) %vd(code_in0 vss)
+ %vd(ring_clk vss)]
+ [d_clk d_rst_n d_en d_track d_load d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0
+ d_ring_clk] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic: inputs clk, rst_n, en, track, load, code_in MSB first, ring_clk, then outputs with
* code MSB first
actrl [d_clk d_rst_n d_en d_track d_load d_code_in5 d_code_in4 d_code_in3 d_code_in2 d_code_in1 d_code_in0
+ d_ring_clk]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_ring_en d_ring_run] ctrl_model
* the path stays a quoted literal, because ngspice lowercases a string parameter and the
* library would not be found in a folder with capitals
.model ctrl_model d_cosim simulation="$ROOT/build/rtl/suntrim_ctrl_cosim.so"

* output drivers
aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_done d_ring_en d_ring_run]
+ [s_code0 s_code1 s_code2 s_code3 s_code4 s_code5 s_done s_ring_en s_ring_run] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rcode0 s_code0 code0 1k
rcode1 s_code1 code1 1k
rcode2 s_code2 code2 1k
rcode3 s_code3 code3 1k
rcode4 s_code4 code4 1k
rcode5 s_code5 code5 1k
rdone s_done done 1k
rring_en s_ring_en ring_en 1k
rring_run s_ring_run ring_run 1k
.ends suntrim_ctrl_cosim
