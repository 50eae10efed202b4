# Trim SAR, compiled for Icarus and for ngspice's d_cosim

IVERILOG ?= iverilog
NGSPICE_LIB ?= /usr/local/lib/ngspice

.PHONY: rtl sar-bench sar-reset

rtl: build/rtl/sar.vvp

# d_cosim loads the compiled design through ivlng.so and ivlng.vpi, and ngspice's own libvvp
# runs it, so the design must come from the Icarus release that built that libvvp.
build/rtl/sar.vvp: rtl/sar.sv $(NGSPICE_LIB)/ivlng.so $(NGSPICE_LIB)/ivlng.vpi $(NGSPICE_LIB)/libvvp.so
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sar -o $@ rtl/sar.sv

sar-bench sar-reset:
	@$(MAKE) --no-print-directory -C tests/sar $(subst sar-,,$@)
