# CONTROLLER RESET TEST
IVERILOG ?= iverilog
.PHONY: logic-reset

logic-reset: build/logic/ctrl_reset.vvp
	vvp -n $<

build/logic/ctrl_reset.vvp: tests/logic/ctrl_reset_tb.sv rtl/cinfuse_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^
