# Datasheet plots: signoff sim runs into build/plots/<bench>/<corner>/, drawn by doc/plots.py

PLOTS := build/plots
PLOT_CORNERS := tt slow_cold slow_hot fast_hot skew_hot
PLOT_SWINGS := 0.2,0.4,0.6,0.8,1.0,1.2
PLOT_SIM = PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG)

.PHONY: plots plots-circuit plots-histogram

# One step after the other, so that even a parallel make has at most two runs going
plots:
	$(MAKE) --no-print-directory plots-circuit
	$(MAKE) --no-print-directory plots-histogram

# The hd3_swing row holds the swing to 0.8 Vppd, so every other point of the sweep misses it
# and the sweep's status is not used. plots.py reads each point's figures and fails on any
# point that is missing or off its swing.
plots-circuit: all venv
	@set -e; \
	for corner in $(PLOT_CORNERS); do \
	  $(PLOT_SIM) ac --corner $$corner -j 2 --out $(PLOTS)/ac/$$corner; \
	done; \
	for corner in tt slow_hot; do \
	  $(PLOT_SIM) noise --corner $$corner -j 2 --out $(PLOTS)/noise/$$corner; \
	done; \
	for corner in tt skew_hot; do \
	  $(PLOT_SIM) hd3 --corner $$corner --at out_vppd=$(PLOT_SWINGS) -j 2 --out $(PLOTS)/hd3/$$corner || true; \
	done; \
	$(PLOT_SIM) whole --corner tt -j 2 --out $(PLOTS)/whole/tt
	$(PYTHON) doc/plots.py circuit --runs $(PLOTS) --out doc --swings $(PLOT_SWINGS)

# The model bench writes trim_residuals_mv.txt into its run folder
plots-histogram: all venv
	$(PLOT_SIM) model --corner tt -j 2 --out $(PLOTS)/model/tt
	$(PYTHON) doc/plots.py histogram --runs $(PLOTS) --out doc
