# ==============================================================================
# Makefile  Build targets of the watbank macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS    ?= yosys
TCLSH    ?= tclsh
CTRL_NET := build/ctrl/watbank_ctrl.sp

.PHONY: all ctrl array benches test din-swap clean

all: ctrl array benches

# ------------------------------------------------------------------------------
# Controller netlist
# ------------------------------------------------------------------------------
ctrl: $(CTRL_NET)

# abc hangs when TMPDIR is a long path or TERM is dumb
$(CTRL_NET): rtl/watbank_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------
# Both outputs are committed beside their scripts
array: cells/array.sp

cells/array.sp: scripts/gen_array.tcl
	$(TCLSH) scripts/gen_array.tcl $@

benches: benches/macro.sp benches/read.sp

benches/macro.sp benches/read.sp &: scripts/gen_benches.tcl
	$(TCLSH) scripts/gen_benches.tcl benches

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: benches
	$(TCLSH) tests/read_checks.tcl

# Macro bench at tt on a copy with two data bits crossed, about 36 CPU-min
din-swap: all
	$(TCLSH) tests/din_swap.tcl

clean:
	rm -rf build/ctrl
