# ---------------------------------------------------------------------------
# build.mk
# Icarus build of trim_sar for d_cosim
# ---------------------------------------------------------------------------

IVERILOG    ?= iverilog
RTL_SOURCES := rtl/trim_sar.sv rtl/trim_sar_cosim.sv

.PHONY: rtl
rtl: build/rtl/trim_sar_cosim.vvp

# ivlng drives the first root module it finds, so the root is named with -s
build/rtl/trim_sar_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s trim_sar_cosim -o $@ $(RTL_SOURCES)
