# MARGIN COUNT AGAINST FUSE RATIO
LINEARITY_DIR := build/linearity
LINEARITY_JOBS ?= 2

# The three reads run at fast, the longest first. The model runs at every corner.
LINEARITY_RUNS := linearity_a.fast linearity_b.fast linearity_c.fast \
                  linearity_model.tt linearity_model.slow linearity_model.fast

.PHONY: linearity linearity-figures linearity-plot $(LINEARITY_RUNS:%=linearity-%)

linearity: netlists ctrl bench-files layout
	@mkdir -p $(LINEARITY_DIR)
	@rm -f $(LINEARITY_RUNS:%=$(LINEARITY_DIR)/%.log) $(LINEARITY_RUNS:%=$(LINEARITY_DIR)/%.time) $(LINEARITY_DIR)/figures.txt
	@$(MAKE) --no-print-directory -j$(LINEARITY_JOBS) $(LINEARITY_RUNS:%=linearity-%)
	@$(MAKE) --no-print-directory linearity-figures

linearity-figures:
	python3 model/linearity_figures.py $(LINEARITY_DIR) $(LINEARITY_RUNS)

# ONE RUN
$(LINEARITY_RUNS:%=linearity-%): linearity-%:
	$(call logged_sim,benches/linearity.toml,$(word 1,$(subst ., ,$*)),--corner $(word 2,$(subst ., ,$*)),$(LINEARITY_DIR)/$*)

# COUNT PLOT
# Draws the committed doc/count_k.png again from the last collected figures.
linearity-plot: $(LINEARITY_DIR)/figures.txt
	python3 doc/plot_count.py $< doc/count_k.png
