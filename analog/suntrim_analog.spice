* suntrim_analog: analog top, wiring only
* the leaf cells suntrim_core, suntrim_dist and suntrim_ring are loaded ahead of this file

.subckt suntrim_analog vdda vss en ring_en ring_run code0 code1 code2 code3 code4 code5 iout0 iout1 iout2 iout3 ring_clk
xcore vdda vss en code0 code1 code2 code3 code4 code5 itrim suntrim_core
xdist vdda vss en ring_en itrim iout0 iout1 iout2 iout3 iring suntrim_dist
xring vdda vss ring_run iring ring_clk suntrim_ring

* est. wire between blocks
cw_itrim itrim vss 30f
cw_iring iring vss 40f
.ends suntrim_analog
