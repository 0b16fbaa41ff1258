RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_VVP := build/rtl/suntrim_ctrl.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

# d_cosim loads the first top-level module, so the top is named
$(RTL_VVP): $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -s suntrim_ctrl -o $@ $(RTL_SOURCES)
