# CONTROLLER
IVERILOG ?= iverilog
CTRL_VVP := build/ctrl/cinfuse_ctrl.vvp

.PHONY: ctrl

all: ctrl

ctrl: $(CTRL_VVP)

$(CTRL_VVP): rtl/cinfuse_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cinfuse_ctrl -o $@ $<
