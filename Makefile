# ==============================================================================
# Makefile  Build targets of the watbank macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS    ?= yosys
CTRL_NET := build/ctrl/watbank_ctrl.sp

.PHONY: all ctrl clean

all: ctrl

ctrl: $(CTRL_NET)

# abc hangs when TMPDIR is a long path or TERM is dumb
$(CTRL_NET): rtl/watbank_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

clean:
	rm -rf build/ctrl
