suntrim whole circuit, a track from a loaded code with the RTL in d_cosim
.include $ROOT/benches/include/dut.inc
.include $ROOT/benches/include/ctrl_cosim.inc

* loaded code
* The deck learns its corner only from the supply, so the code that the search finds at
* tt, ss_cold and ff_hot (23, 21 and 27) is picked by vdd and moved by the row's offset.
.param found = {vdd < 1.71 ? 21 : vdd > 1.89 ? 27 : 23}
.param start = {offset + found}
.csparam found={found}
.csparam offset={offset}

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* chip inputs
vclk clk_pin 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vrst rst_pin 0 pwl(0 0 3.2u 0 3.202u {vdd})
vload_pin load_pin 0 pwl(0 {vdd} 7.2u {vdd} 7.202u 0)
vtrack track_pin 0 pwl(0 0 8.2u 0 8.202u {vdd})
ven en_src 0 pwl(0 0 10.2u 0 10.202u {vdd})
vcode0 code_in0_pin 0 {vdd * (start - 2 * floor(start / 2))}
vcode1 code_in1_pin 0 {vdd * (floor(start / 2) - 2 * floor(start / 4))}
vcode2 code_in2_pin 0 {vdd * (floor(start / 4) - 2 * floor(start / 8))}
vcode3 code_in3_pin 0 {vdd * (floor(start / 8) - 2 * floor(start / 16))}
vcode4 code_in4_pin 0 {vdd * (floor(start / 16) - 2 * floor(start / 32))}
vcode5 code_in5_pin 0 {vdd * (floor(start / 32) - 2 * floor(start / 64))}

* source impedance and pad buffers
rclk clk_pin clk_in 1k
rrst rst_pin rst_in 1k
rload load_pin load_in 1k
rtrack track_pin track_in 1k
ren_logic en_src en_logic_in 1k
rcode_in0 code_in0_pin code_in0_in 1k
rcode_in1 code_in1_pin code_in1_in 1k
rcode_in2 code_in2_pin code_in2_in 1k
rcode_in3 code_in3_pin code_in3_in 1k
rcode_in4 code_in4_pin code_in4_in 1k
rcode_in5 code_in5_pin code_in5_in 1k
xbclk_pin clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbrst_pin rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbload_pin load_in 0 0 vdd vdd load sky130_fd_sc_hd__buf_2
xbtrack_pin track_in 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xben_pin en_logic_in 0 0 vdd vdd en_logic sky130_fd_sc_hd__buf_2
xbcode_in0 code_in0_in 0 0 vdd vdd code_in0 sky130_fd_sc_hd__buf_2
xbcode_in1 code_in1_in 0 0 vdd vdd code_in1 sky130_fd_sc_hd__buf_2
xbcode_in2 code_in2_in 0 0 vdd vdd code_in2 sky130_fd_sc_hd__buf_2
xbcode_in3 code_in3_in 0 0 vdd vdd code_in3 sky130_fd_sc_hd__buf_2
xbcode_in4 code_in4_in 0 0 vdd vdd code_in4 sky130_fd_sc_hd__buf_2
xbcode_in5 code_in5_in 0 0 vdd vdd code_in5 sky130_fd_sc_hd__buf_2

* control logic
xctrl clk rst_n en_logic track load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ ring_clk_buf code0_src code1_src code2_src code3_src code4_src code5_src done ring_en_src ring_run_src
+ vdd 0 suntrim_ctrl_cosim vdd={vdd}

.control
save clk rst_n en ring_clk done ring_en code0 code1 code2 code3 code4 code5
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5

* The post compares the track's final code with found, so a constant that the search no
* longer finds fails a row.
echo "found offset" > track_code.txt
echo "$&found $&offset" >> track_code.txt

* The ring bench's chgtol. At the default of 10 fC, about a ring node's whole swing, the time
* step would not follow the ring's node charge. reltol stays at its default: 1e-4 as well
* moved the figure by 0.05% and doubled the run time.
option chgtol=1e-16

* DONE with ring_en still high happens only in the cycle after a track's last read, never
* after the load. 1.5 V lies above half of the highest supply, so the record holds DONE's
* crossing at every corner. The fixed end leaves room for four windows, the most a track
* makes before it falls back to a search.
stop when v(done) > 1.5 when v(ring_en) > 1.5
tran 2n 340u 0 10n

wrdata track.dat v(clk) v(rst_n) v(en) v(ring_clk) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code_in0) v(code_in1) v(code_in2) v(code_in3) v(code_in4) v(code_in5)
.endc
.end
