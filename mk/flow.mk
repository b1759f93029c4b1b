# CONTROLLER FLOW
CTRL_WORK := $(CURDIR)/build/flow
CTRL_STAGES := sky130hd/cinfuse_ctrl/base

.PHONY: flow

# The work folder is emptied first, so that no report of an earlier run can
# stand in for one that this run failed to write.
flow:
	@test -d "$(FLOW_HOME)" || { echo "FLOW_HOME does not name the ORFS flow folder"; exit 1; }
	rm -rf $(CTRL_WORK)
	mkdir -p $(CTRL_WORK)
	cd $(CTRL_WORK) && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CTRL_WORK) \
	  $(CTRL_WORK)/logs/$(CTRL_STAGES)/6_report.log > flow.log 2>&1 \
	  || { tail -n 20 flow.log; echo "flow failed, see build/flow/flow.log"; exit 1; }
	python3 flow/figures.py $(CTRL_WORK)/reports/$(CTRL_STAGES)/6_figures.rpt \
	  $(CTRL_WORK)/reports/$(CTRL_STAGES)/6_drc.rpt $(CTRL_WORK)/results/$(CTRL_STAGES)/6_1_fill.sdc \
	  $(CTRL_WORK)/reports/$(CTRL_STAGES)/6_finish.rpt
