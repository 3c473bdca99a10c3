# mk/rtl.mk: build, test and lint of the Loquart logic (rtl/).
# Included by the top Makefile, which runs from the project root.
#
#   make rtl       compile build/rtl/loquart_ctrl.vvp for d_cosim (Icarus)
#   make rtl-test  compile and run the self-checking benches tests/cases/ctrl_tb.sv
#                  and tests/cases/ctrl_preset_tb.sv
#   make lint      verilator --lint-only -Wall on the logic
#
# Preset parameters of loquart_ctrl, passed with iverilog -P; override on the
# command line, e.g. make rtl M2_PRESET=8 F_PRESET=3.

M2_PRESET    ?= 7
F_PRESET     ?= 14
DK           ?= -1
CPC          ?= 6
BAND         ?= 1
HB           ?= 1
EARLY_STAGES ?= 0
RULE_SHIFT   ?= 3
DF           ?= -2

IVERILOG  ?= iverilog
VVP       ?= vvp
VERILATOR ?= verilator

RTL_SRC   := rtl/loquart_ctrl.sv rtl/fine_ctrl.sv rtl/period_read.sv
RTL_BUILD := build/rtl
RTL_VVP   := $(RTL_BUILD)/loquart_ctrl.vvp
RTL_TB    := tests/cases/ctrl_tb.sv
RTL_TBVVP := $(RTL_BUILD)/ctrl_tb.vvp
RTL_TB2    := tests/cases/ctrl_preset_tb.sv
RTL_TB2VVP := $(RTL_BUILD)/ctrl_preset_tb.vvp

RTL_PARAMS := M2_PRESET=$(M2_PRESET) F_PRESET=$(F_PRESET) DK=$(DK) CPC=$(CPC) \
              BAND=$(BAND) HB=$(HB) EARLY_STAGES=$(EARLY_STAGES) RULE_SHIFT=$(RULE_SHIFT) DF=$(DF)
RTL_PFLAGS := $(foreach p,$(RTL_PARAMS),-Ploquart_ctrl.$(p))

.PHONY: rtl rtl-test lint

# The parameters are part of the recipe: a stamp file rebuilds the vvp when
# one of them changes.
$(RTL_BUILD)/params.stamp: FORCE_RTL_PARAMS
	@mkdir -p $(RTL_BUILD)
	@echo '$(RTL_PARAMS)' | cmp -s - $@ || echo '$(RTL_PARAMS)' > $@

.PHONY: FORCE_RTL_PARAMS
FORCE_RTL_PARAMS:

$(RTL_VVP): $(RTL_SRC) $(RTL_BUILD)/params.stamp
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s loquart_ctrl $(RTL_PFLAGS) -o $@ $(RTL_SRC)

rtl: $(RTL_VVP)

$(RTL_TBVVP): $(RTL_SRC) $(RTL_TB)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_tb -o $@ $(RTL_TB) $(RTL_SRC)

$(RTL_TB2VVP): $(RTL_SRC) $(RTL_TB2)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s ctrl_preset_tb -o $@ $(RTL_TB2) $(RTL_SRC)

# Fails when a bench returns non-zero or its last line reports a failure.
rtl-test: $(RTL_TBVVP) $(RTL_TB2VVP)
	$(VVP) -n $(RTL_TBVVP) > $(RTL_BUILD)/ctrl_tb.log; rc=$$?; cat $(RTL_BUILD)/ctrl_tb.log; exit $$rc
	@tail -n 1 $(RTL_BUILD)/ctrl_tb.log | grep -Eq '^ctrl_tb: [0-9]+ passed, 0 failed$$'
	$(VVP) -n $(RTL_TB2VVP) > $(RTL_BUILD)/ctrl_preset_tb.log; rc=$$?; cat $(RTL_BUILD)/ctrl_preset_tb.log; exit $$rc
	@tail -n 1 $(RTL_BUILD)/ctrl_preset_tb.log | grep -Eq '^ctrl_preset_tb: [0-9]+ passed, 0 failed$$'

lint:
	$(VERILATOR) --lint-only -Wall --top-module loquart_ctrl $(RTL_SRC)

# The SPICE subcircuit that runs the compiled logic through d_cosim, with the
# vvp's absolute path (generated; see scripts/gen_logic_sp.tcl).
RTL_LOGIC_SP := $(RTL_BUILD)/loquart_logic.sp
$(RTL_LOGIC_SP): $(RTL_VVP) scripts/gen_logic_sp.tcl rtl/bitmap.tcl
	tclsh scripts/gen_logic_sp.tcl $(RTL_VVP) $@
rtl: $(RTL_LOGIC_SP)
