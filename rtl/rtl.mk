RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_COSIM := build/rtl/suntrim_ctrl_cosim.so
COSIM_WRAPPER := benches/include/suntrim_ctrl_cosim.sv
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

.PHONY: rtl
rtl: $(RTL_COSIM)

# The logic runs in d_cosim as a Verilator model. The Icarus shim of d_cosim can deadlock
# between its two threads, which hung a whole-circuit run, and Verilator's shim has no thread.
# vlnggen names its library after a .v source, and there is none, so it writes .so.
$(RTL_COSIM): $(RTL_SOURCES) $(COSIM_WRAPPER)
	rm -rf build/rtl/cosim
	mkdir -p build/rtl/cosim
	cd build/rtl/cosim && ngspice -b $(VLNGGEN) -- $(abspath $(COSIM_WRAPPER) $(RTL_SOURCES)) \
		--top-module suntrim_ctrl_cosim > vlnggen.log 2>&1
	test -f build/rtl/cosim/.so || { cat build/rtl/cosim/vlnggen.log; exit 1; }
	mv build/rtl/cosim/.so $@
