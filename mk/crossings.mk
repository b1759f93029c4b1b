# RANGE CROSSINGS
CROSSINGS_DIR := build/crossings
CROSSINGS_JOBS ?= 4

CROSSING_BENCHES := column margin packet comparator bias \
                    core_follower_pair core_pmirror core_packet core_strongarm

# Every crossing names its temperature, even where the corner already has it. Rows with their
# own temperature (hold_low_fast_cold, hold_high_slow_hot) would otherwise add runs at other points.
CROSSING_POINTS := slow fast_1v62 ss_res_low ff_res_high fast_cold
CROSSING_slow := --corner slow --at temp=-40
CROSSING_fast_1v62 := --corner fast --at vdd=1.62 --at temp=125
CROSSING_ss_res_low := --corner ss_res_low --at temp=-40
CROSSING_ff_res_high := --corner ff_res_high --at temp=125
CROSSING_fast_cold := --corner fast --at temp=-40

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach point,$(CROSSING_POINTS),$(bench).$(point)))

crossing_bench = $(word 1,$(subst ., ,$1))
crossing_point = $(word 2,$(subst ., ,$1))
crossing_config = $(if $(filter core_%,$(call crossing_bench,$1)),benches/crossings_core.toml,benches/crossings.toml)

.PHONY: crossings crossing-figures $(CROSSING_RUNS:%=crossing-%)

crossings: netlists ctrl bench-files layout
	@mkdir -p $(CROSSINGS_DIR)
	@rm -f $(CROSSING_RUNS:%=$(CROSSINGS_DIR)/%.log) $(CROSSING_RUNS:%=$(CROSSINGS_DIR)/%.time) $(CROSSINGS_DIR)/figures.txt
	@$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) $(CROSSING_RUNS:%=crossing-%)
	@$(MAKE) --no-print-directory crossing-figures

# FIGURES OF EVERY RUN
crossing-figures:
	@for run in $(CROSSING_RUNS); do \
	  log=$(CROSSINGS_DIR)/$$run.log; \
	  echo "== $$run ($$(tail -n 1 $(CROSSINGS_DIR)/$$run.time))"; \
	  grep -E "^$${run%%.*} [^:]*: |^row " $$log; \
	  if ! grep -q '^row ' $$log || grep -qE '^row [^,]*, not measured|=none' $$log; then \
	    reason=$$(grep -m 1 -E "^SIGNOFF ERROR|^$${run%%.*} [^:]*: " $$log | cut -d: -f2-); \
	    echo "FAILED $$run gave no value:$${reason:- see $$log}"; \
	  fi; \
	done > $(CROSSINGS_DIR)/figures.txt; \
	cat $(CROSSINGS_DIR)/figures.txt; \
	echo "$$(grep -c '^FAILED' $(CROSSINGS_DIR)/figures.txt) of $(words $(CROSSING_RUNS)) runs gave no value, see $(CROSSINGS_DIR)/figures.txt"; \
	! grep -q '^FAILED' $(CROSSINGS_DIR)/figures.txt

# ONE BENCH AT ONE CROSSING
$(CROSSING_RUNS:%=crossing-%): crossing-%:
	$(call logged_sim,$(call crossing_config,$*),$(call crossing_bench,$*),$(CROSSING_$(call crossing_point,$*)),$(CROSSINGS_DIR)/$*)
