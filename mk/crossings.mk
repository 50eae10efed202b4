# Crossings outside CI: each block's shortest bench at the corners that the locked set leaves out

CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := slow_cold,ss_cold_1v32,ff_hot_1v08,ss_bcs,ff_wcs,ff_cold_bcs
CROSSING_BENCHES := headroom stability startup trim_dac comparator whole
CROSSING_OUT := build/crossings

.PHONY: crossings

# The rows of both gain modes run at both input common-mode ends, and HD3 of both modes at
# slow_cold with the common mode high, where the gain-step gate is weakest.
# Every bench runs even when an earlier one misses a row, and the target fails at the end if
# any did. Mismatch rows are left out (--samples 0), so the DAC figures are nominal.
crossings: all venv
	@status=0; \
	export PATH=$(abspath $(VENV))/bin:$$PATH; \
	$(SIGNOFF) sim $(CROSSINGS) ac --corner $(CROSSING_CORNERS) --at input_cm=-0.05,0.05 \
	  -j 2 --out $(CROSSING_OUT)/ac || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) hd3 --corner slow_cold --at input_cm=0.05 \
	  -j 2 --out $(CROSSING_OUT)/hd3 || status=1; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	    -j 2 --out $(CROSSING_OUT)/$$bench || status=1; \
	done; \
	exit $$status
