# ==============================================================================
# Makefile  Build targets of the watbank macro
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

YOSYS    ?= yosys
TCLSH    ?= tclsh
MAGIC    ?= magic
CTRL_NET := build/ctrl/watbank_ctrl.sp
LAYOUTS  := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all ctrl array benches layout pictures plots test din-swap model-sweep model-words model-sensitivity clean

all: ctrl array benches layout

# ------------------------------------------------------------------------------
# Controller netlist
# ------------------------------------------------------------------------------
ctrl: $(CTRL_NET)

# abc hangs when TMPDIR is a long path or TERM is dumb
$(CTRL_NET): rtl/watbank_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Each script draws one block and writes NAME.gds into the folder it runs in.
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	    </dev/null >$*.magic.txt 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@" >&2; exit 1; }

# The slice places the drawn blocks that it reads from this folder
build/gds/slice.gds: build/gds/precharge.gds build/gds/column_mux.gds build/gds/sense_amp.gds

# Committed pictures of the drawn blocks, rendered from build/gds
PYTHON_EXE ?= python3
pictures: layout
	for block in bitcell precharge column_mux sense_amp slice; do \
	    $(PYTHON_EXE) scripts/render_layout.py build/gds/$$block.gds doc/layout_$$block.png || exit 1; \
	done
	$(PYTHON_EXE) scripts/render_layout.py build/gds/bitcell.gds doc/layout_bitcell_2x2.png \
	    --tile 2 2 --pitch 4.32 1.81

# Datasheet plots by gnuplot from a sign-off run folder. The butterfly needs
# the snm bench's curves: signoff sim signoff/watbank.toml snm --corner tt --samples 0
SIGNOFF_RUN  ?= build/signoff
PLOT_OPTIONS ?=
plots:
	$(TCLSH) scripts/plots.tcl $(PLOT_OPTIONS) $(SIGNOFF_RUN)

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------
# Both outputs are committed beside their scripts
array: cells/array.sp

cells/array.sp: scripts/gen_array.tcl
	$(TCLSH) scripts/gen_array.tcl $@

BENCHES := benches/macro.sp benches/read.sp benches/ctrl_order.sp benches/model_read.sp \
            benches/measures/ctrl_order.sp

benches: $(BENCHES)

$(BENCHES) &: scripts/gen_benches.tcl
	$(TCLSH) scripts/gen_benches.tcl benches

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: benches ctrl
	$(TCLSH) tests/read_checks.tcl
	$(TCLSH) tests/macro_power.tcl
	$(TCLSH) tests/read_timing.tcl
	$(TCLSH) tests/array_model.tcl
	$(TCLSH) tests/logic_timing.tcl
	$(TCLSH) tests/model_equations.tcl
	$(TCLSH) tests/ctrl_order.tcl
	$(TCLSH) tests/precharge.tcl
	$(TCLSH) tests/bitcell_write.tcl
	$(TCLSH) tests/flow_order.tcl
	$(TCLSH) tests/sa_offset.tcl
	$(TCLSH) tests/column.tcl
	$(TCLSH) tests/snm.tcl
	$(TCLSH) tests/model_array.tcl
	$(TCLSH) tests/model_sense.tcl
	$(TCLSH) tests/model_path.tcl
	$(TCLSH) tests/bitcell_read.tcl
	$(TCLSH) tests/bitline_cap.tcl
	$(TCLSH) tests/leakage.tcl

# Macro bench at tt on a copy with two data bits crossed, about 36 CPU-min
din-swap: all
	$(TCLSH) tests/din_swap.tcl

# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
# Too long for CI: each writes its table into doc/records/, failures too.
# The sweep is the model bench at tt over supply and temperature, about 50
# CPU-min; the words record runs the model on the parameters of a tt run.
MODEL_RUN   ?= build/signoff/watbank
MODEL_LABEL ?=

model-sweep: all
	-signoff sim signoff/watbank.toml model --corner tt --at vdd=1.62,1.8,1.98 \
	    --at temp=-40,27,105 -j 3 --out build/signoff/model_sweep
	@mkdir -p doc/records
	$(TCLSH) scripts/model_records.tcl sweep build/signoff/model_sweep doc/records/model_sweep.txt

model-words:
	@mkdir -p doc/records
	$(TCLSH) scripts/model_records.tcl words $(MODEL_RUN) doc/records/model_words.txt $(MODEL_LABEL)

# Read bench at tt with every bit line loaded by a second C_BL, against the
# model with C_BL doubled, about 15 CPU-min
model-sensitivity: all
	@mkdir -p doc/records
	$(TCLSH) scripts/sensitivity.tcl doc/records/model_sensitivity.txt "$(MODEL_LABEL)"

clean:
	rm -rf build/ctrl build/gds
